tb_stability loop gain of the guard and preset followers of ifdd_int

* Each follower runs in its own copy of ifdd_int whose feedback input, the gate of MG2 or MB2, is
* brought out to a pin of its own (tb/tb_stability.tcl). A probe closes the loop there: a 0 V source in
* series and a current source into the follower's side, each given the AC signal in turn (Tian's form
* of Middlebrook's method), so the loop keeps its DC point and its load on both sides of the break.

* SUPPLY AND BIAS
vsupply vdd 0 {vdd}
xbias vdd 0 ib_tvc ib_vco ib_int bias_core
xload_tvc ib_tvc ib_tvc vdd vdd sg13_lv_pmos w=8u l=2u ng=1 m=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u

* GUARD FOLLOWER
* In hold: init low, window shut, the transconductor parked on the guard and the T switch's middle
* guarded. V3 - V4 is stepped over 0 and +-0.1 V, so the parked output pushes its whole tail either way.
xguard vdd 0 ib_int guard_v3 guard_v4 guard_window guard_window_b guard_init guard_init_b guard_vh
+ guard_out guard_in ifdd_int_guard_open
vguard_v3 guard_v3 0 0.2
vguard_v4 guard_v4 0 0.2
vguard_window guard_window 0 0
vguard_window_b guard_window_b 0 {vdd}
vguard_init guard_init 0 0
vguard_init_b guard_init_b 0 {vdd}
vprobe_guard guard_in guard_out dc 0 ac 0
iprobe_guard 0 guard_out dc 0 ac 0

* Vh, the follower's input, sits on C_H and drives the VCO's tuning device. It is held near the preset
* through 10 MOhm, which C_H shunts from 8 kHz up. With 1 GOhm the operating point at ff_hot can settle
* with Vh near 0 V, where the guard's tail has no headroom.
xw_guard_vh guard_vh 0 cparasitic C=8f
rguard_vh guard_vh guard_level 10meg
vguard_level guard_level 0 0.6
xguard_tune vdd guard_vh guard_tune_source 0 sg13_lv_nmos w=2u l=2u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xguard_degeneration guard_tune_source 0 0 rppd w=0.5e-6 l=390e-6 m=1 b=19

* PRESET FOLLOWER
* While init is high: window shut, the follower drives C_H through the T switch, and Vh also drives the
* guard follower and the VCO's tuning device. V3 and V4 are cleared.
xpreset vdd 0 ib_vco 0 0 preset_window preset_window_b preset_init preset_init_b preset_vh
+ preset_in ifdd_int_preset_open
vpreset_window preset_window 0 0
vpreset_window_b preset_window_b 0 {vdd}
vpreset_init preset_init 0 {vdd}
vpreset_init_b preset_init_b 0 0
vprobe_preset preset_in preset_vh dc 0 ac 0
iprobe_preset 0 preset_vh dc 0 ac 0
xw_preset_vh preset_vh 0 cparasitic C=8f
xpreset_tune vdd preset_vh preset_tune_source 0 sg13_lv_nmos w=2u l=2u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xpreset_degeneration preset_tune_source 0 0 rppd w=0.5e-6 l=390e-6 m=1 b=19

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* LOOP GAIN
* Tv = -v(out)/v(in) with the series source driven, Ti = -i(out)/i(in) with the current source driven,
* and T = (Tv Ti - 1) / (Tv + Ti + 2). i(vprobe) flows from the input side to the output side.
let case_index = 0
let case_v3 = vector(4)
let case_v4 = vector(4)
let case_v3[0] = 0.2
let case_v4[0] = 0.2
let case_v3[1] = 0.25
let case_v4[1] = 0.15
let case_v3[2] = 0.15
let case_v4[2] = 0.25
while case_index < 4
  if case_index < 3
    let v3_now = case_v3[case_index]
    let v4_now = case_v4[case_index]
    alter vguard_v3 dc = $&v3_now
    alter vguard_v4 dc = $&v4_now
    alter @vprobe_guard[acmag] = 1
  else
    alter @vprobe_preset[acmag] = 1
  end
  ac dec 20 10 10g
  set voltage_plot = $curplot
  if case_index < 3
    let voltage_ratio = -v(guard_out) / v(guard_in)
    alter @vprobe_guard[acmag] = 0
    alter @iprobe_guard[acmag] = 1
  else
    let voltage_ratio = -v(preset_vh) / v(preset_in)
    alter @vprobe_preset[acmag] = 0
    alter @iprobe_preset[acmag] = 1
  end
  ac dec 20 10 10g
  if case_index < 3
    let through = -i(vprobe_guard)
    alter @iprobe_guard[acmag] = 0
  else
    let through = -i(vprobe_preset)
    alter @iprobe_preset[acmag] = 0
  end
  let current_ratio = (1 - through) / through
  let tv = {$voltage_plot}.voltage_ratio
  let loop = (tv * current_ratio - 1) / (tv + current_ratio + 2)
  let loop_real = real(loop)
  let loop_imag = imag(loop)
  if case_index = 0
    wrdata guard_balanced.txt loop_real loop_imag
  end
  if case_index = 1
    wrdata guard_up.txt loop_real loop_imag
  end
  if case_index = 2
    wrdata guard_down.txt loop_real loop_imag
  end
  if case_index = 3
    wrdata preset.txt loop_real loop_imag
  end
  destroy all
  let case_index = case_index + 1
end
.endc
.end
