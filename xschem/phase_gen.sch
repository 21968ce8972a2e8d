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
C {opin.sym} -400 80 0 0 {name=p13 lab=share1}
C {opin.sym} -400 120 0 0 {name=p14 lab=share1_b}
C {opin.sym} -400 160 0 0 {name=p15 lab=share2}
C {opin.sym} -400 200 0 0 {name=p16 lab=share2_b}
C {opin.sym} -400 240 0 0 {name=p17 lab=clear1}
C {opin.sym} -400 280 0 0 {name=p18 lab=clear2}
C {opin.sym} -400 320 0 0 {name=p19 lab=window}
C {opin.sym} -400 360 0 0 {name=p20 lab=window_b}
T {INPUT BUFFERS AND DIVIDER} -100 -150 0 0 0.6 0.6 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 0 0 0 0 {name=xrefin VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} -40 0 0 0 {name=l_xrefin_A sig_type=std_logic lab=ref_in}
C {lab_pin.sym} 40 0 0 1 {name=l_xrefin_Y sig_type=std_logic lab=refn}
T {inv_1: least load on the demodulator's 20 kOhm} -90 75 0 0 0.25 0.25 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 0 200 0 0 {name=xref VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} -40 200 0 0 {name=l_xref_A sig_type=std_logic lab=refn}
C {lab_pin.sym} 40 200 0 1 {name=l_xref_Y sig_type=std_logic lab=ref}
T {inv_1: restores a sharp edge for the flip-flop clocks} -90 275 0 0 0.25 0.25 {}
C {sg13g2_stdcells/sg13g2_buf_1.sym} 0 400 0 0 {name=xosc VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} -40 400 0 0 {name=l_xosc_A sig_type=std_logic lab=osc}
C {lab_pin.sym} 40 400 0 1 {name=l_xosc_X sig_type=std_logic lab=oscb}
T {buf_1: the VCO sees one cell input} -90 475 0 0 0.25 0.25 {}
C {sg13g2_stdcells/sg13g2_buf_1.sym} 0 600 0 0 {name=xen VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} -40 600 0 0 {name=l_xen_A sig_type=std_logic lab=loop_en}
C {lab_pin.sym} 40 600 0 1 {name=l_xen_X sig_type=std_logic lab=en}
T {buf_1: minimum} -90 675 0 0 0.25 0.25 {}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 0 800 0 0 {name=xhalf VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} -90 780 0 0 {name=l_xhalf_CLK sig_type=std_logic lab=ref}
C {lab_pin.sym} -90 800 0 0 {name=l_xhalf_D sig_type=std_logic lab=half_n}
C {lab_pin.sym} -90 820 0 0 {name=l_xhalf_RESET_B sig_type=std_logic lab=vdd}
C {lab_pin.sym} 90 780 0 1 {name=l_xhalf_Q sig_type=std_logic lab=half}
C {lab_pin.sym} 90 800 0 1 {name=l_xhalf_Q_N sig_type=std_logic lab=half_n}
T {dfrbp_1: REF / 2, runs whatever the frames do} -90 875 0 0 0.25 0.25 {}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 0 1000 0 0 {name=xdiv4 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} -90 980 0 0 {name=l_xdiv4_CLK sig_type=std_logic lab=half_n}
C {lab_pin.sym} -90 1000 0 0 {name=l_xdiv4_D sig_type=std_logic lab=div4_n}
C {lab_pin.sym} -90 1020 0 0 {name=l_xdiv4_RESET_B sig_type=std_logic lab=vdd}
C {lab_pin.sym} 90 980 0 1 {name=l_xdiv4_Q sig_type=std_logic lab=ref4}
C {lab_pin.sym} 90 1000 0 1 {name=l_xdiv4_Q_N sig_type=std_logic lab=div4_n}
T {dfrbp_1: REF / 4 for the sequencer} -90 1075 0 0 0.25 0.25 {}
T {FRAMES} 500 -150 0 0 0.6 0.6 {}
C {sg13g2_stdcells/sg13g2_and4_1.sym} 600 0 0 0 {name=xrefdd VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 540 -60 0 0 {name=l_xrefdd_A sig_type=std_logic lab=refd_n}
C {lab_pin.sym} 540 -20 0 0 {name=l_xrefdd_B sig_type=std_logic lab=ready}
C {lab_pin.sym} 540 20 0 0 {name=l_xrefdd_C sig_type=std_logic lab=en}
C {lab_pin.sym} 540 60 0 0 {name=l_xrefdd_D sig_type=std_logic lab=shared2}
C {lab_pin.sym} 660 0 0 1 {name=l_xrefdd_X sig_type=std_logic lab=refd_d}
T {and4_1: a frame starts on a REF rise once the last oscillator pulse has ended and C2 has shared it} 510 95 0 0 0.25 0.25 {}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 600 200 0 0 {name=xrefd VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 510 180 0 0 {name=l_xrefd_CLK sig_type=std_logic lab=ref}
C {lab_pin.sym} 510 200 0 0 {name=l_xrefd_D sig_type=std_logic lab=refd_d}
C {lab_pin.sym} 510 220 0 0 {name=l_xrefd_RESET_B sig_type=std_logic lab=en}
C {lab_pin.sym} 690 180 0 1 {name=l_xrefd_Q sig_type=std_logic lab=refd}
C {lab_pin.sym} 690 200 0 1 {name=l_xrefd_Q_N sig_type=std_logic lab=refd_n}
T {dfrbp_1: REFD, the reference pulse of one period} 510 275 0 0 0.25 0.25 {}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 600 400 0 0 {name=xframe VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 510 380 0 0 {name=l_xframe_CLK sig_type=std_logic lab=refd}
C {lab_pin.sym} 510 400 0 0 {name=l_xframe_D sig_type=std_logic lab=frame_n}
C {lab_pin.sym} 510 420 0 0 {name=l_xframe_RESET_B sig_type=std_logic lab=en}
C {lab_pin.sym} 690 380 0 1 {name=l_xframe_Q sig_type=std_logic lab=frame}
C {lab_pin.sym} 690 400 0 1 {name=l_xframe_Q_N sig_type=std_logic lab=frame_n}
T {dfrbp_1: toggles at each frame start} 510 475 0 0 0.25 0.25 {}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 600 600 0 0 {name=xpair VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 510 580 0 0 {name=l_xpair_CLK sig_type=std_logic lab=oscd_n}
C {lab_pin.sym} 510 600 0 0 {name=l_xpair_D sig_type=std_logic lab=pair_n}
C {lab_pin.sym} 510 620 0 0 {name=l_xpair_RESET_B sig_type=std_logic lab=en}
C {lab_pin.sym} 690 580 0 1 {name=l_xpair_Q sig_type=std_logic lab=pair}
C {lab_pin.sym} 690 600 0 1 {name=l_xpair_Q_N sig_type=std_logic lab=pair_n}
T {dfrbp_1: toggles at the end of each oscillator pulse} 510 675 0 0 0.25 0.25 {}
C {sg13g2_stdcells/sg13g2_xnor2_1.sym} 600 800 0 0 {name=xready VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 540 780 0 0 {name=l_xready_A sig_type=std_logic lab=frame}
C {lab_pin.sym} 540 820 0 0 {name=l_xready_B sig_type=std_logic lab=pair}
C {lab_pin.sym} 660 800 0 1 {name=l_xready_Y sig_type=std_logic lab=ready}
T {xnor2_1: every frame has had its oscillator pulse} 510 875 0 0 0.25 0.25 {}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} 600 1000 0 0 {name=xstartset VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 540 980 0 0 {name=l_xstartset_A sig_type=std_logic lab=en}
C {lab_pin.sym} 540 1020 0 0 {name=l_xstartset_B sig_type=std_logic lab=refd}
C {lab_pin.sym} 660 1000 0 1 {name=l_xstartset_Y sig_type=std_logic lab=start_b}
T {nand2_1: the first reference pulse has begun} 510 1075 0 0 0.25 0.25 {}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} 600 1200 0 0 {name=xstart VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 540 1180 0 0 {name=l_xstart_A sig_type=std_logic lab=start_b}
C {lab_pin.sym} 540 1220 0 0 {name=l_xstart_B sig_type=std_logic lab=started_n}
C {lab_pin.sym} 660 1200 0 1 {name=l_xstart_Y sig_type=std_logic lab=started}
T {nand2_1: latch, set by the first reference pulse} 510 1275 0 0 0.25 0.25 {}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} 600 1400 0 0 {name=xstartn VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 540 1380 0 0 {name=l_xstartn_A sig_type=std_logic lab=en}
C {lab_pin.sym} 540 1420 0 0 {name=l_xstartn_B sig_type=std_logic lab=started}
C {lab_pin.sym} 660 1400 0 1 {name=l_xstartn_Y sig_type=std_logic lab=started_n}
T {nand2_1: latch, cleared while the loop is off} 510 1475 0 0 0.25 0.25 {}
C {sg13g2_stdcells/sg13g2_nor3_1.sym} 600 1600 0 0 {name=xoscrd VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 540 1560 0 0 {name=l_xoscrd_A sig_type=std_logic lab=oscd_rise}
C {lab_pin.sym} 540 1600 0 0 {name=l_xoscrd_B sig_type=std_logic lab=ready}
C {lab_pin.sym} 540 1640 0 0 {name=l_xoscrd_C sig_type=std_logic lab=oscd_fall}
C {lab_pin.sym} 660 1600 0 1 {name=l_xoscrd_Y sig_type=std_logic lab=oscd_rise_d}
T {nor3_1: a pulse from the next OSC rise for a frame that has none} 510 1695 0 0 0.25 0.25 {}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 600 1800 0 0 {name=xoscr VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 510 1780 0 0 {name=l_xoscr_CLK sig_type=std_logic lab=oscb}
C {lab_pin.sym} 510 1800 0 0 {name=l_xoscr_D sig_type=std_logic lab=oscd_rise_d}
C {lab_pin.sym} 510 1820 0 0 {name=l_xoscr_RESET_B sig_type=std_logic lab=started}
C {lab_pin.sym} 690 1780 0 1 {name=l_xoscr_Q sig_type=std_logic lab=oscd_rise}
C {lab_pin.sym} 690 1800 0 1 {name=l_xoscr_Q_N sig_type=std_logic lab=oscd_rise_n}
T {dfrbp_1: one OSC period from an OSC rise} 510 1895 0 0 0.25 0.25 {}
C {sg13g2_stdcells/sg13g2_nor3_1.sym} 600 2000 0 0 {name=xoscfd VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 540 1960 0 0 {name=l_xoscfd_A sig_type=std_logic lab=oscd_fall}
C {lab_pin.sym} 540 2000 0 0 {name=l_xoscfd_B sig_type=std_logic lab=ready}
C {lab_pin.sym} 540 2040 0 0 {name=l_xoscfd_C sig_type=std_logic lab=oscd_rise}
C {lab_pin.sym} 660 2000 0 1 {name=l_xoscfd_Y sig_type=std_logic lab=oscd_fall_d}
T {nor3_1: a pulse from the next OSC fall for a frame that has none} 510 2095 0 0 0.25 0.25 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 600 2200 0 0 {name=xoscn VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 560 2200 0 0 {name=l_xoscn_A sig_type=std_logic lab=oscb}
C {lab_pin.sym} 640 2200 0 1 {name=l_xoscn_Y sig_type=std_logic lab=oscb_n}
T {inv_1: OSC falls clock the second flip-flop} 510 2295 0 0 0.25 0.25 {}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 600 2400 0 0 {name=xoscf VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 510 2380 0 0 {name=l_xoscf_CLK sig_type=std_logic lab=oscb_n}
C {lab_pin.sym} 510 2400 0 0 {name=l_xoscf_D sig_type=std_logic lab=oscd_fall_d}
C {lab_pin.sym} 510 2420 0 0 {name=l_xoscf_RESET_B sig_type=std_logic lab=started}
C {lab_pin.sym} 690 2380 0 1 {name=l_xoscf_Q sig_type=std_logic lab=oscd_fall}
C {lab_pin.sym} 690 2400 0 1 {name=l_xoscf_Q_N sig_type=std_logic lab=oscd_fall_n}
T {dfrbp_1: one OSC period from an OSC fall} 510 2495 0 0 0.25 0.25 {}
C {sg13g2_stdcells/sg13g2_or2_1.sym} 600 2600 0 0 {name=xoscd VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 540 2580 0 0 {name=l_xoscd_A sig_type=std_logic lab=oscd_rise}
C {lab_pin.sym} 540 2620 0 0 {name=l_xoscd_B sig_type=std_logic lab=oscd_fall}
C {lab_pin.sym} 660 2600 0 1 {name=l_xoscd_X sig_type=std_logic lab=oscd}
T {or2_1: OSCD, the oscillator pulse from the first OSC edge of the frame} 510 2695 0 0 0.25 0.25 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 600 2800 0 0 {name=xoscdn VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 560 2800 0 0 {name=l_xoscdn_A sig_type=std_logic lab=oscd}
C {lab_pin.sym} 640 2800 0 1 {name=l_xoscdn_Y sig_type=std_logic lab=oscd_n}
T {inv_1: minimum} 510 2895 0 0 0.25 0.25 {}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} 600 3000 0 0 {name=xpolarity VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 540 2980 0 0 {name=l_xpolarity_A sig_type=std_logic lab=oscd_fall_n}
C {lab_pin.sym} 540 3020 0 0 {name=l_xpolarity_B sig_type=std_logic lab=polarity_n}
C {lab_pin.sym} 660 3000 0 1 {name=l_xpolarity_Y sig_type=std_logic lab=polarity}
T {nand2_1: latch, set by a pulse from an OSC fall} 510 3095 0 0 0.25 0.25 {}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} 600 3200 0 0 {name=xpolarityn VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 540 3180 0 0 {name=l_xpolarityn_A sig_type=std_logic lab=oscd_rise_n}
C {lab_pin.sym} 540 3220 0 0 {name=l_xpolarityn_B sig_type=std_logic lab=polarity}
C {lab_pin.sym} 660 3200 0 1 {name=l_xpolarityn_Y sig_type=std_logic lab=polarity_n}
T {nand2_1: latch, cleared by a pulse from an OSC rise} 510 3295 0 0 0.25 0.25 {}
C {sg13g2_stdcells/sg13g2_xor2_1.sym} 600 3400 0 0 {name=xoscp VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 540 3380 0 0 {name=l_xoscp_A sig_type=std_logic lab=oscb}
C {lab_pin.sym} 540 3420 0 0 {name=l_xoscp_B sig_type=std_logic lab=polarity}
C {lab_pin.sym} 660 3400 0 1 {name=l_xoscp_X sig_type=std_logic lab=oscp}
T {xor2_1: OSC, inverted after a pulse from a fall, so C2 shares in the half period after its pulse} 510 3495 0 0 0.25 0.25 {}
T {STEERING} 1100 -150 0 0 0.6 0.6 {}
C {sg13g2_stdcells/sg13g2_nand3_1.sym} 1200 0 0 0 {name=xc1 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 1140 -40 0 0 {name=l_xc1_A sig_type=std_logic lab=en}
C {lab_pin.sym} 1140 0 0 0 {name=l_xc1_B sig_type=std_logic lab=refd}
C {lab_pin.sym} 1140 40 0 0 {name=l_xc1_C sig_type=std_logic lab=oscd_n}
C {lab_pin.sym} 1260 0 0 1 {name=l_xc1_Y sig_type=std_logic lab=chg1_b}
T {nand3_1: drives the C1 steering gates} 1110 75 0 0 0.25 0.25 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 1200 200 0 0 {name=xchg1 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 1160 200 0 0 {name=l_xchg1_A sig_type=std_logic lab=chg1_b}
C {lab_pin.sym} 1240 200 0 1 {name=l_xchg1_Y sig_type=std_logic lab=chg1}
T {inv_1: drives the C1 steering gates} 1110 275 0 0 0.25 0.25 {}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} 1200 400 0 0 {name=xc2 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 1140 380 0 0 {name=l_xc2_A sig_type=std_logic lab=oscd}
C {lab_pin.sym} 1140 420 0 0 {name=l_xc2_B sig_type=std_logic lab=refd_n}
C {lab_pin.sym} 1260 400 0 1 {name=l_xc2_Y sig_type=std_logic lab=chg2_b}
T {nand2_1: drives the C2 steering gates} 1110 475 0 0 0.25 0.25 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 1200 600 0 0 {name=xchg2 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 1160 600 0 0 {name=l_xchg2_A sig_type=std_logic lab=chg2_b}
C {lab_pin.sym} 1240 600 0 1 {name=l_xchg2_Y sig_type=std_logic lab=chg2}
T {inv_1: drives the C2 steering gates} 1110 675 0 0 0.25 0.25 {}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} 1200 800 0 0 {name=xdump VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 1140 780 0 0 {name=l_xdump_A sig_type=std_logic lab=chg1}
C {lab_pin.sym} 1140 820 0 0 {name=l_xdump_B sig_type=std_logic lab=chg2}
C {lab_pin.sym} 1260 800 0 1 {name=l_xdump_Y sig_type=std_logic lab=dump}
T {nor2_1: dump whenever neither capacitor charges} 1110 875 0 0 0.25 0.25 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 1200 1000 0 0 {name=xdumpb VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 1160 1000 0 0 {name=l_xdumpb_A sig_type=std_logic lab=dump}
C {lab_pin.sym} 1240 1000 0 1 {name=l_xdumpb_Y sig_type=std_logic lab=dump_b}
T {inv_1: drives the dump steering gate} 1110 1075 0 0 0.25 0.25 {}
T {REFERENCE PATH SHARE AND CLEAR} 1700 -150 0 0 0.6 0.6 {}
C {sg13g2_stdcells/sg13g2_dlygate4sd3_1.sym} 1800 0 0 0 {name=xrefdly1 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 1760 0 0 0 {name=l_xrefdly1_A sig_type=std_logic lab=ref}
C {lab_pin.sym} 1840 0 0 1 {name=l_xrefdly1_X sig_type=std_logic lab=ref_late}
T {dlygate4sd3_1: share1 starts after chg1 has turned off} 1710 75 0 0 0.25 0.25 {}
C {sg13g2_stdcells/sg13g2_dlygate4sd3_1.sym} 1800 200 0 0 {name=xrefdly2 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 1760 200 0 0 {name=l_xrefdly2_A sig_type=std_logic lab=ref_late}
C {lab_pin.sym} 1840 200 0 1 {name=l_xrefdly2_X sig_type=std_logic lab=ref_later}
T {dlygate4sd3_1: clear1 starts after share1 has turned off} 1710 275 0 0 0.25 0.25 {}
C {sg13g2_stdcells/sg13g2_and3_1.sym} 1800 400 0 0 {name=xshare1 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 1740 360 0 0 {name=l_xshare1_A sig_type=std_logic lab=refd_n}
C {lab_pin.sym} 1740 400 0 0 {name=l_xshare1_B sig_type=std_logic lab=ref_late}
C {lab_pin.sym} 1740 440 0 0 {name=l_xshare1_C sig_type=std_logic lab=shared1_n}
C {lab_pin.sym} 1860 400 0 1 {name=l_xshare1_X sig_type=std_logic lab=share1}
T {and3_1: C1 to C3 once, while REF is high after the reference pulse} 1710 475 0 0 0.25 0.25 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 1800 600 0 0 {name=xshare1b VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 1760 600 0 0 {name=l_xshare1b_A sig_type=std_logic lab=share1}
C {lab_pin.sym} 1840 600 0 1 {name=l_xshare1b_Y sig_type=std_logic lab=share1_b}
T {inv_1: drives the share PMOS} 1710 675 0 0 0.25 0.25 {}
C {sg13g2_stdcells/sg13g2_or3_1.sym} 1800 800 0 0 {name=xbusy1 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 1740 760 0 0 {name=l_xbusy1_A sig_type=std_logic lab=refd}
C {lab_pin.sym} 1740 800 0 0 {name=l_xbusy1_B sig_type=std_logic lab=ref}
C {lab_pin.sym} 1740 840 0 0 {name=l_xbusy1_C sig_type=std_logic lab=ref_later}
C {lab_pin.sym} 1860 800 0 1 {name=l_xbusy1_X sig_type=std_logic lab=busy1}
T {or3_1: REF undelayed ends clear1 before chg1 starts} 1710 875 0 0 0.25 0.25 {}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} 1800 1000 0 0 {name=xclear1 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 1740 980 0 0 {name=l_xclear1_A sig_type=std_logic lab=busy1}
C {lab_pin.sym} 1740 1020 0 0 {name=l_xclear1_B sig_type=std_logic lab=started}
C {lab_pin.sym} 1860 1000 0 1 {name=l_xclear1_Y sig_type=std_logic lab=clear1}
T {nand2_1: C1 held at vss while the path is off} 1710 1075 0 0 0.25 0.25 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 1800 1200 0 0 {name=xclear1b VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 1760 1200 0 0 {name=l_xclear1b_A sig_type=std_logic lab=clear1}
C {lab_pin.sym} 1840 1200 0 1 {name=l_xclear1b_Y sig_type=std_logic lab=clear1_b}
T {inv_1: the first clear after a share ends the share for the frame} 1710 1275 0 0 0.25 0.25 {}
C {sg13g2_stdcells/sg13g2_nand3_1.sym} 1800 1400 0 0 {name=xshared1 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 1740 1360 0 0 {name=l_xshared1_A sig_type=std_logic lab=clear1_b}
C {lab_pin.sym} 1740 1400 0 0 {name=l_xshared1_B sig_type=std_logic lab=shared1_n}
C {lab_pin.sym} 1740 1440 0 0 {name=l_xshared1_C sig_type=std_logic lab=en}
C {lab_pin.sym} 1860 1400 0 1 {name=l_xshared1_Y sig_type=std_logic lab=shared1}
T {nand3_1: latch, C1 has shared in this frame} 1710 1475 0 0 0.25 0.25 {}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} 1800 1600 0 0 {name=xshared1n VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 1740 1580 0 0 {name=l_xshared1n_A sig_type=std_logic lab=refd_n}
C {lab_pin.sym} 1740 1620 0 0 {name=l_xshared1n_B sig_type=std_logic lab=shared1}
C {lab_pin.sym} 1860 1600 0 1 {name=l_xshared1n_Y sig_type=std_logic lab=shared1_n}
T {nand2_1: latch, cleared by the reference pulse} 1710 1675 0 0 0.25 0.25 {}
T {OSCILLATOR PATH SHARE AND CLEAR} 2300 -150 0 0 0.6 0.6 {}
C {sg13g2_stdcells/sg13g2_dlygate4sd3_1.sym} 2400 0 0 0 {name=xoscdly1 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 2360 0 0 0 {name=l_xoscdly1_A sig_type=std_logic lab=oscp}
C {lab_pin.sym} 2440 0 0 1 {name=l_xoscdly1_X sig_type=std_logic lab=osc_late}
T {dlygate4sd3_1: share2 starts after chg2 has turned off} 2310 75 0 0 0.25 0.25 {}
C {sg13g2_stdcells/sg13g2_dlygate4sd3_1.sym} 2400 200 0 0 {name=xoscdly2 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 2360 200 0 0 {name=l_xoscdly2_A sig_type=std_logic lab=osc_late}
C {lab_pin.sym} 2440 200 0 1 {name=l_xoscdly2_X sig_type=std_logic lab=osc_later}
T {dlygate4sd3_1: clear2 starts after share2 has turned off} 2310 275 0 0 0.25 0.25 {}
C {sg13g2_stdcells/sg13g2_and3_1.sym} 2400 400 0 0 {name=xshare2 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 2340 360 0 0 {name=l_xshare2_A sig_type=std_logic lab=oscd_n}
C {lab_pin.sym} 2340 400 0 0 {name=l_xshare2_B sig_type=std_logic lab=osc_late}
C {lab_pin.sym} 2340 440 0 0 {name=l_xshare2_C sig_type=std_logic lab=shared2_n}
C {lab_pin.sym} 2460 400 0 1 {name=l_xshare2_X sig_type=std_logic lab=share2}
T {and3_1: C2 to C4 once, in the half period after the oscillator pulse} 2310 475 0 0 0.25 0.25 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 2400 600 0 0 {name=xshare2b VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 2360 600 0 0 {name=l_xshare2b_A sig_type=std_logic lab=share2}
C {lab_pin.sym} 2440 600 0 1 {name=l_xshare2b_Y sig_type=std_logic lab=share2_b}
T {inv_1: drives the share PMOS} 2310 675 0 0 0.25 0.25 {}
C {sg13g2_stdcells/sg13g2_or3_1.sym} 2400 800 0 0 {name=xbusy2 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 2340 760 0 0 {name=l_xbusy2_A sig_type=std_logic lab=oscd}
C {lab_pin.sym} 2340 800 0 0 {name=l_xbusy2_B sig_type=std_logic lab=oscp}
C {lab_pin.sym} 2340 840 0 0 {name=l_xbusy2_C sig_type=std_logic lab=osc_later}
C {lab_pin.sym} 2460 800 0 1 {name=l_xbusy2_X sig_type=std_logic lab=busy2}
T {or3_1: oscp undelayed ends clear2 before chg2 starts} 2310 875 0 0 0.25 0.25 {}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} 2400 1000 0 0 {name=xclear2 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 2340 980 0 0 {name=l_xclear2_A sig_type=std_logic lab=busy2}
C {lab_pin.sym} 2340 1020 0 0 {name=l_xclear2_B sig_type=std_logic lab=started}
C {lab_pin.sym} 2460 1000 0 1 {name=l_xclear2_Y sig_type=std_logic lab=clear2}
T {nand2_1: C2 held at vss while the path is off} 2310 1075 0 0 0.25 0.25 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 2400 1200 0 0 {name=xclear2b VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 2360 1200 0 0 {name=l_xclear2b_A sig_type=std_logic lab=clear2}
C {lab_pin.sym} 2440 1200 0 1 {name=l_xclear2b_Y sig_type=std_logic lab=clear2_b}
T {inv_1: the first clear after a share ends the share for the frame} 2310 1275 0 0 0.25 0.25 {}
C {sg13g2_stdcells/sg13g2_nand3_1.sym} 2400 1400 0 0 {name=xshared2 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 2340 1360 0 0 {name=l_xshared2_A sig_type=std_logic lab=clear2_b}
C {lab_pin.sym} 2340 1400 0 0 {name=l_xshared2_B sig_type=std_logic lab=shared2_n}
C {lab_pin.sym} 2340 1440 0 0 {name=l_xshared2_C sig_type=std_logic lab=en}
C {lab_pin.sym} 2460 1400 0 1 {name=l_xshared2_Y sig_type=std_logic lab=shared2}
T {nand3_1: latch, C2 has shared in this frame} 2310 1475 0 0 0.25 0.25 {}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} 2400 1600 0 0 {name=xshared2n VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 2340 1580 0 0 {name=l_xshared2n_A sig_type=std_logic lab=oscd_n}
C {lab_pin.sym} 2340 1620 0 0 {name=l_xshared2n_B sig_type=std_logic lab=shared2}
C {lab_pin.sym} 2460 1600 0 1 {name=l_xshared2n_Y sig_type=std_logic lab=shared2_n}
T {nand2_1: latch, cleared by the oscillator pulse} 2310 1675 0 0 0.25 0.25 {}
T {WINDOW} 2900 -150 0 0 0.6 0.6 {}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} 3000 0 0 0 {name=xvalid VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 2940 -20 0 0 {name=l_xvalid_A sig_type=std_logic lab=share1_b}
C {lab_pin.sym} 2940 20 0 0 {name=l_xvalid_B sig_type=std_logic lab=valid_n}
C {lab_pin.sym} 3060 0 0 1 {name=l_xvalid_Y sig_type=std_logic lab=valid}
T {nand2_1: latch, set by the first share of C1} 2910 75 0 0 0.25 0.25 {}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} 3000 200 0 0 {name=xvalidn VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 2940 180 0 0 {name=l_xvalidn_A sig_type=std_logic lab=en}
C {lab_pin.sym} 2940 220 0 0 {name=l_xvalidn_B sig_type=std_logic lab=valid}
C {lab_pin.sym} 3060 200 0 1 {name=l_xvalidn_Y sig_type=std_logic lab=valid_n}
T {nand2_1: latch, cleared while the loop is off} 2910 275 0 0 0.25 0.25 {}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} 3000 400 0 0 {name=xcharged VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 2940 380 0 0 {name=l_xcharged_A sig_type=std_logic lab=chg1_b}
C {lab_pin.sym} 2940 420 0 0 {name=l_xcharged_B sig_type=std_logic lab=charged_n}
C {lab_pin.sym} 3060 400 0 1 {name=l_xcharged_Y sig_type=std_logic lab=charged}
T {nand2_1: latch, C1 has charged in this reference pulse} 2910 475 0 0 0.25 0.25 {}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} 3000 600 0 0 {name=xchargedn VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 2940 580 0 0 {name=l_xchargedn_A sig_type=std_logic lab=refd}
C {lab_pin.sym} 2940 620 0 0 {name=l_xchargedn_B sig_type=std_logic lab=charged}
C {lab_pin.sym} 3060 600 0 1 {name=l_xchargedn_Y sig_type=std_logic lab=charged_n}
T {nand2_1: latch, cleared while REFD is low} 2910 675 0 0 0.25 0.25 {}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} 3000 800 0 0 {name=xoscinset VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 2940 780 0 0 {name=l_xoscinset_A sig_type=std_logic lab=charged}
C {lab_pin.sym} 2940 820 0 0 {name=l_xoscinset_B sig_type=std_logic lab=oscd}
C {lab_pin.sym} 3060 800 0 1 {name=l_xoscinset_Y sig_type=std_logic lab=oscin_set_b}
T {nand2_1: an oscillator pulse began after C1 charged} 2910 875 0 0 0.25 0.25 {}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} 3000 1000 0 0 {name=xoscin VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 2940 980 0 0 {name=l_xoscin_A sig_type=std_logic lab=oscin_set_b}
C {lab_pin.sym} 2940 1020 0 0 {name=l_xoscin_B sig_type=std_logic lab=oscin_n}
C {lab_pin.sym} 3060 1000 0 1 {name=l_xoscin_Y sig_type=std_logic lab=oscin}
T {nand2_1: latch} 2910 1075 0 0 0.25 0.25 {}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} 3000 1200 0 0 {name=xoscinn VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 2940 1180 0 0 {name=l_xoscinn_A sig_type=std_logic lab=refd}
C {lab_pin.sym} 2940 1220 0 0 {name=l_xoscinn_B sig_type=std_logic lab=oscin}
C {lab_pin.sym} 3060 1200 0 1 {name=l_xoscinn_Y sig_type=std_logic lab=oscin_n}
T {nand2_1: latch, cleared while REFD is low} 2910 1275 0 0 0.25 0.25 {}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} 3000 1400 0 0 {name=xstuckset VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 2940 1380 0 0 {name=l_xstuckset_A sig_type=std_logic lab=oscin}
C {lab_pin.sym} 2940 1420 0 0 {name=l_xstuckset_B sig_type=std_logic lab=oscd_n}
C {lab_pin.sym} 3060 1400 0 1 {name=l_xstuckset_Y sig_type=std_logic lab=stuck_set_b}
T {nand2_1: that oscillator pulse ended inside the reference pulse} 2910 1475 0 0 0.25 0.25 {}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} 3000 1600 0 0 {name=xstuck VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 2940 1580 0 0 {name=l_xstuck_A sig_type=std_logic lab=stuck_set_b}
C {lab_pin.sym} 2940 1620 0 0 {name=l_xstuck_B sig_type=std_logic lab=stuck_n}
C {lab_pin.sym} 3060 1600 0 1 {name=l_xstuck_Y sig_type=std_logic lab=stuck}
T {nand2_1: latch, the reference has stopped with REFD high} 2910 1675 0 0 0.25 0.25 {}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} 3000 1800 0 0 {name=xstuckn VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 2940 1780 0 0 {name=l_xstuckn_A sig_type=std_logic lab=refd}
C {lab_pin.sym} 2940 1820 0 0 {name=l_xstuckn_B sig_type=std_logic lab=stuck}
C {lab_pin.sym} 3060 1800 0 1 {name=l_xstuckn_Y sig_type=std_logic lab=stuck_n}
T {nand2_1: latch, cleared while REFD is low} 2910 1875 0 0 0.25 0.25 {}
C {sg13g2_stdcells/sg13g2_nand3_1.sym} 3000 2000 0 0 {name=xwindowb VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 2940 1960 0 0 {name=l_xwindowb_A sig_type=std_logic lab=refd}
C {lab_pin.sym} 2940 2000 0 0 {name=l_xwindowb_B sig_type=std_logic lab=valid}
C {lab_pin.sym} 2940 2040 0 0 {name=l_xwindowb_C sig_type=std_logic lab=stuck_n}
C {lab_pin.sym} 3060 2000 0 1 {name=l_xwindowb_Y sig_type=std_logic lab=window_b}
T {nand3_1: the integrator's window is a reference pulse after the first share} 2910 2075 0 0 0.25 0.25 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 3000 2200 0 0 {name=xwindow VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 2960 2200 0 0 {name=l_xwindow_A sig_type=std_logic lab=window_b}
C {lab_pin.sym} 3040 2200 0 1 {name=l_xwindow_Y sig_type=std_logic lab=window}
T {inv_1: drives the window switch} 2910 2275 0 0 0.25 0.25 {}
