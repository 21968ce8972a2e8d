.param vcm=0.2

* SUPPLY AND BIAS
vsupply vdd 0 {vdd}
xbias vdd 0 ib_tvc ib_vco ib_int bias_core
xload_tvc ib_tvc ib_tvc vdd vdd sg13_lv_pmos w=8u l=2u ng=1 m=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u

* INPUTS
vv3 v3 0 {vcm}
vv4 v4 0 {vcm}
vwindow window 0 {vdd}
vwindow_b window_b 0 0
vinit init 0 {vdd}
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
* A second copy, fed from ib_vco, drives vhold through vmeter with its window open.
xforced vdd 0 ib_vco v3 v4 window window_b vss_init supply_init vh_forced ifdd_int
vforced_init vss_init 0 0
vforced_init_b supply_init 0 {vdd}
vmeter vh_forced vh_held 0
vhold vh_held 0 0.6

.csparam cm_lock={vcm}
.csparam supply={vdd}

.control
* Figures are made before the first analysis, so that they outlive its plot.
let cm_points = 17
let cm_values = (vector(cm_points) - 2) * 50m
let gm_values = vector(cm_points) * 0 - 1
let tail_values = vector(cm_points) * 0 - 1
let preset_v = -1
let c_h_pf = -1
let i_tail_lock = -1
let vh_min_v = -1
let vh_max_v = -1
let half = 0
let minus_half = 0
let v_high = cm_lock + 0.1

* PRESET
* init is high on the open copy, so vh sits on the preset.
op
let preset_v = v(vh)
let i_tail_lock = @n.xforced.xmpt.nsg13_lv_pmos[ids]
destroy all

* HOLD CAPACITOR
* With init and window low, vh only sees C_H, its switches and its wiring, so the admittance at 1 MHz
* gives the capacitance.
alter vinit dc = 0
alter vinit_b dc = $&supply
alter vwindow dc = 0
alter vwindow_b dc = $&supply
alter vtie dc = $&preset_v
alter vhold dc = $&preset_v
ac lin 1 1meg 1meg
let c_h_pf = -1 / (2 * pi * 1e6 * imag(v(vh))) * 1e12
destroy all
alter vwindow dc = $&supply
alter vwindow_b dc = 0

* TRANSCONDUCTOR AGAINST COMMON MODE
* The loop leaves V3 and V4 anywhere from 0 to K Tref, so gm and the tail are read from -0.1 to
* 0.7 V. gm is the slope over 10 mV of V4 about each common mode.
let index = 0
while index < cm_points
  let cm = cm_values[index]
  let low = cm - 5m
  let high = cm + 5m
  alter vv3 dc = $&cm
  alter vv4 dc = $&cm
  op
  let tail_values[index] = @n.xforced.xmpt.nsg13_lv_pmos[ids] * 1e9
  destroy all
  dc vv4 $&low $&high 10m
  let gm_values[index] = (i(vmeter)[0] - i(vmeter)[1]) / 10m * 1e6
  destroy all
  let index = index + 1
end

* OUTPUT RANGE
* The range that the integrator can drive ends where a 0.1 V input gives less than half the tail
* current, sourced at the top and sunk at the bottom.
let half = i_tail_lock * 0.5
let minus_half = -half
alter vv3 dc = $&v_high
alter vv4 dc = $&cm_lock
dc vhold 0 $&supply 5m
meas dc vh_max_v when i(vmeter)=$&half fall=last
destroy all
alter vv3 dc = $&cm_lock
alter vv4 dc = $&v_high
dc vhold 0 $&supply 5m
meas dc vh_min_v when i(vmeter)=$&minus_half fall=1
destroy all

if (vecmin(tail_values) > 0) & (vecmin(gm_values) > 0) & (preset_v > 0) & (c_h_pf > 0) & (vh_min_v > 0) & (vh_max_v > vh_min_v)
  let index = 0
  while index < cm_points
    let cm = cm_values[index]
    let gm = gm_values[index]
    let tail = tail_values[index]
    echo "transconductor_point $&cm $&gm $&tail"
    let index = index + 1
  end
  echo "preset_v = $&preset_v"
  echo "c_h_pf = $&c_h_pf"
  echo "vh_min_v = $&vh_min_v"
  echo "vh_max_v = $&vh_max_v"
else
  echo "block_int: a figure of the integrator is missing"
end
.endc
.end
