# Real-number model

model/peatagclock_model.sv is a real-number SystemVerilog model of the whole loop, built on the iFDD's equations. It steps time in 2 ns steps and instantiates the sequencer's own RTL (rtl/sequencer.sv) unchanged, clocked by the model's OSC. Icarus Verilog (iverilog -g2012) compiles it. Every parameter is a figure or a curve from an ngspice run of a block at the same corner, which the model bench makes before it runs the model. The model replays no waveform of a block and copies no state from the tb_lock run that it is compared with.

## Equations

REF and OSC are phase accumulators. REF advances by fref dt from its first edge and is high for the duty cycle of each period. OSC starts at the first clock edge of the VCO's block run after power-up and advances by f(Vh) dt, with f(Vh) interpolated in the VCO table. Each change of f(Vh) also sets the clock's phase back by the tuning lag times that change, which for changes slower than the lag is a first-order response. A negative lag puts the phase ahead. REF rises and both OSC edges are placed inside a step by interpolation, and the step is split at them, so the ramps and the window start and stop at the edges and not at step boundaries.

The frame rules are those of phase_gen:

- The reference divider toggles on every REF rise and ref4 on every second one, whatever the frames do. The frame logic is held reset while loop_en is low.
- A frame starts on a REF rise once the oscillator pulse of the last frame has ended and C2 has shared it, and REFD is high for that one period. OSCD is high for one OSC period from the first OSC edge after the frame start, rise or fall.
- C1 charges at K while REFD is high and OSCD low, C2 while OSCD is high and REFD low, both clipped at the top of the ramp.
- C1 shares with C3 once a frame, while REF is high in the period after REFD falls, and is cleared while REF is low. C2 shares with C4 in the half period of OSC that follows OSCD, and is cleared in the next half.
- A share leaves both plates at their charge-weighted mean, V3 = (C1 V1 + C3 V3) / (C1 + C3), with each plate's capacitance as measured with its switches, the integrator's input pair and its wire. So beta = C1 / (C1 + C3) is below 1/2.
- init clears C3 and C4. The window is a REFD pulse once both C3 and C4 hold a sample, shut once an oscillator pulse has begun and ended inside it.

In the window the integrator moves Vh by

    dVh/dt = (I_tail(Vcm) / C_H) tanh(gm(Vcm) (V3 - V4) / I_tail(Vcm)),   Vcm = (V3 + V4) / 2

with gm and I_tail interpolated in the block run's sweep of the input common mode, and Vh clipped to the range that the integrator can drive. While init is high Vh sits on the settled preset.

The model prints L = (gm Tref / C_H) K Tref kV / fref with gm at Vcm = K Tref / 2, the middle of the range that V3 and V4 hold in lock, and L_low and L_high, its ends over 0 to K Tref. For a small step the frame equation is

    z^2 - (2 - beta - a beta L) z + (1 - beta + (1 - a) beta L) = 0

where a (0.5 to 1) is the part of a correction that reaches the oscillator pulse timed during the window. At L = 0.05 its larger root is 0.946 for any a and beta near 1/2, and tests/model.test checks that a 2% step decays at that rate.

## Parameters

The parameter file holds `name = value` lines and the curves as `vco = vh f` and `transconductor = cm gm tail` points in rising order. A missing figure, an unknown name, a short or garbled line or a curve out of order stops the model with a non-zero exit, and the model bench stops on a block log that lacks a figure or holds a point that is no number.

| Name | Meaning | Measured in |
|---|---|---|
| k_v_per_us | K, slope of the C1 ramp from 0.1 to 0.9 us | model/block_tvc.spice: bias_core, tvc_source into C1 of cap_quad |
| ramp_max_v | ramp voltage where its slope has halved | model/block_tvc.spice |
| transconductor | gm (uS) and tail current (nA) at input common modes from -0.1 to 0.7 V in 50 mV steps, output held at 0.6 V | model/block_int.spice |
| c_h_pf | capacitance of the hold node from its admittance at 1 MHz, window and init low | model/block_int.spice |
| preset_v | Vh while init is high, at DC | model/block_int.spice |
| vh_min_v, vh_max_v | Vh where 0.1 V of input drives less than half the tail current | model/block_int.spice |
| c1_ff to c4_ff | each plate's capacitance at 1 MHz at 0.2 V, every switch open, with the integrator's pair biased and the top level's wires on C3 and C4 | model/block_share.spice: tvc_source, ifdd_core, cap_quad and ifdd_int |
| vco, kv_mhz_per_v | f(Vh) from 0.2 to 0.9 V in 50 mV steps, and kV from points 10 mV either side of 1 MHz | model/block_vco.spice, as tb_vco |
| osc_duty, osc_start_us | VCO duty cycle near 1 MHz, first clock edge after a 5 us supply ramp | model/block_vco.spice |
| vco_lag_us | phase of the clock, 7 to 12 periods after a 50 mV ramp of Vh over 1 us, behind a clock that follows f(Vh) at once, over the change of frequency | model/block_vco.spice |

Every run of the model bench makes these runs again at its corner and caches nothing.

## Use

| Command | What it runs |
|---|---|
| `signoff sim signoff/peatagclock.toml model --corner tt --samples 0` | block runs, the model and one tb_lock run; prints agreement_pct |
| `make model` | block runs and the model at tt |
| `make model-sweep` | block runs at tt, ss_cold and ff_hot and the model over presets, duty cycles and a late reference, into build/model/sweep.csv and doc/model_sweep.md |
| `tclsh model/run_model.tcl FILE +duty=0.38 +wait_us=1000 +preset_mhz=0.8 +burst_us=56 +trace=EDGES` | the model alone on a parameter file |

