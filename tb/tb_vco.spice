tb_vco: VCO range, gain at lock, supply step and power
* Tight truncation control. With the default trtol=7 about one run in ten stops with
* "timestep too small" during a latch transition.
.options trtol=1
.param vh_lo=0.25 vh_hi=0.85 vstep=30m tstep=16.5u

* SUPPLY, CONTROL AND BIAS
* bias_core feeds the VCO as in the whole circuit, so its corner spread and its
* supply sensitivity are part of every figure. power_uw includes the bias core.
vsup vdd0 0 pwl 0 0 1u {vdd}
vstep vdd vdd0 pulse 0 0 {tstep} 100n 100n 1 2
vvh vh 0 {vh_lo}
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

* PARAMETER PROBES
vplo plo 0 {vh_lo}
vphi phi 0 {vh_hi}
vpvdd pvdd 0 {vdd}
vpstep pstep 0 {vstep}
vptstep ptstep 0 {tstep}

.control
set num_threads=1
save v(osc) i(vsup) v(plo) v(phi) v(pvdd) v(pstep) v(ptstep)

* PARAMETERS
setplot const
let lo = 0
let hi = 0
let vsupply = 0
let vhalf = 0
let step = 0
let tstep = 0
let npts = 5
let vhs = vector(npts) * 0
let fs = vector(npts) * 0
let fguess = 0.8
let vlock = -1
let kv = -1
let dfpct = -1
let pw = -1
op
let const.lo = v(plo)
let const.hi = v(phi)
let const.vsupply = v(pvdd)
let const.vhalf = v(pvdd) / 2
let const.step = v(pstep)
let const.tstep = v(ptstep)
setplot const
let dv = (hi - lo) / (npts - 1)

* FREQUENCY OVER THE CONTROL RANGE
* Each point starts from power-up, settles for 4.5 us and is averaged over four periods.
* The source of the tuning device charges RS and its distributed capacitance in about 4 us.
* The run length follows the frequency extrapolated from the points before.
let k = 0
while k < npts
  let const.vhs[k] = lo + k * dv
  alter vvh dc = const.vhs[k]
  let tstop = 4.5e-6 + 5.2e-6 / const.fguess
  tran 5n $&tstop
  let t1 = 0
  let t2 = 0
  meas tran t1 when v(osc)=$&vhalf rise=1 td=4.5u
  meas tran t2 when v(osc)=$&vhalf rise=5 td=4.5u
  if t2 > t1
    let const.fs[k] = 4 / (t2 - t1) / 1e6
  end
  destroy all
  setplot const
  if k > 0
    let fguess = 0.75 * fs[k] * fs[k] / fs[k - 1]
  else
    let fguess = 0.75 * fs[k]
  end
  if fguess < 0.1
    let fguess = 0.1
  end
  let k = k + 1
end

let fmax = fs[0]
let fmin = fs[npts - 1]
echo "fmax_mhz = $&fmax"
echo "fmin_mhz = $&fmin"
let k = 0
while k < npts
  let vk = vhs[k]
  let fk = fs[k]
  echo "table vh $&vk V f $&fk MHz"
  let k = k + 1
end

* LOCK POINT
* Linear interpolation between the two points around 1 MHz. kV is the slope between them.
let k = 0
while k < npts - 1
  if fs[k] >= 1
    if fs[k + 1] < 1
      let kv = (fs[k] - fs[k + 1]) / dv
      let vlock = vhs[k] + (fs[k] - 1) / kv
    end
  end
  let k = k + 1
end
echo "vh_lock_v = $&vlock"
echo "kv_mhz_per_v = $&kv"

* SUPPLY STEP AND POWER AT LOCK
* The threshold and the tuning source settle to 0.01% only 11 us after power-up. Four periods
* from there give f and power, four periods from 3.5 us after the step give the moved f.
if vlock > 0
  alter vvh dc = const.vlock
  alter @vstep[pulse] = [ 0 $&step $&tstep 100n 100n 1 2 ]
  tran 5n 25u
  let t1 = 0
  let t2 = 0
  let t3 = 0
  let t4 = 0
  meas tran t1 when v(osc)=$&vhalf rise=1 td=11.5u
  meas tran t2 when v(osc)=$&vhalf rise=5 td=11.5u
  meas tran t3 when v(osc)=$&vhalf rise=1 td=20u
  meas tran t4 when v(osc)=$&vhalf rise=5 td=20u
  let isup = 0
  if t2 > t1
    meas tran isup avg i(vsup) from=t1 to=t2
  end
  if t2 > t1 & t2 < const.tstep & t4 > t3
    let fa = 4 / (t2 - t1)
    let fb = 4 / (t4 - t3)
    let const.dfpct = abs(fb - fa) / fa * 100
    let const.pw = -isup * const.vsupply * 1e6
  end
end
setplot const
echo "supply_step_pct = $&dfpct"
echo "power_uw = $&pw"
.endc
.end
