tb_ifdd_hold preset and hold drift of ifdd_int with the window shut

* The bias comes from bias_core, as in the whole circuit, so the preset tracks the corner.
vsupply vdd 0 pwl(0 0 1u {vdd})
xbias vdd 0 ib_tvc ib_vco ib_int bias_core
xload_tvc ib_tvc ib_tvc vdd vdd sg13_lv_pmos w=8u l=2u ng=1 m=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xload_vco ib_vco ib_vco vdd vdd sg13_lv_pmos w=8u l=2u ng=1 m=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u

* INPUTS
* V3 - V4 is held at +0.1 V and then at -0.1 V, so the parked transconductor drives its full
* tail current into the guard in each direction.
vv3 v3 0 0.3
vv4 v4 0 0.2
vwindow window 0 0
vwindow_b window_b 0 {vdd}
vinit init 0 pwl(0 0 1u {vdd} 20u {vdd} 20.01u 0)
vinit_b init_b 0 pwl(0 0 20u 0 20.01u {vdd})

xdut vdd 0 ib_int v3 v4 window window_b init init_b vh ifdd_int

.control
set num_threads=1
save v(vh) v(xdut.pre)

* Figures are made before the first analysis, so that they outlive its plot.
let preset_v = 0
let preset_settle_mv = 0
let preset_error_mv = 0
let drift_positive_mv = 0
let drift_negative_mv = 0
tran 20n 72u

* PRESET AND DRIFT
meas tran vh_early find v(vh) at=12u
meas tran vh_late find v(vh) at=19u
meas tran preset find v(xdut.pre) at=19u
meas tran vh_start find v(vh) at=21u
meas tran vh_end find v(vh) at=71u
let preset_v = vh_late
let preset_settle_mv = abs(vh_late - vh_early) * 1000
let preset_error_mv = (vh_late - preset) * 1000
let drift_positive_mv = abs(vh_end - vh_start) * 1000

* SECOND SIGN
destroy all
alter vv3 dc = 0.2
alter vv4 dc = 0.3
tran 20n 72u
meas tran vh_start find v(vh) at=21u
meas tran vh_end find v(vh) at=71u
let drift_negative_mv = abs(vh_end - vh_start) * 1000
let hold_drift_mv = drift_positive_mv
if drift_negative_mv > hold_drift_mv
  let hold_drift_mv = drift_negative_mv
end
echo "preset_v = $&preset_v"
echo "preset_settle_mv = $&preset_settle_mv"
echo "preset_error_mv = $&preset_error_mv"
echo "drift_positive_mv = $&drift_positive_mv"
echo "drift_negative_mv = $&drift_negative_mv"
echo "hold_drift_mv = $&hold_drift_mv"
.endc
.end
