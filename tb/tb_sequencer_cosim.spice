sequencer in d_cosim through Verilator, outputs buffered by sg13g2 cells

* SUPPLY AND STIMULUS
vdd vdd 0 {vdd}
vosc osc 0 pulse(0 {vdd} 0.1u 5n 5n 0.495u 1u)
vrst rst_n 0 pwl(0 0 12u 0 12.01u {vdd})
vref4 ref4_run 0 pulse(0 {vdd} 21u 10n 10n 1.99u 4u)
bref4 ref4 0 v = v(ref4_run) * ((time > 20u && time < 60u) || time > 90u ? 1 : 0)

* SEQUENCER
* Vector bits are listed most significant first: in_vector[2:0], out_vector[3:0].
aadc [osc rst_n ref4] [d_osc d_rst_n d_ref4] to_digital
acosim [d_osc d_rst_n d_ref4] [d_init d_loop_en d_lock d_hold] sequencer_lib
adac [d_init d_loop_en d_lock d_hold] [a_init a_loop_en a_lock a_hold] to_analog
.model to_digital adc_bridge in_low=0.5 in_high=0.7
.model to_analog dac_bridge out_low=0 out_high={vdd} t_rise=2n t_fall=2n
.model sequencer_lib d_cosim simulation="$ROOT/build/sequencer/sequencer_cosim.so"

* OUTPUT BUFFERS
xinit init a_init vdd 0 sg13g2_buf_1
xloop_en loop_en a_loop_en vdd 0 sg13g2_buf_1
xlock lock a_lock vdd 0 sg13g2_buf_1
xhold hold a_hold vdd 0 sg13g2_buf_1
cinit init 0 5f
cloop_en loop_en 0 5f
clock lock 0 5f
chold hold 0 5f

.control
set num_threads=1
save init loop_en lock hold ref4 rst_n
tran 10n 110u 0 50n

* RESET AND WAIT_REF
meas tran init_wait find v(init) at=16u
meas tran loop_en_wait find v(loop_en) at=16u
echo "init_in_wait_ref_v = $&init_wait"
echo "loop_en_in_wait_ref_v = $&loop_en_wait"

* TRACK, LOCK, HOLD AND BACK TO TRACK
meas tran t_track when v(loop_en)=0.6 rise=1
meas tran t_init_off when v(init)=0.6 fall=1
meas tran t_lock when v(lock)=0.6 rise=1
meas tran t_hold when v(hold)=0.6 rise=1
meas tran t_loop_off when v(loop_en)=0.6 fall=1
meas tran t_retrack when v(loop_en)=0.6 rise=2
meas tran t_hold_off when v(hold)=0.6 fall=1
meas tran lock_hold find v(lock) at=80u
meas tran lock_end find v(lock) at=109u
let track_us = t_track * 1e6
let init_off_us = t_init_off * 1e6
let lock_us = t_lock * 1e6
let hold_us = t_hold * 1e6
let loop_en_off_us = t_loop_off * 1e6
let retrack_us = t_retrack * 1e6
let hold_off_us = t_hold_off * 1e6
echo "track_us = $&track_us"
echo "init_off_us = $&init_off_us"
echo "lock_us = $&lock_us"
echo "hold_us = $&hold_us"
echo "loop_en_off_us = $&loop_en_off_us"
echo "lock_in_hold_v = $&lock_hold"
echo "retrack_us = $&retrack_us"
echo "hold_off_us = $&hold_off_us"
echo "lock_at_end_v = $&lock_end"
.endc
.end
