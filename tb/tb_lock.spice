tb_lock power-up and lock of the whole circuit
.include $ROOT/spice/peatagclock.spice
.include $ROOT/spice/sequencer_io.spice

* trtol stays at the 1 that the XSPICE devices set: a looser one puts 1.4 to 2.8%
* of error on the clock period. A 5 ns largest step keeps every trial step shorter
* than an edge into a flip-flop, where a swallowed edge stops the run, and gives the
* periods of a 2 ns step within 0.01% (doc/failures.md).
* abstol and vntol at 10 pA and 10 uV lie far below the loop's currents and steps.
.options abstol=1e-11 vntol=1e-5

* TIMELINE
* The preset settles on C_H about 4 us after bias_core has started, and bias_core
* starts up to 6 us after the ramp. The sequencer decides lock about 21, 37 and 53 us
* after the first reference edge.
.param tramp=5u trelease=6u tstart=10u tend=66u

* SUPPLY RAMP
vsupply vdd 0 pwl(0 0 {tramp} {vdd})
vbench bench 0 {vdd}
vstop reference_stop 0 0
vshift reference_shift 0 0

.include $ROOT/tb/tag_stimulus.spice

.csparam tend={tend}
.csparam tlocked={tend-11u}
.csparam supply={vdd}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(clk_out) v(ref_in) v(lock) v(xdut.vh) v(xdut.ib_int) v(xdut.ib_vco) v(xdut.ib_tvc) i(vsupply) v(xdut.loop_en) v(xdut.c3) v(xdut.c4) v(xdut.window)
tran 10n $&tend 0 5n uic

* ANALYSIS TIME AND TIME POINTS
rusage time
rusage tranpoints

* BIAS AND POWER
meas tran bias_drop_int find v(xdut.ib_int) at=tlocked
meas tran bias_drop_vco find v(xdut.ib_vco) at=tlocked
meas tran bias_drop_tvc find v(xdut.ib_tvc) at=tlocked
meas tran supply_current avg i(vsupply) from=tlocked to=tend
let power_uw = -supply_current * supply * 1e6
* Each consumer's diode drops more than 0.15 V when its bias current flows.
let bias_ok = ((supply - bias_drop_int) gt 0.15) * ((supply - bias_drop_vco) gt 0.15) * ((supply - bias_drop_tvc) gt 0.15)
echo "bias_ok = $&bias_ok"
echo "power_uw = $&power_uw"
meas tran vh_locked avg v(xdut.vh) from=tlocked to=tend
echo "vh_locked_v = $&vh_locked"

* REFERENCE EDGE AT THE PIN
meas tran ref_rise_start when v(ref_in)=$&supply*0.1 rise=3
meas tran ref_rise_end when v(ref_in)=$&supply*0.9 rise=3
let ref_edge_ns = (ref_rise_end - ref_rise_start) * 1e9
echo "ref_edge_ns = $&ref_edge_ns"

let clk = v(clk_out)
let ref = v(ref_in)
let lock = v(lock)
let loop_en = v(xdut.loop_en)
let v3 = v(xdut.c3)
let v4 = v(xdut.c4)
let vh = v(xdut.vh)
let window = v(xdut.window)
wrdata lock_wave.txt clk ref lock loop_en v3 v4 vh window
.endc
.end
