# Sequencer

The sequencer (rtl/sequencer.sv) is the start-up state machine of the plan. It is clocked by OSC, reset by rst_n, and watches ref4, the reference divided by four, through a two-stage synchroniser. It holds 21 flip-flops: the synchroniser and the previous ref4 sample (3), a warm-up count that keeps reset levels from counting as changes (2), the change count (3), the OSC cycle count of the lock window (5), the quiet count of the loss check (4), and init, loop_en, lock and hold.

lock rises only at a lock decision in TRACK. It stays high through HOLD, so the tag's logic can see that the clock was locked before the reference went away, and falls on the return to TRACK, because the clock may have drifted in hold. It rises again only by the lock rule.

We check it in Icarus Verilog with a self-checking testbench and a reset test, and take it through the kit's stock OpenROAD flow. `make seq-bench` and `make seq-flow` run them by hand, and the benches seq_bench and seq_flow of signoff/peatagclock.toml run the same scripts for the rows sequencer_bench, sequencer_reset, sequencer_setup_slack, sequencer_hold_slack and sequencer_route.

## Testbench

tests/sequencer/sequencer_tb.sv drives the RTL from behavioural sources. OSC is a clock whose period each case sets, and which can step once a frame. REF is a 1 MHz clock with a set duty cycle that stops after a set number of rises, low after whole periods, high on a rise, or low inside a cut pulse. ref4 comes from REF as phase_gen's divider makes it. Its first flip-flop toggles on each REF rise and ref4 on each fall of the first, and neither flip-flop is reset.

A monitor samples the outputs on every OSC falling edge and counts a failure when

- the outputs differ from RESET (init high, the others low) while rst_n is low,
- init is high beside loop_en, lock or hold, or loop_en beside hold,
- TRACK starts, or lock moves, on other than the 3rd OSC edge after a change of ref4 (two synchroniser stages and the state register),
- HOLD starts on other than the 11th OSC edge after the last change, which is 8 OSC cycles after the sequencer saw it.

Each case then checks its own sequence against the state table and prints one line. The bench prints the count of failures over all cases. Every case below passed in `signoff sim signoff/peatagclock.toml seq_bench`, which gave failures = 0.

| Case | What is checked | Result |
|---|---|---|
| wait_ref_8us | rst_n 8 us before the reference (R7). WAIT_REF outputs at every OSC edge until the 2nd change of ref4, then TRACK | pass |
| wait_ref_1ms | 1 ms in WAIT_REF before a late reference (R8). init held, loop_en and hold low at all 999 OSC edges, then TRACK | pass |
| lock_window_14 | OSC at 16/14 MHz gives 14 counts over 16 reference cycles. The bench counts the edges itself. No lock at two decisions | pass |
| lock_window_15 | 15 counts give lock at the 8th change after TRACK and again at the 16th | pass |
| lock_window_16 | 16 counts give lock at both decisions | pass |
| lock_window_17 | 17 counts give lock at both decisions | pass |
| lock_window_18 | 18 counts give no lock at either decision | pass |
| osc_0p5mhz | OSC at 0.5 MHz (R9). TRACK, no false HOLD over 40 us of reference, no lock at 8 counts, HOLD on the stop, TRACK when the reference returns | pass |
| osc_2p5mhz | The same at 2.5 MHz (R9), with 40 counts that saturate the window count | pass |
| stop_and_return | Reference stops and returns twice (R14, R29). HOLD with lock kept, 20 OSC cycles of steady HOLD, TRACK on the 2nd change after the return with lock low, lock again at the next decision | pass |
| return_off_frequency | OSC moves to 18 counts in HOLD (R29). lock low from the return, low at the decision at 18 counts, high again at the first decision wholly at 16 | pass |
| frames_of_2 | OSC period steps between 985 and 1015 ns at each frame of 2 reference periods (R7), duty 38%. Lock at the 8th change and again at the 16th | pass |
| frames_of_3 | The same with frames of 3 periods, duty 63% | pass |
| stop_on_frame_start | REF stops high on a rise that opens a reference pulse, where a frame starts (R13). HOLD 8 cycles after the change before that rise, lock kept | pass |
| stop_mid_pulse | REF stops low inside the pulse whose rise changed ref4 (R13). HOLD 8 cycles after that change, lock kept | pass |
| lock_lost | After lock, OSC moves to 18 counts. lock falls at the first decision wholly at the new frequency | pass |
| reset_in_track | rst_n falls between OSC edges in TRACK with lock. RESET outputs within 1 ns, WAIT_REF after the release | pass |
| release_in_reference | rst_n rises with ref4 high inside a running reference, OSC at 2.5 MHz. TRACK on the 2nd change after the release, not on the synchroniser's reset level | pass |

We checked that the bench catches slips in the RTL by running it on edited copies (build/mutants, not kept). It failed on each of them: the lock window one count wider or narrower at either end, the loss check armed in WAIT_REF, TRACK after 1 or 3 changes, loss after 7 or 9 quiet cycles, lock decided every 7 changes, lock cleared in HOLD, lock kept on the return from HOLD, a HOLD that never returns to TRACK, init dropped before TRACK, one synchroniser stage, and no warm-up count.

## Reset test

