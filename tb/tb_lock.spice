tb_lock power-up and lock of the whole circuit
.include $ROOT/spice/peatagclock.spice
.include $ROOT/spice/sequencer_io.spice

* The whole circuit stops with a time step too small near 25 us at the default
* abstol and vntol, so they are raised to 10 pA and 10 uV, far below the loop's
* currents and steps. XSPICE devices cut trtol to 1, which makes the run more than
* twice as long, so xtrtol restores the default of 7.
.options abstol=1e-11 vntol=1e-5 xtrtol=7

.param tramp=10u trelease=12u tstart=20u cycles=60

* SUPPLY RAMP
vsupply vdd 0 pwl(0 0 {tramp} {vdd})
vbench bench 0 {vdd}

.include $ROOT/tb/tag_stimulus.spice

.csparam tstop={tstart+cycles*1u}
.csparam tend={tstart+cycles*1u+1u}
.csparam supply={vdd}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(clk_out) v(ref_in) v(lock) v(xdut.vh) v(xdut.ib_int) v(xdut.ib_vco) v(xdut.ib_tvc) i(vsupply)
tran 10n $&tend uic

* FIGURES
meas tran bias_drop_int find v(xdut.ib_int) at=tstop
meas tran bias_drop_vco find v(xdut.ib_vco) at=tstop
meas tran bias_drop_tvc find v(xdut.ib_tvc) at=tstop
meas tran supply_current avg i(vsupply) from=tstop-10u to=tstop
let power_uw = -supply_current * supply * 1e6
* Each consumer's diode drops more than 0.15 V when its bias current flows.
let bias_ok = ((supply - bias_drop_int) gt 0.15) * ((supply - bias_drop_vco) gt 0.15) * ((supply - bias_drop_tvc) gt 0.15)
echo "bias_ok = $&bias_ok"
echo "power_uw = $&power_uw"
meas tran vh_locked avg v(xdut.vh) from=tstop-10u to=tstop
echo "vh_locked_v = $&vh_locked"

let clk = v(clk_out)
let ref = v(ref_in)
let lock = v(lock)
wrdata lock_wave.txt clk ref lock
.endc
.end
