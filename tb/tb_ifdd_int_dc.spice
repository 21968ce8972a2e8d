tb_ifdd_int_dc gain, offset, transconductance, tail current and preset of ifdd_int

* The locked common mode is about K Tref / 2 of the iFDD. Gain is also taken at 0 V, the bottom of the input range.
.param vcm=0.2

* The offset is V4 - V3 where the output crosses the preset. input_shift, for the known-answer runs of
* make int-dc-test only, adds to V3 at the first copy's input and so to its offset.
.param input_shift=0

* SUPPLY AND BIAS
vsupply vdd 0 {vdd}
xbias vdd 0 ib_tvc ib_vco ib_int bias_core
xload_tvc ib_tvc ib_tvc vdd vdd sg13_lv_pmos w=8u l=2u ng=1 m=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u

* INPUTS
vv3 v3 0 {vcm}
vv4 v4 0 {vcm}
vwindow window 0 {vdd}
vwindow_b window_b 0 0
vinit init 0 0
vinit_b init_b 0 {vdd}

* OPEN OUTPUT, FOR GAIN AND OFFSET
* Only C_H loads vh, so at DC the output is open and its voltage is the open-loop transfer of V3 - V4.
vshift v3_shifted v3 {input_shift}
xdut vdd 0 ib_int v3_shifted v4 window window_b init init_b vh ifdd_int

* OUTPUT HELD AT THE PRESET, FOR GM
* A second copy, fed from ib_vco, has its output held by a source at the level of the first copy's preset.
xforced vdd 0 ib_vco v3 v4 window window_b init init_b vh_forced ifdd_int
vmeter vh_forced vh_held 0
vhold vh_held 0 0.6

.csparam cm_lock={vcm}
.csparam supply={vdd}

.control
set num_threads=1

* PRESET
* With init high the buffer drives vh to the preset, and the transconductor's output is parked.
let preset_v = 0
let itail_na = 0
alter vinit dc = $&supply
alter vinit_b dc = 0
alter vwindow dc = 0
alter vwindow_b dc = $&supply
op
let preset_v = v(vh)
let itail_na = @n.xdut.xmpt.nsg13_lv_pmos[ids] * 1e9
destroy all
alter vinit dc = 0
alter vinit_b dc = $&supply
alter vwindow dc = $&supply
alter vwindow_b dc = 0
alter vhold dc = $&preset_v

* GAIN AND OFFSET AT THE LOCKED COMMON MODE, THEN AT 0 V
* V4 is swept by 10 uV steps over 20 mV about V3. The output crosses the preset at the offset, and the gain is
* the slope there.
let cm_values = vector(2)
let cm_values[0] = cm_lock
let cm_values[1] = 0
let gains = vector(2)
let offsets = vector(2)
let valid = vector(2) * 0
let gm_us = 0
let index = 0
while index < 2
  let cm = cm_values[index]
  let sweep_low = cm - 10m
  let sweep_high = cm + 10m
  alter vv3 dc = $&cm
  dc vv4 $&sweep_low $&sweep_high 10u
  let slope = -deriv(v(vh))
  let transconductance = -deriv(i(vmeter))
  let v4_cross = 1e9
  let slope_cross = -1
  meas dc v4_cross when v(vh)=$&preset_v
  meas dc slope_cross find slope when v(vh)=$&preset_v
  if (abs(v4_cross) < 10) & (slope_cross > 0)
    let valid[index] = 1
    let gains[index] = 20 * log10(slope_cross)
    let offsets[index] = (v4_cross - cm) * 1000
    if index = 0
      let gm_at_cross = 1
      meas dc gm_at_cross find transconductance at=$&v4_cross
      let gm_us = gm_at_cross * 1e6
    end
  end
  destroy all
  let index = index + 1
end

if (valid[0] = 1) & (valid[1] = 1)
  let gain_lock_db = gains[0]
  let gain_zero_db = gains[1]
  let gain_db = vecmin(gains)
  let offset_mv = offsets[0]
  let offset_zero_mv = offsets[1]
  echo "preset_v = $&preset_v"
  echo "itail_na = $&itail_na"
  echo "gm_us = $&gm_us"
  echo "gain_lock_db = $&gain_lock_db"
  echo "gain_zero_db = $&gain_zero_db"
  echo "gain_db = $&gain_db"
  echo "offset_mv = $&offset_mv"
  echo "offset_zero_mv = $&offset_zero_mv"
else
  echo "tb_ifdd_int_dc: the output did not cross the preset, no figure printed"
end
.endc
.end
