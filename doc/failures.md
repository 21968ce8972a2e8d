# Design failures

Each note gives what failed, why, and what we changed. The figures come from schematic runs of the block benches named.

## bias_core

- **Current 74% high at ff_hot.** The first core used wide-swing NMOS diodes with the gate tied to the cascode drain. At ff_hot the cascodes fell into triode. We moved the rppd resistor to the PMOS pair, gave the NMOS cascode a stacked-diode bias and set the mirror unit to W/L = 0.25.
- **Output ratio drifting by 6% over corners.** The outputs sat at other drain voltages than the diode, and output conductance is high even at L = 8 um. The stacked diode now puts every NMOS mirror unit at Vds = Vgs.
- **0.45% bias change for 30 mV at ff_hot.** The start-up pull-up had its 30 um2 gate on cascode_n, and its gate leakage fed 0.45 nA into the core. Its gate now sits on vss, and the output moves 0.07%.
- **Start-up injector leaking 2.5 nA.** The 0.15/100 um pull-up drew 56 nA and left the start-up node at 0.25 V. We lengthened it to 200 um and widened the sense device to 4/8 um.

## tvc_source

- **Output resistance read 3% off.** On the capacitor ramp the nonlinear drain capacitance of the source took part of the current. tb_tvc now sweeps the drain of a second copy slowly and takes rout_pct from it.

## ifdd_int

- **Integrator offset of 6 mV.** With the tail steered off outside the window, the PMOS mirror of the folded cascode sat at 0.12 V of Vsd and left saturation. We gave the PMOS cascode a stacked-diode bias, which leaves the mirror 0.2 V.
- **Window losing 400 ns.** The tail's PMOS switch left the pair's source node to fall to 0.18 V outside the window, and recharging the gate capacitance of the 20 um2 pair took 0.4 us of the 1 us window. The tail now stays on, and the window is made by the hold switch with the output parked on a guard buffer.
- **nA leakage from off NMOS switches.** An sg13_lv_nmos of W/L = 1.3 leaks 7 nA at Vgs = 0 at ff, 70 C, and 11 pA at Vgs = -0.2 V. Every NMOS switch on C_H therefore has both ends held near Vh (the guard) or above 0.25 V when off.

## ifdd_int preset

- **Vh reached the preset only after 15 us.** The preset voltage came from a diode stack fed with 80 nA, which could charge the 2 pF of C_H no faster than that. A buffer with a 200 nA tail now drives C_H through the T switch while init is high and is off otherwise. C_H settles within 4 us.
- **Preset far from the lock point at the corners.** A fixed diode stack gave 0.21 to 0.51 V. The preset is now a replica of the VCO's tuning NMOS and its rppd degeneration, fed with 0.9 of the bias current, which lands within 10 mV of the VCO's 1 MHz point at tt.

## vco

