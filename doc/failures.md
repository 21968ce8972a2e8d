# Design failures

Each note gives what failed, why, and what we changed, with the bench that showed it and whether it ran on schematics or on extracted layouts.

## bias_core

- **Current 74% high at ff_hot.** The first core used wide-swing NMOS diodes with the gate tied to the cascode drain. At ff_hot the cascodes fell into triode. We moved the rppd resistor to the PMOS pair, gave the NMOS cascode a stacked-diode bias and set the mirror unit to W/L = 0.25.
- **Output ratio drifting by 6% over corners.** The outputs sat at other drain voltages than the diode, and output conductance is high even at L = 8 um. The stacked diode now puts every NMOS mirror unit at Vds = Vgs.
- **0.45% bias change for 30 mV at ff_hot.** The start-up pull-up had its 30 um2 gate on cascode_n, and its gate leakage fed 0.45 nA into the core. Its gate now sits on vss, and the output moves 0.07%.
- **Start-up injector leaking 2.5 nA.** The 0.15/100 um pull-up drew 56 nA and left the start-up node at 0.25 V. We lengthened it to 200 um and widened the sense device to 4/8 um.
- **Bias 5.9 us late after a fast ramp at ss_cold.** tb_bias_start (schematic) reads the three output currents at 90% of their final value 5.9 us after a 100 ns ramp at ss_cold, 3.0 us at tt and 4.1 us at ff_hot. The start-up node carries the 30 um2 channel of the 0.15/200 um pull-up, and 25 nA or less takes microseconds to lift it. A 17 by 17 um cap_cmim from vdd to that node lifted it with the ramp, and the core then started within 1.07 us of the ramp's end for every ramp and corner, with the planted fault bias_sense_gate still caught. A 12 um capacitor gave 1.93 us at ss_cold. With the capacitor in, and tb_lock ending at 49 us, mismatch sample 2 at tt did not settle in the .ci/run of commit 9f5ec1b: its clock stayed about 1% slow from 20 us, and from 41 us each window raised Vh by about 3 mV while V3 - V4 was -1 to -6 mV, so the run ended 2.3% slow and locked_error_mismatch read 1.87%. The same seed stayed within 0.55% in the second cut, whose bias started later and whose run was longer. We have not traced why the integrator moves Vh against its input there, and the capacitor is out of the design until we have (R27 stays open).

## tvc_source

- **Output resistance read 3% off.** On the capacitor ramp the nonlinear drain capacitance of the source took part of the current. tb_tvc now sweeps the drain of a second copy slowly and takes rout_pct from it.
- **Eight output units lowered K.** To bring K from 0.37 to 0.4 V/us at tt we first tried 5 reference and 8 output units. The static current rose to 156 nA, but K fell to 0.356 V/us (tb_tvc, tt), because eight cascode drains of about 7 fF each on itvc took 22 nA of the ramp current. Three output units of W = 2.15 um now give 157 nA and K = 0.390 V/us in tb_tvc (0.397 V/us in tb_ifdd_core) at tt.

## ifdd_core

- **C3 and C4 leak at ff_hot, so V3 - V4 depends on when it is read.** tb_ifdd_core at ff_hot reads V3 - V4 = -0.29 to -0.37 mV, -0.05 to -0.07% of the period (tt: under 0.01 mV). Each of C3 and C4 loses about 0.14 nA at 0.48 V, 0.075 nA through its off clear34 stack and 0.06 nA through its off share switch into C1 or C2 while these are cleared. C3 is shared a ramp's length before C4, so it has leaked longer when both are read. Stacking the share and steering switches as well moved the ff_hot figures by 0.01 to 0.04 mV only and made tt worse (-0.047 mV instead of under 0.01 mV), because charge left on the stacks' middle nodes enters C3 and C4 at the next share. We kept single share and steering switches.
- **One clear switch at L = 0.13 um is at the leakage limit.** A single 0.15/0.13 NMOS leaks 0.20 nA at 0.56 V at ff_hot, against 2.3 nA for the 0.3/0.5 switch (halo implants raise Vt at short L, so a longer switch leaks more). The stacked pair leaks 0.077 nA, a stack of three 0.047 nA. Every clear is a stacked pair.

## ifdd_int

