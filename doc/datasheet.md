# peatagclock datasheet

peatagclock is the 1 MHz system clock of a passive UHF RFID tag on IHP SG13G2. It needs no trim. At power-up a current-starved relaxation VCO locks to the 1 MHz clock that the tag's demodulator recovers from the reader's preamble. A frequency-locked loop with an integrating frequency difference detector (iFDD) compares the periods of the two clocks, so the duty cycle of the reference does not move the locked frequency. When the reference stops, the control voltage Vh is frozen on a 2 pF hold capacitor and the clock runs on while the tag replies.

The circuit holds 702 sg13_lv MOS, rppd resistors and cap_cmim capacitors. A start-up sequencer written in SystemVerilog enables the loop, flags lock and asserts hold. tvc_source, cap_quad and ifdd_core are drawn (doc/layout.md), and the other blocks are schematics.

## Ports

| Port | Direction | Description |
|---|---|---|
| vdd | supply | 1.08 V to 1.32 V |
| vss | ground | |
| ref_in | input | 1 MHz reference from the demodulator |
| rst_n | input | tag power-on reset, active low |
| clk_out | output | system clock |
| lock | output | high once 16 reference cycles hold 16 VCO cycles within one count, stays high in hold; the clock can still be several percent off when it rises |
| hold | output | high while the reference is absent and Vh is frozen |

## Operating conditions

| Condition | Range |
|---|---|
| Supply | 1.08 V to 1.32 V |
| Temperature | 0 C to 70 C |
| Reference | 1 MHz, duty cycle 38% to 63%, rail to rail |
| Reference source | the demodulator's output stage, about 20 kOhm and 0.45 pF of wiring, with edges of about 20 ns |
| clk_out load | 100 fF plus one sg13g2 buffer input |
| Reset | rst_n released after the supply has settled |

The benches ramp the supply in 5 us, release rst_n at 6 us and start the reference at 10 us. The reference may start later, because Vh waits at its preset until then.

## Normal operation

**Power-up.** The beta-multiplier bias core starts with the supply ramp and feeds every analog block. While rst_n is low, and after it until the reference arrives, the sequencer holds init high. init presets Vh to a bias-derived voltage near the middle of the VCO's range and clears C1 to C4. The VCO's 1 MHz point moves with the rppd and cap_cmim corners, which no preset without trim can follow, so the clock starts within a few percent of 1 MHz at typical passives and up to about 29% slow with ff MOS and wcs passives.

**Lock.** After two changes of ref4, the reference divided by four, init falls and loop_en rises, about 4 us after the first reference edge. A frame of the iFDD starts on a REF rise and holds one reference period and one VCO period, the first after the frame start. One current source charges C1 while only the reference pulse is high and C2 while only the VCO pulse is high, so V1 - V2 is proportional to the difference of the two periods. The next frame waits for the end of the VCO pulse, so the pulses pair up however far the clock is off. C1 and C2 then share their charges with C3 and C4, and a transconductor integrates V3 - V4 onto the hold capacitor during the next reference period. A slow clock lowers Vh, which speeds the VCO up, because its tuning slope is negative. A frame lasts two reference periods, sometimes three. lock rises when 16 reference cycles hold 16 VCO cycles within one count, after at least 8 changes of ref4. It is a status flag. The lock time and the locked error in the results are measured on the clock itself.

**Hold.** When ref4 has not changed for 8 VCO cycles, the sequencer lowers loop_en and raises hold. A frame whose reference pulse has not ended is never transferred, so a reference that stops in the middle of a period leaves Vh untouched. Vh then drifts only by leakage, and the clock keeps its frequency while the tag backscatters. Two changes of ref4 return the loop to tracking, and C3 and C4 keep their samples through hold.

## Power by block