The model's timeline is tb_lock's. rst_n rises at 6 us, the reference starts wait_us later (4 us by default) and runs for burst_us (56 us by default). The lock time and the locked error follow meas/lock_figures.tcl: lock from the first reference edge to the first clock edge after which every period lies within 1% of the reference period, and the error of the last 10 whole clock periods. The model also prints lock_time_enable_us, the same clock edge counted from loop_en's rise, and enable_us, the time from the first reference edge to that rise.

## Comparison with the transistors

The model bench runs tb_lock of the whole circuit beside its block runs, at a lower priority. Its deck is tb/tb_lock.spice with loop_en saved and its end moved to 30 us after the first reference edge, which holds a lock time of up to 20 us with 10 us of locked periods after it. A lock time that leaves less than 10 us of the run after it fails the bench. The model then runs over the same 30 us burst.

The bench prints the model's and tb_lock's lock times from the first reference edge (model_lock_time_us, transistor_lock_time_us) and from loop_en (model_lock_time_enable_us, transistor_lock_time_enable_us), and each side's delay from the first reference edge to loop_en, so that the start and the loop can be judged apart. agreement_pct compares the lock times from the first reference edge, and agreement_enable_pct those from loop_en.

## Limits

- The VCO's response to Vh is a phase offset proportional to the change of frequency, fitted on one 50 mV ramp about 1 MHz. Its shape inside the first microsecond is not modelled.
- The VCO runs on its table from its first clock edge. Its faster start while bias_core settles is left out, so the oscillator's phase at the loop's start is that of a settled clock.
- Switch charge injection, the coupling between plates and the plates' change of capacitance with their voltage are left out.
- REF's duty cycle only sets how long C1 shares with C3 and is cleared. The locked period does not depend on it.
- C_H leaves out the gate of the VCO's tuning device (about 1% of C_H).
- Thermal noise and mismatch are not modelled, so the locked error is that of the frame rules alone.

## Figures

The model bench ran at tt, ss_cold and ff_hot on the present circuit (`signoff sim signoff/peatagclock.toml model --corner CORNER --samples 0 --out build/model_CORNER`), with bias_core, ifdd_int, phase_gen and the VCO as schematics and tvc_source, cap_quad and ifdd_core as extracted layouts. Its block runs gave these figures.

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| K (V/us) | 0.379 | 0.285 | 0.534 |
| top of the ramp (V) | 1.15 | 1.04 | 1.26 |
| gm at 0, 0.2 and 0.6 V common mode (uS) | 1.693, 1.690, 1.649 | 1.524, 1.522, 1.453 | 1.885, 1.886, 1.853 |
| gm at -0.1 V common mode (uS) | 1.456 | 1.072 | 1.666 |
| I_tail at 0.2 V common mode (nA) | 108.3 | 88.6 | 139.5 |
| C1, C3 with switches, pair and wire (fF) | 389.5, 465.8 | 426.8, 502.8 | 352.2, 428.7 |
| beta | 0.455 | 0.459 | 0.451 |
| C_H (pF) | 2.022 | 2.223 | 1.822 |
| preset (V) | 0.596 | 0.600 | 0.611 |
| kV at 1 MHz (MHz/V) | 1.552 | 1.581 | 1.520 |
| tuning lag (us) | -1.30 | -1.42 | -1.20 |
| first clock edge after power-up (us) | 7.24 | 11.66 | 3.11 |
| L, and its ends over 0 to K Tref | 0.491 (0.487 to 0.493) | 0.310 (0.308 to 0.311) | 0.838 (0.829 to 0.842) |

The pair's gate and the switches add about 76 fF to C3 and C4, so beta is 0.45 to 0.46 and not 1/2. The tuning lag is negative at every corner. After Vh ramps down by 50 mV over 1 us at tt, the clock's next period is 4.3% shorter than the new frequency gives, and the clock then stays about 0.1 period ahead of one that follows f(Vh) at once.

| Corner | Lock time from the first reference edge, model against tb_lock (us) | Lock time from loop_en, model against tb_lock (us) | loop_en after the first reference edge, model and tb_lock (us) | agreement_pct (%) |
|---|---|---|---|---|
| tt | 11.64, 18.27 | 6.14, 12.91 | 5.50, 5.36 | 36.3 |
| ss_cold | 21.60, 23.98 | 13.51, 17.37 | 8.09, 6.61 | 9.9 |
| ff_hot | 10.43, 14.25 | 4.85, 8.66 | 5.58, 5.59 | 26.8 |

In the .ci/run of commit 859fde1 the model locks 2 to 7 us sooner than the transistors. loop_en rises within 0.15 us of tb_lock's at tt and ff_hot and 1.5 us later at ss_cold, where the transistors' first periods are 64% fast while bias_core settles (design review R27). The loop part differs because the transistors' first windows push the clock the wrong way, by the integrator's state after init (design review R25), which the model leaves out by design (doc/failures.md, model). model_agreement stays unmet on this circuit.

doc/model_sweep.md lists the model over presets from 0.7 to 1.3 MHz, duty cycles of 38, 50 and 63% and a 1 ms wait, on the same block figures, with the frame rules above. The duty cycle moves no lock time. Every preset locks within 32 us at every corner, and the 1 ms wait gives 11.9, 19.3 and 12.2 us at tt, ss_cold and ff_hot. No transistor run has checked these cases.
