tb_int_start ifdd_int from the supply ramp through the fall of init

* The supply ramps over 5 us as in tb_lock, and init falls at 15.6 us, about where it falls there.
.param t_release=15.6u
.param t_reference=10u
.param tstop=40u

* SUPPLY AND BIAS
vsupply vdd 0 pwl(0 0 5u {vdd})
xbias vdd 0 ib_tvc ib_vco ib_bias bias_core
vmeter_bias ib_bias ib_int 0
xw_ib_int ib_int 0 cparasitic C=6f

* CORE AND QUAD
* The core sits as it does between frames, timing current dumped and C1 and C2 cleared. Its controls are
* tied to the rails except init, which clears C3 and C4, so they float only once init has fallen.
xtvc vdd 0 ib_tvc itvc tvc_source
xcore vdd 0 itvc c1 c2 c3 c4 0 vdd 0 vdd vdd 0 0 vdd 0 vdd vdd vdd init ifdd_core
xquad c1 c2 c3 c4 0 cap_quad
xw_c3 c3 0 cparasitic C=4f
xw_c4 c4 0 cparasitic C=4f

* INTEGRATOR ON THE CORE
* Window shut, output parked, Vh loaded by the VCO's tuning device and its wire.
vmeter_int vdd vdd_int 0
xint vdd_int 0 ib_int c3 c4 window window_b init init_b vh ifdd_int
xw_vh vh 0 cparasitic C=8f
xtune vdd vh tune_source 0 sg13_lv_nmos w=2u l=2u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xtune_degeneration tune_source 0 0 rppd w=0.5e-6 l=390e-6 m=1 b=19

* INTEGRATOR WITH ITS WINDOW OPEN
* A second copy, fed from ib_vco, has its output held at 0.57 V and its inputs 5 mV either side of 0.2 V.
* Its output current after init falls, against the settled one, gives the gain and the offset current.
xready vdd 0 ib_vco ready_v3 ready_v4 ready_window ready_window_b init init_b ready_vh ifdd_int
vready_v3 ready_v3 0 0.205
vready_v4 ready_v4 0 0.195
vmeter_ready ready_vh ready_held 0
vready_held ready_held 0 0.57

* CONTROLS
* init and the windows come from sg13g2 inverters, the release through a PWL edge of 5 ns.
vrelease release 0 pwl(0 0 {t_release} 0 {t_release+1n} {0.2*vdd} {t_release+2n} {0.4*vdd}
+ {t_release+3n} {0.6*vdd} {t_release+4n} {0.8*vdd} {t_release+5n} {vdd})
xinit init release vdd 0 sg13g2_inv_1
xinit_b init_b init vdd 0 sg13g2_inv_1
xwindow_b window_b 0 vdd 0 sg13g2_inv_1
xwindow window window_b vdd 0 sg13g2_inv_1
xready_window ready_window 0 vdd 0 sg13g2_inv_1
xready_window_b ready_window_b ready_window vdd 0 sg13g2_inv_1

.csparam release={t_release}
.csparam reference={t_reference}
.csparam stop={tstop}
.csparam supply={vdd}

.control
set num_threads=1
save v(vh) v(c3) v(c4) i(vmeter_bias) i(vmeter_ready) i(vmeter_int)

* Figures are made before the first analysis, so that they outlive its plot.
let found = 1
let before_release = release - 0.1u
let early = release + 1u
let late = stop - 0.1u
let preset_v = -1
let preset_error_mv = 0
let preset_settle_us = 0
let bias_start_us = 0
let v34_min_mv = 0
let up_early = 1
let up_settled = 1
let power_uw = 0
tran 10n $&stop

* PRESET
* Settled is its value just before init falls. The settle time runs from the bias current's first
* crossing of 90% of its settled value to Vh's last crossing of 10 mV about the preset.
let vh_reference = -1
meas tran preset_v find v(vh) at=$&before_release
meas tran vh_reference find v(vh) at=$&reference
let bias_settled = 0
meas tran bias_settled find i(vmeter_bias) at=$&before_release
let bias_level = bias_settled * 0.9
let bias_time = -1
meas tran bias_time when i(vmeter_bias)=$&bias_level cross=1
let deviation = abs(v(vh) - preset_v)
let settled_time = -1
meas tran settled_time when deviation=10m cross=last
if (preset_v < 0.2) | (vh_reference < 0) | (bias_settled > -10n) | (bias_time <= 0) | (settled_time <= 0)
  let found = 0
  echo "tb_int_start: no preset or no bias current"
end
let preset_error_mv = abs(vh_reference - preset_v) * 1000
let preset_settle_us = (settled_time - bias_time) * 1e6
let bias_start_us = (bias_time - 5u) * 1e6

* PLATES AFTER INIT
let plate_low = 10
meas tran plate_low min v(c3) from=$&release to=$&stop
let v3_min = plate_low
let plate_low = 10
meas tran plate_low min v(c4) from=$&release to=$&stop
let v4_min = plate_low
if (v3_min > 5) | (v4_min > 5)
  let found = 0
  echo "tb_int_start: no plate voltage after init"
end
let v34_min_mv = v3_min * 1000
if v4_min < v3_min
  let v34_min_mv = v4_min * 1000
end

* POWER AFTER INIT
* The supply current of the copy on the core over the last microsecond, window shut.
let power_start = stop - 1u
let supply_current = 0
meas tran supply_current avg i(vmeter_int) from=$&power_start to=$&stop
let power_uw = supply_current * supply * 1e6
if power_uw <= 0
  let found = 0
  echo "tb_int_start: no supply current into ifdd_int"
end

* OUTPUT CURRENT, FIRST SIGN
meas tran up_early find i(vmeter_ready) at=$&early
meas tran up_settled find i(vmeter_ready) at=$&late

* SECOND SIGN
destroy all
alter vready_v3 dc = 0.195
alter vready_v4 dc = 0.205
tran 10n $&stop
let down_early = 1
let down_settled = 1
meas tran down_early find i(vmeter_ready) at=$&early
meas tran down_settled find i(vmeter_ready) at=$&late

* GAIN AND OFFSET CURRENT
* V3 above V4 raises Vh, so the up run sources current into the held output.
let swing = up_settled - down_settled
if (abs(up_early) > 1u) | (abs(up_settled) > 1u) | (abs(down_early) > 1u) | (abs(down_settled) > 1u)
  let found = 0
  echo "tb_int_start: no output current"
end
if swing < 1n
  let found = 0
  echo "tb_int_start: the integrator gives no settled output current"
end
let start_gain_pct = (up_early - down_early) / swing * 100
let gm_settled_us = swing / 20m * 1e6
let start_offset_na = ((up_early + down_early) - (up_settled + down_settled)) / 2 * 1e9

if found = 1
  echo "preset_v = $&preset_v"
  echo "preset_error_mv = $&preset_error_mv"
  echo "preset_settle_us = $&preset_settle_us"
  echo "bias_start_us = $&bias_start_us"
  echo "v34_min_mv = $&v34_min_mv"
  echo "start_gain_pct = $&start_gain_pct"
  echo "start_offset_na = $&start_offset_na"
  echo "gm_settled_us = $&gm_settled_us"
  echo "power_uw = $&power_uw"
end
.endc
.end
