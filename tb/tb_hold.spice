tb_hold hold after the reference stops, and supply steps in hold
.include $ROOT/spice/peatagclock.spice
.include $ROOT/spice/sequencer_io.spice

* Simulator settings as in tb_lock: trtol 1, a 5 ns largest step, and abstol and
* vntol at 10 pA and 10 uV.
.options abstol=1e-11 vntol=1e-5

* TIMELINE
* Start as in tb_lock. Hold rises about 10.5 us after the stop, and the steps follow
* its 50 us.
.param tramp=5u trelease=6u tstart=10u tstop=60.75u
.param tup=122u tdown=130u tend=136u

* SUPPLY RAMP AND STEPS
* Baseband logic moves the supply by 30 mV with 10 ns edges, up and then down.
vsupply vdd 0 pwl(0 0 {tramp} {vdd} {tup} {vdd}
+ {tup+0.5n} {vdd+0.0015} {tup+1n} {vdd+0.003} {tup+1.5n} {vdd+0.0045} {tup+2n} {vdd+0.006}
+ {tup+2.5n} {vdd+0.0075} {tup+3n} {vdd+0.009} {tup+3.5n} {vdd+0.0105} {tup+4n} {vdd+0.012}
+ {tup+4.5n} {vdd+0.0135} {tup+5n} {vdd+0.015} {tup+5.5n} {vdd+0.0165} {tup+6n} {vdd+0.018}
+ {tup+6.5n} {vdd+0.0195} {tup+7n} {vdd+0.021} {tup+7.5n} {vdd+0.0225} {tup+8n} {vdd+0.024}
+ {tup+8.5n} {vdd+0.0255} {tup+9n} {vdd+0.027} {tup+9.5n} {vdd+0.0285} {tup+10n} {vdd+0.03}
+ {tdown} {vdd+0.03}
+ {tdown+0.5n} {vdd+0.0285} {tdown+1n} {vdd+0.027} {tdown+1.5n} {vdd+0.0255} {tdown+2n} {vdd+0.024}
+ {tdown+2.5n} {vdd+0.0225} {tdown+3n} {vdd+0.021} {tdown+3.5n} {vdd+0.0195} {tdown+4n} {vdd+0.018}
+ {tdown+4.5n} {vdd+0.0165} {tdown+5n} {vdd+0.015} {tdown+5.5n} {vdd+0.0135} {tdown+6n} {vdd+0.012}
+ {tdown+6.5n} {vdd+0.0105} {tdown+7n} {vdd+0.009} {tdown+7.5n} {vdd+0.0075} {tdown+8n} {vdd+0.006}
+ {tdown+8.5n} {vdd+0.0045} {tdown+9n} {vdd+0.003} {tdown+9.5n} {vdd+0.0015} {tdown+10n} {vdd+0})
vbench bench 0 {vdd}
vshift reference_shift 0 0

* REFERENCE STOP
* The reader stops 50 reference cycles after the first edge, in the low half of a
* period, and ref_in stays low.
vstop reference_stop 0 pwl(0 0 {tstop} 0
+ {tstop+0.5n} {0.025*vdd} {tstop+1n} {0.05*vdd} {tstop+1.5n} {0.075*vdd} {tstop+2n} {0.1*vdd}
+ {tstop+2.5n} {0.125*vdd} {tstop+3n} {0.15*vdd} {tstop+3.5n} {0.175*vdd} {tstop+4n} {0.2*vdd}
+ {tstop+4.5n} {0.225*vdd} {tstop+5n} {0.25*vdd} {tstop+5.5n} {0.275*vdd} {tstop+6n} {0.3*vdd}
+ {tstop+6.5n} {0.325*vdd} {tstop+7n} {0.35*vdd} {tstop+7.5n} {0.375*vdd} {tstop+8n} {0.4*vdd}
+ {tstop+8.5n} {0.425*vdd} {tstop+9n} {0.45*vdd} {tstop+9.5n} {0.475*vdd} {tstop+10n} {0.5*vdd}
+ {tstop+10.5n} {0.525*vdd} {tstop+11n} {0.55*vdd} {tstop+11.5n} {0.575*vdd} {tstop+12n} {0.6*vdd}
+ {tstop+12.5n} {0.625*vdd} {tstop+13n} {0.65*vdd} {tstop+13.5n} {0.675*vdd} {tstop+14n} {0.7*vdd}
+ {tstop+14.5n} {0.725*vdd} {tstop+15n} {0.75*vdd} {tstop+15.5n} {0.775*vdd} {tstop+16n} {0.8*vdd}
+ {tstop+16.5n} {0.825*vdd} {tstop+17n} {0.85*vdd} {tstop+17.5n} {0.875*vdd} {tstop+18n} {0.9*vdd}
+ {tstop+18.5n} {0.925*vdd} {tstop+19n} {0.95*vdd} {tstop+19.5n} {0.975*vdd} {tstop+20n} {1*vdd})

.include $ROOT/tb/tag_stimulus.spice

.csparam tend={tend}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(clk_out) v(ref_in) v(hold) v(vdd) v(xdut.vh)
tran 10n $&tend 0 5n uic

* ANALYSIS TIME AND TIME POINTS
rusage time
rusage tranpoints

let clk = v(clk_out)
let ref = v(ref_in)
let hold = v(hold)
let supply = v(vdd)
wrdata hold_wave.txt clk ref hold supply
.endc
.end
