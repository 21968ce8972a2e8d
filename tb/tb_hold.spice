tb_hold hold after the reference stops, and supply steps in hold
.include $ROOT/spice/peatagclock.spice
.include $ROOT/spice/sequencer_io.spice

* The whole circuit stops with a time step too small near 25 us at the default
* abstol and vntol, so they are raised to 10 pA and 10 uV, far below the loop's
* currents and steps. XSPICE devices cut trtol to 1, which makes the run more than
* twice as long, so xtrtol restores the default of 7.
.options abstol=1e-11 vntol=1e-5 xtrtol=7

.param tramp=10u trelease=12u tstart=20u cycles=60
.param tup=142u tdown=152u tend=160u

* SUPPLY RAMP AND STEPS
* Baseband logic moves the supply by 30 mV with 10 ns edges, up and then down.
vsupply vdd 0 pwl(0 0 {tramp} {vdd} {tup} {vdd} {tup+10n} {vdd+0.03} {tdown} {vdd+0.03} {tdown+10n} {vdd})
vbench bench 0 {vdd}

.include $ROOT/tb/tag_stimulus.spice

.csparam tend={tend}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(clk_out) v(ref_in) v(hold) v(vdd) v(xdut.vh)
tran 10n $&tend uic

let clk = v(clk_out)
let ref = v(ref_in)
let hold = v(hold)
let supply = v(vdd)
wrdata hold_wave.txt clk ref hold supply
.endc
.end
