# peatagclock

peatagclock is the self-calibrating 1 MHz system clock of a passive UHF RFID tag on IHP SG13G2. A current-starved relaxation VCO locks at power-up, through a frequency-locked loop with an integrating frequency difference detector (iFDD), to the 1 MHz clock that the tag's demodulator recovers from the reader's preamble. When the reference stops, the control voltage is held on a capacitor and the clock runs on while the tag replies.

```
 ref_in ──► phase_gen ──┬── chg1, chg2, dump ──► ifdd_core ◄── itvc ── tvc_source
            T-FFs,      ├── share1,2 clear1,2►  + cap_quad                ▲
            delay cells │                          │ V3, V4                │
 osc ──────►            └── window ─────────────► ifdd_int ── Vh ──► vco ──┼──► clk_out
   ▲        ref4 │                                C_H 2 pF                 │      osc
   │             ▼                                   ▲                     │
   │        sequencer (SystemVerilog, d_cosim) ── init, loop_en, lock, hold
   │                                                                       │
   └───────────────────────────── osc ◄────────────────────────────────────┘
 vdd ──► bias_core (beta multiplier, rppd, start-up) ── ib_tvc, ib_vco, ib_int
```

The iFDD compares periods in frames. A frame starts on a REF rise, and its reference pulse REFD lasts exactly one reference period. Its oscillator pulse OSCD lasts exactly one VCO period, from the first VCO edge after the frame start, rise or fall. One current source charges C1 while REFD is high and OSCD low and C2 while OSCD is high and REFD low, so V1 - V2 is K (Tref - Tosc) for any overlap of the two pulses. Each path shares its capacitor with C3 or C4 once, in the half period of its clock that follows the pulse, and clears it in the next half, on its own clock's edges. A folded-cascode transconductor integrates V3 - V4 onto the hold capacitor during the next frame's reference pulse. The VCO's tuning slope is negative, so a slow clock raises V4 and pulls Vh down, which speeds the clock up.

The next frame starts on the first REF rise after C2 has shared the oscillator pulse, so every pulse pairs with exactly one pulse of the other clock, also while the clock is tens of percent off, and no window is open while C3 or C4 takes its sample. Because the oscillator pulse starts on either edge, it begins within half a VCO period of the frame start, and near lock C2's share ends before the next REF rise, so a frame lasts two reference periods. It lasts three only while the clock is slow and the pulse began almost half a period late, or during acquisition. No share or clear is timed by a resistor or a starved gate, so every flip-flop clock and switch gate inside the IP has an edge of a few ns. The frame logic is reset while loop_en is low, and a free-running divider gives the sequencer the reference divided by four. The integrator's window opens only after the first share of C1. C3 and C4 are cleared by init alone, so they keep their samples through hold.

## Blocks

| Block | View | MOS | File |
|---|---|---|---|
| bias_core | xschem, sg13_lv MOS and rppd | 32 | xschem/bias_core.sch |
| tvc_source | xschem, drawn | 10 | xschem/tvc_source.sch, layout/tvc_source.tcl |
| cap_quad | xschem, four 375 fF cap_cmim, drawn | | xschem/cap_quad.sch, layout/cap_quad.tcl |
| ifdd_core | xschem, drawn | 22 | xschem/ifdd_core.sch, layout/ifdd_core.tcl |
| ifdd_int | xschem | 45 | xschem/ifdd_int.sch |
| phase_gen | xschem of sg13g2_stdcell cells at transistor level | 490 | xschem/phase_gen.sch |
| vco | xschem, with sg13g2_stdcell cells | 85 | xschem/vco.sch |
| sequencer | SystemVerilog, run in ngspice through d_cosim and Verilator, and through the kit's OpenROAD flow (107 cells, 21 flip-flops) | | rtl/sequencer.sv, flow/ |
| top level | hand-written SPICE with the kit's cparasitic wire loads between blocks | 18 | spice/peatagclock.spice, spice/sequencer_io.spice |

