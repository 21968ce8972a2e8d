phase_gen pulse pairing, share and clear timing, gaps and power

* The sources that clock logic have a point every 0.5 ns through their edges, and
* trtol is 1, as in the whole-circuit benches.
.options trtol=1

.param tref=1u tosc=1u dref=0.5 dosc=0.5 tdosc=0.37u ten=3u tstop=1 toff=1

* SUPPLIES
vdd vdd 0 {vdd}
vsrc vsrc 0 pwl(0 {vdd} {tstop} {vdd} {tstop + 1n} {0.8*vdd} {tstop + 2n} {0.6*vdd} {tstop + 3n} {0.4*vdd}
+ {tstop + 4n} {0.2*vdd} {tstop + 5n} 0)

* REFERENCE THROUGH A DEMODULATOR-LIKE SOURCE
* The source inverts, so refgen is low while ref_in is high. Its supply falls at tstop, so the reference stops low.
* The 0.45 pF wire load gives the 20 ns edges of the demodulator output.
vref refgen 0 pwl(0 {vdd}
+ 0.5n {0.9*vdd} 1n {0.8*vdd} 1.5n {0.7*vdd} 2n {0.6*vdd}
+ 2.5n {0.5*vdd} 3n {0.4*vdd} 3.5n {0.3*vdd} 4n {0.2*vdd}
+ 4.5n {0.1*vdd} 5n {0*vdd}
+ {dref*tref} 0
+ {dref*tref+0.5n} {0.1*vdd} {dref*tref+1n} {0.2*vdd} {dref*tref+1.5n} {0.3*vdd} {dref*tref+2n} {0.4*vdd}
+ {dref*tref+2.5n} {0.5*vdd} {dref*tref+3n} {0.6*vdd} {dref*tref+3.5n} {0.7*vdd} {dref*tref+4n} {0.8*vdd}
+ {dref*tref+4.5n} {0.9*vdd} {dref*tref+5n} {1*vdd}
+ {tref} {vdd}) r=0 td=0.5u
xsrc ref_src refgen vsrc 0 sg13g2_inv_1
csrc ref_src 0 10f
rsrc ref_src ref_in 20k
cwire ref_in 0 0.45p

* OSCILLATOR AND LOOP ENABLE
vosc osc 0 pwl(0 0
+ 0.5n {0.5*vdd} 1n {1*vdd}
+ {dosc*tosc} {vdd}
+ {dosc*tosc+0.5n} {0.5*vdd} {dosc*tosc+1n} {0*vdd}
+ {tosc} 0) r=0 td={tdosc}
ven loop_en 0 pwl(0 0 {ten} 0 {ten + 0.5n} {0.25*vdd} {ten + 1n} {0.5*vdd} {ten + 1.5n} {0.75*vdd} {ten + 2n} {vdd}
+ {toff} {vdd} {toff + 0.5n} {0.75*vdd} {toff + 1n} {0.5*vdd} {toff + 1.5n} {0.25*vdd} {toff + 2n} 0)

* DEVICE UNDER TEST
xdut vdd 0 ref_in osc loop_en ref4 chg1 chg1_b chg2 chg2_b dump dump_b share1 share1_b share2 share2_b
+ clear1 clear2 window window_b phase_gen

* SWITCH GATE LOADS
cl1 chg1 0 4f
cl2 chg1_b 0 4f
cl3 chg2 0 4f
cl4 chg2_b 0 4f
cl5 dump 0 4f
cl6 dump_b 0 4f
cl7 share1 0 4f
cl8 share1_b 0 4f
cl9 share2 0 4f
cl10 share2_b 0 4f
cl11 clear1 0 4f
cl12 clear2 0 4f
cl13 window 0 4f
cl14 window_b 0 4f
cl15 ref4 0 4f

.control
set num_threads=1
save vdd#branch ref_in ref4 chg1 chg2 dump share1 share2 clear1 clear2 window

