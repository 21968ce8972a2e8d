.subckt peatagclock vdd vss ref_in rst_n clk_out lock hold

* BIAS
xbias vdd vss ib_tvc ib_vco ib_int bias_core

* TIME-TO-VOLTAGE CONVERTER AND CAPACITOR QUAD
* C3 and C4 are cleared by init alone, so they keep their samples through hold.
xtvc vdd vss ib_tvc itvc tvc_source
xcore vdd vss itvc c1 c2 c3 c4 chg1 chg1_b chg2 chg2_b dump dump_b
+ share1 share1_b share2 share2_b clear1 clear2 init ifdd_core
xquad c1 c2 c3 c4 vss cap_quad

* INTEGRATOR AND HOLD CAPACITOR
xint vdd vss ib_int c3 c4 window window_b init init_b vh ifdd_int

* VCO
xvco vdd vss ib_vco vh osc clk_out vco

* PHASE GENERATOR
xphase vdd vss ref_in osc loop_en ref4 chg1 chg1_b chg2 chg2_b dump dump_b
+ share1 share1_b share2 share2_b clear1 clear2 window window_b phase_gen

* SEQUENCER
xseq vdd vss osc rst_n ref4 init init_b loop_en lock hold sequencer_io

* WIRE LOADS
* Estimated for about 60 um between the quad and the integrator and 100 um
* from the VCO and the phase generator to the iFDD. tvc_source abuts ifdd_core,
* and the wiring inside the drawn blocks comes from their extracted layouts.
xw_vh vh vss cparasitic C=8f
xw_c3 c3 vss cparasitic C=4f
xw_c4 c4 vss cparasitic C=4f
xw_osc osc vss cparasitic C=10f
xw_ref ref_in vss cparasitic C=6f
xw_ib_tvc ib_tvc vss cparasitic C=4f
xw_ib_vco ib_vco vss cparasitic C=6f
xw_ib_int ib_int vss cparasitic C=6f
xw_chg1 chg1 vss cparasitic C=3f
xw_chg1_b chg1_b vss cparasitic C=3f
xw_chg2 chg2 vss cparasitic C=3f
xw_chg2_b chg2_b vss cparasitic C=3f
xw_share1 share1 vss cparasitic C=3f
xw_share1_b share1_b vss cparasitic C=3f
xw_share2 share2 vss cparasitic C=3f
xw_share2_b share2_b vss cparasitic C=3f
xw_window window vss cparasitic C=5f
xw_window_b window_b vss cparasitic C=5f
xw_init init vss cparasitic C=5f
xw_init_b init_b vss cparasitic C=5f
.ends peatagclock