The whole circuit holds 702 MOS, against 855 in the first cut. The three drawn blocks pass the kit's KLayout DRC and netgen LVS, and the whole-circuit benches simulate their extracted layouts (capacitance only). doc/layout.md describes them.

## Ports

| Port | Direction | Description |
|---|---|---|
| vdd | supply | 1.08 V to 1.32 V |
| vss | ground | |
| ref_in | input | 1 MHz clock from the demodulator, duty cycle 38% to 63% |
| rst_n | input | tag power-on reset, active low |
| clk_out | output | system clock, drives 100 fF plus one sg13g2 buffer input |
| lock | output | high once 16 reference cycles hold 16 VCO cycles within one count, stays high in hold; the clock can still be several percent off when it rises |
| hold | output | high while the reference is absent and Vh is frozen |

## Results

The .ci/run of commit 859fde1 on a clean clone, with an empty HOME, took about 60 minutes on 8 cores with no other runs beside it. cap_quad, ifdd_core and tvc_source ended SIGNOFF PASS on their extracted layouts, and peatagclock ended SIGNOFF OPEN. It met 16 of its 19 binding rows at tt, ss_cold and ff_hot and over 8 mismatch samples, with tvc_source, cap_quad and ifdd_core extracted and the other blocks as schematics, and its faults group caught all three faults of that configuration. doc/datasheet.md holds the whole table, power by block, the clock-noise estimate and the plots.

| Row | Limit | Worst | Where |
|---|---|---|---|
| lock_time | at most 45 us | 23.98 us | ss_cold |
| locked_error | at most 0.5% | 0.036% | ff_hot |
| locked_error_mismatch | at most 1.0% | 0.401% | tt sample 6 |
| loop_ripple | at most 1.0% | 0.026% | ff_hot |
| amp_stability | at least 45 deg | 73.8 deg | tt (guard follower) |
| hold_drift | at most 1.0% | 0.109% | ff_hot |
| hold_supply_step | at most 1.0% | 2.2 to 2.8% on single periods, missed (pending) | every corner |
| power | at most 5 uW | about 6.3 uW with the sequencer, missed (pending) | tt |
| model_agreement | at most 15% | 36.3% | tt, pending |

model_agreement reads 36.3, 9.9 and 26.6% at tt, ss_cold and ff_hot. The model leaves out the integrator's offset current after init, which still sets the transistors' start (design review R25). It stays in signoff/pending.

The start of the loop is not clean yet. tb_lock prints the lowest V3 or V4 after init at -146.4, -118.7 and -148.7 mV at tt, ss_cold and ff_hot (down to -204.2 mV over the mismatch samples), Vh 55.7, 525.6 and 62.6 mV from its settled preset at the first reference edge, and tb_bias_start a start 5.9 us after a 100 ns ramp at ss_cold. These stay open in signoff/pending with the review's findings R24 to R27, R31 to R34 and R36.

Each lock time and locked error above is for the one reference phase that its run took, with the first reference edge at tb_lock's 10 us, and the lock time moves with that phase by several us at tt. On the phase_gen of commit 40a2681 a VCO rise a few ns before the REF rise of a frame after lock threw the clock more than 1% off at tt without mismatch, so the lock time, the locked error and the hold rows failed for such a phase. Mismatch sample 2 of that commit's run met the same event. The present frame logic mends it, and the phases that we ran at tt and at the ff_wcs crossing meet every row (Crossings and Reference phases below). Phases that we have not run are not known.