- **Integrator offset of 6 mV.** With the tail steered off outside the window, the PMOS mirror of the folded cascode sat at 0.12 V of Vsd and left saturation. We gave the PMOS cascode a stacked-diode bias, which leaves the mirror 0.2 V.
- **Window losing 400 ns.** The tail's PMOS switch left the pair's source node to fall to 0.18 V outside the window, and recharging the gate capacitance of the 20 um2 pair took 0.4 us of the 1 us window. The tail now stays on, and the window is made by the hold switch with the output parked on a guard buffer.
- **nA leakage from off NMOS switches.** An sg13_lv_nmos of W/L = 1.3 leaks 7 nA at Vgs = 0 at ff, 70 C, and 11 pA at Vgs = -0.2 V. Every NMOS switch on C_H therefore has both ends held near Vh (the guard) or above 0.25 V when off.
- **Gain of 39.6 dB at 0 V input common mode at ff_hot.** tb_ifdd_int_dc on the first cut read 47.9 dB at 0.2 V and 39.6 dB at 0 V at ff_hot (tt: 61.6 and 50.1 dB). At 0 V the pair's source sits only 0.04 V above the sinks' drains, so the pair is in triode, and raising the NMOS cascode bias alone would push it further in. The pair's well now sits on vdd, which raises its Vsg by 0.13 V, the NMOS cascodes are 4/4 (their gm/gds is about 40 and nearly the same at L = 1 um, so L does not buy much), and a 0.3/6 diode raises the cascode bias by 0.06 to 0.07 V. The lowest gain is now 61.8 dB, at ff_hot and 0 V.
- **Offset sigma of 1.07 mV with the sinks at 16 times and the mirror at 4 times the first cut's area.** 40 seeds at tt, tb_ifdd_int_dc. The pair alone gave 0.59 mV, the sinks 0.52 mV and the mirror 0.38 mV (30 seeds each, mismatch on that group only); every other device together gave 0.02 mV. The sinks carry 120 nA in moderate inversion, so their gm is 1.2 times the pair's, and the 1 um wide mirror adds 0.3 mV through its width error. The sinks are now 384 um2, the mirror 31 um2 and the pair 30 um2, and the sigma is 0.74 mV.
- **Large sink gates slowed the preset.** With 384 um2 sinks on the bias diode that also fed the preset buffer's tail, C_H reached only 0.40 V by 12 us at ff_hot (tb_ifdd_hold), because 100 nA charges the sink gates in about 25 us. The small mirrors and the preset tail now have their own diode, fed with 50 nA, and the preset settles as before (2.1 mV between 12 and 19 us at ff_hot). The sink gates are still 5 mV below their final voltage 19 us after power-up at ff_hot.

## ifdd_int preset

- **Vh reached the preset only after 15 us.** The preset voltage came from a diode stack fed with 80 nA, which could charge the 2 pF of C_H no faster than that. A buffer with a 200 nA tail now drives C_H through the T switch while init is high and is off otherwise. C_H settles within 4 us.
- **Preset far from the lock point at the corners.** A fixed diode stack gave 0.21 to 0.51 V. The preset is now a replica of the VCO's tuning NMOS and its rppd degeneration, fed with 0.9 of the bias current, which lands within 10 mV of the VCO's 1 MHz point at tt.

## phase_gen

- **First cut timed share and clear with rppd lines.** Twelve 200 um rppd segments read by an inverter starved through rppd clocked two flip-flops, so their edges moved with corner and supply and the whole-circuit transient stopped there. phase_gen now runs each path on its own clock's edges and has no resistor.
- **Windows opened on empty samples.** In the first version of the rebuilt phase_gen, OSCD ran free while the loop was off, so the first oscillator pulse could begin up to two periods after the first reference pulse, C3 got one more sample than C4, and the tt lock run pushed Vh 28 mV the wrong way at start-up (24 us debug run, schematic). OSCD is now held low until the first reference pulse begins, and the window waits for the first share of C1.
- **tb_phase_gen stopped at 8.5 us.** The bench still fed 5 ns pulse edges at the default trtol, and a step swallowed a reference edge at refn. Its sources now have a point every 0.5 ns through each edge and trtol is 1.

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

