tvc_source charging a 375 fF capacitor from bias_core

.param release=30u
.param reset=35u
.param step=60u

* SUPPLY RAMP, THEN A 30 MV STEP
vsupply vdd 0 pwl(0 0 10u {vdd} {step} {vdd} {step+100n} {vdd+0.03})

xbias vdd 0 ib_tvc ib_vco ib_int bias_core
vmeter_bias ib ib_tvc 0
xtvc vdd 0 ib itvc tvc_source
xload_int ib_int ib_int vdd vdd sg13_lv_pmos w=8u l=2u ng=1 m=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u

* CAPACITOR AND RESET SWITCH
* The switch opens at release and closes again at reset, so the source sits near 0 V through the supply step.
vmeter_tvc itvc top 0
xcap top 0 cap_cmim w=15.76u l=15.76u m=1
xreset top reset_gate 0 0 sg13_lv_nmos w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
vreset reset_gate 0 pwl(0 0 1u {vdd} {release} {vdd} {release+10n} 0 {reset} 0 {reset+10n} {vdd})

* STATIC COPY ON THE VCO OUTPUT
* A second source, fed by ib_vco, has its drain swept slowly, so its output capacitance draws no current.
xtvc_static vdd 0 ib_vco itvc_static tvc_source
vmeter_static itvc_static drive 0
vdrive drive 0 pwl(0 0 20u 0.05 55u {vdd-0.3})

.tran 10n 100u
.csparam t_release={release}
.csparam t_step={step}
.csparam supply={vdd}

.control
set num_threads=1
save i(vmeter_tvc) i(vmeter_bias) i(vmeter_static) v(top) v(drive)
run

* RAMP OVER ONE MICROSECOND
let t_start = t_release + 20n
let t_end = t_release + 1u
let t_first = t_release + 100n
let t_last = t_release + 900n
let v_start = -1
let v_end = -1
let v_first = -1
let v_last = -1
let i_cap = -1
meas tran v_start find v(top) at=$&t_start
meas tran v_end find v(top) at=$&t_end
meas tran v_first find v(top) at=$&t_first
meas tran v_last find v(top) at=$&t_last
meas tran i_cap avg i(vmeter_tvc) from=$&t_start to=$&t_end

* STATIC CURRENT AGAINST DRAIN VOLTAGE
let v_high = supply - 0.35
let i_low = -1
let i_high = -1
meas tran i_low find i(vmeter_static) when v(drive)=0.1
meas tran i_high find i(vmeter_static) when v(drive)=$&v_high

* SUPPLY STEP
let before_start = t_step - 5u
let after_start = t_step + 35u
let after_end = t_step + 40u
let i_before = -1
let i_after = -1
meas tran i_before avg i(vmeter_bias) from=$&before_start to=$&t_step
meas tran i_after avg i(vmeter_bias) from=$&after_start to=$&after_end

let itvc_na = i_low * 1e9
let icap_na = i_cap * 1e9
let k_v_per_us = (v_last - v_first) / 0.8
let ktref_v = v_end - v_start
let headroom_v = supply - 0.35 - ktref_v
let rout_pct = 100 * (i_low - i_high) / i_low
let bias_step_pct = 100 * (i_after - i_before) / i_before
let bias_na = i_before * 1e9
echo "itvc_na = $&itvc_na"
echo "icap_na = $&icap_na"
echo "k_v_per_us = $&k_v_per_us"
echo "ktref_v = $&ktref_v"
echo "headroom_v = $&headroom_v"
echo "rout_pct = $&rout_pct"
echo "bias_step_pct = $&bias_step_pct"
echo "bias_na = $&bias_na"
.endc
.end