`make power-blocks` runs a copy of tb_lock at tt (1.2 V, 27 C) to 30 us, on a copy of spice/peatagclock.spice in which each block's vdd pin is fed through its own 0 V source. Each source's current is averaged over 24 to 30 us, three frames of the loop. As in tb_lock, tvc_source, cap_quad and ifdd_core are extracted layouts and the other blocks schematics. The table comes from one such run of the design of commit 02c7cdd, whose circuits are those of the sign-off run below.

Over that window the clock ran 1.3% fast, so the loop had not settled to its locked error yet. The parts of the VCO's and phase_gen's power that follow the frequency read up to about 1.3% high for that reason.

| Block | Power (uW) | Share (%) |
|---|---|---|
| bias_core | 0.185 | 5.0 |
| tvc_source | 0.308 | 8.4 |
| ifdd_core and cap_quad | 0.000 | 0.0 |
| ifdd_int | 0.964 | 26.2 |
| phase_gen | 1.023 | 27.8 |
| vco, with the clk_out driver | 1.196 | 32.5 |
| sequencer_io buffers | 0.001 | 0.0 |
| sequencer logic | 2.570, from the flow's power run | |
| whole circuit, from the vdd source | 3.677 | 100.0 |

The blocks' currents add up to the supply current within 1 nW. ifdd_core draws no current from vdd, because its switch gates are driven by phase_gen and the ramp current comes from tvc_source. ifdd_int takes 800 nA on average, against a budget of 0.05 uW for the transconductor. Its schematic holds static branches beside the transconductor's tail (bias diodes, cascode biases, the sinks, the guard amplifier with its 150 nA tail and the replica of the VCO's tuning device), and this run does not split its current further.

The sequencer runs in d_cosim, so no transistor-level run includes its power. Its row is the flow's power run on the routed sequencer (typical Liberty, 1.2 V, 25 C, OSC at 1 MHz, doc/sequencer.md), 2.57 uW, mostly in the clock pins of its 21 flip-flops. With it the IP draws about 6.3 uW at tt (3.69 uW on transistors in the sign-off run below and 2.57 uW from the flow), above the specification's 5 uW, so the power row is missed and stays in signoff/pending.

## Clock noise

ngspice has no periodic noise analysis and its devices are silent in a transient, so the clock's jitter is an estimate from .noise, made by `make noise` (tb/tb_vco_noise.spice and meas/noise.tcl) on the schematics of the VCO and bias_core.

The bench first runs the VCO from bias_core, as tb_vco does, and steps Vh to its 1 MHz point. There it measures the ramp's slope over the 40 mV below the threshold. It then freezes the oscillator. Timing capacitor CA is held at the comparator's trip point by a source and the latch output that steers the ramp current into CA is held high. Two .noise runs follow:

- The noise at the output of the comparator's first stage, integrated over the band that the comparator's own response leaves and referred to CA through the comparator's gain at the clock frequency, gives sigma_V. Each edge moves by sigma_V over the slope. The gain is read at 1 MHz because a ramp lasts half a period, too short for the comparator's slower paths to act.
- The noise of the current that CA takes. Integrated over one period through the window sin(pi f T) / (pi f), it gives the charge error of a period, and the period moves by that charge over the ramp current.

A third term is the kT/C that the reset switch leaves on the capacitor when a ramp starts, with C taken as the ramp current over the slope. Each period holds two ramps with their own capacitor and comparator, so the comparator and reset terms count twice in power. The band starts at 10 kHz. Slower noise moves runs of periods alike and counts as wander, which the loop corrects within a few frames while locked. A lone rppd in the same run shows 4kTR within 0.1%, so the resistors' thermal noise is in the figures.

| Corner | Vh at 1 MHz (V) | Slope (V/us) | Ramp current (nA) | Comparator (ns) | Ramp current noise (ns) | Reset kT/C (ns) | Period jitter, rms (ns) | Of the period (%) |
|---|---|---|---|---|---|---|---|---|
| tt | 0.576 | 0.512 | 122.4 | 1.98 | 4.21 | 0.36 | 4.67 | 0.47 |
| ss_cold | 0.558 | 0.411 | 106.9 | 2.54 | 4.49 | 0.41 | 5.17 | 0.52 |
| ff_hot | 0.639 | 0.643 | 139.7 | 1.95 | 4.16 | 0.32 | 4.61 | 0.46 |

The noise of the ramp current dominates. It is about three times the shot noise of 122 nA, because the timing current is the difference of the bias mirror and the tuning device and carries the noise of both, and of the bias core, through the mirror's gain of two. Averaged over the 10 reference cycles of the locked error, the jitter falls by about the square root of 10, to about 0.15% of the period. The estimate leaves out the noise of Vh, which an ideal source holds in the bench, and the comparators' behaviour while their inputs slew.

## Plots

The plots are made by `make plots RUN=FOLDER` (doc/plots.py). The lock, VCO and hold plots come from the `signoff run` of signoff/peatagclock.toml in the .ci/run of commit 859fde1 on a clean clone, and the model plots from `make model-sweep` (doc/model_sweep.md). The whole-circuit benches simulate tvc_source, cap_quad and ifdd_core as extracted layouts and the other blocks as schematics, and tb_vco the schematics of vco and bias_core.

### Lock

![Lock transient](plot_lock.png)

The period error of every clock period from the first reference edge in the tb_lock runs at tt, ss_cold and ff_hot, with the 1% band of the lock time. At ss_cold the VCO gives its first full period only after the first reference edge (doc/failures.md), so its first points lie far below the plot.

### VCO tuning

![VCO tuning curve](plot_vco.png)

The four points at which tb_vco measures the frequency at each corner: the ends of the range at 0.25 and 0.85 V and the two points 20 mV apart near 1 MHz that give kV. The lines between them are straight, so they show the range and the 1 MHz point, not the curvature.

### Hold and supply steps

![Hold and supply steps](plot_hold.png)

The period error of every clock period from the assertion of hold, in the tb_hold runs. The first 50 us are the hold drift, and the dotted lines mark the 30 mV supply step up and back down.

The worst single period after a step is off by 2.2% to 2.8% at the three corners, long after the step up and short after the step down. The supply-step figure of tb_hold compares the mean period over the 5 us before a step with the mean from 1 us to 6 us after it, so the worse of up and down reads 0.08% to 0.44% at the three corners in the same runs.

### Model lock time

![Model lock time against the preset](plot_sweep_preset.png)

![Model lock time against the duty cycle](plot_sweep_duty.png)

The model's lock time against the VCO preset (0.7 to 1.3 MHz) and against the reference duty cycle, at each corner with its loop gain L (make model-sweep, model). A run that does not lock within the burst would read 55 us. The model misses the transistors' lock time by up to 36% (model_agreement), so these curves show trends, not limits.

### Layout

The drawn blocks, from `make layout-pictures` (layout/picture.py):

![cap_quad](cap_quad.png)

![tvc_source](tvc_source.png)

![ifdd_core](ifdd_core.png)

## Results

The table is spec/table.md of the `signoff run` of signoff/peatagclock.toml in the .ci/run of commit 859fde1 on a clean clone. Transistor rows run tvc_source, cap_quad and ifdd_core as extracted layouts and the other blocks as schematics (signoff labels every row of this configuration "on the schematic"), model_agreement compares the model with one tb_lock run at each corner, and the sequencer rows come from its RTL and its routed flow database.

Two rows read differently from signoff's table, which gives both as met. hold_supply_step is judged on single periods, and the worst single period after a step is 2.2 to 2.8% off at the three corners (see the hold plot), while the bench's figure is the mean period from 1 to 6 us after a step. The power row covers the IP with its sequencer (see power by block). Both stay in signoff/pending.

REFD and the frame logic are held reset while loop_en is low, so the lock times do not depend on their power-up state. Each lock time and locked error is for the one reference phase that its run took, and the lock time moves with that phase by several us at tt. On the phase_gen of commit 40a2681 a VCO rise a few ns before the REF rise of a frame after lock threw the clock more than 1% off at tt without mismatch, also in mismatch sample 2. The present frame logic mends it, and the reference phases in the README's runs meet every row.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| function_typical | at least 1 | 1 | | tt | 1 | 1 | met |
| function_corners | at least 1 | 1 | | every corner | 1 | 1 | met |
| lock_time | at most 45 | 23.98 | us | ss_cold | 14.203 | 23.982 | met |
| locked_error | at most 0.5 | 0.0355 | % | ff_hot | 0.0141 | 0.0355 | met |
| locked_error_mismatch | at most 1.0 | 0.4010 | % | tt sample 6 | 0.0034 | 0.4010 | met |
| loop_ripple | at most 1.0 | 0.0264 | % | ff_hot | 0.0138 | 0.0264 | met |
| bias_start | at least 1 | 1 | | every corner and ramp | 1 | 1 | met |
| amp_stability | at least 45 | 73.82 | deg | tt | 73.82 | 80.62 | met |
| vco_covers_low | at most 1.0 | 0.673 | MHz | ff_hot | 0.512 | 0.673 | met |
| vco_covers_high | at least 1.0 | 1.437 | MHz | ss_cold | 1.437 | 1.557 | met |
| power | at most 5 | about 6.3, 3.686 on transistors and 2.57 from the flow | uW | tt | | | missed with the sequencer, pending |
| hold_drift | at most 1.0 | 0.1086 | % | ff_hot | 0.0604 | 0.1086 | met |
| hold_supply_step | at most 1.0 | 2.2 to 2.8 on single periods (mean from 1 to 6 us 0.4407) | % | every corner | 0.0846 | 0.4407 | missed on single periods, pending |
| model_agreement | at most 15 | 36.25 | % | tt | 9.92 | 36.25 | missed, pending |
| sequencer_bench | at most 0 | 0 | | RTL | | | met |
| sequencer_reset | at most 0 | 0 | | RTL | | | met |
| sequencer_setup_slack | at least 0 | 318.41 | ns | slow | | | met |
| sequencer_hold_slack | at least 0 | 0.1126 | ns | fast | | | met |
| sequencer_route | at most 0 | 0 | | | | | met |
| locked_error_stretch | at most 0.05 | 0.0295 | % | tt | | | met (stretch) |
| power_stretch | at most 2.5 | 3.686 | uW | tt | | | missed (stretch) |

tb_stability's guard follower has a margin of 73.8, 80.6 and 74.9 degrees at tt, ss_cold and ff_hot, and its preset follower 91.9, 91.4 and 92.3 degrees.

The drawn blocks' own configurations ended SIGNOFF PASS in the same .ci/run.

| Row | Configuration | Limit | tt | ss_cold | ff_hot | Source |
|---|---|---|---|---|---|---|
| tvc_headroom (V) | tvc_source | at least 0 | 0.469 | 0.443 | 0.431 | extracted |
| quad_match (%) | cap_quad | at most 0.1 | 0.000079 | 0.000104 | 0.000074 | extracted |
| core_offset (%) | ifdd_core | at most 0.2 | 0.077 | 0.066 | 0.039 | extracted |

The model bench gave these figures in the same run (model).

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| model lock time (us) | 11.64 | 21.60 | 10.43 |
| transistor lock time (us) | 18.27 | 23.98 | 14.25 |
| agreement (%) | 36.27 | 9.91 | 26.79 |
| model lock time from loop_en (us) | 6.14 | 13.51 | 4.85 |
| transistor lock time from loop_en (us) | 12.90 | 17.37 | 8.66 |
| L | 0.491 | 0.310 | 0.838 |
| K (V/us) | 0.379 | 0.285 | 0.534 |
| kV at 1 MHz (MHz/V) | 1.552 | 1.581 | 1.520 |
