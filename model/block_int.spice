.param vcm=0.2

* SUPPLY AND BIAS
* The supply ramps as in tb_lock. The preset is still settling when tb_lock enables the loop, so it
* is read every 1 us from 1 to 30 us. The early points set the clock's start in block_start.
vsupply vdd 0 pwl(0 0 5u {vdd})
xbias vdd 0 ib_tvc ib_vco ib_int bias_core
xload_tvc ib_tvc ib_tvc vdd vdd sg13_lv_pmos w=8u l=2u ng=1 m=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u

* INPUTS
vv3 v3 0 {vcm}
vv4 v4 0 {vcm}
vwindow window 0 0
vwindow_b window_b 0 pwl(0 0 5u {vdd})
vinit init 0 pwl(0 0 5u {vdd})
vinit_b init_b 0 0

* OPEN OUTPUT, FOR THE PRESET AND C_H
* The 1 GOhm only sets the DC level of vh for the admittance of the hold node at 1 MHz, where it is
* 12000 times weaker than C_H.
xdut vdd 0 ib_int v3 v4 window window_b init init_b vh ifdd_int
xw_vh vh 0 cparasitic C=8f
rtie vh vh_tie 1e9
vtie vh_tie 0 0.6
iprobe 0 vh dc 0 ac 1

* OUTPUT HELD, FOR GM, THE TAIL AND THE OUTPUT RANGE
* A second copy, fed from ib_vco, drives vhold through vmeter.
xforced vdd 0 ib_vco v3 v4 window window_b init init_b vh_forced ifdd_int
vmeter vh_forced vh_held 0
vhold vh_held 0 0.6

.csparam cm_lock={vcm}
.csparam supply={vdd}

.control
* Figures are made before the first analysis, so that they outlive its plot.
let preset_v = -1
let preset_times = (vector(30) + 1) * 1u
let preset_values = vector(30) * 0 - 1
let c_h_pf = -1
let i_tail_na = -1
let gm_us = -1
let gm_at_cm = -1
let vh_min_v = -1
let vh_max_v = -1
let half = 0
let minus_half = 0
let v_high = cm_lock + 0.1
let sweep_low = cm_lock - 10m
let sweep_high = cm_lock + 10m

* PRESET IN A POWER-UP TRANSIENT
tran 20n 31u
let index = 0
while index < 30
  let when = preset_times[index]
  let value = -1
  meas tran value find v(vh) at=$&when
  let preset_values[index] = value
  let index = index + 1
end
destroy all

* PRESET AT DC
* The ramped sources get their DC values.
alter vsupply dc = $&supply
alter vwindow_b dc = $&supply
alter vinit dc = $&supply
op
let preset_v = v(vh)
destroy all

* HOLD CAPACITOR
* With init and window low, vh only sees C_H, its switches and its wiring, so the admittance at 1 MHz
* gives the capacitance.
alter vinit dc = 0
alter vinit_b dc = $&supply
alter vtie dc = $&preset_v
alter vhold dc = $&preset_v
ac lin 1 1meg 1meg
let c_h_pf = -1 / (2 * pi * 1e6 * imag(v(vh))) * 1e12
destroy all

* TRANSCONDUCTOR AT THE PRESET
alter vwindow dc = $&supply
alter vwindow_b dc = 0
op
let i_tail_na = @n.xforced.xmpt.nsg13_lv_pmos[ids] * 1e9
destroy all

dc vv4 $&sweep_low $&sweep_high 10u
let transconductance = -deriv(i(vmeter))
meas dc gm_at_cm find transconductance at=$&cm_lock
let gm_us = gm_at_cm * 1e6
destroy all

* OUTPUT RANGE
* The range that the integrator can drive ends where a 0.1 V input gives less than half the tail
* current, sourced at the top and sunk at the bottom.
let half = i_tail_na * 0.5e-9
let minus_half = -half
alter vv3 dc = $&v_high
dc vhold 0 $&supply 5m
meas dc vh_max_v when i(vmeter)=$&half fall=last
destroy all
alter vv3 dc = $&cm_lock
alter vv4 dc = $&v_high
dc vhold 0 $&supply 5m
meas dc vh_min_v when i(vmeter)=$&minus_half fall=1
destroy all

if (vecmin(preset_values) > -1) & (preset_v > 0) & (c_h_pf > 0) & (i_tail_na > 0) & (gm_us > 0) & (vh_min_v > 0) & (vh_max_v > vh_min_v)
  let index = 0
  while index < 30
    let when = preset_times[index] * 1e6
    let value = preset_values[index]
    echo "preset_point $&when $&value"
    let index = index + 1
  end
  echo "preset_v = $&preset_v"
  echo "c_h_pf = $&c_h_pf"
  echo "i_tail_na = $&i_tail_na"
  echo "gm_us = $&gm_us"
  echo "vh_min_v = $&vh_min_v"
  echo "vh_max_v = $&vh_max_v"
else
  echo "block_int: a figure of the integrator is missing"
end
.endc
.end
