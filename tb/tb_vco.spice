tb_vco: VCO range, gain at lock, supply step, latch edges and power
* trtol 1 and a 2 ns maximum step, as in the whole-circuit benches.
.options trtol=1
.param vh_lo=0.25 vh_hi=0.85 vstep=30m

* SUPPLY, CONTROL AND BIAS
* bias_core feeds the VCO as in the whole circuit, so its corner spread and its
* supply sensitivity are part of every figure.
vsup vdd0 0 pwl 0 0 1u {vdd}
vstep vdd vdd0 pulse 0 0 1 100n 100n 1 2
vvh vh 0 pulse {vh_lo} {vh_lo} 1 100n 100n 1 2
xbias vdd 0 ib_tvc ib ib_int bias_core
xload_tvc ib_tvc ib_tvc vdd vdd sg13_lv_pmos w=8u l=2u ng=1 m=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xload_int ib_int ib_int vdd vdd sg13_lv_pmos w=8u l=2u ng=1 m=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xwire_ib ib 0 cparasitic C=6f

* DEVICE AND LOADS
* power_uw is the VCO's own, clk_out driver included, read through vvco.
vvco vdd vdd_vco 0
xdut vdd_vco 0 ib vh osc clk_out vco
cosc osc 0 10f
cclk clk_out 0 100f
xload clk_load clk_out vload 0 sg13g2_buf_1
vload vload 0 {vdd}

.csparam supply={vdd}
.csparam vh_lo={vh_lo}
.csparam vh_hi={vh_hi}
.csparam vh_step={vstep}

.control
set num_threads=1
save v(osc) v(xdut.rn) v(xdut.sn) i(vvco)

