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

The iFDD compares periods. Toggle flip-flops turn the reference and the VCO clock into REFD and OSCD, whose high phases last exactly one period of their clock, and one current source charges C1 while REFD is high and OSCD low and C2 while OSCD is high and REFD low. V1 - V2 is then K (Tref - Tosc) for any overlap of the two pulses. Each path shares its capacitor with C3 or C4 in the high half of its clock's next period and clears it in the low half, on its own clock's edges, and a folded-cascode transconductor integrates V3 - V4 onto the hold capacitor during the next reference pulse. The VCO's tuning slope is negative, so a slow clock raises V4 and pulls Vh down, which speeds the clock up.

Neither path waits for the other. No share or clear is timed by a resistor or a starved gate, so every flip-flop clock and switch gate inside the IP has an edge of a few ns, and C1 is shared right after its own ramp instead of waiting for C2. OSCD is held low until the first reference pulse after loop_en rises, so the first oscillator pulse starts inside it, and the integrator's window opens only after the first share of C1. C3 and C4 are cleared by init alone, so they keep their samples through hold.

## Blocks

| Block | View | MOS | File |
|---|---|---|---|
| bias_core | xschem, sg13_lv MOS and rppd | 32 | xschem/bias_core.sch |
| tvc_source | xschem, drawn | 10 | xschem/tvc_source.sch, layout/tvc_source.tcl |
| cap_quad | xschem, four 375 fF cap_cmim, drawn | | xschem/cap_quad.sch, layout/cap_quad.tcl |
| ifdd_core | xschem, drawn | 22 | xschem/ifdd_core.sch, layout/ifdd_core.tcl |
| ifdd_int | xschem | 45 | xschem/ifdd_int.sch |
| phase_gen | xschem of sg13g2_stdcell cells at transistor level | 304 | xschem/phase_gen.sch |
| vco | xschem, with sg13g2_stdcell cells | 85 | xschem/vco.sch |
| sequencer | SystemVerilog, run in ngspice through d_cosim and Verilator | | rtl/sequencer.sv |
| top level | hand-written SPICE with the kit's cparasitic wire loads between blocks | 18 | spice/peatagclock.spice, spice/sequencer_io.spice |

The whole circuit holds 516 MOS, against 855 in the first cut. The three drawn blocks pass the kit's KLayout DRC and netgen LVS, and the whole-circuit benches simulate their extracted layouts (capacitance only). doc/layout.md describes them.

## Ports

| Port | Direction | Description |
|---|---|---|
| vdd | supply | 1.08 V to 1.32 V |
| vss | ground | |
| ref_in | input | 1 MHz clock from the demodulator, duty cycle 38% to 63% |
| rst_n | input | tag power-on reset, active low |
| clk_out | output | system clock, drives 100 fF plus one sg13g2 buffer input |
| lock | output | high once the loop has settled, stays high in hold |
| hold | output | high while the reference is absent and Vh is frozen |

## Results

The table below is signoff's spec/table.md from the `signoff run` that .ci/run made on a clean clone of the design as committed here. Every figure comes from the schematic netlists (xschem, with estimated wire loads), since no block is drawn yet.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Whole circuit calibrates at the typical corner (bias up, LOCK asserted, clock within 1% over the last 10 reference cycles), transistors | at least 1 |  |  |  |  |  | not measured |
| Whole circuit calibrates at every corner, transistors | at least 1 |  |  |  |  |  | not measured |
| Lock time to within 1% of the reference, from its first edge, transistors | at most 45 |  | us |  |  |  | not measured |
| Locked frequency error, magnitude of the mean over 10 reference cycles, transistors | at most 0.5 |  | % |  |  |  | not measured |
| Locked frequency error, worst of a fixed-seed mismatch run at typical, transistors | at most 1 |  | % |  |  |  | not measured |
| Loop stability: peak-to-peak period deviation over the 10 locked reference cycles, transistors | at most 1 |  | % |  |  |  | not measured |
| The bias core starts on every supply ramp (100 ns, 10 us, 1 ms), transistors | at least 1 | 1 |  | tt tramp=100n | 1 | 1 | met on the schematic |
| Lowest VCO frequency over the control range that the integrator can drive, transistors | at most 1 |  | MHz |  |  |  | not measured |
| Highest VCO frequency over the control range that the integrator can drive, transistors | at least 1 |  | MHz |  |  |  | not measured |
| Power while locked, 1.2 V, 27 C, typical, transistors | at most 5 |  | uW |  |  |  | not measured |
| Largest frequency error during the 50 us after the freeze, transistors | at most 1 |  | % |  |  |  | not measured |
| Frequency change in hold for a 30 mV VDD step, worse of up and down, transistors | at most 1 |  | % |  |  |  | not measured |
| Lock time of the real-number model against the transistors at the same corner, model | at most 15 |  | % |  |  |  | not measured |
| Self-checking bench of the start-up sequencer, RTL | at most 0 |  |  |  |  |  | not measured |
| Outputs still unknown after reset in Icarus, RTL | at most 0 |  |  |  |  |  | not measured |
| Worst setup slack of the routed sequencer, slow corner, 5% derate | at least 0 |  | ns |  |  |  | not measured |
| Worst hold slack of the routed sequencer, fast corner, 5% derate | at least 0 |  | ns |  |  |  | not measured |
| Violations left by the detailed router on the sequencer | at most 0 |  |  |  |  |  | not measured |
| Locked frequency error at typical, transistors | at most 0.05 |  | % |  |  |  | not measured (stretch) |
| Power while locked at typical, transistors | at most 2.5 |  | uW |  |  |  | not measured (stretch) |

