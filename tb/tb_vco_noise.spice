tb_vco_noise: noise of the VCO's ramp current and comparator at its 1 MHz point
* trtol 1 and a 2 ns maximum step, as in tb_vco.
.options trtol=1
.param vh_start=0.58 kv_guess=1.5

* SUPPLY, CONTROL AND BIAS
* As in tb_vco, bias_core feeds the VCO. The supply and vh are pulses so that
* alter can turn them into the levels of the operating point.
vsup vdd 0 pulse 0 {vdd} 0 1u 1u 1 2
vvh vh 0 pulse {vh_start} {vh_start} 1 100n 100n 1 2
xbias vdd 0 ib_tvc ib ib_int bias_core
xload_tvc ib_tvc ib_tvc vdd vdd sg13_lv_pmos w=8u l=2u ng=1 m=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xload_int ib_int ib_int vdd vdd sg13_lv_pmos w=8u l=2u ng=1 m=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xwire_ib ib 0 cparasitic C=6f

* DEVICE AND LOADS
xdut vdd 0 ib vh osc clk_out vco
cosc osc 0 10f
cclk clk_out 0 100f
xload clk_load clk_out vload 0 sg13g2_buf_1
vload vload 0 {vdd}

* FREEZE
* Timing capacitor CA is held at the comparator's trip point and the latch's qd
* high, so CA takes the ramp current. The holds reach the VCO through 1e15 Ohm,
* which the transient does not see, and through 1 Ohm for the noise runs.
rhold_ramp xdut.ca ramp_hold 1e15
vramp ramp_hold 0 dc 0 ac 1
rhold_latch xdut.qd latch_hold 1e15
vlatch latch_hold 0 {vdd}
* The current that CA takes, as a voltage of 1 V per A.
hramp ramp_current 0 vramp 1

* RPPD NOISE CHECK
* One rppd unit of 20 squares alone, fed by 100 nA, must show 4kTR.
icheck 0 rppd_check dc 100n ac 1
xrcheck rppd_check 0 0 rppd w=0.5e-6 l=10e-6 m=1 b=0

.csparam supply={vdd}
.csparam vh_start={vh_start}
.csparam kv_guess={kv_guess}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(osc) v(xdut.ca) v(xdut.vref) v(xdut.pa) v(rppd_check) i(vramp)

* 1 MHZ POINT
* bias_core starts up to 7 us after the ramp at ss_cold and the threshold settles
* about 11 us later, so the first windows repeat from 12 us until two agree to
* 0.1%. Then vh takes two secant steps towards 1 MHz, each settled for 3 us.
let vhalf = supply / 2
let vh_now = vh_start
let f_now = 0
let f_before = 0
let vh_before = 0
let t_open = 12u
let running = 0
let step = 0
while step < 3

  * FREQUENCY IN A WINDOW OF TWO PERIODS AT 0.7 MHZ
  let settled = 0
  while settled = 0
    let t_close = t_open + 2 / 0.7e6
    stop when time = $&t_close
    if running = 0
      let running = 1
      tran 1n 1m 0 2n
    else
      resume
    end
    let t_first = 0
    let t_last = 0
    meas tran t_first when v(osc)=$&vhalf rise=1 td=$&t_open
    meas tran t_last when v(osc)=$&vhalf rise=2 td=$&t_open
    if t_first < t_open | t_last <= t_first
      echo "tb_vco_noise: no whole period in the window at vh = $&vh_now V"
      quit 1
    end
    let f_window = 1 / (t_last - t_first) / 1e6
    let settled = 1
    if step = 0
      if abs(f_window - f_now) > 1e-3 * f_window
        let settled = 0
        let t_open = t_close
        if t_close > 30u
          echo "tb_vco_noise: frequency still drifting at 30 us"
          quit 1
        end
      end
    end
    let f_now = f_window
  end

  * NEXT CONTROL VOLTAGE
  if step < 2
    let kv = kv_guess
    if step = 1
      let kv = (f_before - f_now) / (vh_now - vh_before)
    end
    let vh_next = vh_now + (f_now - 1) / kv
    let t_ramp = t_close + 10n
    alter @vvh[pulse] = [ $&vh_now $&vh_next $&t_ramp 100n 100n 1 2 ]
    let vh_before = vh_now
    let f_before = f_now
    let vh_now = vh_next
    let t_open = t_close + 3u
  end
  let step = step + 1
end

* RAMP SLOPE
* Taken over the 40 mV below the threshold on the first CA ramp of the last window.
let vth = 0
meas tran vth avg v(xdut.vref) from=t_first to=t_last
let level_low = vth - 0.05
let level_high = vth - 0.01
let t_low = 0
let t_high = 0
meas tran t_low when v(xdut.ca)=$&level_low rise=1 td=$&t_first
meas tran t_high when v(xdut.ca)=$&level_high rise=1 td=$&t_low
if t_low < t_first | t_high <= t_low
  echo "tb_vco_noise: no CA ramp in the last window"
  quit 1
end
let slope_v_per_us = 0.04 / (t_high - t_low) / 1e6
let period_us = 1 / f_now
echo "vh_v = $&vh_now"
echo "f_mhz = $&f_now"
echo "period_us = $&period_us"
echo "threshold_v = $&vth"
echo "slope_v_per_us = $&slope_v_per_us"

* FROZEN RAMP
* The transient's vectors are out of reach once the next analysis makes its own
* plot, so the levels that follow are kept in variables.
set vh_frozen = $&vh_now
set sweep_low = $&level_low
let level_above = vth + 0.05
set sweep_high = $&level_above
delete all
alter @vsup[pulse] = [ $&supply $&supply 0 1u 1u 1 2 ]
alter @vvh[pulse] = [ $vh_frozen $vh_frozen 1 100n 100n 1 2 ]
alter rhold_ramp resistance = 1
alter rhold_latch resistance = 1

* TRIP POINT
* CA is swept through the threshold, and the comparator trips where its second
* stage output pa crosses half the supply.
dc vramp $sweep_low $sweep_high 0.1m
let half_supply = supply / 2
let ca_trip = 0
meas dc ca_trip when v(xdut.pa)=$&half_supply fall=1
if ca_trip <= $sweep_low | ca_trip >= $sweep_high
  echo "tb_vco_noise: the comparator does not trip within 50 mV of the threshold"
  quit 1
end
echo "trip_v = $&ca_trip"
alter @vramp[dc] = $&ca_trip
op
let ramp_current_na = i(vramp) * 1e9
let rppd_check_ohm = v(rppd_check) / 100n
echo "ramp_current_na = $&ramp_current_na"
echo "rppd_check_ohm = $&rppd_check_ohm"

* NOISE
* Comparator: the noise at its first stage's output oa, and the gain from CA to
* there. Ramp current: the noise of the current that CA takes.
* Each noise run makes a plot of spectra and then one of totals, and leaves the
* second as the current plot.
noise v(xdut.oa) vramp dec 20 1k 1g
setplot previous
let comparator_gain = onoise_spectrum / inoise_spectrum
wrdata noise_comparator.txt onoise_spectrum comparator_gain
noise v(ramp_current) vramp dec 100 1k 1g
setplot previous
let current_density = onoise_spectrum
wrdata noise_current.txt current_density
noise v(rppd_check) icheck dec 1 1k 1meg
setplot previous
let rppd_density = onoise_spectrum[0]
echo "rppd_density = $&rppd_density"
.endc
.end
