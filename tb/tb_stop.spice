tb_stop reference stops, cut last periods and a resumed reference, in hold
.include $ROOT/spice/peatagclock.spice
.include $ROOT/spice/sequencer_io.spice

* Simulator settings as in tb_lock.
.options abstol=1e-11 vntol=1e-5

* The reference stops 40 periods after its first edge, in the low half of a period.
* Hold is asserted about 10.5 us later and lasts about 10 us to tend. tresume beyond
* tend leaves the reference stopped.
.param tramp=5u trelease=6u tstart=10u tstop=50.75u tresume=1 tend=72u

* LAST PERIOD
* vshift adds to the reader's waveform ahead of the demodulator. From shift_start
* it moves to shift_first, from shift_turn to shift_second, and from shift_end back
* to 0, each over 20 ns with a point every 0.5 ns. Levels are in units of vdd.
* A level of -1 while the waveform is high brings the next reference edge early.
.param shift_start=1 shift_turn=1.1 shift_end=1.2 shift_first=0 shift_second=0

* SUPPLY RAMP
vsupply vdd 0 pwl(0 0 {tramp} {vdd})
vbench bench 0 {vdd}

vshift reference_shift 0 pwl(0 0 {shift_start} 0
+ {shift_start+0.5n} {shift_first*vdd*0.025} {shift_start+1n} {shift_first*vdd*0.05} {shift_start+1.5n} {shift_first*vdd*0.075} {shift_start+2n} {shift_first*vdd*0.1}
+ {shift_start+2.5n} {shift_first*vdd*0.125} {shift_start+3n} {shift_first*vdd*0.15} {shift_start+3.5n} {shift_first*vdd*0.175} {shift_start+4n} {shift_first*vdd*0.2}
+ {shift_start+4.5n} {shift_first*vdd*0.225} {shift_start+5n} {shift_first*vdd*0.25} {shift_start+5.5n} {shift_first*vdd*0.275} {shift_start+6n} {shift_first*vdd*0.3}
+ {shift_start+6.5n} {shift_first*vdd*0.325} {shift_start+7n} {shift_first*vdd*0.35} {shift_start+7.5n} {shift_first*vdd*0.375} {shift_start+8n} {shift_first*vdd*0.4}
+ {shift_start+8.5n} {shift_first*vdd*0.425} {shift_start+9n} {shift_first*vdd*0.45} {shift_start+9.5n} {shift_first*vdd*0.475} {shift_start+10n} {shift_first*vdd*0.5}
+ {shift_start+10.5n} {shift_first*vdd*0.525} {shift_start+11n} {shift_first*vdd*0.55} {shift_start+11.5n} {shift_first*vdd*0.575} {shift_start+12n} {shift_first*vdd*0.6}
+ {shift_start+12.5n} {shift_first*vdd*0.625} {shift_start+13n} {shift_first*vdd*0.65} {shift_start+13.5n} {shift_first*vdd*0.675} {shift_start+14n} {shift_first*vdd*0.7}
+ {shift_start+14.5n} {shift_first*vdd*0.725} {shift_start+15n} {shift_first*vdd*0.75} {shift_start+15.5n} {shift_first*vdd*0.775} {shift_start+16n} {shift_first*vdd*0.8}
+ {shift_start+16.5n} {shift_first*vdd*0.825} {shift_start+17n} {shift_first*vdd*0.85} {shift_start+17.5n} {shift_first*vdd*0.875} {shift_start+18n} {shift_first*vdd*0.9}
+ {shift_start+18.5n} {shift_first*vdd*0.925} {shift_start+19n} {shift_first*vdd*0.95} {shift_start+19.5n} {shift_first*vdd*0.975} {shift_start+20n} {shift_first*vdd}
+ {shift_turn} {shift_first*vdd} {shift_turn+0.5n} {shift_first*vdd*0.975+shift_second*vdd*0.025} {shift_turn+1n} {shift_first*vdd*0.95+shift_second*vdd*0.05} {shift_turn+1.5n} {shift_first*vdd*0.925+shift_second*vdd*0.075}
+ {shift_turn+2n} {shift_first*vdd*0.9+shift_second*vdd*0.1} {shift_turn+2.5n} {shift_first*vdd*0.875+shift_second*vdd*0.125} {shift_turn+3n} {shift_first*vdd*0.85+shift_second*vdd*0.15} {shift_turn+3.5n} {shift_first*vdd*0.825+shift_second*vdd*0.175}
+ {shift_turn+4n} {shift_first*vdd*0.8+shift_second*vdd*0.2} {shift_turn+4.5n} {shift_first*vdd*0.775+shift_second*vdd*0.225} {shift_turn+5n} {shift_first*vdd*0.75+shift_second*vdd*0.25} {shift_turn+5.5n} {shift_first*vdd*0.725+shift_second*vdd*0.275}
+ {shift_turn+6n} {shift_first*vdd*0.7+shift_second*vdd*0.3} {shift_turn+6.5n} {shift_first*vdd*0.675+shift_second*vdd*0.325} {shift_turn+7n} {shift_first*vdd*0.65+shift_second*vdd*0.35} {shift_turn+7.5n} {shift_first*vdd*0.625+shift_second*vdd*0.375}
+ {shift_turn+8n} {shift_first*vdd*0.6+shift_second*vdd*0.4} {shift_turn+8.5n} {shift_first*vdd*0.575+shift_second*vdd*0.425} {shift_turn+9n} {shift_first*vdd*0.55+shift_second*vdd*0.45} {shift_turn+9.5n} {shift_first*vdd*0.525+shift_second*vdd*0.475}
+ {shift_turn+10n} {shift_first*vdd*0.5+shift_second*vdd*0.5} {shift_turn+10.5n} {shift_first*vdd*0.475+shift_second*vdd*0.525} {shift_turn+11n} {shift_first*vdd*0.45+shift_second*vdd*0.55} {shift_turn+11.5n} {shift_first*vdd*0.425+shift_second*vdd*0.575}
+ {shift_turn+12n} {shift_first*vdd*0.4+shift_second*vdd*0.6} {shift_turn+12.5n} {shift_first*vdd*0.375+shift_second*vdd*0.625} {shift_turn+13n} {shift_first*vdd*0.35+shift_second*vdd*0.65} {shift_turn+13.5n} {shift_first*vdd*0.325+shift_second*vdd*0.675}
+ {shift_turn+14n} {shift_first*vdd*0.3+shift_second*vdd*0.7} {shift_turn+14.5n} {shift_first*vdd*0.275+shift_second*vdd*0.725} {shift_turn+15n} {shift_first*vdd*0.25+shift_second*vdd*0.75} {shift_turn+15.5n} {shift_first*vdd*0.225+shift_second*vdd*0.775}
+ {shift_turn+16n} {shift_first*vdd*0.2+shift_second*vdd*0.8} {shift_turn+16.5n} {shift_first*vdd*0.175+shift_second*vdd*0.825} {shift_turn+17n} {shift_first*vdd*0.15+shift_second*vdd*0.85} {shift_turn+17.5n} {shift_first*vdd*0.125+shift_second*vdd*0.875}
+ {shift_turn+18n} {shift_first*vdd*0.1+shift_second*vdd*0.9} {shift_turn+18.5n} {shift_first*vdd*0.075+shift_second*vdd*0.925} {shift_turn+19n} {shift_first*vdd*0.05+shift_second*vdd*0.95} {shift_turn+19.5n} {shift_first*vdd*0.025+shift_second*vdd*0.975}
+ {shift_turn+20n} {shift_second*vdd} {shift_end} {shift_second*vdd} {shift_end+0.5n} {shift_second*vdd*0.975} {shift_end+1n} {shift_second*vdd*0.95}
+ {shift_end+1.5n} {shift_second*vdd*0.925} {shift_end+2n} {shift_second*vdd*0.9} {shift_end+2.5n} {shift_second*vdd*0.875} {shift_end+3n} {shift_second*vdd*0.85}
+ {shift_end+3.5n} {shift_second*vdd*0.825} {shift_end+4n} {shift_second*vdd*0.8} {shift_end+4.5n} {shift_second*vdd*0.775} {shift_end+5n} {shift_second*vdd*0.75}
+ {shift_end+5.5n} {shift_second*vdd*0.725} {shift_end+6n} {shift_second*vdd*0.7} {shift_end+6.5n} {shift_second*vdd*0.675} {shift_end+7n} {shift_second*vdd*0.65}
+ {shift_end+7.5n} {shift_second*vdd*0.625} {shift_end+8n} {shift_second*vdd*0.6} {shift_end+8.5n} {shift_second*vdd*0.575} {shift_end+9n} {shift_second*vdd*0.55}
+ {shift_end+9.5n} {shift_second*vdd*0.525} {shift_end+10n} {shift_second*vdd*0.5} {shift_end+10.5n} {shift_second*vdd*0.475} {shift_end+11n} {shift_second*vdd*0.45}
+ {shift_end+11.5n} {shift_second*vdd*0.425} {shift_end+12n} {shift_second*vdd*0.4} {shift_end+12.5n} {shift_second*vdd*0.375} {shift_end+13n} {shift_second*vdd*0.35}
+ {shift_end+13.5n} {shift_second*vdd*0.325} {shift_end+14n} {shift_second*vdd*0.3} {shift_end+14.5n} {shift_second*vdd*0.275} {shift_end+15n} {shift_second*vdd*0.25}
+ {shift_end+15.5n} {shift_second*vdd*0.225} {shift_end+16n} {shift_second*vdd*0.2} {shift_end+16.5n} {shift_second*vdd*0.175} {shift_end+17n} {shift_second*vdd*0.15}
+ {shift_end+17.5n} {shift_second*vdd*0.125} {shift_end+18n} {shift_second*vdd*0.1} {shift_end+18.5n} {shift_second*vdd*0.075} {shift_end+19n} {shift_second*vdd*0.05}
+ {shift_end+19.5n} {shift_second*vdd*0.025} {shift_end+20n} {0})