signoff passes two of the rows that we count as missed. The specification judges the supply step on single periods, and the worst single period after a step in tb_hold is 2.2 to 2.8% off at the three corners (the periods of the tb_hold waveforms, as in the datasheet's hold plot). signoff reads the bench's supply_step_pct, the mean period from 1 to 6 us after a step against the 5 us before it, which is 0.441% at worst (ss_cold). The power row covers the IP with its sequencer. tb_lock measures 3.69 uW on transistors at tt, and the sequencer adds 2.57 uW from the flow's power run (doc/sequencer.md), about 6.3 uW in all against 5 uW. Both rows are listed in signoff/pending.

REFD and the frame logic are held reset while loop_en is low, so the loop's start no longer depends on their power-up state. The divider that gives ref4 has no reset, which can move loop_en's rise by one reference period.

## Block figures

The blocks give these figures at the three corners. L is the loop gain per cycle, (gm Tref / C_H) K Tref kV / fref, with C_H at its 2 pF.

| Bench | Figure | tt | ss_cold | ff_hot | Source |
|---|---|---|---|---|---|
| tb_vco | fmin, fmax (MHz) | 0.557, 1.468 | 0.512, 1.437 | 0.673, 1.557 | schematic, signoff sim |
| tb_vco | kV at 1 MHz (MHz/V), Vh there (V) | 1.55, 0.576 | 1.57, 0.558 | 1.52, 0.639 | schematic, signoff sim |
| tb_vco | latch input 10 to 90% (ns) | 1.59 | 1.91 | 1.54 | schematic, signoff sim |
| tb_vco | df/f 3.5 us after a 30 mV step (%) | 0.113 | 0.205 | 0.137 | schematic, signoff sim |
| tb_tvc | K (V/us) | 0.390 | 0.293 | 0.552 | schematic, make ifdd-benches |
| tb_ifdd_int_dc | gm (uS) | 1.693 | 1.526 | 1.889 | schematic, make ifdd-benches |
| tb_ifdd_int_dc | tail current (nA) | 108.3 | 88.6 | 139.5 | schematic, make ifdd-benches |
| tb_ifdd_int_dc | gain, worse of 0.2 V and 0 V input (dB) | 66.6 | 64.5 | 62.5 | schematic, make ifdd-benches |
| tb_ifdd_int_dc | preset (V) | 0.596 | 0.600 | 0.611 | schematic, make ifdd-benches |
| tb_ifdd_hold | Vh drift in 50 us with the output parked, worse of V3 - V4 = +0.1 and -0.1 V (mV) | 0.18 | 0.018 | 0.054 | schematic, make ifdd-benches |
| tb_phase_gen | chg1 - chg2 time against Tref - Tosc (ns), worst of the fast, slow and drifting cases | -0.09 | | | schematic, signoff sim |
| tb_phase_gen | window open during a share, fast, slow and drifting cases (ns) | 0.00, 0.00, 0.00 | | | schematic, signoff sim |
| tb_phase_gen | break-before-make gap, share to clear (ns) | 0.44 | | | schematic, signoff sim |
| tb_phase_gen | power at 1 MHz (uW) | 0.98 | | | schematic, signoff sim |
| L | loop gain per cycle | 0.51 | 0.35 | 0.79 | gm, K and kV above |

The integrator's input-referred offset over 40 seeds at tt has a sigma of 0.706 mV (make int-offset, schematic), 0.18% of frequency at K Tref = 0.39 V.

## Crossings

`make crossings` ran each block's shortest bench once at the crossings of tb/crossings.toml: ff at 1.08 V and 70 C, ss at 1.32 V and 0 C, ss MOS with bcs passives at 1.08 V and 0 C, and ff MOS with wcs passives at 1.32 V and 70 C. Every block worked at every crossing, and no figure of these block benches crossed its limit. tb_tvc and tb_ifdd_core ran on the extracted layouts, the others on schematics.

| Bench | Figure | ff, 1.08 V, 70 C | ss, 1.32 V, 0 C | ss, bcs | ff, wcs |
|---|---|---|---|---|---|
| tb_bias_start | bias_ok, bias current (nA) | 1, 113.9 | 1, 90.2 | 1, 100.2 | 1, 104.2 |
| tb_tvc | headroom_v (V), at least 0 | 0.294 | 0.622 | 0.307 | 0.603 |
| tb_ifdd_core | offset_pct (%), at most 0.2 | 0.047 | 0.076 | 0.081 | 0.055 |
| tb_ifdd_int_dc | gain (dB), gm (uS) | 60.8, 1.68 | 67.6, 1.71 | 63.5, 1.86 | 62.0, 1.56 |
| tb_ifdd_int_dc | preset (V) | 0.592 | 0.618 | 0.608 | 0.605 |
| tb_phase_gen | chg1 - chg2 time against Tref - Tosc (ns), worst of three cases | -0.09 | -0.08 | -0.15 | -0.06 |
| tb_phase_gen | window open during a share, worst of three cases (ns) | 0.17 | 0.00 | 0.00 | 0.14 |
| tb_vco | fmin, fmax (MHz) | 0.541, 1.268 | 0.618, 1.713 | 0.770, 2.068 | 0.444, 1.057 |
| tb_vco | kV at 1 MHz (MHz/V), Vh there (V) | 1.20, 0.483 | 1.95, 0.661 | 2.40, 0.756 | 0.95, 0.311 |

The VCO's 1 MHz point follows the rppd corner. With bcs passives on ss MOS it sits at 0.76 V with kV of 2.4 MHz/V, above the plan's 2.2, and with wcs passives on ff MOS at 0.31 V, where f(0.25 V) is only 1.057 MHz. Both still cover 1 MHz, but the second leaves 6% of range above the reference. The tb_vco figures come from a second run of the same target's configuration after the VCO's comparators changed, the tb_ifdd_int_dc figures from a third after the integrator's tail and guard changed (`make crossings CROSSING_BENCHES=tb_ifdd_int_dc`), and the tb_phase_gen figures from a fourth on the present phase_gen (`make crossings CROSSING_BENCHES=tb_phase_gen`). In that run, with 28 simulations on the machine, the bench hit the 30-minute limit at ss, 1.32 V, at ss with bcs passives and at ff with wcs passives in its last case, the power at 1 MHz, after it had printed the figures above. The rest come from make crossings before all three.

`make crossing-lock` runs the whole circuit at the crossings where the preset lies farthest from the VCO's 1 MHz point, and holds it to the specification's power-up rows (tb/crossing_lock.toml). With ff MOS and wcs passives at 1.32 V the locked error moves with the reader's phase against the free-running VCO, so that crossing also runs with the first reference edge 333 and 667 ns later than tb_lock's 10 us. Every row held at the five cases, with tvc_source, cap_quad and ifdd_core extracted and the other blocks as schematics (two `signoff sim` runs of the configuration that make crossing-lock writes, on the present design).

| Row | Limit | ff, wcs, 1.32 V, 70 C | same, reference 333 ns later | same, reference 667 ns later | ff, wcs, 1.08 V, 70 C | ss, bcs, 1.08 V, 0 C |
|---|---|---|---|---|---|---|
| lock time (us) | at most 45 | 34.74 | 35.85 | 36.32 | 34.67 | 26.58 |
| locked error (%) | at most 0.5 | 0.127 | 0.177 | 0.162 | 0.075 | 0.094 |
| ripple (%) | at most 1.0 | 0.092 | 0.124 | 0.149 | 0.103 | 0.046 |
| first three periods against the reference (%) | | -28.2 | -28.2 | -29.0 | -26.7 | 158.8 |

Before the hold switch's halves were made the smallest devices (doc/failures.md), the ff_wcs cases read 0.326, 0.374 and 0.355% on the same phase_gen. Each figure is for the one reference phase that its run took, and the lock time moves with that phase by up to 2 us here.

## Reference phases

`make reference-phase` runs tb_lock and tb_hold at tt with the first reference edge moved against the free-running VCO (tb/reference_phase.toml), and holds them to the power-up and hold rows. On the phase_gen of commit 40a2681 the 374 ns case took the clock out of 1% from 29.4 to 34.5 us, and its hold case read 1.52% against 1.0% (doc/failures.md). On the present design every row held (make reference-phase).

| Case | Lock time (us) | Locked error (%) | Ripple (%) | Hold drift (%) |
|---|---|---|---|---|
| reference 374 ns later | 15.01 | 0.006 | 0.005 | |
| reference 628 ns later | 15.77 | 0.030 | 0.010 | |
| reference 634 ns later | 15.76 | 0.030 | 0.011 | |
| reference 664 ns later | 14.74 | 0.027 | 0.010 | |
| reference 374 ns later, stopped 23.5 us after its first edge | | | | 0.383 |

The limits are those of the specification's rows, at most 45 us, 0.5%, 1.0% and 1.0%.

## CPU time

CI simulates 1,273.5 us of whole circuit. The CPU times of the whole-circuit runs were read from the process table every 10 s during the .ci/run of commit 8afb877, so each is short by up to 10 s. The block benches ran before that reading began. Since then phase_gen has grown by 186 MOS, 36% more devices in the whole circuit, and the later runs of .ci/run recorded no CPU time, so the table is that of the smaller circuit.

| Bench | Simulated time of one run | Runs in CI | CPU time of one run | CPU time in CI |
|---|---|---|---|---|
| tb_lock | 66 us | 11 | 15.1 to 15.9 min | 172 min |
| tb_hold | 136 us | 3 | 25.2 to 26.2 min | 77 min |
| model, its tb_lock | 46.5 us | 3 | 11.0 to 11.2 min | 33 min |
| model, block runs | | 3 | a few minutes | |
| tb_vco, tb_bias_start, tb_stability | | 3, 9, 3 | under 3 min | |
| tb_tvc, tb_cap_quad, tb_ifdd_core | | 3 each | 1 to 3 min | |
| seq_bench, seq_flow | | 1 each | under 1 min, about 3 min | |
| tb_phase_gen | | make block-benches | 21 min of wall time at tt beside eight whole-circuit runs on 8 cores | |
| tb_ifdd_int_dc | | make ifdd-benches | under 1 min | |

The whole-circuit runs took 283 CPU minutes in all, about 13 CPU s per simulated us with 17 runs on 8 cores. `make check` runs the four configurations side by side. signoff starts all seventeen whole-circuit runs at once, and every tb_lock run takes a lower priority, so the three tb_hold runs keep their cores. Both budgets, 900 us and about 200 CPU minutes, are exceeded, which signoff/pending lists.

## Use

On a fresh machine, the lock at the typical corner runs with its figures printed by

    make lock

and the tests pass with

    make check

`make lock` takes about 15 minutes on a free core. `make check` took 41 minutes on 8 cores before the frame logic and 66 minutes after it, with three other whole-circuit runs beside it, and prints the four configurations' logs when all have ended. peatagclock ends SIGNOFF OPEN while signoff/pending holds rows.

`make check` builds the netlists, the sequencer library and the three layouts, runs the tcltest suite of the measurement scripts, the model and the sequencer's log readers, and then `signoff run` whole on every configuration in signoff/. The project needs these tools on the path: `signoff` (the sign-off command of this machine), ngspice 45, xschem, Magic, netgen, KLayout, Verilator with ngspice's vlnggen script, Icarus Verilog, Yosys, OpenROAD with OpenROAD-flow-scripts under FLOW_HOME, tclsh and make, with the IHP SG13G2 kit under PDK_ROOT. Only a `signoff run` whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item is listed in signoff/pending, which CI prints.

Longer runs sit outside CI:

| Target | What it runs |
|---|---|
| make block-benches | tb_tvc, tb_ifdd_hold, tb_phase_gen and tb_sequencer_cosim at CORNER (tt by default) |
| make ifdd-benches | tb_tvc, tb_ifdd_core, tb_ifdd_int_dc, tb_ifdd_hold and tb_int_start (the integrator through init's fall) at CORNER |
| make int-offset | the integrator's offset over 40 seeds at tt, with its sigma in build/ifdd/int_offset_sigma.txt |
| make core-offset-test, make int-dc-test | known-answer runs of the measures of tb_ifdd_core and tb_ifdd_int_dc |
| make crossings | each block's shortest bench at the four crossings of tb/crossings.toml |
| make crossing-lock | tb_lock at the crossings of tb/crossing_lock.toml (ff MOS with wcs passives at 1.32 V with three reference phases and at 1.08 V, ss MOS with bcs passives), held to the specification's power-up rows, five whole-circuit runs |
| make reference-phase | tb_lock and tb_hold at tt with the reference moved 374, 628, 634 and 664 ns against the VCO (tb/reference_phase.toml), held to the power-up and hold rows, five whole-circuit runs |
| make layout-pictures | the PNGs of the drawn blocks in doc/ |
| make model, make model-sweep | the real-number model at tt, and over presets, duty cycles and a 1 ms wait at every corner (doc/model_sweep.md) |
| make seq-bench, make seq-flow | the sequencer's bench and reset test in Icarus, and its OpenROAD flow |
| make review-stops | tb_stop, the reference stops of the design review (R6, R13, R14), seven whole-circuit runs |
| make review-preset-ends | tb_lock from a preset at each end of the integrator's range at ss_cold and ff_hot (R1), four whole-circuit runs |
| make review-phase | tb_lock at the crossing of ff, 1.08 V and 70 C with the reference started a quarter period apart, so the locked phase comes near 0.9 Tref (R5), four whole-circuit runs |
| make noise | the .noise estimate of the clock's period jitter at three corners |
| make power-blocks | power by block, one whole-circuit run at tt to 30 us |
| make plots RUN=FOLDER | the datasheet's plots from a sign-off run folder (matplotlib from PyPI into a venv under build/) |

## Planted faults

Each [[fault]] entry applies a patch from tests/faults/ to a copy of the project, rebuilds what it touches and reruns one row, which must then fail. The first lines of each patch say that it is a deliberate test bug.

| Fault | Configuration | Slip | Row that catches it |
|---|---|---|---|
| vco_timing_capacitor | peatagclock | the VCO's timing capacitors sized 17 um square instead of 12 um, which moves the VCO table that the model takes | vco_covers_high (fmax 0.77 to 0.82 MHz) |
| bias_sense_gate | peatagclock | the gate of bias_core's start-up sense device on gate_p instead of gate_n, so the kick never fires | bias_start (no start at ss_cold for 100 ns and 10 us ramps) |
| quad_route_width | cap_quad | the TopMetal2 routes of C1 and C4 drawn 4 um wide instead of 2 um | quad_match (0.14 to 0.17%) |
| lock_window_low | peatagclock | the sequencer's lock window one count too narrow | sequencer_bench |

The figures in the last column come from `signoff sim` runs of the patched copies (schematic for the VCO and bias_core, extracted layout for cap_quad) and the sequencer bench on the patched RTL.

## Layout of the repository

| Folder | Content |
|---|---|
| xschem/ | leaf cells |
| spice/ | top level |
| rtl/ | sequencer |
| flow/ | the sequencer's OpenROAD flow script and its settings |
| model/ | real-number SystemVerilog model, its block decks and its bench |
| tb/ | ngspice testbenches |
| meas/ | Tcl measurement scripts run after the benches |
| tests/ | tcltest suite with its written inputs in tests/cases/, the sequencer's benches in tests/sequencer/ and the planted faults in tests/faults/ |
| layout/ | Magic Tcl scripts of the drawn blocks and the script that draws their pictures |
| signoff/ | sign-off configurations, the locked limits and the pending list |
| doc/ | datasheet and its plots, design review table, design failure notes, notes on the layout, the model and the sequencer |
