.options trtol=1
.param vh_lo=0.2 vh_step=0.05 points=15

* SUPPLY, CONTROL AND BIAS
* The supply ramps over 5 us as in tb_lock, so the first clock edge comes when it does there.
vsup vdd 0 pwl 0 0 5u {vdd}
vvh vh 0 pulse {vh_lo} {vh_lo} 1 100n 100n 1 2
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

.csparam supply={vdd}
.csparam vh_lo={vh_lo}
.csparam vh_step={vh_step}
.csparam points={points}

.control
save v(osc)

* ONE TRANSIENT, STEPPED AT STOPS
* The table runs from vh_lo up in vh_step, then two points 10 mV either side of the 1 MHz point give
* kV. Each frequency is read over two periods once the step has settled, and a window without two
* whole periods ends the run.
let vhalf = supply / 2
let total = points + 2
let vh_points = vector(total) * 0
let f_points = vector(total) * 0
let osc_duty = 0
let osc_start = 0
let vh_now = vh_lo
let f_guess = 1.2
let t_close = 0
let running = 0
let k = 0
while k < total

  * NEXT CONTROL VOLTAGE
  let vh_next = vh_lo + k * vh_step
  if k = points
    let index = 1
    while (index < points - 1) & (f_points[index] > 1)
      let index = index + 1
    end
    let vh_lock = vh_points[index - 1] + (f_points[index - 1] - 1) * vh_step / (f_points[index - 1] - f_points[index])
    let vh_next = vh_lock - 0.01
    let f_guess = 0.9
  end
  if k = points + 1
    let vh_next = vh_lock + 0.01
    let f_guess = 0.9
  end
  let vh_points[k] = vh_next

  * STEP AND WINDOW
  * The clock starts about 7 us after the ramp at ss_cold, so the first point repeats from 16 us until two
  * windows agree within 0.01%. A 50 mV step settles to 0.02% in about 2 us, the step back from the top
  * of the table in 3 us.
  if k = 0
    let t_open = 16u
  else
    let t_ramp = t_close + 10n
    alter @vvh[pulse] = [ $&vh_now $&vh_next $&t_ramp 100n 100n 1 2 ]
    let t_open = t_close + 2u
    if k = points
      let t_open = t_close + 3.5u
    end
  end
  let vh_now = vh_next
  let settled = 0
  let f_before = 0
  while settled = 0
    let t_close = t_open + 2 / (0.75 * f_guess * 1e6)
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
      echo "block_vco: no whole period in the window at vh = $&vh_now V"
      quit 1
    end
    let f_points[k] = 1 / (t_last - t_first) / 1e6
    let settled = 1
    if k = 0
      if abs(f_points[k] - f_before) > 1e-4 * f_points[k]
        let settled = 0
        let f_before = f_points[k]
        let t_open = t_close
        let f_guess = f_points[k]
      end
      if settled = 0 & t_close > 40u
        echo "block_vco: frequency still drifting at 40 us"
        quit 1
      end
    end
  end
  let f_guess = f_points[k]

  * FIRST CLOCK EDGE
  * The supply ramp can pull osc across vdd / 2 long before the bias starts, so the clock starts at
  * the first rising edge that the next one follows within 3 us.
  if k = 0
    let edge = 1
    while (osc_start = 0) & (edge < 20)
      let next_edge = edge + 1
      let t_edge = 0
      let t_next = 0
      meas tran t_edge when v(osc)=$&vhalf rise=$&edge
      meas tran t_next when v(osc)=$&vhalf rise=$&next_edge
      if (t_next > t_edge) & (t_next - t_edge < 3u)
        let osc_start = t_edge
      end
      let edge = edge + 1
    end
    if osc_start = 0
      echo "block_vco: no running clock found"
      quit 1
    end
  end

  * DUTY CYCLE NEAR 1 MHZ
  if k = points
    let t_fall = 0
    meas tran t_fall when v(osc)=$&vhalf fall=1 td=t_first
    if t_fall <= t_first | t_fall >= t_last
      echo "block_vco: no falling edge inside the period at vh = $&vh_now V"
      quit 1
    end
    let osc_duty = (t_fall - t_first) / (t_last - t_first)
  end
  let k = k + 1
end

* TUNING LAG
* Vh ramps 50 mV down over 1 us, as a window moves it, and the clock runs on for 13.5 us. The edges 7
* and 12 periods after the last edge before the ramp give the new frequency. Their phase behind a clock
* that follows f(Vh) at once, over the change of frequency, is the lag. It comes out negative where the
* clock leads.
let f_before = f_points[total - 1] * 1e6
let vh_step_to = vh_now - 0.05
let t_step = t_close + 10n
let t_stop = t_last + 13.5u
alter @vvh[pulse] = [ $&vh_now $&vh_step_to $&t_step 1u 10n 1 2 ]
stop when time = $&t_stop
resume
let t_edge_from = t_last + 10n
let t_seventh = 0
let t_twelfth = 0
meas tran t_seventh when v(osc)=$&vhalf rise=7 td=$&t_edge_from
meas tran t_twelfth when v(osc)=$&vhalf rise=12 td=$&t_edge_from
if (t_seventh <= t_step + 4u) | (t_twelfth <= t_seventh)
  echo "block_vco: no settled clock after the ramp of Vh"
  quit 1
end
let f_after = 5 / (t_twelfth - t_seventh)
let phase_instant = (t_step - t_last) * f_before + (f_before + f_after) / 2 * 1u + f_after * (t_seventh - t_step - 1u)
let vco_lag_us = (phase_instant - 7) / (f_after - f_before) * 1e6

* FIGURES
let kv_mhz_per_v = (f_points[points] - f_points[points + 1]) / (vh_points[points + 1] - vh_points[points])
let k = 0
while k < total
  let vk = vh_points[k]
  let fk = f_points[k]
  echo "vco_point $&vk $&fk"
  let k = k + 1
end
echo "vh_lock_v = $&vh_lock"
echo "kv_mhz_per_v = $&kv_mhz_per_v"
let osc_start_us = osc_start * 1e6
echo "osc_duty = $&osc_duty"
echo "osc_start_us = $&osc_start_us"
echo "vco_lag_us = $&vco_lag_us"
.endc
.end
