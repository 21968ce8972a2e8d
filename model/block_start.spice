* SUPPLY, BIAS AND PRESET
* The supply ramps over 5 us as in tb_lock. bias_core feeds its own consumers, and ifdd_int holds Vh
* on its preset while init is high, so the clock starts as it does in the whole circuit. The core
* dumps the timing current to vss while the loop is off.
vsup vdd 0 pwl 0 0 5u {vdd}
xbias vdd 0 ib_tvc ib ib_int bias_core
xtvc vdd 0 ib_tvc itvc tvc_source
vdump itvc 0 0
xint vdd 0 ib_int v3 v4 window window_b init init_b vh ifdd_int
vv3 v3 0 0
vv4 v4 0 0
vwindow window 0 0
vwindow_b window_b 0 pwl(0 0 5u {vdd})
vinit init 0 pwl(0 0 5u {vdd})
vinit_b init_b 0 0
xw_vh vh 0 cparasitic C=8f
xwire_ib ib 0 cparasitic C=6f

* DEVICE AND LOADS
xdut vdd 0 ib vh osc clk_out vco
cosc osc 0 10f
cclk clk_out 0 100f
xload clk_load clk_out vload 0 sg13g2_buf_1
vload vload 0 {vdd}

.csparam supply={vdd}

.control
save v(osc)
tran 1n 24u 0 2n

* CLOCK EDGES
* Every rising edge from rst_n's release at 6 us to the end of the run. bias_core is still settling
* when the clock starts, so these periods differ from the VCO table's.
let vhalf = supply / 2
let edges = 0
let edge = 1
let t_last = 0
let running = 1
while running = 1
  let t_edge = 0
  meas tran t_edge when v(osc)=$&vhalf rise=$&edge
  if t_edge <= t_last
    let running = 0
  else
    if t_edge > 6u
      let t_us = t_edge * 1e6
      echo "osc_edge_point $&t_us"
      let edges = edges + 1
    end
    let t_last = t_edge
    let edge = edge + 1
  end
end
if edges < 4
  echo "block_start: $&edges clock edges after 6 us, fewer than 4"
  quit 1
end
.endc
.end