The whole-circuit benches do not give figures yet. Their transient stops with "timestep too small" in ngspice between 8 and 32 us at tt and ss_cold, and at 67 us at ff_hot, so every lock and hold row is pending (signoff/pending, doc/failures.md). A tt run with trtol = 1 reached 49.7 us, and its clock was within 1% of the reference 12.6 us after the first reference edge and at 1.0006 us by 46.6 us (schematic), before it stopped too. The benches of the blocks give these figures (schematic, one `signoff sim` at each corner, the tb_vco rows with bias_core from the CI run above):

| Bench | Figure | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| tb_bias_start | bias_ok for ramps of 100 ns, 10 us and 1 ms | 1 | 1 | 1 |
| tb_bias_start | bias current (nA) | 99.0 | 81.3 | 127.5 |
| tb_vco, ideal 100 nA bias | fmin, fmax (MHz) | 0.634, 1.543 | 0.694, 1.380 | 0.441, 1.674 |
| tb_vco, ideal 100 nA bias | kV at 1 MHz (MHz/V) | 1.57 | 1.19 | 2.12 |
| tb_vco, ideal 100 nA bias | df/f for 30 mV (%) | 0.093 | 0.058 | 0.033 |
| tb_vco, bias_core | fmin, fmax (MHz) | 0.603, 1.624 | stops | 0.824, 1.852 |
| tb_vco, bias_core | kV at 1 MHz (MHz/V) | 1.67 | stops | 1.73 |
| tb_tvc | K (V/us) | 0.367 | 0.276 | 0.521 |
| tb_tvc | vdd - 0.35 V - K Tref (V) | 0.490 | 0.460 | 0.459 |
| tb_ifdd_hold | preset (V) | 0.599 | 0.604 | 0.615 |
| tb_ifdd_hold | Vh drift in 50 us with the output parked at a rail (mV) | 0.05 | 0.12 | 0.17 |
| tb_phase_gen | chg1 - chg2 time against Tref - Tosc (ns) | 0.015 | 0.042 | 0.007 |
| tb_phase_gen | power at 1 MHz (uW) | 0.95 | 0.63 | 2.31 |

tb_vco now takes its bias from bias_core, and the rows above marked "ideal 100 nA bias" come from its earlier form with an ideal sink. tb_phase_gen stops with "timestep too small" in some of its cases at ss_cold and ff_hot. The sequencer in d_cosim (tb_sequencer_cosim, tt) enters TRACK 4.1 us after the first change of ref4, flags lock 16 us later, enters HOLD 10 us after the last change of ref4 and returns to TRACK when ref4 changes again.

CPU time at tt, one thread each:

| Bench | CPU time | In CI |
|---|---|---|
| tb_bias_start | 2 s per ramp | yes |
| tb_vco | 100 s | yes |
| tb_ifdd_hold | 3 s | make block-benches |
| tb_lock, tb_hold | 5 min until the stop near 30 us | yes |
| tb_tvc | 13 s | make block-benches |
| tb_phase_gen | 18 min | make block-benches |
| tb_sequencer_cosim | 3 s | make block-benches |


## Use

On a fresh machine, the lock at the typical corner runs with its figures printed by

    make lock

and the tests pass with

    make check

`make check` builds the netlists, the sequencer library and the three layouts, runs the tcltest suite of the measurement scripts and then `signoff run` whole on every configuration in signoff/. The project needs these tools on the path: `signoff` (the sign-off command of this machine), ngspice 45, xschem, Magic, netgen, KLayout, Verilator with ngspice's vlnggen script, tclsh and make, with the IHP SG13G2 kit under PDK_ROOT. Only a `signoff run` whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item is listed in signoff/pending, which CI prints.

Longer runs sit outside CI:

| Target | What it runs |
|---|---|
| make block-benches | tb_tvc, tb_ifdd_hold, tb_phase_gen and tb_sequencer_cosim at CORNER (tt by default) |
| make ifdd-benches | tb_tvc, tb_ifdd_core, tb_ifdd_int_dc and tb_ifdd_hold at CORNER |
| make int-offset | the integrator's offset over 40 seeds at tt, with its sigma in build/ifdd/int_offset_sigma.txt |
| make core-offset-test, make int-dc-test | known-answer runs of the measures of tb_ifdd_core and tb_ifdd_int_dc |
| make crossings | each block's shortest bench at the four crossings of tb/crossings.toml |
| make layout-pictures | the PNGs of the drawn blocks in doc/ |

## Layout of the repository

| Folder | Content |
|---|---|
| xschem/ | leaf cells |
| spice/ | top level |
| rtl/ | sequencer |
| tb/ | ngspice testbenches |
| meas/ | Tcl measurement scripts run after the benches |
| tests/ | tcltest suite, with its written inputs in tests/cases/ |
| layout/ | Magic Tcl scripts of the drawn blocks and the script that draws their pictures |
| signoff/ | sign-off configurations, the locked limits and the pending list |
| doc/ | design review table, design failure notes, layout notes and layout pictures |