tests/sequencer/sequencer_reset_tb.sv powers the sequencer up seven times. rst_n starts unknown, goes low off the OSC edges, and rises at a set offset from an OSC rising edge. The outputs are sampled on both edges of OSC from the fall of rst_n to 40 us after its release, and each unknown output in a sample counts once.

| Power-up | ref4 at release | Reference running |
|---|---|---|
| release 300 ns after an OSC rising edge | low | no |
| release 300 ns after an OSC rising edge | high | no |
| release on an OSC rising edge | low | no |
| release 1 ps after an OSC rising edge | high | no |
| release 700 ns after an OSC rising edge | toggling | yes |
| release on an OSC rising edge | toggling | yes |
| OSC still while rst_n is low, release 300 ns after its first edge | toggling | yes |

`signoff sim signoff/peatagclock.toml seq_bench` took 630 samples and gave unknown_outputs = 0.

## Planted fault

tests/faults/lock_window_low.patch narrows the lock window by one count at its low end, so that 15 OSC counts over 16 reference cycles no longer give lock. It is the [[fault]] lock_window_low with fails = "spec:sequencer_bench".

`signoff run signoff/peatagclock.toml --only faults` first runs the whole specification group on a clean copy, which starts the whole-circuit benches, so we stopped that run. We applied the patch to a clean export of the committed tree instead and ran `signoff sim signoff/peatagclock.toml seq_bench` there. It gave failures = 2, both in lock_window_15, and the row sequencer_bench missed. unknown_outputs stayed 0.

## Flow

flow/seq_flow.tcl runs the stock flow of $FLOW_HOME with flow/config.mk, work and results in build/flow, then a power run at 1 MHz, and prints the figures that flow/flow_reports.tcl reads from the reports. It exits non-zero when the flow fails or a report is missing or unreadable.

| Setting | Value |
|---|---|
| Platform | ihp-sg13g2 |
| Front end | read_slang in Yosys (SYNTH_HDL_FRONTEND = slang) |
| Clock | osc at 400 ns, the 2.5 MHz top of the VCO range, 0.2 ns setup and 0.05 ns hold uncertainty |
| Corners | CORNERS = slow fast, the kit's sg13g2_stdcell Liberty at 1.08 V and 125 C, and 1.32 V and -40 C |
| Derate | 5% early and late on cell and net delays (set_timing_derate) |
| Inputs | ref4 and rst_n from sg13g2_buf_1, 80 ns latest and 0 earliest after osc. rst_n is timed for recovery and removal |
| Outputs | 5 fF load, 80 ns latest and 0 earliest before osc |
| Floorplan | 35% core utilisation, placement density 0.6 |
| Clock tree | CTS_CLUSTER_SIZE = 8 for Liberty's fanout limit, CTS_BUF_DISTANCE = 100 |
| Hold repair | HOLD_SLACK_MARGIN = 0.1 ns |
| Routing | tracks at 0.48 um in x and 0.42 um in y on Metal1 to Metal5 (flow/make_tracks.tcl), layer adjustment 0.3 (flow/fastroute.tcl) |
| Fill | sg13g2_fill_1 and sg13g2_fill_2, no decap cells |

The figures below come from `signoff sim signoff/peatagclock.toml seq_flow`, and the cell table from the same run's final report.

| Figure | Value | Corner |
|---|---|---|
| setup_slack_ns | 318.46 | slow, path rst_n to lock (recovery) |
| hold_slack_ns | 0.1245 | fast, path init to init |
| route_violations | 0 | detailed router |
| sequencer_power_uw | 2.570 | typical Liberty (1.2 V, 25 C), 1 MHz |
| power at 2.5 MHz (flow's final report) | 4.50 and 6.77 uW | slow and fast |
| cells other than fill | 107 | |
| design area | 1849 um2, 42% of a 4380 um2 core | |
| die | 103.6 by 103.6 um, with the platform's 17.5 um margin for the power ring | |

The 107 cells are 21 sg13g2_dfrbpq_1 flip-flops, 59 combinational cells, 6 inverters, 13 buffers that the flow added at the ports and for timing (5 of them sg13g2_dlygate4sd3_1 for hold on the inputs) and 8 clock buffers and inverters. Synthesis alone gave 86 cells and 1647 um2.

The worst setup path starts at an input. Its slack is the 400 ns period less the 80 ns input delay, about 1.3 ns of buffers and the recovery time.

## Power

The power run reads the routed database and its extracted parasitics with the typical Liberty, sets osc to 1000 ns, gives ref4 an activity of 0.5 per cycle (a change every 2 us) and holds rst_n still. It gives 2.570 uW, of which the flip-flops take 1.666 uW, the combinational cells 0.611 uW and the clock tree 0.293 uW. The same run with report_power -instances shows each flip-flop drawing 47 to 83 nW, most of it inside the cell on the clock pin, so the figure depends little on the data activity we set.

That is twice the plan's 1.3 uW for 40 flip-flops. The sequencer is part of the IP and runs on its supply, but in d_cosim, so tb_lock's power leaves it out. Beside the 3.57 uW that tb_lock measured at tt in the .ci/run of commit 40a2681 (README), it takes the IP to about 6.1 uW, so the power row of the specification is missed (signoff/pending, doc/failures.md).
