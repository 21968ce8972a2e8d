* SUPPLY AND BIAS
vsupply vdd 0 pwl(0 0 5u {vdd})
xbias vdd 0 ib_tvc ib_vco ib_int bias_core

* CORE, QUAD AND INTEGRATOR
* Every switch stands still except init, which falls at 15.6 us as it does about then in tb_lock. The
* integrator's tail node then settles to its new level and pulls C3 and C4 along through the input pair's
* gate capacitance, while their clear switches are open and their share switches shut.
xtvc vdd 0 ib_tvc itvc tvc_source
xcore vdd 0 itvc c1 c2 c3 c4 chg1 chg1_b chg2 chg2_b dump dump_b share1 share1_b share2 share2_b clear1 clear2 init ifdd_core
xquad c1 c2 c3 c4 0 cap_quad
xint vdd 0 ib_int c3 c4 window window_b init init_b vh ifdd_int
xw_c3 c3 0 cparasitic C=4f
xw_c4 c4 0 cparasitic C=4f

* INTEGRATOR COMING OUT OF INIT
* A second copy, fed from ib_vco, has its window open and its output held at the preset. It runs with
* +10 mV and then -10 mV on its input, so its output current after init falls splits into a gain,
* against the settled one, and an offset current that flows whatever the input.
vready_v3 ready_v3 0 0.21
vready_v4 ready_v4 0 0.2
vready_window ready_window 0 pwl(0 0 5u {vdd})
xready vdd 0 ib_vco ready_v3 ready_v4 ready_window vss_window init init_b ready_vh ifdd_int
vready_window_b vss_window 0 0
vmeter ready_vh ready_held 0
vready_held ready_held 0 0.6

* STATIC CONTROLS
vchg1 chg1 0 0
vchg1_b chg1_b 0 pwl(0 0 5u {vdd})
vchg2 chg2 0 0
vchg2_b chg2_b 0 pwl(0 0 5u {vdd})
vdump dump 0 pwl(0 0 5u {vdd})
vdump_b dump_b 0 0
vshare1 share1 0 0
vshare1_b share1_b 0 pwl(0 0 5u {vdd})
vshare2 share2 0 0
vshare2_b share2_b 0 pwl(0 0 5u {vdd})
vclear1 clear1 0 pwl(0 0 5u {vdd})
vclear2 clear2 0 pwl(0 0 5u {vdd})
vwindow window 0 0
vwindow_b window_b 0 pwl(0 0 5u {vdd})
vinit init 0 pwl(0 0 5u {vdd} 15.6u {vdd} 15.61u 0)
vinit_b init_b 0 pwl(0 0 15.6u 0 15.61u {vdd})

.csparam t_release=15.6u

.control
save v(c3) v(c4) i(vmeter)

* C3 AND C4, AND THE INTEGRATOR, AFTER INIT FALLS
* Read every 0.1 us over 3 us, every 1 us up to 10 us and every 2 us up to 24 us. The offset current
* at ss_cold is still tens of nA 7 us after init and settles over the next 10 us, so the curves run
* well past it. The pull is the mean of the two plates.
* Figures are made before the first analysis, so that they outlive its plot.
let points = 45
let times = vector(points) * 0
let up = vector(points) * 0
let up_settled = 0
let down_settled = 0
let index = 0
while index < points
  let times[index] = index * 0.1u
  if index > 30
    let times[index] = (index - 27) * 1u
  end
  if index > 37
    let times[index] = (2 * index - 64) * 1u
  end
  let index = index + 1
end
tran 10n 42u
let index = 0
while index < points
  let when = t_release + times[index]
  let plate3 = -10
  let plate4 = -10
  meas tran plate3 find v(c3) at=$&when
  meas tran plate4 find v(c4) at=$&when
  if (plate3 < -1) | (plate4 < -1)
    echo "block_pull: no plate voltage at $&when s"
    quit 1
  end
  let since = times[index] * 1e6
  let pull = (plate3 + plate4) / 2
  echo "pull_point $&since $&pull"
  let index = index + 1
end

* OUTPUT CURRENT AT BOTH SIGNS OF THE INPUT
let index = 0
while index < points
  let when = t_release + times[index]
  let current = 0
  meas tran current find i(vmeter) at=$&when
  let up[index] = current
  let index = index + 1
end
meas tran up_settled find i(vmeter) at=41.9u
destroy all
alter vready_v3 dc = 0.19
tran 10n 42u
meas tran down_settled find i(vmeter) at=41.9u
if up_settled - down_settled < 1e-10
  echo "block_pull: the integrator gives no settled output current"
  quit 1
end
let index = 0
while index < points
  let when = t_release + times[index]
  let current = 0
  meas tran current find i(vmeter) at=$&when
  let since = times[index] * 1e6
  let gain = (up[index] - current) / (up_settled - down_settled)
  let offset_na = (up[index] + current) / 2 * 1e9
  echo "ready_point $&since $&gain"
  echo "offset_point $&since $&offset_na"
  let index = index + 1
end
.endc
.end
