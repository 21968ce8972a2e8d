cap_quad C1 to C4 charged in turn from one tvc_source

.include build/xschem/bias_core.spice
.include build/xschem/tvc_source.spice

.param first=40u
.param ramp=1u
.param slot=6u
.param edge=1p

* SOURCE
vsupply vdd 0 pwl(0 0 10u {vdd})
xbias vdd 0 ib_tvc ib_vco ib_int bias_core
xtvc vdd 0 ib_tvc itvc tvc_source
xload_vco ib_vco ib_vco vdd vdd sg13_lv_pmos w=8u l=2u ng=1 m=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xload_int ib_int ib_int vdd vdd sg13_lv_pmos w=8u l=2u ng=1 m=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u

* QUAD
xdut c1 c2 c3 c4 0 cap_quad

* STEERING
* Ideal switches steer the one current to C1, C2, C3 and C4 in turn, each for the same time, and to a
* dump at 0 V between ramps. The dump opens exactly as a charge switch closes, so the source never floats.
.model steer sw vt=0.5 vh=0 ron=1 roff=1e15
vdump dump 0 0
sdump itvc dump dump_on 0 steer
vdump_on dump_on 0 pwl(0 1
+ {first} 1 {first+edge} 0 {first+ramp} 0 {first+ramp+edge} 1
+ {first+slot} 1 {first+slot+edge} 0 {first+slot+ramp} 0 {first+slot+ramp+edge} 1
+ {first+2*slot} 1 {first+2*slot+edge} 0 {first+2*slot+ramp} 0 {first+2*slot+ramp+edge} 1
+ {first+3*slot} 1 {first+3*slot+edge} 0 {first+3*slot+ramp} 0 {first+3*slot+ramp+edge} 1)

* One charge switch and one reset switch for each capacitor. A capacitor leaves 0 V only for its own
* ramp, so the other three sit at 0 V while it charges.
.subckt steer_one top itvc start=0 ramp=1u edge=1p
scharge itvc top charge_on 0 steer
vcharge_on charge_on 0 pwl(0 0 {start} 0 {start+edge} 1 {start+ramp} 1 {start+ramp+edge} 0)
sreset top 0 reset_on 0 steer
vreset_on reset_on 0 pwl(0 1 {start-100n} 1 {start-100n+edge} 0 {start+ramp+300n} 0 {start+ramp+300n+edge} 1)
.ends
xsteer1 c1 itvc steer_one start={first}
xsteer2 c2 itvc steer_one start={first+slot}
xsteer3 c3 itvc steer_one start={first+2*slot}
xsteer4 c4 itvc steer_one start={first+3*slot}

.csparam t_first={first}
.csparam t_ramp={ramp}
.csparam t_slot={slot}

.control
set num_threads=1
save v(c1) v(c2) v(c3) v(c4) i(vdump)
tran 10n 66u

* PLATE VOLTAGES AFTER EACH RAMP
* Each is read 100 ns after its ramp, while its reset switch is still open.
let v1 = -1
let v2 = -1
let v3 = -1
let v4 = -1
let read1 = t_first + t_ramp + 100n
let read2 = read1 + t_slot
let read3 = read2 + t_slot
let read4 = read3 + t_slot
meas tran v1 find v(c1) at=$&read1
meas tran v2 find v(c2) at=$&read2
meas tran v3 find v(c3) at=$&read3
meas tran v4 find v(c4) at=$&read4
let v1_mv = v1 * 1000
let v2_mv = v2 * 1000
let v3_mv = v3 * 1000
let v4_mv = v4 * 1000
set numdgt = 9
print v1_mv v2_mv v3_mv v4_mv
.endc
.end
