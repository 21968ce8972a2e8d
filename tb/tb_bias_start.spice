bias_core start-up on a supply ramp

.param tramp=10u
.param settle=60u

* SUPPLY RAMP
vsupply vdd 0 pwl(0 0 {tramp} {vdd})

xbias vdd 0 ib_tvc ib_vco ib_int bias_core

* CONSUMER DIODES
vmeter_tvc diode_tvc ib_tvc 0
xload_tvc diode_tvc diode_tvc vdd vdd sg13_lv_pmos w=8u l=2u ng=1 m=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
vmeter_vco diode_vco ib_vco 0
xload_vco diode_vco diode_vco vdd vdd sg13_lv_pmos w=8u l=2u ng=1 m=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
vmeter_int diode_int ib_int 0
xload_int diode_int diode_int vdd vdd sg13_lv_pmos w=8u l=2u ng=1 m=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u

* The time step scales with the ramp, so the 1 ms ramp runs in about 2000 steps.
.tran {(tramp+settle)/2000} {tramp+settle}
.csparam tend={tramp+settle}
.csparam ramp_end={tramp}
.csparam supply={vdd}

.control
set num_threads=1
save i(vmeter_tvc) i(vmeter_vco) i(vmeter_int) i(vsupply) @n.xbias.xmkick.nsg13_lv_nmos[ids]
run

* CURRENTS AFTER THE RAMP
let late_start = tend - 5u
let early_start = tend - 15u
let early_end = tend - 10u
let itvc = -1
let ivco = -1
let iint = -1
let itvc_early = -1
let ivco_early = -1
let iint_early = -1
let isupply = 0
let ikick = 1
meas tran itvc avg i(vmeter_tvc) from=$&late_start to=$&tend
meas tran ivco avg i(vmeter_vco) from=$&late_start to=$&tend
meas tran iint avg i(vmeter_int) from=$&late_start to=$&tend
meas tran itvc_early avg i(vmeter_tvc) from=$&early_start to=$&early_end
meas tran ivco_early avg i(vmeter_vco) from=$&early_start to=$&early_end
meas tran iint_early avg i(vmeter_int) from=$&early_start to=$&early_end
meas tran isupply avg i(vsupply) from=$&late_start to=$&tend
meas tran ikick avg @n.xbias.xmkick.nsg13_lv_nmos[ids] from=$&late_start to=$&tend

* START TIME
* Each current's first crossing of 90% of its settled value, counted from the end of the ramp.
* A bias that starts during the ramp reads 0. A failed measure leaves its preset, so a current
* that never reaches 90% reads as a start after the run.
let start_tvc = 2 * tend
let start_vco = 2 * tend
let start_int = 2 * tend
meas tran start_tvc when i(vmeter_tvc)=$&itvc*0.9 cross=1
meas tran start_vco when i(vmeter_vco)=$&ivco*0.9 cross=1
meas tran start_int when i(vmeter_int)=$&iint*0.9 cross=1
let starts = vector(3)
let starts[0] = start_tvc
let starts[1] = start_vco
let starts[2] = start_int
let start_s = vecmax(starts)
let late = start_s - ramp_end
let start_us = (late + abs(late)) * 0.5e6

* SETTLED WITHIN THE WINDOW
let currents = vector(3)
let early = vector(3)
let currents[0] = itvc
let currents[1] = ivco
let currents[2] = iint
let early[0] = itvc_early
let early[1] = ivco_early
let early[2] = iint_early
let inside = (currents ge 40e-9) and (currents le 250e-9)
let steady = abs(currents - early) le 0.01 * abs(currents)
let bias_ok = vecmin(inside and steady)

let bias_na = itvc * 1e9
let vco_na = ivco * 1e9
let int_na = iint * 1e9
let startup_leak_na = abs(ikick) * 1e9
let power_uw = -isupply * supply * 1e6
let core_power_uw = (-isupply - itvc - ivco - iint) * supply * 1e6
echo "bias_ok = $&bias_ok"

* A bias that never settles reads as starting at the end of the run.
let start_us = bias_ok * start_us + (1 - bias_ok) * tend * 1e6
echo "start_us = $&start_us"
echo "bias_na = $&bias_na"
echo "vco_na = $&vco_na"
echo "int_na = $&int_na"
echo "startup_leak_na = $&startup_leak_na"
echo "power_uw = $&power_uw"
echo "core_power_uw = $&core_power_uw"
.endc
.end