* FAST OSCILLATOR, REFERENCE DUTY 38%, OSCILLATOR DUTY 30%
alterparam tosc=0.95u
alterparam dref=0.38
alterparam dosc=0.3
reset
tran 1n 14u 0 1n
let vsup = v(vdd)[0]
let half = vsup / 2
let on1 = v(chg1) / vsup
let on2 = v(chg2) / vsup
let open = (1 - v(chg1) / vsup) * (1 - v(chg2) / vsup) * (1 - v(dump) / vsup)
let clash = (v(share1) * (v(chg1) + v(clear1)) + v(clear1) * v(chg1) + v(share2) * (v(chg2) + v(clear2)) + v(clear2) * v(chg2)) / vsup / vsup
let overlap = v(window) * (v(share1) + v(share2)) / vsup / vsup
meas tran a1 when v(share1)=half rise=3
meas tran b1 when v(share1)=half rise=4
meas tran a2 when v(share2)=half rise=3
meas tran b2 when v(share2)=half rise=4
meas tran c1 integ on1 from=a1 to=b1
meas tran c2 integ on2 from=a2 to=b2
meas tran share1_width trig v(share1) val=half rise=3 targ v(share1) val=half fall=3
meas tran share2_width trig v(share2) val=half rise=3 targ v(share2) val=half fall=3
meas tran clear1_width trig v(clear1) val=half rise=3 targ v(clear1) val=half fall=4
meas tran clear2_width trig v(clear2) val=half rise=3 targ v(clear2) val=half fall=4
meas tran gap1 trig v(share1) val=half fall=3 targ v(clear1) val=half rise=3
meas tran gap2 trig v(share2) val=half fall=3 targ v(clear2) val=half rise=3
meas tran window_width trig v(window) val=half rise=2 targ v(window) val=half fall=2
meas tran open_time integ open from=4u to=14u
meas tran clash_time integ clash from=4u to=14u
meas tran overlap_time integ overlap from=4u to=14u
let fast_diff_ns = (c1 - c2) * 1e9
let fast_diff_error_ns = fast_diff_ns - (1u - 0.95u) * 1e9
let fast_share1_ns = share1_width * 1e9
let fast_share2_ns = share2_width * 1e9
let fast_clear1_ns = clear1_width * 1e9
let fast_clear2_ns = clear2_width * 1e9
let fast_gap1_ns = gap1 * 1e9
let fast_gap2_ns = gap2 * 1e9
let fast_window_ns = window_width * 1e9
let fast_open_ns = open_time * 1e9
let fast_clash_ns = clash_time * 1e9
let fast_overlap_ns = overlap_time * 1e9
echo "fast_diff_ns = $&fast_diff_ns"
echo "fast_diff_error_ns = $&fast_diff_error_ns"
echo "fast_share1_ns = $&fast_share1_ns"
echo "fast_share2_ns = $&fast_share2_ns"
echo "fast_clear1_ns = $&fast_clear1_ns"
echo "fast_clear2_ns = $&fast_clear2_ns"
echo "fast_gap1_ns = $&fast_gap1_ns"
echo "fast_gap2_ns = $&fast_gap2_ns"
echo "fast_window_ns = $&fast_window_ns"
echo "fast_open_ns = $&fast_open_ns"
echo "fast_clash_ns = $&fast_clash_ns"
echo "fast_overlap_ns = $&fast_overlap_ns"

* SLOW OSCILLATOR, REFERENCE DUTY 63%, OSCILLATOR DUTY 70%
alterparam tosc=1.05u
alterparam dref=0.63
alterparam dosc=0.7
reset
tran 1n 14u 0 1n
let vsup = v(vdd)[0]
let half = vsup / 2
let on1 = v(chg1) / vsup
let on2 = v(chg2) / vsup
let open = (1 - v(chg1) / vsup) * (1 - v(chg2) / vsup) * (1 - v(dump) / vsup)
let clash = (v(share1) * (v(chg1) + v(clear1)) + v(clear1) * v(chg1) + v(share2) * (v(chg2) + v(clear2)) + v(clear2) * v(chg2)) / vsup / vsup
let overlap = v(window) * (v(share1) + v(share2)) / vsup / vsup
meas tran a1 when v(share1)=half rise=3
meas tran b1 when v(share1)=half rise=4
meas tran a2 when v(share2)=half rise=3
meas tran b2 when v(share2)=half rise=4
meas tran c1 integ on1 from=a1 to=b1
meas tran c2 integ on2 from=a2 to=b2
meas tran share1_width trig v(share1) val=half rise=3 targ v(share1) val=half fall=3
meas tran share2_width trig v(share2) val=half rise=3 targ v(share2) val=half fall=3
meas tran clear1_width trig v(clear1) val=half rise=3 targ v(clear1) val=half fall=4
meas tran clear2_width trig v(clear2) val=half rise=3 targ v(clear2) val=half fall=4
meas tran gap1 trig v(share1) val=half fall=3 targ v(clear1) val=half rise=3
meas tran gap2 trig v(share2) val=half fall=3 targ v(clear2) val=half rise=3
meas tran open_time integ open from=4u to=14u
meas tran clash_time integ clash from=4u to=14u
meas tran overlap_time integ overlap from=4u to=14u
let slow_diff_ns = (c1 - c2) * 1e9
let slow_diff_error_ns = slow_diff_ns - (1u - 1.05u) * 1e9
let slow_share1_ns = share1_width * 1e9
let slow_share2_ns = share2_width * 1e9
let slow_clear1_ns = clear1_width * 1e9
let slow_clear2_ns = clear2_width * 1e9
let slow_gap1_ns = gap1 * 1e9
let slow_gap2_ns = gap2 * 1e9
let slow_open_ns = open_time * 1e9
let slow_clash_ns = clash_time * 1e9
let slow_overlap_ns = overlap_time * 1e9
echo "slow_diff_ns = $&slow_diff_ns"
echo "slow_diff_error_ns = $&slow_diff_error_ns"
echo "slow_share1_ns = $&slow_share1_ns"
echo "slow_share2_ns = $&slow_share2_ns"
echo "slow_clear1_ns = $&slow_clear1_ns"
echo "slow_clear2_ns = $&slow_clear2_ns"
echo "slow_gap1_ns = $&slow_gap1_ns"
echo "slow_gap2_ns = $&slow_gap2_ns"
echo "slow_open_ns = $&slow_open_ns"
echo "slow_clash_ns = $&slow_clash_ns"
echo "slow_overlap_ns = $&slow_overlap_ns"