- **The transient of tb_lock and tb_hold stopped with "timestep too small".** In the first cut it stopped between 14 and 32 us, at a node that moved with every change of options. None of these removed it: reltol from 1e-4 to 1e-3, abstol and vntol raised, rshunt, gmin, KLU, trapezoidal integration, a 5 ns maximum step, ideal resistors in place of rppd, ideal bias currents, the sequencer replaced by sources. The cause was a trial step that swallowed an edge into a flip-flop (design review, R15). The benches now feed every source that can clock logic as a PWL with a point every 0.5 ns through each edge, keep trtol at 1 and take a 2 ns largest step, and phase_gen has no RC timer. With these, tb_lock ran its 66 us at tt, ss_cold and ff_hot, and tb_hold its 136 us at tt, without a stop.
- **trtol 7 put 1.4 to 2.8% on the clock period.** The decks set xtrtol = 7 to save time. They no longer set it, so trtol stays at the 1 that the XSPICE devices set.
- **A 2 ns bridge edge meeting a reference edge stopped the run.** The sequencer's dac_bridge has 10 ns edges, and sg13g2 buffers restore sharp edges after it.
- **The clock ran away after the reference stopped.** In the first tb_hold run at tt the last reference edge opened a reference pulse, so REFD stayed high, the window stayed open, and C2 got no charge because chg2 needs REFD low. V4 fell with every share, Vh rose, and the period grew to 4.6 us before hold came at 85 us (schematic). phase_gen now shuts the window once an oscillator pulse has begun and ended inside one reference pulse, which a running reference never allows at the loop's frequencies.
- **The loop started up to 80% off.** With a 200 nA tail the preset buffer had not brought C_H to the preset when the reference began, and at ss_cold the VCO ran 80% fast over the first periods (first_error_pct of tb_lock, schematic). Lock still came within 34 us, but with a 15% overshoot. The preset tail is now 1 uA while init is high.
- **Locked error of 1.08% at ff_hot.** With the first-cut reset switches on C1 and C2 the ff_hot run overshot to 1.8% slow at 45 us and crept back at about 0.04% per us, to 1.08% over the locked window. With the stacked reset switches and the dump to vss of ifdd_core it read 0.23% (tb_lock, ff_hot, extracted core).

- **CI's tb_lock runs hit their time limit.** signoff starts the eleven tb_lock runs and the three tb_hold runs at once when it may use 16 jobs, and with fourteen runs on 8 cores a tb_lock run took more than the 75 minutes of wall time it was given. The limit is now 115 minutes, and `make check` lowers the priority of the tb_lock runs so that the longer tb_hold runs keep their cores.
- **tb_lock runs hit 115 minutes on a shared machine.** A `signoff run` of peatagclock on the design of commit e68a5b4, with other simulations beside it, gave every tb_hold figure but none of tb_lock's: the eleven tb_lock runs, at the lower priority, had about 33 CPU minutes each when the limit stopped them. The limit is now 150 minutes, SIGNOFF_JOBS lets all seventeen whole-circuit runs start together, and the model bench's tb_lock runs are lowered as well.
- **tb_stop's hold was too short for its own measure.** The reference stopped at 51.75 us, hold came about 10 us after the last edge and the run ended at 66 us, 4.7 us after the freeze, so meas/stop_figures.tcl stopped on its 5 us guard in every case (make review-stops). tb_stop now ends at 72 us, about 10 us into hold, and its resume case returns the reference at 71.75 us and ends at 86 us.
- **A stop in the closing phase let Vh walk at ff_hot.** With the last reference edge closing a reference pulse, REFD stays low after the stop, so C2 goes on charging and sharing into C4 while V3 keeps its last sample. In tb_stop at ff_hot (extracted core) Vh then fell at about 0.4 mV/us from 4 us after the stop and on through hold, 6.4 and 7.0 mV by the end of the run, and the clock was 0.95 and 1.02% off (last periods of 0.95 and 0.5 us). tb_ifdd_hold had only driven V3 - V4 = +0.1 V. With -0.1 V the ifdd_int block alone drifted 11.4 mV in 50 us at ff_hot, against 0.18 mV for +0.1 V (schematic). Parked on the guard, the transconductor drives its whole tail current into the guard buffer, whose 30 nA tail cannot hold it. For -0.1 V the guard fell to 0.09 V, so the off hold switch saw all of Vh (for +0.1 V it rose to 1.21 V, where the off switches leak little). The guard tail is now 150 nA, 1.4 times the transconductor's 110 nA, and tb_ifdd_hold drives both signs. It reads 0.054 mV at ff_hot for -0.1 V.
- **The VCO starts late and unevenly.** In those tb_hold runs the clock's first periods after the supply ramp are 4.2 us at tt, 1.7 us at ff_hot and 6.6 us at ss_cold, where the first full period ends at 11.75 us, after the first reference edge. The preset and the bias are still settling, so first_error_pct reads +68% at ss_cold over the first three reference periods. Lock still comes 18.3, 24.7 and 14.3 us after the first reference edge at tt, ss_cold and ff_hot (measured on the same runs up to the stop). Not mended.
- **A returning reference throws the clock 12% slow.** In tb_stop at tt (make review-stops, extracted core, the design before the guard and tail change of ifdd_int) the reference stopped at 50.75 us and returned at 71.75 us. Hold ended 4.3 us after its first edge, the next two windows raised Vh by 20 and 23 mV, and the period grew from 1.001 to 1.12 us before it came back by about 1% a period. On the present design the same case reads 9.8% (resume_error_pct). The design review's R14 expected this from a half-charged C1, which the design now clears in hold. We have not traced which sample carries the error this time, and it is not mended.
- **A supply step throws one period off by up to 2.7%.** In the same tb_hold runs the second clock period after each 30 mV step is 2.2 to 2.7% off at every corner, and the clock is back within 0.7% one period later (doc/datasheet.md, hold plot). supply_step_pct compares mean periods before the step and from 1 to 6 us after it, so it reads 0.04 to 0.35% and signoff passes the row. The specification judges single periods, so the row is missed and signoff/pending lists it. Not mended.