* ONE TRANSIENT, STEPPED AT STOPS
* The control voltage moves in 100 ns ramps at each stop, and each frequency is read over one
* period once it has settled. A failed measure keeps its last value, so every time is cleared
* first, and a window without a whole period ends the run.
let vhalf = supply / 2
let level_high = 0.9 * supply
let level_low = 0.1 * supply
let vh_points = vector(5) * 0
let f_points = vector(5) * 0
let latch_edge = 0
let vh_now = vh_lo
let f_guess = 0.8
let t_close = 0
let running = 0
let k = 0
while k < 5

  * NEXT CONTROL VOLTAGE
  * Points: the low end, the high end, an estimate of the 1 MHz point, a point 20 mV from it
  * towards 1 MHz, and the same point after a supply step.
  let vh_next = vh_now
  if k = 1
    let vh_next = vh_hi
  end
  if k = 2
    let vh_next = vh_lo + (f_points[0] - 1) * (vh_hi - vh_lo) / (f_points[0] - f_points[1])
  end
  if k = 3
    let vh_next = vh_now + 0.02
    if f_points[2] < 1
      let vh_next = vh_now - 0.02
    end
  end
  let vh_points[k] = vh_next

  * STEP AND WINDOW
  * bias_core starts up to 7 us after the ramp at ss_cold, and the threshold's rppd settles to
  * 0.01% about 11 us later, so windows at the low end repeat from 12 us until two agree within
  * 0.01%. A 0.6 V step of vh settles to 0.02% in 3 us, a 20 mV step in 1.5 us.
  let t_settle = 3u
  if k = 0
    let t_open = 12u
  else
    let t_ramp = t_close + 10n
    alter @vvh[pulse] = [ $&vh_now $&vh_next $&t_ramp 100n 100n 1 2 ]
    if k = 3
      let t_settle = 1.5u
    end
    if k = 4
      let t_settle = 3.5u
      alter @vstep[pulse] = [ 0 $&vh_step $&t_ramp 100n 100n 1 2 ]
    end
    let t_open = t_close + t_settle
  end
  let vh_now = vh_next
  let settled = 0
  let f_before = 0
  while settled = 0

    * The window holds two periods at 0.75 of the guessed frequency.
    let t_close = t_open + 2 / (0.75 * f_guess * 1e6)
    stop when time = $&t_close
    if running = 0
      let running = 1
      tran 1n 1m 0 2n
    else
      resume
    end

    * FREQUENCY
    let t_first = 0
    let t_last = 0
    meas tran t_first when v(osc)=$&vhalf rise=1 td=$&t_open
    meas tran t_last when v(osc)=$&vhalf rise=2 td=$&t_open
    if t_first < t_open | t_last <= t_first
      echo "tb_vco: no whole period in the window at vh = $&vh_now V"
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
      if settled = 0 & t_close > 30u
        echo "tb_vco: frequency still drifting at 30 us"
        quit 1
      end
    end
  end
  let f_guess = f_points[k]
  if k = 0
    let f_guess = 0.35 * f_points[k]
  end
  if k = 1
    let f_guess = 0.9
  end

  * LATCH INPUT EDGES
  * 10 to 90% times of both edges of both latch inputs, the worst kept. Edges are taken from
  * 20 ns after the window's first rising edge of osc, which a set edge just precedes. The flip
  * of the latch kicks its other input below 90%, so a falling edge starts at the last 90%
  * crossing before its 10% crossing. A measure misses a crossing in the step that begins
  * within a few ps of its td, so td is set 0.1 ns before the last sample above 90%.
  if k < 3
    let t_edges = t_first + 20n
    foreach input rn sn
      let fall_start = 0
      let fall_end = 0
      let rise_start = 0
      let rise_end = 0
      meas tran fall_end when v(xdut.$input)=$&level_low fall=1 td=t_edges
      let t_above = vecmax((time lt fall_end) * (v(xdut.$input) gt level_high) * time) - 0.1n
      meas tran fall_start when v(xdut.$input)=$&level_high fall=1 td=t_above
      meas tran rise_start when v(xdut.$input)=$&level_low rise=1 td=fall_end
      meas tran rise_end when v(xdut.$input)=$&level_high rise=1 td=rise_start
      if fall_start < t_edges | fall_end <= fall_start | rise_start <= fall_end | rise_end <= rise_start
        echo "tb_vco: no whole edge on $input at vh = $&vh_now V"
        quit 1
      end
      if fall_end - fall_start > latch_edge
        let latch_edge = fall_end - fall_start
      end
      if rise_end - rise_start > latch_edge
        let latch_edge = rise_end - rise_start
      end
    end
  end

  * POWER AND PHASES NEAR 1 MHZ
  if k = 2
    let t_fall = 0
    meas tran t_fall when v(osc)=$&vhalf fall=1 td=t_first
    meas tran i_vco avg i(vvco) from=t_first to=t_last
    let osc_high_ns = (t_fall - t_first) * 1e9
    let osc_low_ns = (t_last - t_fall) * 1e9
    let power_uw = i_vco * supply * 1e6
  end
  let k = k + 1
end

* FIGURES
let fmax_mhz = f_points[0]
let fmin_mhz = f_points[1]
let kv_mhz_per_v = (f_points[2] - f_points[3]) / (vh_points[3] - vh_points[2])
let vh_lock_v = vh_points[2] + (f_points[2] - 1) / kv_mhz_per_v
let supply_step_pct = 100 * abs(f_points[4] - f_points[3]) / f_points[3]
let latch_edge_ns = latch_edge * 1e9
let k = 0
while k < 4
  let vk = vh_points[k]
  let fk = f_points[k]
  echo "table vh $&vk V f $&fk MHz"
  let k = k + 1
end
echo "fmax_mhz = $&fmax_mhz"
echo "fmin_mhz = $&fmin_mhz"
echo "vh_lock_v = $&vh_lock_v"
echo "kv_mhz_per_v = $&kv_mhz_per_v"
echo "supply_step_pct = $&supply_step_pct"
echo "latch_edge_ns = $&latch_edge_ns"
echo "osc_high_ns = $&osc_high_ns"
echo "osc_low_ns = $&osc_low_ns"
echo "power_uw = $&power_uw"
.endc
.end