* OSCILLATOR RISE DRIFTING ACROSS THE REFERENCE RISE
* OSC runs 0.05% fast, so its rise moves 0.5 ns a period against REF's, from about
* 6 ns after it at 10 us to 6 ns before it at 35 us. Each of frames 3 to 14 must
* give C1 - C2 = Tref - Tosc, and no window may be open during a share.
alterparam tosc=0.9995u
alterparam dref=0.5
alterparam dosc=0.5
alterparam tdosc=0.5185u
reset
tran 1n 50u 0 1n
let vsup = v(vdd)[0]
let half = vsup / 2
let on1 = v(chg1) / vsup
let on2 = v(chg2) / vsup
let overlap = v(window) * (v(share1) + v(share2)) / vsup / vsup
meas tran overlap_time integ overlap from=4u to=50u
let worst = 0
let frame = 3
while frame < 15
  let next = frame + 1
  meas tran a1 when v(share1)=half rise=$&frame
  meas tran b1 when v(share1)=half rise=$&next
  meas tran a2 when v(share2)=half rise=$&frame
  meas tran b2 when v(share2)=half rise=$&next
  meas tran c1 integ on1 from=a1 to=b1
  meas tran c2 integ on2 from=a2 to=b2
  let error = abs((c1 - c2) - (1u - 0.9995u))
  if error > worst
    let worst = error
  end
  let frame = frame + 1
end
let drift_diff_error_ns = worst * 1e9
let drift_overlap_ns = overlap_time * 1e9
echo "drift_diff_error_ns = $&drift_diff_error_ns"
echo "drift_overlap_ns = $&drift_overlap_ns"

* 1 MHZ FOR POWER, THEN THE REFERENCE STOPS AND THE LOOP IS DISABLED
alterparam tosc=1u
alterparam dref=0.5
alterparam dosc=0.5
alterparam tdosc=0.37u
alterparam tstop=13.2u
alterparam toff=16u
reset
tran 1n 17.5u 0 1n
let vsup = v(vdd)[0]
let half = vsup / 2
meas tran p1 when v(share1)=half rise=2
meas tran p3 when v(share1)=half rise=4
meas tran supply avg vdd#branch from=p1 to=p3
meas tran ref4_period trig v(ref4) val=half rise=2 targ v(ref4) val=half rise=3
meas tran stop_window find v(window) at=15.9u
meas tran off_clear1 find v(clear1) at=17.4u
meas tran off_clear2 find v(clear2) at=17.4u
meas tran off_window find v(window) at=17.4u
meas tran off_dump find v(dump) at=17.4u
meas tran off_share1 find v(share1) at=17.4u
meas tran off_share2 find v(share2) at=17.4u
let power_uw = -supply * vsup * 1e6
let cycle_us = (p3 - p1) / 2 * 1e6
let ref4_period_us = ref4_period * 1e6
echo "power_uw = $&power_uw"
echo "cycle_us = $&cycle_us"
echo "ref4_period_us = $&ref4_period_us"
echo "stop_window_v = $&stop_window"
echo "off_clear1_v = $&off_clear1"
echo "off_clear2_v = $&off_clear2"
echo "off_window_v = $&off_window"
echo "off_dump_v = $&off_dump"
echo "off_share1_v = $&off_share1"
echo "off_share2_v = $&off_share2"
.endc
.end
