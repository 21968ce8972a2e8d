phase_gen frame rules, steering overlap, pulse widths and power

.param tref=1u tosc=1u dref=0.5 dosc=0.5 ten=3u tstop=1 toff=1

* SUPPLIES
vdd vdd 0 {vdd}
vsrc vsrc 0 pwl(0 {vdd} {tstop} {vdd} {tstop + 5n} 0)

* REFERENCE THROUGH A DEMODULATOR-LIKE SOURCE
* The source inverts, so refgen is low while ref_in is high. Its supply falls at tstop, so the reference stops low.
* The 0.45 pF wire load gives the 20 ns edges of the demodulator output. The 10 fF on the inverter output
* stands for its wiring and keeps ngspice from stalling with "timestep too small" on that node.
vref refgen 0 pulse({vdd} 0 0.5u 5n 5n {dref * tref} {tref})
xsrc ref_src refgen vsrc 0 sg13g2_inv_1
csrc ref_src 0 10f
rsrc ref_src ref_in 20k
cwire ref_in 0 0.45p

* OSCILLATOR AND LOOP ENABLE
vosc osc 0 pulse(0 {vdd} 0.37u 1n 1n {dosc * tosc - 1n} {tosc})
ven loop_en 0 pwl(0 0 {ten} 0 {ten + 2n} {vdd} {toff} {vdd} {toff + 2n} 0)

* DEVICE UNDER TEST
xdut vdd 0 ref_in osc loop_en ref4 chg1 chg1_b chg2 chg2_b dump dump_b share share_b clear12 clear34
+ window window_b phase_gen

* SWITCH GATE LOADS
cl1 chg1 0 4f
cl2 chg1_b 0 4f
cl3 chg2 0 4f
cl4 chg2_b 0 4f
cl5 dump 0 4f
cl6 dump_b 0 4f
cl7 share 0 4f
cl8 share_b 0 4f
cl9 clear12 0 4f
cl10 clear34 0 4f
cl11 window 0 4f
cl12 window_b 0 4f
cl13 ref4 0 4f

.control
set num_threads=1
save vdd#branch ref_in ref4 chg1 chg1_b chg2 chg2_b dump share clear12 clear34 window

* FAST OSCILLATOR, REFERENCE DUTY 38%, OSCILLATOR DUTY 30%
alterparam tosc=0.95u
alterparam dref=0.38
alterparam dosc=0.3
reset
tran 1n 10u 0 1n
let vsup = v(vdd)[0]
let half = vsup / 2
let on1 = v(chg1) / vsup
let on2 = v(chg2) / vsup
let open = (1 - v(chg1) / vsup) * (1 - v(chg2) / vsup) * (1 - v(dump) / vsup)
let clash = (v(share) * (v(chg1) + v(chg2) + v(clear12)) + v(clear12) * (v(chg1) + v(chg2))) / vsup / vsup
meas tran t2 when v(share)=half rise=2
meas tran t3 when v(share)=half rise=3
meas tran c1 integ on1 from=t2 to=t3
meas tran c2 integ on2 from=t2 to=t3
meas tran share_width trig v(share) val=half rise=2 targ v(share) val=half fall=2
meas tran clear_width trig v(clear12) val=half rise=2 targ v(clear12) val=half fall=3
meas tran window_width trig v(window) val=half rise=1 targ v(window) val=half fall=1
meas tran clear_gap trig v(share) val=half fall=2 targ v(clear12) val=half rise=2
meas tran skew trig v(chg1) val=half rise=2 targ v(chg1_b) val=half fall=2
meas tran open_time integ open from=3.2u to=10u
meas tran clash_time integ clash from=3.2u to=10u
let fast_diff_ns = (c1 - c2) * 1e9
let fast_diff_error_ns = fast_diff_ns - (1u - 0.95u) * 1e9
let fast_frame_us = (t3 - t2) * 1e6
let fast_share_ns = share_width * 1e9
let fast_clear12_ns = clear_width * 1e9
let fast_window_ns = window_width * 1e9
let fast_clear_gap_ns = clear_gap * 1e9
let fast_skew_ps = skew * 1e12
let fast_open_ns = open_time * 1e9
let fast_clash_ns = clash_time * 1e9
echo "fast_diff_ns = $&fast_diff_ns"
echo "fast_diff_error_ns = $&fast_diff_error_ns"
echo "fast_frame_us = $&fast_frame_us"
echo "fast_share_ns = $&fast_share_ns"
echo "fast_clear12_ns = $&fast_clear12_ns"
echo "fast_window_ns = $&fast_window_ns"
echo "fast_clear_gap_ns = $&fast_clear_gap_ns"
echo "fast_skew_ps = $&fast_skew_ps"
echo "fast_open_ns = $&fast_open_ns"
echo "fast_clash_ns = $&fast_clash_ns"

