# peatagclock

peatagclock is the self-calibrating 1 MHz system clock of a passive UHF RFID tag on IHP SG13G2. A current-starved relaxation VCO locks at power-up, through a frequency-locked loop with an integrating frequency difference detector (iFDD), to the 1 MHz clock that the tag's demodulator recovers from the reader's preamble. When the reference stops, the control voltage is held on a capacitor and the clock runs on while the tag replies.

```
 ref_in ──► phase_gen ──┬── chg1, chg2, dump ──► ifdd_core ◄── itvc ── tvc_source
            T-FFs,      ├── share, clear ─────►  + cap_quad                ▲
            frame logic │                          │ V3, V4                │
 osc ──────►            └── window ─────────────► ifdd_int ── Vh ──► vco ──┼──► clk_out
   ▲        ref4 │                                C_H 2 pF                 │      osc
   │             ▼                                   ▲                     │
   │        sequencer (SystemVerilog, d_cosim) ── init, loop_en, lock, hold
   │                                                                       │
   └───────────────────────────── osc ◄────────────────────────────────────┘
 vdd ──► bias_core (beta multiplier, rppd, start-up) ── ib_tvc, ib_vco, ib_int
```

The iFDD compares periods. Toggle flip-flops turn the reference and the VCO clock into pulses of one full period each, and one current source charges C1 over the reference period and C2 over the oscillator period. After both pulses end, C1 and C2 share their charge with C3 and C4, and a folded-cascode transconductor integrates V3 - V4 onto the hold capacitor during the reference pulse of the next frame. The VCO's tuning slope is negative, so a slow clock raises V4 and pulls Vh down, which speeds the clock up.

## Blocks

| Block | View | File |
|---|---|---|
| bias_core | xschem, sg13_lv MOS and rppd | xschem/bias_core.sch |
| tvc_source | xschem | xschem/tvc_source.sch |
| cap_quad | xschem, four 375 fF cap_cmim | xschem/cap_quad.sch |
| ifdd_core | xschem | xschem/ifdd_core.sch |
| ifdd_int | xschem | xschem/ifdd_int.sch |
| phase_gen | xschem of sg13g2_stdcell cells at transistor level | xschem/phase_gen.sch |
| vco | xschem | xschem/vco.sch |
| sequencer | SystemVerilog, run in ngspice through d_cosim and Verilator | rtl/sequencer.sv |
| top level | hand-written SPICE with the kit's cparasitic wire loads | spice/peatagclock.spice, spice/sequencer_io.spice |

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

RESULTS_PLACEHOLDER

## Use

On a fresh machine, the lock at the typical corner runs with its figures printed by

    make lock

and the tests pass with

    make check

`make check` runs the tcltest suite of the measurement scripts and then `signoff run` whole on every configuration in signoff/. The project needs these tools on the path: `signoff` (the sign-off command of this machine), ngspice 45, xschem, Verilator with ngspice's vlnggen script, tclsh and make, with the IHP SG13G2 kit under PDK_ROOT. Only a `signoff run` whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item is listed in signoff/pending, which CI prints.

## Layout of the repository

| Folder | Content |
|---|---|
| xschem/ | leaf cells |
| spice/ | top level |
| rtl/ | sequencer |
| tb/ | ngspice testbenches |
| meas/ | Tcl measurement scripts run after the benches |
| tests/ | tcltest suite, with its written inputs in tests/cases/ |
| signoff/ | sign-off configuration, the locked limits and the pending list |
| doc/ | design review table and design failure notes |
