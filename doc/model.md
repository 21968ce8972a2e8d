# Real-number model

model/peatagclock_model.sv is a real-number SystemVerilog model of the whole loop. It steps time in 2 ns steps and instantiates the sequencer's own RTL (rtl/sequencer.sv) unchanged, clocked by the model's OSC. Icarus Verilog (iverilog -g2012) compiles it. The block figures come from ngspice runs of the blocks at the same corner, which the model bench makes before it runs the model.

## Equations

REF and OSC are phase accumulators. REF advances by fref dt from its first edge and is high for the duty cycle of each period. While init is high, OSC runs on the clock edges of a block run of the VCO's start, so its phase is k at the k-th edge. From the first step after init falls it advances by f(Vh) dt, with f(Vh) interpolated in the VCO table. Rising edges are placed inside a step by interpolation, and the step is split at them, so the ramps and the window start and stop at the edges and not at step boundaries.

The frame rules are those of phase_gen's gates and latches:

- REFD toggles on every REF rise, ref4 on every REFD fall, OSCD on every OSC rise once the first reference pulse after loop_en has begun. REFD's flip-flop has no reset, and its power-up state is a run setting (+refd_start).
- C1 charges at K while REFD is high and OSCD low, C2 while OSCD is high and REFD low, both clipped at the top of the ramp.
- C1 shares with C3 while REFD is low and REF high, and is cleared while REF is low. C2 shares with C4 and is cleared in the same way on OSC. A share leaves both plates at their mean (beta = 1/2), and init clears C3 and C4.
- The window is a REFD pulse after the first share of C1, shut once an oscillator pulse has begun and ended inside that reference pulse.

In the window the integrator moves Vh by

    dVh/dt = g(t) (I_tail / C_H) tanh(gm (V3 - V4) / I_tail) + i_off(t) / C_H

and Vh is clipped to the range the integrator can drive. g(t) and i_off(t) are the transconductor's gain, against its settled gain, and its offset current, both measured against the time since init fell. The transconductor's folding and tail nodes take up to 7 us to reach their operating point after init,. Until then its gain is near zero, and for a few microseconds after that its output carries tens of nA whatever its input (doc/failures.md). The same falling tail node drags C3 and C4 through the pair's gate capacitance, so both plates follow the measured pull p(t) as well, on top of their shares.

While init is high Vh follows the preset's power-up curve, then sits at its settled value.

The model prints L = (gm Tref / C_H) K Tref kV / fref. For a small step the frame equation is

    z^2 - (3/2 - a L / 2) z + (1/2 + (1 - a) L / 2) = 0

where a (0.5 to 1) is the part of a correction that reaches the oscillator pulse timed during the window. At L = 0.05 its larger root is 0.946 for any a, and tests/model.test checks that a 2% step decays at that rate.

## Parameters

The parameter file holds `name = value` lines, the curves (vco, preset, pull, ready, offset) as `name = x y` points, and the start edges as `osc_edge = t_us` lines in rising time. A missing figure, an unknown name or a garbled line stops the model with a non-zero exit.

| Name | Meaning | Measured in |
|---|---|---|
| k_v_per_us | K, slope of the C1 ramp from 0.1 to 0.9 us | model/block_tvc.spice: bias_core, tvc_source into C1 of cap_quad |
| ramp_max_v | ramp voltage where its slope has halved | model/block_tvc.spice |
| gm_us | transconductance at V3 = 0.2 V, output at the preset | model/block_int.spice, as tb_ifdd_int_dc |
| i_tail_na | tail current of the input pair | model/block_int.spice |
| c_h_pf | capacitance of the hold node from its admittance at 1 MHz, window and init low | model/block_int.spice |
| preset_v, preset | settled preset, and Vh every 1 us from 1 to 30 us after a 5 us supply ramp | model/block_int.spice, as tb_ifdd_hold |
| vh_min_v, vh_max_v | Vh where 0.1 V of input drives less than half the tail current | model/block_int.spice |
| pull | C3 and C4 after init falls, switches open | model/block_pull.spice: ifdd_int, ifdd_core and cap_quad |
| ready, offset | gain and offset current of a second ifdd_int after init falls, from its output current at +10 and -10 mV of input, up to 24 us | model/block_pull.spice |
| vco, kv_mhz_per_v | f(Vh) from 0.2 to 0.9 V in 50 mV steps, and kV from points 10 mV either side of 1 MHz | model/block_vco.spice, as tb_vco |
| osc_duty, osc_start_us | VCO duty cycle near 1 MHz, first clock edge after a 5 us supply ramp | model/block_vco.spice |
| osc_edge | every clock edge from 6 to 24 us after a 5 us supply ramp, with bias_core feeding tvc_source, ifdd_int and the VCO, and ifdd_int holding vh on its preset | model/block_start.spice |

Every run of the model bench makes these runs again at its corner and caches nothing.

## Use

