* BIAS AND SOURCE
vsupply vdd 0 pwl(0 0 10u {vdd})
xbias vdd 0 ib_tvc ib_vco ib_int bias_core
xtvc vdd 0 ib_tvc c1 tvc_source
xload_vco ib_vco ib_vco vdd vdd sg13_lv_pmos w=8u l=2u ng=1 m=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xload_int ib_int ib_int vdd vdd sg13_lv_pmos w=8u l=2u ng=1 m=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u

* C1 OF THE QUAD
* The source drives C1 directly. A reset switch holds C1 at 0 V until release, so the ramp runs on until
* the source runs out of headroom.
xquad c1 c2 c3 c4 0 cap_quad
xreset c1 reset_gate 0 0 sg13_lv_nmos w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xreset2 c2 vdd 0 0 sg13_lv_nmos w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xreset3 c3 vdd 0 0 sg13_lv_nmos w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xreset4 c4 vdd 0 0 sg13_lv_nmos w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
vreset reset_gate 0 pwl(0 0 1u {vdd} 30u {vdd} 30.01u 0)

.csparam t_release=30u

.control
save v(c1)
tran 10n 36u

* SLOPE OVER THE MIDDLE OF A 1 US RAMP, AS TB_TVC
let t_first = t_release + 100n
let t_last = t_release + 900n
let v_first = -1
let v_last = -1
let v_top = -1
meas tran v_first find v(c1) at=$&t_first
meas tran v_last find v(c1) at=$&t_last
let k_v_per_us = (v_last - v_first) / 0.8

* TOP OF THE RAMP
* The ramp goes on towards vdd ever more slowly. The model stops it where its slope has halved.
let slope = deriv(v(c1))
let half_slope = k_v_per_us * 0.5e6
meas tran v_top find v(c1) when slope=$&half_slope fall=1 td=$&t_last
if (v_first >= 0) & (v_last > v_first) & (v_top > v_last)
  let ramp_max_v = v_top
  echo "k_v_per_us = $&k_v_per_us"
  echo "ramp_max_v = $&ramp_max_v"
else
  echo "block_tvc: no ramp on C1"
end
.endc
.end
