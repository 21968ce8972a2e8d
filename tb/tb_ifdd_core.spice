tb_ifdd_core V3 - V4 of the iFDD front end for equal charging times of C1 and C2

* The loop starts at tf, and each frame of 2 us repeats the phases of the locked loop: C1 charges for ramp
* from the REF rise, C2 for ramp from the next REF rise, each shares after its own pulse and is cleared.
* Fourteen frames settle V3 and V4 to 2^-14 of a step before the frame that is measured.
.param ramp=0.5u
.param tf=20u
.param frames=14
.param tstop={tf + 2u * frames + 3u}

* C2's ramp starts skew later, for the known-answer runs of make core-offset-test only.
.param skew_ramp=0 skew_rest=0
.param skew={skew_ramp * ramp + skew_rest * (1u - ramp)}

* SUPPLY AND BIAS
vsupply vdd 0 pwl(0 0 10u {vdd})
xbias vdd 0 ib_tvc ib_vco ib_int bias_core
xload_vco ib_vco ib_vco vdd vdd sg13_lv_pmos w=8u l=2u ng=1 m=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xload_int ib_int ib_int vdd vdd sg13_lv_pmos w=8u l=2u ng=1 m=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u

* DEVICE UNDER TEST
xtvc vdd 0 ib_tvc itvc tvc_source
xcore vdd 0 itvc c1 c2 c3 c4 chg1 chg1_b chg2 chg2_b dump dump_b share1 share1_b share2 share2_b
+ clear1 clear2 clear34 ifdd_core
xquad c1 c2 c3 c4 0 cap_quad

* PHASES
* Each phase is a PWL with 1 ns edges into two sg13g2 inverters, which give the phase and its complement.
* Steering turns on 2 ns after the last switch turned off, shares and clears 3 ns after their pulse ends.
* The REF phases repeat from tf, the OSC phases from tf + ramp, the first OSC rise in the first reference pulse.
vchg1 chg1_src 0 pwl(0 0 {tf} 0 {tf+2n} 0 {tf+3n} {vdd} {tf+ramp} {vdd} {tf+ramp+1n} 0 {tf+2u} 0) r={tf}
vchg2 chg2_src 0 pwl(0 0 {tf} 0 {tf+1u+2n+skew} 0 {tf+1u+3n+skew} {vdd} {tf+1u+ramp} {vdd} {tf+1u+ramp+1n} 0
+ {tf+2u} 0) r={tf}
vdump dump_src 0 pwl(0 {vdd} {tf} {vdd} {tf+1n} 0 {tf+ramp+2n} 0 {tf+ramp+3n} {vdd} {tf+1u+skew} {vdd} {tf+1u+1n+skew} 0
+ {tf+1u+ramp+2n} 0 {tf+1u+ramp+3n} {vdd} {tf+2u} {vdd}) r={tf}
vshare1 share1_src 0 pwl(0 0 {tf} 0 {tf+1u+3n} 0 {tf+1u+4n} {vdd} {tf+1.5u} {vdd} {tf+1.5u+1n} 0 {tf+2u} 0) r={tf}
vclear1 clear1_src 0 pwl(0 {vdd} {tf} {vdd} {tf+1n} 0 {tf+1.5u+3n} 0 {tf+1.5u+4n} {vdd} {tf+2u} {vdd}) r={tf}
vshare2 share2_src 0 pwl(0 0 {tf+ramp} 0 {tf+ramp+1u+3n} 0 {tf+ramp+1u+4n} {vdd} {tf+ramp+1.5u} {vdd}
+ {tf+ramp+1.5u+1n} 0 {tf+ramp+2u} 0) r={tf+ramp}
vclear2 clear2_src 0 pwl(0 {vdd} {tf+ramp} {vdd} {tf+ramp+1n} 0 {tf+ramp+1.5u+3n} 0 {tf+ramp+1.5u+4n} {vdd}
+ {tf+ramp+2u} {vdd}) r={tf+ramp}
vclear34 clear34_src 0 pwl(0 {vdd} {tf-1u} {vdd} {tf-1u+1n} 0)