- **CI simulated about 1,330 us of whole circuit.** Every tb_lock ran 66 us although the lock came within 25 us, tb_hold ran 136 us, and CI took 95 to 117 minutes on 8 cores. We measured what a larger step buys on tb_lock runs to 50 us of the present design (bias_core with its start-up capacitor, tvc_source, cap_quad and ifdd_core extracted, the other blocks schematic), a 2 ns and a 5 ns largest step side by side at each corner with six other simulations on the machine. The 5 ns runs took 58,072, 58,368 and 60,382 time points at tt, ss_cold and ff_hot against 70,525, 70,586 and 72,991, and about 8.8 to 9.9 CPU minutes against 9.6 to 11.0. Their mean period over the last 12 clock periods agrees with the 2 ns runs within 0.0003%, every single period within 0.006%, and the lock time within 0.01 us. No run stopped. The decks now take a 5 ns step. tb_lock runs to 66 us and tb_hold to 136 us as before, because the shorter runs tried below did not hold every row.

- **A reference from 5 us left the preset unsettled and the loop slow at ss_cold.** With bias_core starting within 1.1 us of the ramp's end we tried a 1 us ramp and the reference from 5 us, which would have held CI to about 900 us of whole circuit. On the present design (extracted core, the rest schematic) tb_lock gave preset errors of 20.0, 12.5 and 34.2 mV at tt, ss_cold and ff_hot, because ifdd_int's preset still needs about 4 us after the bias, and at ss_cold the loop was within 1% only 28.9 us after the first edge, with a ripple of 1.26% over the last 10 periods. tb_hold's reference, stopped 24.75 us after its first edge, left 3.2% of error in hold at ss_cold. The reference starts at 10 us again. A preset that settles within 1 us of the bias is part of R27 and not yet in the design.
- **The integrator's clean start and the paired samples exposed a frame fault at ss_cold.** Three changes for R25 and R26 were built and run together in tb_lock, with the reference from 5 us (extracted core, the rest schematic). ifdd_int had its sink bias boosted and its preset replica scaled by four while init is high, which gave start_gain_pct of 102% and plates above -1 mV after init at every corner in tb_int_start. phase_gen shared C3 and C4 as a pair of one frame, REFD and the divider were reset by rst_n, and C3 and C4 were cleared while loop_en is low. tt and ff_hot locked 12.2 and 15.5 us after the first edge, and tb_stop's resume case at tt read 0.27% against 9.8% before. At ss_cold the clock starts about 6% slow, and the loop drove it to 16.5% slow before it turned, so the run ended 2.3% off. A run with phase_gen's inner nodes saved showed the cause. When the clock is slower than the reference, a frame's oscillator pulse runs past the next REFD rise, so C2 of one frame and C1 of the next both lose the overlap, and the frame parity that allows C4 one share a frame aliases when two REFD rises fall between two OSCD falls. Three windows then integrated V3 - V4 of +40, +63 and +17 mV where about -15 mV was right. The design's own integrator had hidden this. Its offset current after init pulls Vh down, which at ss_cold speeds the slow clock up. A fourth change gives each frame its own oscillator pulse, exactly one OSC period from the first OSC rise after the frame starts, lets a frame start only once the previous pulse has been shared, and clears a pair flag at each window. Its first cut still moved Vh 17 mV the wrong way at ss_cold, because a latch's set and clear released on the same OSC edge. With that mended, tb_lock locked 22.5, 12.2 and 18.1 us after the first edge at ss_cold, tt and ff_hot, with locked errors of 0.18, 0.10 and 0.02% (reference from 5 us). tb_hold, the mismatch samples, tb_stop and tb_phase_gen at ss_cold have not yet run on the four changes together, so none of them is in the design, and R25 and R26 stay open.
- **Lock took 48.3 us with ff MOS and wcs passives.** tb_lock at the crossing of ff MOS with wcs res, cap and hbt (1.32 V, 70 C) locked 48.3 us after the first reference edge, 48.4 us at 1.08 V, against 45 us (make crossing-lock, extracted core, the rest schematic). The preset is a replica of the VCO's tuning device, and the VCO's 1 MHz point follows the rppd and cap_cmim corners, 0.08 V each at ff (tb_vco with wcs res alone and with wcs cap alone), so the clock started 29% slow. No preset without trim can follow the passives. The time went in the loop. phase_gen ran REFD and OSCD free, so with the clock 7% or more off their pulses paired with pulses of other frames, and windows integrated V3 - V4 of either sign for 10 us or more. Three attempts are recorded, each run at ff_wcs, ss_bcs, tt, ss_cold and ff_hot.
  - Attempt 1. The preset replica's current lowered from 0.9 to 0.68 of the bias current, about 90 mV lower. ff_wcs locked in 42.3 us, but ss_cold took 45.1 us, ss_bcs 44.0 us and ff_hot 29.0 us, because a fast start also met mixed frames. Left out.
  - Attempt 2. ifdd_int's sink bias charged while init is high from a diode at eight times the current, which gave 102% of the gain 1 us after init and plates above -1 mV (tb_int_start, R25). With the free-running phase_gen ff_wcs took 50.8 us, tt 29.8 us and ff_hot 43.6 us, and 46.3 us at ff_wcs with the preset also lowered. Left out.
  - Attempt 3. Frames as the plan gives them. A frame starts on a REF rise once the last oscillator pulse has ended, its oscillator pulse is one OSC period from the first OSC rise after the frame start, and each path shares once a frame. A first version that waited for C2's share before the next frame made frames of three periods near lock, and tt took 41.6 us. With the frame waiting only for the end of the oscillator pulse, and the sink bias of attempt 2, ff_wcs locked in 33.2 us and every corner within 26.4 us, but model_agreement rose from 36.3 to 42.2% at ff_hot, over a tenth worse, because the integrator then put out about 15 nA into the first windows and the clock overshot 3%. Without the sink bias change, ff_wcs locked in 32.6 us, ff_hot in 14.2 us, tt in 18.3 us and ss_cold in 22.9 us. This is the design now, and the sink bias of R25 stays open.