- **Occasional time step too small in latch transitions.** About one 9 us run in ten stopped at the default trtol. tb_vco sets trtol = 1, which gave no failure in 120 runs of the block.
- **Half-set latch at ff_hot.** The capacitor stopped at the threshold with q at 0.74 V, because the reset switch followed qb and the pull-up followed q. Every switch and pull-up now follows q through a buffer and an inverter.
- **Supply step read 0.3% instead of 0.06%.** The measure started before the tuning node had settled (its rppd has 0.4 pF of distributed capacitance), and the input-pair wells on vdd kicked the threshold. The wells now sit on the tails and the measure starts 11.5 us after power-up.
- **1 to 2% frequency error with a 20 ns maximum step.** tb_vco uses a 5 ns maximum step.
- **tb_vco stopped at ss_cold and printed figures from empty points.** bias_core starts about 7 us after the supply ramp at ss_cold, and the bench read each point 4.5 us after power-up. Two of five points had no two periods, the bench went on with 0 MHz in its table and a kV of 10.3 MHz/V, and the third stopped with "timestep too small". tb_vco now runs one transient that waits until two windows agree within 0.01%, steps vh at stops, and ends the run when a window holds no whole period.
- **A regenerative second stage stopped the transient.** A feedback NMOS that pulled each second-stage output down once its inverter had tripped gave 0.3 ns edges, and the tt run stopped with "timestep too small" at the first snap with a 2 ns maximum step. It ran with a 0.5 ns step. A minimum inverter into the latch with the old 0.5/0.13 um release gave a latch pulse of 0.4 ns and stopped at ff_hot at 7.9 us. The latch inputs now come from a long-channel inverter with edges of at most 1.9 ns and the release device is 0.15/0.5 um, so a set pulse lasts a few ns. All three corners run with a 2 ns maximum step.
- **Latch edge read 340 to 900 ns.** The flip of the NAND latch kicks its other input 0.2 V down through the gate-drain capacitance, below 90% of vdd, and the measure took that dip as the start of the next fall. A falling edge now starts at the last 90% crossing before its 10% crossing.
- **Edge measure missed crossings.** `meas ... td=$&t` rounds t to six digits, and a crossing in the step that begins within a few ps of td is not found. td is now a vector set 0.1 ns before the last sample above 90%.
- **The range did not cover ff_hot.** The fixed timing current is a multiple of the bias current, whose drop on RS grows with temperature, so the 1 MHz point moved from 0.55 V at ss_cold to 0.75 V at ff_hot and f(0.85 V) was 0.82 MHz there. A CTAT current I2, sunk from the threshold current, raises the threshold when hot or fast. The 1 MHz point now sits at 0.56 to 0.64 V and kV falls slightly from ss_cold to ff_hot (tb_vco, schematic).
- **Supply step reads the bias core's transient.** 3.5 us after a 30 mV step f is still 0.11% (tt) to 0.20% (ss_cold) off, and settles to within 0.02% of its old value after about 10 us. With an ideal bias current f reaches its final change of 0.05% within 3 us. The settling comes from bias_core and from the 1 us distributed RC of RTH.

## Whole circuit

- **The transient of tb_lock and tb_hold stops with "timestep too small".** It stops between 14 and 32 us, at a node that moves with every change of options: the bias lines, C1, the demodulator's output, a delay-line node of phase_gen. The last run with every node saved shows the stop while an RC delay line of phase_gen trips an inverter into the clock of a flip-flop. None of these removed it: reltol from 1e-4 to 1e-3, abstol and vntol raised, rshunt, gmin, KLU, trapezoidal integration, a 5 ns maximum step, ideal resistors in place of rppd, ideal bias currents, the sequencer replaced by sources, and 10 ns edges on the sequencer's bridges (which did remove the stop at the first frame). The lock and hold rows therefore have no figure yet and stay pending.
- **What points at trtol.** The VCO's own bench needs trtol = 1 for its latch (above), and XSPICE devices set trtol to 1 unless xtrtol overrides it. A tt run of the whole circuit at trtol = 1, with the phase_gen and VCO netlists of an earlier stage, ran the full 45 us it was given and settled from 0.906 us to 1.000 us periods by 43 us. It took 18 minutes for those 45 us. The decks still set xtrtol = 7, which stops within 33 us, because eleven tb_lock runs and three tb_hold runs at trtol = 1 would not fit CI's time. Finding the cause of the stops comes first.
- **The loop locks at tt once the run gets far enough.** A `signoff sim` of tb_lock at tt with the current netlists and the options line set to trtol = 1 ran to 49.7 us before it stopped at C1. Its clock went from 0.973 us periods at the preset to within 1% of 1 us by 32.6 us, 12.6 us after the first reference edge, lock rose at 41.6 us, and the period read 1.0006 us at 46.6 us (schematic). The run took 21.5 minutes of CPU. It stopped 20 us before the locked interval that tb_lock measures, so the rows have no figure from it.
- **A 2 ns bridge edge meeting a reference edge stopped the run.** The sequencer's dac_bridge now has 10 ns edges, and sg13g2 buffers restore sharp edges after it.

## Flow

- **xschem netlisting the wrong kit.** The machine sets PDK to sky130A, so the Makefile's default was ignored. The Makefile now sets PDK itself.
- **Control-section measures could not read .param values.** We pass them with .csparam.