* SLOW OSCILLATOR, REFERENCE DUTY 63%, OSCILLATOR DUTY 70%
alterparam tosc=1.05u
alterparam dref=0.63
alterparam dosc=0.7
reset
tran 1n 11u 0 1n
let vsup = v(vdd)[0]
let half = vsup / 2
let on1 = v(chg1) / vsup
let on2 = v(chg2) / vsup
let open = (1 - v(chg1) / vsup) * (1 - v(chg2) / vsup) * (1 - v(dump) / vsup)
let clash = (v(share) * (v(chg1) + v(chg2) + v(clear12)) + v(clear12) * (v(chg1) + v(chg2))) / vsup / vsup
meas tran t2 when v(share)=half rise=2
meas tran t3 when v(share)=half rise=3
meas tran c1 integ on1 from=t2 to=t3
meas tran c2 integ on2 from=t2 to=t3
meas tran share_width trig v(share) val=half rise=2 targ v(share) val=half fall=2
meas tran clear_width trig v(clear12) val=half rise=2 targ v(clear12) val=half fall=3
meas tran window_width trig v(window) val=half rise=1 targ v(window) val=half fall=1
meas tran clear_gap trig v(share) val=half fall=2 targ v(clear12) val=half rise=2
meas tran open_time integ open from=3.2u to=11u
meas tran clash_time integ clash from=3.2u to=11u
let slow_diff_ns = (c1 - c2) * 1e9
let slow_diff_error_ns = slow_diff_ns - (1u - 1.05u) * 1e9
let slow_frame_us = (t3 - t2) * 1e6
let slow_share_ns = share_width * 1e9
let slow_clear12_ns = clear_width * 1e9
let slow_window_ns = window_width * 1e9
let slow_clear_gap_ns = clear_gap * 1e9
let slow_open_ns = open_time * 1e9
let slow_clash_ns = clash_time * 1e9
echo "slow_diff_ns = $&slow_diff_ns"
echo "slow_diff_error_ns = $&slow_diff_error_ns"
echo "slow_frame_us = $&slow_frame_us"
echo "slow_share_ns = $&slow_share_ns"
echo "slow_clear12_ns = $&slow_clear12_ns"
echo "slow_window_ns = $&slow_window_ns"
echo "slow_clear_gap_ns = $&slow_clear_gap_ns"
echo "slow_open_ns = $&slow_open_ns"
echo "slow_clash_ns = $&slow_clash_ns"

* 1 MHZ FOR POWER, THEN THE REFERENCE STOPS MID-FRAME AND THE LOOP IS DISABLED
alterparam tosc=1u
alterparam dref=0.5
alterparam dosc=0.5
alterparam tstop=13.2u
alterparam toff=16u
reset
tran 1n 17.5u 0 1n
let vsup = v(vdd)[0]
let half = vsup / 2
meas tran p1 when v(share)=half rise=1
meas tran p3 when v(share)=half rise=3
meas tran supply avg vdd#branch from=p1 to=p3
meas tran last_window trig v(window) val=half rise=last targ v(window) val=half fall=last
meas tran stuck_chg1 find v(chg1) at=15.5u
meas tran ref4_period trig v(ref4) val=half rise=2 targ v(ref4) val=half rise=3
meas tran off_clear12 find v(clear12) at=17.4u
meas tran off_clear34 find v(clear34) at=17.4u
meas tran off_window find v(window) at=17.4u
meas tran off_dump find v(dump) at=17.4u
meas tran off_share find v(share) at=17.4u
let power_uw = -supply * vsup * 1e6
let frame_us = (p3 - p1) / 2 * 1e6
let stop_window_ns = last_window * 1e9
let stop_chg1_v = stuck_chg1
let ref4_period_us = ref4_period * 1e6
echo "power_uw = $&power_uw"
echo "frame_us = $&frame_us"
echo "stop_window_ns = $&stop_window_ns"
echo "stop_chg1_v = $&stop_chg1_v"
echo "ref4_period_us = $&ref4_period_us"
echo "off_clear12_v = $&off_clear12"
echo "off_clear34_v = $&off_clear34"
echo "off_window_v = $&off_window"
echo "off_dump_v = $&off_dump"
echo "off_share_v = $&off_share"
.endc
.end
