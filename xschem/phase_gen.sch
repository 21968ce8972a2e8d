v {xschem version=3.4.4 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -360 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 -320 0 0 {name=p3 lab=ref_in}
C {ipin.sym} -400 -280 0 0 {name=p4 lab=osc}
C {ipin.sym} -400 -240 0 0 {name=p5 lab=loop_en}
C {opin.sym} -400 -200 0 0 {name=p6 lab=ref4}
C {opin.sym} -400 -160 0 0 {name=p7 lab=chg1}
C {opin.sym} -400 -120 0 0 {name=p8 lab=chg1_b}
C {opin.sym} -400 -80 0 0 {name=p9 lab=chg2}
C {opin.sym} -400 -40 0 0 {name=p10 lab=chg2_b}
C {opin.sym} -400 0 0 0 {name=p11 lab=dump}
C {opin.sym} -400 40 0 0 {name=p12 lab=dump_b}
C {opin.sym} -400 80 0 0 {name=p13 lab=share}
C {opin.sym} -400 120 0 0 {name=p14 lab=share_b}
C {opin.sym} -400 160 0 0 {name=p15 lab=clear12}
C {opin.sym} -400 200 0 0 {name=p16 lab=clear34}
C {opin.sym} -400 240 0 0 {name=p17 lab=window}
C {opin.sym} -400 280 0 0 {name=p18 lab=window_b}
T {INPUT BUFFERS AND DIVIDER} -100 -150 0 0 0.6 0.6 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 0 0 0 0 {name=xrefin VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} -40 0 0 0 {name=l_xrefin_A sig_type=std_logic lab=ref_in}
C {lab_pin.sym} 40 0 0 1 {name=l_xrefin_Y sig_type=std_logic lab=refn}
T {inv_1: minimum input load on the 20 kOhm source} -90 75 0 0 0.25 0.25 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 0 200 0 0 {name=xref VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} -40 200 0 0 {name=l_xref_A sig_type=std_logic lab=refn}
C {lab_pin.sym} 40 200 0 1 {name=l_xref_Y sig_type=std_logic lab=ref}
T {inv_1: drives three flip-flop clocks} -90 275 0 0 0.25 0.25 {}
C {sg13g2_stdcells/sg13g2_buf_1.sym} 0 400 0 0 {name=xosc VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} -40 400 0 0 {name=l_xosc_A sig_type=std_logic lab=osc}
C {lab_pin.sym} 40 400 0 1 {name=l_xosc_X sig_type=std_logic lab=oscb}
T {buf_1: drives two flip-flop clocks} -90 475 0 0 0.25 0.25 {}
C {sg13g2_stdcells/sg13g2_buf_1.sym} 0 600 0 0 {name=xen VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} -40 600 0 0 {name=l_xen_A sig_type=std_logic lab=loop_en}
C {lab_pin.sym} 40 600 0 1 {name=l_xen_X sig_type=std_logic lab=en}
T {buf_1: minimum} -90 675 0 0 0.25 0.25 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 0 800 0 0 {name=xenb VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} -40 800 0 0 {name=l_xenb_A sig_type=std_logic lab=en}
C {lab_pin.sym} 40 800 0 1 {name=l_xenb_Y sig_type=std_logic lab=clear34}
T {inv_1: drives the clear34 switch gates} -90 875 0 0 0.25 0.25 {}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 0 1000 0 0 {name=xdiv1 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} -90 980 0 0 {name=l_xdiv1_CLK sig_type=std_logic lab=ref}
C {lab_pin.sym} -90 1000 0 0 {name=l_xdiv1_D sig_type=std_logic lab=div1n}
C {lab_pin.sym} -90 1020 0 0 {name=l_xdiv1_RESET_B sig_type=std_logic lab=vdd}
C {lab_pin.sym} 90 1000 0 1 {name=l_xdiv1_Q_N sig_type=std_logic lab=div1n}
T {dfrbp_1: toggle flip-flop, REF / 2} -90 1075 0 0 0.25 0.25 {}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 0 1200 0 0 {name=xdiv2 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} -90 1180 0 0 {name=l_xdiv2_CLK sig_type=std_logic lab=div1n}
C {lab_pin.sym} -90 1200 0 0 {name=l_xdiv2_D sig_type=std_logic lab=div2n}
C {lab_pin.sym} -90 1220 0 0 {name=l_xdiv2_RESET_B sig_type=std_logic lab=vdd}
C {lab_pin.sym} 90 1180 0 1 {name=l_xdiv2_Q sig_type=std_logic lab=ref4}
C {lab_pin.sym} 90 1200 0 1 {name=l_xdiv2_Q_N sig_type=std_logic lab=div2n}
T {dfrbp_1: toggle flip-flop, REF / 4} -90 1275 0 0 0.25 0.25 {}
T {FRAME FLIP-FLOPS} 500 -150 0 0 0.6 0.6 {}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 600 0 0 0 {name=xfr VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 510 -20 0 0 {name=l_xfr_CLK sig_type=std_logic lab=ref}
C {lab_pin.sym} 510 0 0 0 {name=l_xfr_D sig_type=std_logic lab=vdd}
C {lab_pin.sym} 510 20 0 0 {name=l_xfr_RESET_B sig_type=std_logic lab=frame_rb}
C {lab_pin.sym} 690 -20 0 1 {name=l_xfr_Q sig_type=std_logic lab=frame}
C {lab_pin.sym} 690 0 0 1 {name=l_xfr_Q_N sig_type=std_logic lab=frame_n}
T {dfrbp_1: frame open} 510 75 0 0 0.25 0.25 {}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 600 200 0 0 {name=xfr2 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 510 180 0 0 {name=l_xfr2_CLK sig_type=std_logic lab=ref}
C {lab_pin.sym} 510 200 0 0 {name=l_xfr2_D sig_type=std_logic lab=frame}
C {lab_pin.sym} 510 220 0 0 {name=l_xfr2_RESET_B sig_type=std_logic lab=en}
C {lab_pin.sym} 690 180 0 1 {name=l_xfr2_Q sig_type=std_logic lab=ref_end}
C {lab_pin.sym} 690 200 0 1 {name=l_xfr2_Q_N sig_type=std_logic lab=ref_end_n}
T {dfrbp_1: reference pulse over} 510 275 0 0 0.25 0.25 {}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 600 400 0 0 {name=xo1 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 510 380 0 0 {name=l_xo1_CLK sig_type=std_logic lab=oscb}
C {lab_pin.sym} 510 400 0 0 {name=l_xo1_D sig_type=std_logic lab=vdd}
C {lab_pin.sym} 510 420 0 0 {name=l_xo1_RESET_B sig_type=std_logic lab=frame}
C {lab_pin.sym} 690 380 0 1 {name=l_xo1_Q sig_type=std_logic lab=osc_start}
C {lab_pin.sym} 690 400 0 1 {name=l_xo1_Q_N sig_type=std_logic lab=osc_start_n}
T {dfrbp_1: oscillator pulse begun} 510 475 0 0 0.25 0.25 {}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 600 600 0 0 {name=xo2 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 510 580 0 0 {name=l_xo2_CLK sig_type=std_logic lab=oscb}
C {lab_pin.sym} 510 600 0 0 {name=l_xo2_D sig_type=std_logic lab=osc_start}
C {lab_pin.sym} 510 620 0 0 {name=l_xo2_RESET_B sig_type=std_logic lab=frame}
C {lab_pin.sym} 690 580 0 1 {name=l_xo2_Q sig_type=std_logic lab=osc_end}
C {lab_pin.sym} 690 600 0 1 {name=l_xo2_Q_N sig_type=std_logic lab=osc_end_n}
T {dfrbp_1: oscillator pulse over} 510 675 0 0 0.25 0.25 {}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} 600 800 0 0 {name=xrp VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 540 780 0 0 {name=l_xrp_A sig_type=std_logic lab=frame_n}
C {lab_pin.sym} 540 820 0 0 {name=l_xrp_B sig_type=std_logic lab=ref_end}
C {lab_pin.sym} 660 800 0 1 {name=l_xrp_Y sig_type=std_logic lab=refp}
T {nor2_1: minimum} 510 875 0 0 0.25 0.25 {}
C {sg13g2_stdcells/sg13g2_nor3_1.sym} 600 1000 0 0 {name=xop VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 540 960 0 0 {name=l_xop_A sig_type=std_logic lab=osc_start_n}
C {lab_pin.sym} 540 1000 0 0 {name=l_xop_B sig_type=std_logic lab=osc_end}
C {lab_pin.sym} 540 1040 0 0 {name=l_xop_C sig_type=std_logic lab=frame_n}
C {lab_pin.sym} 660 1000 0 1 {name=l_xop_Y sig_type=std_logic lab=oscp}
T {nor3_1: frame input blocks the reset race of xo1 and xo2} 510 1075 0 0 0.25 0.25 {}
C {sg13g2_stdcells/sg13g2_and2_1.sym} 600 1200 0 0 {name=xdone VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 540 1180 0 0 {name=l_xdone_A sig_type=std_logic lab=ref_end}
C {lab_pin.sym} 540 1220 0 0 {name=l_xdone_B sig_type=std_logic lab=osc_end}
C {lab_pin.sym} 660 1200 0 1 {name=l_xdone_X sig_type=std_logic lab=done}
T {and2_1: minimum} 510 1275 0 0 0.25 0.25 {}
T {STEERING} 1100 -150 0 0 0.6 0.6 {}
C {sg13g2_stdcells/sg13g2_nor2b_1.sym} 1200 0 0 0 {name=xc1 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 1140 -20 0 0 {name=l_xc1_A sig_type=std_logic lab=oscp}
C {lab_pin.sym} 1140 20 0 0 {name=l_xc1_B_N sig_type=std_logic lab=refp}
C {lab_pin.sym} 1260 0 0 1 {name=l_xc1_Y sig_type=std_logic lab=c1}
T {nor2b_1: minimum} 1110 75 0 0 0.25 0.25 {}
C {sg13g2_stdcells/sg13g2_nor2b_1.sym} 1200 200 0 0 {name=xc2 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 1140 180 0 0 {name=l_xc2_A sig_type=std_logic lab=refp}
C {lab_pin.sym} 1140 220 0 0 {name=l_xc2_B_N sig_type=std_logic lab=oscp}
C {lab_pin.sym} 1260 200 0 1 {name=l_xc2_Y sig_type=std_logic lab=c2}
T {nor2b_1: minimum} 1110 275 0 0 0.25 0.25 {}
C {sg13g2_stdcells/sg13g2_xnor2_1.sym} 1200 400 0 0 {name=xcd VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 1140 380 0 0 {name=l_xcd_A sig_type=std_logic lab=refp}
C {lab_pin.sym} 1140 420 0 0 {name=l_xcd_B sig_type=std_logic lab=oscp}
C {lab_pin.sym} 1260 400 0 1 {name=l_xcd_Y sig_type=std_logic lab=cd}
T {xnor2_1: minimum} 1110 475 0 0 0.25 0.25 {}
C {sg13g2_stdcells/sg13g2_and3_1.sym} 1200 600 0 0 {name=xh1 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 1140 560 0 0 {name=l_xh1_A sig_type=std_logic lab=chg1}
C {lab_pin.sym} 1140 600 0 0 {name=l_xh1_B sig_type=std_logic lab=chg2_b}
C {lab_pin.sym} 1140 640 0 0 {name=l_xh1_C sig_type=std_logic lab=dump_b}
C {lab_pin.sym} 1260 600 0 1 {name=l_xh1_X sig_type=std_logic lab=h1}
T {and3_1: keeps chg1 on until another path is on} 1110 675 0 0 0.25 0.25 {}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} 1200 800 0 0 {name=xchg1b VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 1140 780 0 0 {name=l_xchg1b_A sig_type=std_logic lab=c1}
C {lab_pin.sym} 1140 820 0 0 {name=l_xchg1b_B sig_type=std_logic lab=h1}
C {lab_pin.sym} 1260 800 0 1 {name=l_xchg1b_Y sig_type=std_logic lab=chg1_b}
T {nor2_1: drives a few fF of gate} 1110 875 0 0 0.25 0.25 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 1200 1000 0 0 {name=xchg1 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 1160 1000 0 0 {name=l_xchg1_A sig_type=std_logic lab=chg1_b}
C {lab_pin.sym} 1240 1000 0 1 {name=l_xchg1_Y sig_type=std_logic lab=chg1}
T {inv_1: drives a few fF of gate} 1110 1075 0 0 0.25 0.25 {}
C {sg13g2_stdcells/sg13g2_and3_1.sym} 1200 1200 0 0 {name=xh2 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 1140 1160 0 0 {name=l_xh2_A sig_type=std_logic lab=chg2}
C {lab_pin.sym} 1140 1200 0 0 {name=l_xh2_B sig_type=std_logic lab=chg1_b}
C {lab_pin.sym} 1140 1240 0 0 {name=l_xh2_C sig_type=std_logic lab=dump_b}
C {lab_pin.sym} 1260 1200 0 1 {name=l_xh2_X sig_type=std_logic lab=h2}
T {and3_1: keeps chg2 on until another path is on} 1110 1275 0 0 0.25 0.25 {}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} 1200 1400 0 0 {name=xchg2b VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 1140 1380 0 0 {name=l_xchg2b_A sig_type=std_logic lab=c2}
C {lab_pin.sym} 1140 1420 0 0 {name=l_xchg2b_B sig_type=std_logic lab=h2}
C {lab_pin.sym} 1260 1400 0 1 {name=l_xchg2b_Y sig_type=std_logic lab=chg2_b}
T {nor2_1: drives a few fF of gate} 1110 1475 0 0 0.25 0.25 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 1200 1600 0 0 {name=xchg2 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 1160 1600 0 0 {name=l_xchg2_A sig_type=std_logic lab=chg2_b}
C {lab_pin.sym} 1240 1600 0 1 {name=l_xchg2_Y sig_type=std_logic lab=chg2}
T {inv_1: drives a few fF of gate} 1110 1675 0 0 0.25 0.25 {}
C {sg13g2_stdcells/sg13g2_and3_1.sym} 1200 1800 0 0 {name=xh3 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 1140 1760 0 0 {name=l_xh3_A sig_type=std_logic lab=dump}
C {lab_pin.sym} 1140 1800 0 0 {name=l_xh3_B sig_type=std_logic lab=chg1_b}
C {lab_pin.sym} 1140 1840 0 0 {name=l_xh3_C sig_type=std_logic lab=chg2_b}
C {lab_pin.sym} 1260 1800 0 1 {name=l_xh3_X sig_type=std_logic lab=h3}
T {and3_1: keeps dump on until another path is on} 1110 1875 0 0 0.25 0.25 {}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} 1200 2000 0 0 {name=xdumpb VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 1140 1980 0 0 {name=l_xdumpb_A sig_type=std_logic lab=cd}
C {lab_pin.sym} 1140 2020 0 0 {name=l_xdumpb_B sig_type=std_logic lab=h3}
C {lab_pin.sym} 1260 2000 0 1 {name=l_xdumpb_Y sig_type=std_logic lab=dump_b}
T {nor2_1: drives a few fF of gate} 1110 2075 0 0 0.25 0.25 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 1200 2200 0 0 {name=xdump VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 1160 2200 0 0 {name=l_xdump_A sig_type=std_logic lab=dump_b}
C {lab_pin.sym} 1240 2200 0 1 {name=l_xdump_Y sig_type=std_logic lab=dump}
T {inv_1: drives a few fF of gate} 1110 2275 0 0 0.25 0.25 {}
T {WINDOW AND VALID} 1700 -150 0 0 0.6 0.6 {}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 1800 0 0 0 {name=xval VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 1710 -20 0 0 {name=l_xval_CLK sig_type=std_logic lab=shared}
C {lab_pin.sym} 1710 0 0 0 {name=l_xval_D sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1710 20 0 0 {name=l_xval_RESET_B sig_type=std_logic lab=en}
C {lab_pin.sym} 1890 -20 0 1 {name=l_xval_Q sig_type=std_logic lab=valid}
T {dfrbp_1: sample transferred} 1710 75 0 0 0.25 0.25 {}
C {sg13g2_stdcells/sg13g2_nand3_1.sym} 1800 200 0 0 {name=xwinb VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 1740 160 0 0 {name=l_xwinb_A sig_type=std_logic lab=refp}
C {lab_pin.sym} 1740 200 0 0 {name=l_xwinb_B sig_type=std_logic lab=valid}
C {lab_pin.sym} 1740 240 0 0 {name=l_xwinb_C sig_type=std_logic lab=osc_end_n}
C {lab_pin.sym} 1860 200 0 1 {name=l_xwinb_Y sig_type=std_logic lab=window_b}
T {nand3_1: drives the tail switch} 1710 275 0 0 0.25 0.25 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 1800 400 0 0 {name=xwin VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 1760 400 0 0 {name=l_xwin_A sig_type=std_logic lab=window_b}
C {lab_pin.sym} 1840 400 0 1 {name=l_xwin_Y sig_type=std_logic lab=window}
T {inv_1: drives the tail switch} 1710 475 0 0 0.25 0.25 {}
T {SHARE} 2300 -150 0 0 0.6 0.6 {}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} 2400 0 0 0 {name=xoff VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 2340 -20 0 0 {name=l_xoff_A sig_type=std_logic lab=chg1}
C {lab_pin.sym} 2340 20 0 0 {name=l_xoff_B sig_type=std_logic lab=chg2}
C {lab_pin.sym} 2460 0 0 1 {name=l_xoff_Y sig_type=std_logic lab=chg_off}
T {nor2_1: minimum} 2310 75 0 0 0.25 0.25 {}
C {sg13g2_stdcells/sg13g2_dlygate4sd3_1.sym} 2400 200 0 0 {name=xgap1 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 2360 200 0 0 {name=l_xgap1_A sig_type=std_logic lab=chg_off}
C {lab_pin.sym} 2440 200 0 1 {name=l_xgap1_X sig_type=std_logic lab=chg_off_d}
T {dlygate4sd3_1: break before make} 2310 275 0 0 0.25 0.25 {}
C {sg13g2_stdcells/sg13g2_nand3_1.sym} 2400 400 0 0 {name=xshb VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 2340 360 0 0 {name=l_xshb_A sig_type=std_logic lab=done}
C {lab_pin.sym} 2340 400 0 0 {name=l_xshb_B sig_type=std_logic lab=chg_off_d}
C {lab_pin.sym} 2340 440 0 0 {name=l_xshb_C sig_type=std_logic lab=shared_n}
C {lab_pin.sym} 2460 400 0 1 {name=l_xshb_Y sig_type=std_logic lab=share_b}
T {nand3_1: drives the share switches} 2310 475 0 0 0.25 0.25 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 2400 600 0 0 {name=xsh VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 2360 600 0 0 {name=l_xsh_A sig_type=std_logic lab=share_b}
C {lab_pin.sym} 2440 600 0 1 {name=l_xsh_Y sig_type=std_logic lab=share}
T {inv_1: drives the share switches} 2310 675 0 0 0.25 0.25 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 2400 800 0 0 {name=xshrun VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 2360 800 0 0 {name=l_xshrun_A sig_type=std_logic lab=share_b}
C {lab_pin.sym} 2440 800 0 1 {name=l_xshrun_Y sig_type=std_logic lab=share_run}
T {inv_1: drives the timing line alone} 2310 875 0 0 0.25 0.25 {}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 2400 1000 0 0 {name=xshd VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 2310 980 0 0 {name=l_xshd_CLK sig_type=std_logic lab=share_trip}
C {lab_pin.sym} 2310 1000 0 0 {name=l_xshd_D sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2310 1020 0 0 {name=l_xshd_RESET_B sig_type=std_logic lab=frame}
C {lab_pin.sym} 2490 980 0 1 {name=l_xshd_Q sig_type=std_logic lab=shared}
C {lab_pin.sym} 2490 1000 0 1 {name=l_xshd_Q_N sig_type=std_logic lab=shared_n}
T {dfrbp_1: share over} 2310 1075 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 2400 1200 0 0 {name=RTS1 w=0.5e-6 l=200e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2400 1170 0 0 {name=l_RTS1_P sig_type=std_logic lab=share_run}
C {lab_pin.sym} 2400 1230 0 0 {name=l_RTS1_M sig_type=std_logic lab=ts1}
T {rppd line, 12 x 200 um x 0.5 um: its own capacitance times its resistance sets about 100 ns} 2310 1275 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 2400 1400 0 0 {name=RTS2 w=0.5e-6 l=200e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2400 1370 0 0 {name=l_RTS2_P sig_type=std_logic lab=ts1}
C {lab_pin.sym} 2400 1430 0 0 {name=l_RTS2_M sig_type=std_logic lab=ts2}
T {one twelfth of the timing line} 2310 1475 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 2400 1600 0 0 {name=RTS3 w=0.5e-6 l=200e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2400 1570 0 0 {name=l_RTS3_P sig_type=std_logic lab=ts2}
C {lab_pin.sym} 2400 1630 0 0 {name=l_RTS3_M sig_type=std_logic lab=ts3}
T {one twelfth of the timing line} 2310 1675 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 2400 1800 0 0 {name=RTS4 w=0.5e-6 l=200e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2400 1770 0 0 {name=l_RTS4_P sig_type=std_logic lab=ts3}
C {lab_pin.sym} 2400 1830 0 0 {name=l_RTS4_M sig_type=std_logic lab=ts4}
T {one twelfth of the timing line} 2310 1875 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 2400 2000 0 0 {name=RTS5 w=0.5e-6 l=200e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2400 1970 0 0 {name=l_RTS5_P sig_type=std_logic lab=ts4}
C {lab_pin.sym} 2400 2030 0 0 {name=l_RTS5_M sig_type=std_logic lab=ts5}
T {one twelfth of the timing line} 2310 2075 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 2400 2200 0 0 {name=RTS6 w=0.5e-6 l=200e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2400 2170 0 0 {name=l_RTS6_P sig_type=std_logic lab=ts5}
C {lab_pin.sym} 2400 2230 0 0 {name=l_RTS6_M sig_type=std_logic lab=ts6}
T {one twelfth of the timing line} 2310 2275 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 2400 2400 0 0 {name=RTS7 w=0.5e-6 l=200e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2400 2370 0 0 {name=l_RTS7_P sig_type=std_logic lab=ts6}
C {lab_pin.sym} 2400 2430 0 0 {name=l_RTS7_M sig_type=std_logic lab=ts7}
T {one twelfth of the timing line} 2310 2475 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 2400 2600 0 0 {name=RTS8 w=0.5e-6 l=200e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2400 2570 0 0 {name=l_RTS8_P sig_type=std_logic lab=ts7}
C {lab_pin.sym} 2400 2630 0 0 {name=l_RTS8_M sig_type=std_logic lab=ts8}
T {one twelfth of the timing line} 2310 2675 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 2400 2800 0 0 {name=RTS9 w=0.5e-6 l=200e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2400 2770 0 0 {name=l_RTS9_P sig_type=std_logic lab=ts8}
C {lab_pin.sym} 2400 2830 0 0 {name=l_RTS9_M sig_type=std_logic lab=ts9}
T {one twelfth of the timing line} 2310 2875 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 2400 3000 0 0 {name=RTS10 w=0.5e-6 l=200e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2400 2970 0 0 {name=l_RTS10_P sig_type=std_logic lab=ts9}
C {lab_pin.sym} 2400 3030 0 0 {name=l_RTS10_M sig_type=std_logic lab=ts10}
T {one twelfth of the timing line} 2310 3075 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 2400 3200 0 0 {name=RTS11 w=0.5e-6 l=200e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2400 3170 0 0 {name=l_RTS11_P sig_type=std_logic lab=ts10}
C {lab_pin.sym} 2400 3230 0 0 {name=l_RTS11_M sig_type=std_logic lab=ts11}
T {one twelfth of the timing line} 2310 3275 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 2400 3400 0 0 {name=RTS12 w=0.5e-6 l=200e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2400 3370 0 0 {name=l_RTS12_P sig_type=std_logic lab=ts11}
C {lab_pin.sym} 2400 3430 0 0 {name=l_RTS12_M sig_type=std_logic lab=share_line}
T {one twelfth of the timing line} 2310 3475 0 0 0.25 0.25 {}
C {sg13g2_stdcells/sg13g2_einvn_2.sym} 2400 3600 0 0 {name=xtsclamp VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 2360 3600 0 0 {name=l_xtsclamp_A sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2360 3640 0 0 {name=l_xtsclamp_TE_B sig_type=std_logic lab=share_run}
C {lab_pin.sym} 2440 3600 0 1 {name=l_xtsclamp_Z sig_type=std_logic lab=share_line}
T {einvn_2: smallest tristate, holds the line end low while idle} 2310 3675 0 0 0.25 0.25 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 2400 3800 0 0 {name=xtsread VDD=vdd_read VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 2360 3800 0 0 {name=l_xtsread_A sig_type=std_logic lab=share_line}
C {lab_pin.sym} 2440 3800 0 1 {name=l_xtsread_Y sig_type=std_logic lab=share_trip_n}
T {inv_1 on the starved supply: trips near 0.45 V with under 5 uA of crowbar} 2310 3875 0 0 0.25 0.25 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 2400 4000 0 0 {name=xtstrip VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 2360 4000 0 0 {name=l_xtstrip_A sig_type=std_logic lab=share_trip_n}
C {lab_pin.sym} 2440 4000 0 1 {name=l_xtstrip_Y sig_type=std_logic lab=share_trip}
T {inv_1: minimum} 2310 4075 0 0 0.25 0.25 {}
T {CLEAR} 2900 -150 0 0 0.6 0.6 {}
C {sg13g2_pr/rppd.sym} 3000 0 0 0 {name=RREAD1 w=0.5e-6 l=125e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3000 -30 0 0 {name=l_RREAD1_P sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3000 30 0 0 {name=l_RREAD1_M sig_type=std_logic lab=vdd_read_1}
T {rppd 4 x 125 um x 0.5 um, 260 kOhm: starves both line readers, which sit in their own n-well} 2910 75 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 3000 200 0 0 {name=RREAD2 w=0.5e-6 l=125e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3000 170 0 0 {name=l_RREAD2_P sig_type=std_logic lab=vdd_read_1}
C {lab_pin.sym} 3000 230 0 0 {name=l_RREAD2_M sig_type=std_logic lab=vdd_read_2}
T {one quarter of the starving resistor} 2910 275 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 3000 400 0 0 {name=RREAD3 w=0.5e-6 l=125e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3000 370 0 0 {name=l_RREAD3_P sig_type=std_logic lab=vdd_read_2}
C {lab_pin.sym} 3000 430 0 0 {name=l_RREAD3_M sig_type=std_logic lab=vdd_read_3}
T {one quarter of the starving resistor} 2910 475 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 3000 600 0 0 {name=RREAD4 w=0.5e-6 l=125e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3000 570 0 0 {name=l_RREAD4_P sig_type=std_logic lab=vdd_read_3}
C {lab_pin.sym} 3000 630 0 0 {name=l_RREAD4_M sig_type=std_logic lab=vdd_read}
T {one quarter of the starving resistor} 2910 675 0 0 0.25 0.25 {}
C {sg13g2_stdcells/sg13g2_dlygate4sd3_1.sym} 3000 800 0 0 {name=xgap2 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 2960 800 0 0 {name=l_xgap2_A sig_type=std_logic lab=shared}
C {lab_pin.sym} 3040 800 0 1 {name=l_xgap2_X sig_type=std_logic lab=shared_d}
T {dlygate4sd3_1: break before make} 2910 875 0 0 0.25 0.25 {}
C {sg13g2_stdcells/sg13g2_nand4_1.sym} 3000 1000 0 0 {name=xclrb VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 2940 940 0 0 {name=l_xclrb_A sig_type=std_logic lab=frame}
C {lab_pin.sym} 2940 980 0 0 {name=l_xclrb_B sig_type=std_logic lab=shared}
C {lab_pin.sym} 2940 1020 0 0 {name=l_xclrb_C sig_type=std_logic lab=shared_d}
C {lab_pin.sym} 2940 1060 0 0 {name=l_xclrb_D sig_type=std_logic lab=cleared_n}
C {lab_pin.sym} 3060 1000 0 1 {name=l_xclrb_Y sig_type=std_logic lab=clear_run_b}
T {nand4_1: frame input blocks the reset race of xshd and xcld} 2910 1075 0 0 0.25 0.25 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 3000 1200 0 0 {name=xclrun VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 2960 1200 0 0 {name=l_xclrun_A sig_type=std_logic lab=clear_run_b}
C {lab_pin.sym} 3040 1200 0 1 {name=l_xclrun_Y sig_type=std_logic lab=clear_run}
T {inv_1: drives the timing line} 2910 1275 0 0 0.25 0.25 {}
C {sg13g2_stdcells/sg13g2_and3_1.sym} 3000 1400 0 0 {name=xabort VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 2940 1360 0 0 {name=l_xabort_A sig_type=std_logic lab=clear34}
C {lab_pin.sym} 2940 1400 0 0 {name=l_xabort_B sig_type=std_logic lab=chg_off_d}
C {lab_pin.sym} 2940 1440 0 0 {name=l_xabort_C sig_type=std_logic lab=share_b}
C {lab_pin.sym} 3060 1400 0 1 {name=l_xabort_X sig_type=std_logic lab=abort}
T {and3_1: loop off, steering and share released} 2910 1475 0 0 0.25 0.25 {}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} 3000 1600 0 0 {name=xcl12b VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 2940 1580 0 0 {name=l_xcl12b_A sig_type=std_logic lab=clear_run}
C {lab_pin.sym} 2940 1620 0 0 {name=l_xcl12b_B sig_type=std_logic lab=abort}
C {lab_pin.sym} 3060 1600 0 1 {name=l_xcl12b_Y sig_type=std_logic lab=clear12_b}
T {nor2_1: minimum} 2910 1675 0 0 0.25 0.25 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 3000 1800 0 0 {name=xcl12 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 2960 1800 0 0 {name=l_xcl12_A sig_type=std_logic lab=clear12_b}
C {lab_pin.sym} 3040 1800 0 1 {name=l_xcl12_Y sig_type=std_logic lab=clear12}
T {inv_1: drives the clear12 switches} 2910 1875 0 0 0.25 0.25 {}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 3000 2000 0 0 {name=xcld VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 2910 1980 0 0 {name=l_xcld_CLK sig_type=std_logic lab=clear_trip}
C {lab_pin.sym} 2910 2000 0 0 {name=l_xcld_D sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2910 2020 0 0 {name=l_xcld_RESET_B sig_type=std_logic lab=frame}
C {lab_pin.sym} 3090 1980 0 1 {name=l_xcld_Q sig_type=std_logic lab=cleared}
C {lab_pin.sym} 3090 2000 0 1 {name=l_xcld_Q_N sig_type=std_logic lab=cleared_n}
T {dfrbp_1: clear over} 2910 2075 0 0 0.25 0.25 {}
C {sg13g2_stdcells/sg13g2_dlygate4sd3_1.sym} 3000 2200 0 0 {name=xgap3 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 2960 2200 0 0 {name=l_xgap3_A sig_type=std_logic lab=cleared_n}
C {lab_pin.sym} 3040 2200 0 1 {name=l_xgap3_X sig_type=std_logic lab=cleared_nd}
T {dlygate4sd3_1: stretches the frame reset} 2910 2275 0 0 0.25 0.25 {}
C {sg13g2_stdcells/sg13g2_and2_1.sym} 3000 2400 0 0 {name=xfrrb VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 2940 2380 0 0 {name=l_xfrrb_A sig_type=std_logic lab=en}
C {lab_pin.sym} 2940 2420 0 0 {name=l_xfrrb_B sig_type=std_logic lab=cleared_nd}
C {lab_pin.sym} 3060 2400 0 1 {name=l_xfrrb_X sig_type=std_logic lab=frame_rb}
T {and2_1: minimum} 2910 2475 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 3000 2600 0 0 {name=RTC1 w=0.5e-6 l=200e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3000 2570 0 0 {name=l_RTC1_P sig_type=std_logic lab=clear_run}
C {lab_pin.sym} 3000 2630 0 0 {name=l_RTC1_M sig_type=std_logic lab=tc1}
T {rppd line, 12 x 200 um x 0.5 um: its own capacitance times its resistance sets about 100 ns} 2910 2675 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 3000 2800 0 0 {name=RTC2 w=0.5e-6 l=200e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3000 2770 0 0 {name=l_RTC2_P sig_type=std_logic lab=tc1}
C {lab_pin.sym} 3000 2830 0 0 {name=l_RTC2_M sig_type=std_logic lab=tc2}
T {one twelfth of the timing line} 2910 2875 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 3000 3000 0 0 {name=RTC3 w=0.5e-6 l=200e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3000 2970 0 0 {name=l_RTC3_P sig_type=std_logic lab=tc2}
C {lab_pin.sym} 3000 3030 0 0 {name=l_RTC3_M sig_type=std_logic lab=tc3}
T {one twelfth of the timing line} 2910 3075 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 3000 3200 0 0 {name=RTC4 w=0.5e-6 l=200e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3000 3170 0 0 {name=l_RTC4_P sig_type=std_logic lab=tc3}
C {lab_pin.sym} 3000 3230 0 0 {name=l_RTC4_M sig_type=std_logic lab=tc4}
T {one twelfth of the timing line} 2910 3275 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 3000 3400 0 0 {name=RTC5 w=0.5e-6 l=200e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3000 3370 0 0 {name=l_RTC5_P sig_type=std_logic lab=tc4}
C {lab_pin.sym} 3000 3430 0 0 {name=l_RTC5_M sig_type=std_logic lab=tc5}
T {one twelfth of the timing line} 2910 3475 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 3000 3600 0 0 {name=RTC6 w=0.5e-6 l=200e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3000 3570 0 0 {name=l_RTC6_P sig_type=std_logic lab=tc5}
C {lab_pin.sym} 3000 3630 0 0 {name=l_RTC6_M sig_type=std_logic lab=tc6}
T {one twelfth of the timing line} 2910 3675 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 3000 3800 0 0 {name=RTC7 w=0.5e-6 l=200e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3000 3770 0 0 {name=l_RTC7_P sig_type=std_logic lab=tc6}
C {lab_pin.sym} 3000 3830 0 0 {name=l_RTC7_M sig_type=std_logic lab=tc7}
T {one twelfth of the timing line} 2910 3875 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 3000 4000 0 0 {name=RTC8 w=0.5e-6 l=200e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3000 3970 0 0 {name=l_RTC8_P sig_type=std_logic lab=tc7}
C {lab_pin.sym} 3000 4030 0 0 {name=l_RTC8_M sig_type=std_logic lab=tc8}
T {one twelfth of the timing line} 2910 4075 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 3000 4200 0 0 {name=RTC9 w=0.5e-6 l=200e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3000 4170 0 0 {name=l_RTC9_P sig_type=std_logic lab=tc8}
C {lab_pin.sym} 3000 4230 0 0 {name=l_RTC9_M sig_type=std_logic lab=tc9}
T {one twelfth of the timing line} 2910 4275 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 3000 4400 0 0 {name=RTC10 w=0.5e-6 l=200e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3000 4370 0 0 {name=l_RTC10_P sig_type=std_logic lab=tc9}
C {lab_pin.sym} 3000 4430 0 0 {name=l_RTC10_M sig_type=std_logic lab=tc10}
T {one twelfth of the timing line} 2910 4475 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 3000 4600 0 0 {name=RTC11 w=0.5e-6 l=200e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3000 4570 0 0 {name=l_RTC11_P sig_type=std_logic lab=tc10}
C {lab_pin.sym} 3000 4630 0 0 {name=l_RTC11_M sig_type=std_logic lab=tc11}
T {one twelfth of the timing line} 2910 4675 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 3000 4800 0 0 {name=RTC12 w=0.5e-6 l=200e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3000 4770 0 0 {name=l_RTC12_P sig_type=std_logic lab=tc11}
C {lab_pin.sym} 3000 4830 0 0 {name=l_RTC12_M sig_type=std_logic lab=clear_line}
T {one twelfth of the timing line} 2910 4875 0 0 0.25 0.25 {}
C {sg13g2_stdcells/sg13g2_einvn_2.sym} 3000 5000 0 0 {name=xtcclamp VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 2960 5000 0 0 {name=l_xtcclamp_A sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2960 5040 0 0 {name=l_xtcclamp_TE_B sig_type=std_logic lab=clear_run}
C {lab_pin.sym} 3040 5000 0 1 {name=l_xtcclamp_Z sig_type=std_logic lab=clear_line}
T {einvn_2: smallest tristate, holds the line end low while idle} 2910 5075 0 0 0.25 0.25 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 3000 5200 0 0 {name=xtcread VDD=vdd_read VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 2960 5200 0 0 {name=l_xtcread_A sig_type=std_logic lab=clear_line}
C {lab_pin.sym} 3040 5200 0 1 {name=l_xtcread_Y sig_type=std_logic lab=clear_trip_n}
T {inv_1 on the starved supply: trips near 0.45 V with under 5 uA of crowbar} 2910 5275 0 0 0.25 0.25 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 3000 5400 0 0 {name=xtctrip VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 2960 5400 0 0 {name=l_xtctrip_A sig_type=std_logic lab=clear_trip_n}
C {lab_pin.sym} 3040 5400 0 1 {name=l_xtctrip_Y sig_type=std_logic lab=clear_trip}
T {inv_1: minimum} 2910 5475 0 0 0.25 0.25 {}
