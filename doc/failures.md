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

## Flow

- **xschem netlisting the wrong kit.** The machine sets PDK to sky130A, so the Makefile's default was ignored. The Makefile now sets PDK itself.
- **Control-section measures could not read .param values.** We pass them with .csparam.
