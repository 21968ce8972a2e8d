.param vplate=0.2

* SUPPLY AND BIAS
vsupply vdd 0 {vdd}
xbias vdd 0 ib_tvc ib_vco ib_int bias_core
xload_vco ib_vco ib_vco vdd vdd sg13_lv_pmos w=8u l=2u ng=1 m=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u

* CORE, QUAD AND INTEGRATOR
* Every switch is open and the timing current goes to the dump, as between two shares. The integrator's
* window is open and its output held at the preset, so its input pair loads C3 and C4 as in the loop,
* with the wires of the top level.
xtvc vdd 0 ib_tvc itvc tvc_source
xcore vdd 0 itvc c1 c2 c3 c4 chg1 chg1_b chg2 chg2_b dump dump_b share1 share1_b share2 share2_b
+ clear1 clear2 clear34 ifdd_core
xquad c1 c2 c3 c4 0 cap_quad
xint vdd 0 ib_int c3 c4 window window_b init init_b vh ifdd_int
xw_c3 c3 0 cparasitic C=4f
xw_c4 c4 0 cparasitic C=4f
vvh vh 0 0.6

* STATIC CONTROLS
vchg1 chg1 0 0
vchg1_b chg1_b 0 {vdd}
vchg2 chg2 0 0
vchg2_b chg2_b 0 {vdd}
vdump dump 0 {vdd}
vdump_b dump_b 0 0
vshare1 share1 0 0
vshare1_b share1_b 0 {vdd}
vshare2 share2 0 0
vshare2_b share2_b 0 {vdd}
vclear1 clear1 0 0
vclear2 clear2 0 0
vclear34 clear34 0 0
vwindow window 0 {vdd}
vwindow_b window_b 0 0
vinit init 0 0
vinit_b init_b 0 {vdd}

* PLATE PROBES
* Each plate is tied to the common mode through 1 GOhm, far weaker than its 0.4 pF at 1 MHz, and gets
* its own AC current in turn.
rtie1 c1 plate 1e9
rtie2 c2 plate 1e9
rtie3 c3 plate 1e9
rtie4 c4 plate 1e9
vplate plate 0 {vplate}
iprobe1 0 c1 dc 0 ac 0
iprobe2 0 c2 dc 0 ac 0
iprobe3 0 c3 dc 0 ac 0
iprobe4 0 c4 dc 0 ac 0

.control
* Figures are made before the first analysis, so that they outlive its plot.
let c1_ff = -1
let c2_ff = -1
let c3_ff = -1
let c4_ff = -1

alter @iprobe1[acmag] = 1
ac lin 1 1meg 1meg
let c1_ff = -1 / (2 * pi * 1e6 * imag(v(c1))) * 1e15
destroy all
alter @iprobe1[acmag] = 0

alter @iprobe2[acmag] = 1
ac lin 1 1meg 1meg
let c2_ff = -1 / (2 * pi * 1e6 * imag(v(c2))) * 1e15
destroy all
alter @iprobe2[acmag] = 0

alter @iprobe3[acmag] = 1
ac lin 1 1meg 1meg
let c3_ff = -1 / (2 * pi * 1e6 * imag(v(c3))) * 1e15
destroy all
alter @iprobe3[acmag] = 0

alter @iprobe4[acmag] = 1
ac lin 1 1meg 1meg
let c4_ff = -1 / (2 * pi * 1e6 * imag(v(c4))) * 1e15
destroy all

if (c1_ff > 0) & (c2_ff > 0) & (c3_ff > 0) & (c4_ff > 0)
  echo "c1_ff = $&c1_ff"
  echo "c2_ff = $&c2_ff"
  echo "c3_ff = $&c3_ff"
  echo "c4_ff = $&c4_ff"
else
  echo "block_share: a plate capacitance is missing"
end
.endc
.end