* REFERENCE STOP AND RETURN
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
+ {tstop+18.5n} {0.925*vdd} {tstop+19n} {0.95*vdd} {tstop+19.5n} {0.975*vdd} {tstop+20n} {1*vdd}
+ {tresume} {vdd} {tresume+0.5n} {0.975*vdd} {tresume+1n} {0.95*vdd} {tresume+1.5n} {0.925*vdd}
+ {tresume+2n} {0.9*vdd} {tresume+2.5n} {0.875*vdd} {tresume+3n} {0.85*vdd} {tresume+3.5n} {0.825*vdd}
+ {tresume+4n} {0.8*vdd} {tresume+4.5n} {0.775*vdd} {tresume+5n} {0.75*vdd} {tresume+5.5n} {0.725*vdd}
+ {tresume+6n} {0.7*vdd} {tresume+6.5n} {0.675*vdd} {tresume+7n} {0.65*vdd} {tresume+7.5n} {0.625*vdd}
+ {tresume+8n} {0.6*vdd} {tresume+8.5n} {0.575*vdd} {tresume+9n} {0.55*vdd} {tresume+9.5n} {0.525*vdd}
+ {tresume+10n} {0.5*vdd} {tresume+10.5n} {0.475*vdd} {tresume+11n} {0.45*vdd} {tresume+11.5n} {0.425*vdd}
+ {tresume+12n} {0.4*vdd} {tresume+12.5n} {0.375*vdd} {tresume+13n} {0.35*vdd} {tresume+13.5n} {0.325*vdd}
+ {tresume+14n} {0.3*vdd} {tresume+14.5n} {0.275*vdd} {tresume+15n} {0.25*vdd} {tresume+15.5n} {0.225*vdd}
+ {tresume+16n} {0.2*vdd} {tresume+16.5n} {0.175*vdd} {tresume+17n} {0.15*vdd} {tresume+17.5n} {0.125*vdd}
+ {tresume+18n} {0.1*vdd} {tresume+18.5n} {0.075*vdd} {tresume+19n} {0.05*vdd} {tresume+19.5n} {0.025*vdd}
+ {tresume+20n} {0*vdd})

.include $ROOT/tb/tag_stimulus.spice

.csparam tend={tend}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(clk_out) v(ref_in) v(hold) v(xdut.window) v(xdut.vh)
tran 10n $&tend 0 2n uic

let clk = v(clk_out)
let ref = v(ref_in)
let hold = v(hold)
let window = v(xdut.window)
let vh = v(xdut.vh)
wrdata stop_wave.txt clk ref hold window vh
.endc
.end