- **A VCO rise just before a frame's REF rise threw the locked clock out of 1%.** When a VCO rise came a few ns before the REF rise that started a frame, the oscillator pulse began one VCO period later, so C1 and C2 each charged for a whole period and C3 and C4 rose by about 170 mV. That pulse ended just before the next REF rise, which started the next frame while C2 was still sharing into C4, and the window opened on the common-mode step. V3 - V4 stayed within 1 mV, but the integrator moved Vh by 12 mV in that window where a fraction of a mV was right. In tb_lock at tt with the reference 374 ns later than tb_lock's start (make reference-phase, extracted core, the rest schematic) the clock left 1% from 29.4 to 34.5 us, and tb_hold with the reference stopped 23.5 us after its first edge read 1.52% in hold. Mismatch sample 2 of the .ci/run of commit 40a2681 had been thrown 1.5% slow at such a frame start. On that design the other phases of the target, 628, 634 and 664 ns, met no such event before their runs ended at 80 and 100 us, and locked in 20.9, 20.9 and 18.9 us. Three attempts are recorded, each run at tt, ff_wcs and the 374 ns phases.
  - Attempt 1. The next frame waits until C2 has shared. Near lock, frames then lasted three reference periods for every phase beyond half a period. C1's ramp followed 1.2 periods of dump and C2's 0.2, and tvc_source gave C1 3.6 mV less than C2 at equal periods (a scratch bench of the loop's blocks with ideal REF and OSC at a fixed phase), about 1% of period. tt with the 374 ns reference locked in 49.6 us. Left out.
  - Attempt 2. The window stays shut until C2 has shared. Frames kept two periods, but for phases beyond half a period the window shrank by up to half a period. ff_wcs locked in 54.0 us with a locked error of 1.02%. Left out.
  - Attempt 3. The oscillator pulse starts on the first OSC edge after the frame start, rise or fall, and the next frame waits until C2 has shared. The pulse then begins within half a VCO period, C2's share ends by two VCO periods, and near lock frames last two periods with equal dumps before the two ramps. tt with the 374 ns reference locked in 15.0 us and its hold case read 0.43%. This is the design now.
- **Locked error near 0.4% with ff MOS and wcs passives at 1.32 V.** tb_lock at this crossing read 0.397% on the phase_gen of commit 40a2681 (make crossing-lock), and on the phase_gen of commit 02c7cdd 0.326, 0.374 and 0.355% with the first reference edge at tb_lock's 10 us and 333 and 667 ns later (make crossing-lock, extracted core, the rest schematic), against 0.5%. The clock came in from the slow side and settled on an error, not on zero. In the last windows the integrator held Vh where V3 - V4 was -1.13 to -1.21 mV, about 0.3% of period at this crossing. Most of that came from the hold switch. Vh locks at 0.31 V here, where the switch's PMOS half hardly conducts, so its NMOS half carried the channel charge alone. That charge came from C_H when the window opened, but half of it went to the parked output and the guard when the window shut. A scratch bench of ifdd_int alone (schematic, windows of 1 us every 2 us, V3 = V4 = 0.14 V, Vh at 0.315 V) moved Vh by +0.60 mV at each opening and -0.37 mV at each close, 0.52 mV a frame. With an ideal guard it moved 0.43 mV a frame, so the guard buffer's 25 mV offset at this Vh is a small term. The hold switch halves went from 0.3/0.5 to 0.15/0.13 um, the smallest the kit draws. The same bench then gave 0.26 mV a frame at ff_wcs and 0.03 mV at tt (0.09 mV before), and tb_ifdd_hold's drift at ff_hot rose from 0.054 to 0.063 mV in 50 us (signoff sim of build/ifdd/ifdd.toml). In tb_lock the null moved to -0.56 to -0.60 mV and the locked error to 0.127, 0.177 and 0.162% at the three phases. What remains is mostly the transconductor's own offset at a 0.31 V output. A scratch copy of tb_ifdd_int_dc that reads the crossing at 0.315 V instead of at the preset gives a gain of 55.7 dB and an offset of 0.38 mV there at ff_wcs.

## Flow

- **xschem netlisting the wrong kit.** The machine sets PDK to sky130A, so the Makefile's default was ignored. The Makefile now sets PDK itself.
- **Control-section measures could not read .param values.** We pass them with .csparam.

## cap_quad

- **First ramp of tb_cap_quad reading 0.076% low.** With 1 us between ramps, the tvc_source output still carried 0.3% of extra current from the ramp before, which the first ramp never saw. The ramps now start 6 us apart, and the four plates agree to 1e-4% on the schematic.
- **One ramp of four reading 0.008% off.** The ideal steering switches flipped at the first time point past mid-edge, anywhere within their 1 ns control edge. The control edges are now 1 ps long.
- **0.84 fF between neighbouring plates.** Adjacent TopMetal1 plates 2.6 um apart coupled C1 to C3 and C4 and C2 to both. The sequence charges C1 and C2 at different times, so this moved V3 - V4 in tb_ifdd_core by 0.4 mV at ramps of 0.5 us. A TopMetal1 mesh on vss now runs between all units on a 20.6 um pitch, and the plates no longer couple.
- **Magic's MIM.e on the dummy straps.** Magic's full rules flag the TopMetal1 straps where they cross the 0.2 um MIM border to reach a dummy plate, though the strap is that plate's own metal. The kit's KLayout deck, which signs off, finds no MIM.e there.

## tvc_source layout

- **Cnt.c on the cascode contacts.** Contact strips as long as the 8 um diffusion put their end cuts 0.065 um from the diffusion edge, since Magic sets cuts that far inside a contact area. Every contact strip now stops 0.07 um short of the diffusion's ends.
- **3.2 fF between itvc and ib.** The itvc and ib buses first ran side by side, so the ramp on itvc pushed charge into the mirror gates. The itvc bus now runs 1.1 um below the ib bus, which leaves 2.0 fF, mostly the cascodes' own drain metal beside their gates.

## ifdd_core layout

- **core_offset of 0.78% in tb_ifdd_core.** The first drawn core gave V3 - V4 = 2.9 mV at ramps of 0.9 us (extracted, tt), against 0.002% with every block from its schematic. Runs with parts of the extraction taken out traced all of it to the wiring between C1 and C3 (0.47 fF, 0.33 mV) and between C1 and itvc (0.46 fF, 0.39 mV). While C1 ramps in the integration window it pulls C3 along, and while C2 ramps during C1's share, itvc pulls C1 and C3. The quad's plate-to-plate coupling added 0.4 mV at 0.5 us. We separated C3 and C4 from the rest: they leave the row upwards on metal4, C1 and C2 go down on metal2, itvc down on metal4 to a metal5 track at the bottom. The share and steering switches keep their contacts 0.6 um off the gate, neighbours face each other with the same net, and the quad got its vss mesh. The core now couples C1 to C3 with 0.14 fF and C1 to itvc with 0.22 fF, and tb_ifdd_core reads 0.077% at tt.
- **Junction of a dummy switch on one side only.** Magic gives the whole junction of a net to the first device it meets whose source and drain both lie on that net. In a mirrored row that was the PMOS dummy on C3 and the NMOS dummy on C4. The row is now two equal periods in the same order, so C3 and C4 get the same devices' junctions.
- **C3 and C4 wiring unequal by up to 0.64 fF.** In the mirrored row the dump NMOS at one end pulled the itvc track to one side. Tracks of nets without a twin now span the whole row.
- **Metal3 area on single-riser tracks.** A track reached by one riser was 0.3 um square, under the 0.144 um2 of M3.d. Every track is now at least 0.6 um long.

## sequencer

- **The sequencer draws twice the power the plan gave it.** The plan counted 1.3 uW at 1 MHz for 40 flip-flops. The routed sequencer has 21, and the flow's power run at 1 MHz with the typical Liberty gives 2.570 uW, 1.666 uW of it in the flip-flops, which draw 47 to 83 nW each, mostly on their clock pins (`signoff sim signoff/peatagclock.toml seq_flow`). With the 3.41 uW that tb_lock measured at tt in the .ci/run of commit 3a8e23d the IP draws about 6.0 uW, above its 5 uW. signoff's power row judges the transistors alone and passes, but the IP with its sequencer misses the specification's row, which signoff/pending lists. Not mended yet.

## model

- **The integrator does not work for up to 7 us after init.** While init is high the folding node of ifdd_int and the pair's tail node sit near 0.84 V at tt, with the pair in triode. When init falls they take 3.5 us to fall to 0.27 V at about 0.17 V/us (model/block_pull.spice, schematic ifdd_int with the extracted core and quad). Until then the transconductor's gain is under 4% of its settled value, for 2.8 us at tt, 7 us at ss_cold and 1.1 us at ff_hot. Its output then carries an offset current of -50 nA at tt, -38 nA at ss_cold and -59 nA at ff_hot, which decays within 3 to 5 us. The falling tail node drags C3 and C4 through the pair's gate capacitance, by up to -0.23 V at tt and -0.28 V at ss_cold on open plates. In tb_lock to 25 us at tt (schematic, extracted core) C3 and C4 reach -0.145 V 3.7 us after init falls, and the first two windows move Vh by -6 and -23 mV. Not mended in this cut. The model carries the three curves from the block run. Keeping the folding nodes at their operating point while init is high would remove all three.
- **A window can open before C4's first share.** The window waits for the first share of C1 only. When the first oscillator pulse ends after the second reference rise, C4 is still at 0 V in the first window, so the loop first pushes a slow clock slower. In the model at tt from a 0.9 MHz preset, the clock goes from 10% to 17.6% slow before it turns (tests/cases/model_tt.txt, model). Fix: the next frame waits until C2 has shared, so the first window also holds a sample in C4.
- **The model's lock time misses the transistors' at ss_cold and ff_hot.** The CI run of commit 554febb gave model_agreement of 12.1% at tt, 76.5% at ss_cold and 41.7% at ff_hot (limit 15%). We compared the model's clock and windows with tb_lock runs to 36 us at ss_cold and 30 us at ff_hot, and to 24 us at tt, that save C3, C4, Vh, the window, init and REFD (extracted core). Three attempts are recorded, each against the tb_lock lock times of that CI run (18.26, 24.71 and 14.28 us at tt, ss_cold and ff_hot), with block runs of the same design, before the guard and tail change of ifdd_int (Whole circuit, below).
  - Attempt 1 (the model as built) is the CI figure above.
  - Attempt 2. The offset-current curve ended 10 us after init, where at ss_cold it still read -2.75 nA, and the model held that value for ever, which left a static error of 0.66%. block_pull now reads the curves to 24 us. REFD has no reset, and it powered up high at ss_cold and low at tt and ff_hot, which moves the loop's start by one reference period. The model now takes REFD's state from the same corner's tb_lock run. The VCO's first periods after its start are 2 to 3 times shorter than the table gives at ss_cold, so the model takes the clock edges of a VCO block run whose vh follows block_int's preset curve. The model then gave 20.30, 34.71 and 21.55 us, 11.2, 40.5 and 50.9% off.
  - Attempt 3. That block run's edges were 2 to 3% slow against tb_lock, which put init's fall 0.45 us late at ss_cold and the first working window 16.8 mV short of the transistors' 30 mV. block_start now runs bias_core with its own consumers, and ifdd_int sets vh from its own preset. Its edges lie within 0.06 us of tb_lock's up to the loop's start at tt and ss_cold, and 0.3 us late at ff_hot. The model gave 19.21, 30.57 and 22.52 us, 5.2, 23.7 and 57.7% off. At ss_cold the model's first working window now moves Vh by -30.8 mV against tb_lock's -30.0 mV, but the next two move it by -20.5 and -10.4 mV against -13.4 and -1.5 mV, so the model overshoots. At ff_hot its first window moves Vh by -24.2 mV against -8.1 mV and the clock overshoots 1.9%, where tb_lock settles within 0.3%. The ready and offset curves come from a copy of ifdd_int fed from ib_vco with its inputs at 0.2 V, while in the loop C3 and C4 are pulled below vss after init, which may explain part of this. We have not checked it. The lock time also depends steeply on the oscillator's phase at the loop's start. Model runs with the first periods' speed-up scaled by 0.4 and 0.6 moved the loop's start by about 0.35 us and the lock time at ss_cold from 27 to 47 us. The .ci/run of commit 3a8e23d, with the code of attempt 3 on the present design (the guard and tail change raised L by 8%), gave 11.4, 51.6 and 39.7% (model 20.4, 37.7 and 22.5 us against tb_lock 18.3, 24.9 and 16.1 us). model_agreement stays unmet.
  - Attempt 4. The model went back to its equations (design review R28). It replays no block curve and copies no state bit, and REFD and the reference divider start from reset. gm and I_tail come from a sweep of the input common mode, the share from the measured plate capacitances (beta 0.455 at tt), and the VCO's response from a ramp of Vh in the VCO's block run. The model bench's tb_lock now ends 36.5 us after the first reference edge. On the present circuit it gave 36.3, 17.1 and 35.3% at tt, ss_cold and ff_hot (model 11.64, 20.63 and 10.43 us against tb_lock 18.27, 24.87 and 16.12 us; from loop_en 6.14, 12.53 and 4.85 us against 12.91, 18.25 and 10.54 us; build/model_tt, build/model_ss_cold, build/model_ff_hot). The rest of this item explains the gap.
  - Attempt 4, tt and ff_hot. loop_en rises within 0.15 us of tb_lock's, and the model's preset error (-3.1% at tt, +4.2% at ff_hot) matches the transistors' (-2.9% and +4.5%). In the first two windows the transistors' clock then jumps the wrong way, to +6.6% at tt and +11.0% at ff_hot, which is the integrator's offset current and the pull on C3 and C4 after init (ifdd_int above). From there both decay at about the same rate per frame, and at ff_hot both undershoot to -0.5%.
  - Attempt 4, ss_cold. The transistors' first periods are 64% fast while bias_core settles, so loop_en rises 1.5 us sooner than in the model. After an overshoot to +2.2% the transistors' error falls only by a factor of about 0.83 every 2 us, from 1.2% at 18 us to 0.25% at 34 us, where the model's falls by about 0.55. The integrator's offset current at ss_cold settles over about 10 us after init, which fits this tail. tb_lock's locked error at 36.5 us is 0.52% at ss_cold, so this span shows the lock time but not a settled locked error.
  - The model now leaves out what the circuit should not do, so its agreement must be judged on the circuit that mends R25 to R27. model_agreement stays unmet on this circuit.
- **A window integrates a pair of samples from different frames.** In the model at tt from a 0.9 MHz preset, C3 takes its second sample while C4 still holds its first, because the second oscillator pulse ends after the next reference rise. The second and third windows then move Vh up by 42 mV, which slows a slow clock further, before the loop turns. The sweep has cases that may share this cause, which we have not checked: at ss_cold the model does not lock within 55 us from presets of 0.7, 1.1 and 1.3 MHz, and at ff_hot it settles 10.6% off from 1.2 MHz (doc/model_sweep.md, model). Fix: C3 and C4 take their samples only as a pair from the same frame (design review R26). The model counts a sample only after a share that follows its pulse, but it does not yet hold the pair rule, which must follow phase_gen's mended frame logic.
- **The VCO leads its control voltage.** After Vh ramps down by 50 mV over 1 us, the clock's next period is 4.3% shorter than the new frequency gives, and the clock stays about 0.1 period ahead of one that follows f(Vh) at once (model/block_vco.spice, schematic vco with bias_core, tt). The lag is -1.30, -1.42 and -1.20 us at tt, ss_cold and ff_hot. We have not traced its cause in the VCO. The model takes it as a phase offset proportional to the change of f(Vh).