* GATE DRIVERS
xchg1_b chg1_b chg1_src vdd 0 sg13g2_inv_1
xchg1 chg1 chg1_b vdd 0 sg13g2_inv_1
xchg2_b chg2_b chg2_src vdd 0 sg13g2_inv_1
xchg2 chg2 chg2_b vdd 0 sg13g2_inv_1
xdump_b dump_b dump_src vdd 0 sg13g2_inv_1
xdump dump dump_b vdd 0 sg13g2_inv_1
xshare1_b share1_b share1_src vdd 0 sg13g2_inv_1
xshare1 share1 share1_b vdd 0 sg13g2_inv_1
xshare2_b share2_b share2_src vdd 0 sg13g2_inv_1
xshare2 share2 share2_b vdd 0 sg13g2_inv_1
xclear1_b clear1_b clear1_src vdd 0 sg13g2_inv_1
xclear1 clear1 clear1_b vdd 0 sg13g2_inv_1
xclear2_b clear2_b clear2_src vdd 0 sg13g2_inv_1
xclear2 clear2 clear2_b vdd 0 sg13g2_inv_1
xclear34_b clear34_b clear34_src vdd 0 sg13g2_inv_1
xclear34 clear34 clear34_b vdd 0 sg13g2_inv_1

.csparam t_first={tf}
.csparam n_frames={frames}
.csparam t_stop={tstop}

.control
set num_threads=1
save v(c1) v(c2) v(c3) v(c4)

* The measured frame starts at t0. V3 - V4 is averaged over the second half of the next reference pulse,
* the integration window, after both shares of the frame have ended.
let t0 = t_first + 2u * (n_frames - 1)
let window_start = t0 + 2.45u
let window_end = t0 + 2.95u
let ramps = vector(3)
let ramps[0] = 0.1u
let ramps[1] = 0.5u
let ramps[2] = 0.9u
let offsets = vector(3)
let valid = vector(3) * 0
let k_v_per_us = 0
let case = 0

while case < 3
  let ramp_now = ramps[case]
  alterparam ramp=$&ramp_now
  reset
  tran 1n $&t_stop 0 5n

  * K FROM THE C1 RAMP, 10% TO 90% OF ITS TIME
  let t_low = t0 + 0.1 * ramp_now
  let t_high = t0 + 0.9 * ramp_now
  let v_low = 1e9
  let v_high = 1e9
  let difference = 1e9
  meas tran v_low find v(c1) at=$&t_low
  meas tran v_high find v(c1) at=$&t_high
  let v34 = v(c3) - v(c4)
  meas tran difference avg v34 from=$&window_start to=$&window_end
  let k_case = (v_high - v_low) / (0.8 * ramp_now * 1e6)

  * A run that ends early would leave avg a part of the window, so the end time is checked too.
  let t_end = time[length(time) - 1]
  if (abs(v_low) < 10) & (abs(v_high) < 10) & (abs(difference) < 10) & (k_case > 0.1) & (t_end >= window_end)
    let valid[case] = 1
    let offsets[case] = difference
    if case = 2
      let k_v_per_us = k_case
    end
  end
  destroy all
  let case = case + 1
end

* OFFSET AS A SHARE OF THE 1 US PERIOD
if (valid[0] = 1) & (valid[1] = 1) & (valid[2] = 1) & (k_v_per_us > 0.1)
  let pct = 100 * offsets / (k_v_per_us * 1e6) / 1u
  let pct_100ns = pct[0]
  let pct_500ns = pct[1]
  let pct_900ns = pct[2]
  let offset_signed_pct = pct[0]
  if abs(pct[1]) > abs(offset_signed_pct)
    let offset_signed_pct = pct[1]
  end
  if abs(pct[2]) > abs(offset_signed_pct)
    let offset_signed_pct = pct[2]
  end
  let offset_pct = abs(offset_signed_pct)
  let v34_100ns_mv = offsets[0] * 1000
  let v34_500ns_mv = offsets[1] * 1000
  let v34_900ns_mv = offsets[2] * 1000
  echo "k_v_per_us = $&k_v_per_us"
  echo "v34_100ns_mv = $&v34_100ns_mv"
  echo "v34_500ns_mv = $&v34_500ns_mv"
  echo "v34_900ns_mv = $&v34_900ns_mv"
  echo "offset_pct_100ns = $&pct_100ns"
  echo "offset_pct_500ns = $&pct_500ns"
  echo "offset_pct_900ns = $&pct_900ns"
  echo "offset_signed_pct = $&offset_signed_pct"
  echo "offset_pct = $&offset_pct"
else
  echo "tb_ifdd_core: a measure failed, no offset printed"
end
.endc
.end
