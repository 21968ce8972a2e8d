.subckt sequencer_io vdd vss osc rst_n ref4 init init_b loop_en lock hold

* BRIDGES INTO THE LOGIC
aadc [osc rst_n ref4] [logic_osc logic_rst_n logic_ref4] sequencer_in
acosim [logic_osc logic_rst_n logic_ref4] [logic_init logic_loop_en logic_lock logic_hold] sequencer_logic
adac [logic_init logic_loop_en logic_lock logic_hold] [bridge_init bridge_loop_en bridge_lock bridge_hold] sequencer_out
.model sequencer_in adc_bridge in_low=0.5 in_high=0.7
* A 2 ns bridge edge that meets a reference edge stops the run with a time step
* too small. 10 ns edges do not, and the buffers below restore sharp edges.
.model sequencer_out dac_bridge out_low=0 out_high={vdd} t_rise=10n t_fall=10n
.model sequencer_logic d_cosim simulation="$ROOT/build/sequencer/sequencer_cosim.so"

* OUTPUT BUFFERS
xinit init bridge_init vdd vss sg13g2_buf_1
xinit_b init_b init vdd vss sg13g2_inv_1
xloop_en loop_en bridge_loop_en vdd vss sg13g2_buf_1
xlock lock bridge_lock vdd vss sg13g2_buf_1
xhold hold bridge_hold vdd vss sg13g2_buf_1
.ends sequencer_io