| Command | What it runs |
|---|---|
| `signoff sim signoff/peatagclock.toml model --corner tt --samples 0` | block runs, the model from both power-up states of REFD and one tb_lock run; prints agreement_pct for the state that tb_lock's REFD took (refd_start) |
| `make model` | block runs and the model at tt |
| `make model-sweep` | block runs at tt, ss_cold and ff_hot and the model over presets, duty cycles and a late reference, into build/model/sweep.csv and doc/model_sweep.md |
| `tclsh model/run_model.tcl FILE +duty=0.38 +wait_us=1000 +preset_mhz=0.8 +burst_us=56 +refd_start=1 +trace=EDGES` | the model alone on a parameter file |

The model's timeline is tb_lock's. rst_n rises at 6 us, the reference starts wait_us later (4 us by default) and runs for 56 us. The lock time and the locked error follow meas/lock_figures.tcl: lock from the first reference edge to the first clock edge after which every period lies within 1% of the reference period, and the error of the 10 clock periods that start at the first clock edge of the last 10 reference cycles.

## Limits

- The VCO follows Vh at once. Its tuning node settles in about 1.5 us after a step, which the model leaves out.
- With a forced preset (+preset_mhz) the start edges do not apply, so the clock runs on the table from osc_start_us, without the faster start that bias_core gives at ss_cold.
- Switch charge injection and the coupling between plates are left out.
- The pull is taken on open plates, which fall below vss and then leak slowly back. Plates above vss do not leak back, so the model holds the curve at its lowest point from there on. The pull also depends a little on the plates' own voltage, which the model ignores.
- REF's duty cycle only sets how long C1 shares with C3 and is cleared. The locked period does not depend on it, and the lock transient only through the part of the pull that C1 takes during the share.
- C_H leaves out the gate of the VCO's tuning device (about 1% of C_H).
- Thermal noise and mismatch are not modelled, so the locked error is that of the frame rules alone.

## Figures

The block runs of `make model-sweep` gave these figures (bias_core, ifdd_int and vco schematic, tvc_source, cap_quad and ifdd_core extracted layouts).

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| K (V/us) | 0.379 | 0.285 | 0.534 |
| top of the ramp (V) | 1.15 | 1.04 | 1.26 |
| gm (uS) | 1.693 | 1.526 | 1.888 |
| I_tail (nA) | 108.3 | 88.6 | 139.5 |
| C_H (pF) | 2.022 | 2.223 | 1.822 |
| preset, settled (V) | 0.596 | 0.600 | 0.611 |
| kV at 1 MHz (MHz/V) | 1.552 | 1.581 | 1.520 |
| first clock edge after 6 us, block_start (us) | 7.35 | 11.82 | 6.72 |
| integrator gain below 4% after init (us) | 3 to 4 | 6 to 7 | 1.7 |
| L | 0.492 | 0.310 | 0.841 |

With the block run's own preset, 50% duty and tb_lock's timing, the model locks in 20.4 us at tt, 42.6 us at ss_cold and 22.5 us at ff_hot with REFD powering up low, and in 18.3, 37.7 and 21.4 us with REFD high (model).

The model was compared with the transistors three times (doc/failures.md, model). The first version, without the clock's start, the integrator's behaviour after init and REFD's power-up state, locked in 12.9 us at tt on the same kind of block figures, 29% short of tb_lock. A tb_lock run to 25 us at tt with the plates and the window saved (schematic, extracted core) showed why. The loop is enabled 5.3 us after the first reference edge, C3 and C4 are then dragged to -0.145 V, and the first two windows move Vh by -6 and -23 mV, as the block run's pull and offset current predict. With those curves added, the .ci/run of commit 554febb gave agreement of 12.1% at tt, 76.5% at ss_cold and 41.7% at ff_hot. With the offset current read to 24 us, REFD's state from tb_lock and the start edges of block_start, the same design gave 5.2, 23.7 and 57.7% against that run's tb_lock lock times. On the present design, whose transconductor tail is 1.1 times the bias current, the .ci/run of commit 3a8e23d gave 11.4% at tt, 51.6% at ss_cold and 39.7% at ff_hot (model 20.4, 37.7 and 22.5 us against tb_lock 18.3, 24.9 and 16.1 us), so model_agreement stays in signoff/pending.

doc/model_sweep.md lists the sweep over presets, duty cycles and a 1 ms wait (model). At tt the model locks within 45 us from presets of 0.7 to 1.1 MHz, and at ff_hot from 0.7 to 1.1 MHz, with 1.2 and 1.3 MHz at 48 to 49 us. At ss_cold it locks within 45 us from 0.7, 0.9 and 1.0 MHz at 50% duty, in 51.8 us from 0.8 MHz, and not within the 56 us burst from 1.1 MHz and above, where the clock settles 5 to 11% off as C4's share falls inside the window and cancels most of each correction. No transistor run has checked these cases.
