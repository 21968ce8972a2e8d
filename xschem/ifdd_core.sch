v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 0 0 0 {name=p0 lab=vdd}
C {iopin.sym} -400 20 0 0 {name=p1 lab=vss}
C {ipin.sym} -400 40 0 0 {name=p2 lab=itvc}
C {iopin.sym} -400 60 0 0 {name=p3 lab=c1}
C {iopin.sym} -400 80 0 0 {name=p4 lab=c2}
C {iopin.sym} -400 100 0 0 {name=p5 lab=c3}
C {iopin.sym} -400 120 0 0 {name=p6 lab=c4}
C {ipin.sym} -400 140 0 0 {name=p7 lab=chg1}
C {ipin.sym} -400 160 0 0 {name=p8 lab=chg1_b}
C {ipin.sym} -400 180 0 0 {name=p9 lab=chg2}
C {ipin.sym} -400 200 0 0 {name=p10 lab=chg2_b}
C {ipin.sym} -400 220 0 0 {name=p11 lab=dump}
C {ipin.sym} -400 240 0 0 {name=p12 lab=dump_b}
C {ipin.sym} -400 260 0 0 {name=p13 lab=share1}
C {ipin.sym} -400 280 0 0 {name=p14 lab=share1_b}
C {ipin.sym} -400 300 0 0 {name=p15 lab=share2}
C {ipin.sym} -400 320 0 0 {name=p16 lab=share2_b}
C {ipin.sym} -400 340 0 0 {name=p17 lab=clear1}
C {ipin.sym} -400 360 0 0 {name=p18 lab=clear2}
C {ipin.sym} -400 380 0 0 {name=p19 lab=clear34}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MN1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.17p ad=0.17p ps=1.68u pd=1.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=c1}
C {lab_pin.sym} 20 30 0 1 {name=l2 lab=itvc}
C {lab_pin.sym} -20 0 0 0 {name=l3 lab=chg1}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vss}
T {steer N, short for low injection} -60 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 0 0 0 {name=MP1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.17p ad=0.17p ps=1.68u pd=1.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 280 -30 0 1 {name=l5 lab=itvc}
C {lab_pin.sym} 280 30 0 1 {name=l6 lab=c1}
C {lab_pin.sym} 240 0 0 0 {name=l7 lab=chg1_b}
C {lab_pin.sym} 280 0 0 1 {name=l8 lab=vdd}
T {steer P, equal to N half} 200 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 0 0 0 {name=MN2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.17p ad=0.17p ps=1.68u pd=1.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 540 -30 0 1 {name=l9 lab=c2}
C {lab_pin.sym} 540 30 0 1 {name=l10 lab=itvc}
C {lab_pin.sym} 500 0 0 0 {name=l11 lab=chg2}
C {lab_pin.sym} 540 0 0 1 {name=l12 lab=vss}
T {steer N, short for low injection} 460 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 0 0 0 {name=MP2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.17p ad=0.17p ps=1.68u pd=1.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 800 -30 0 1 {name=l13 lab=itvc}
C {lab_pin.sym} 800 30 0 1 {name=l14 lab=c2}
C {lab_pin.sym} 760 0 0 0 {name=l15 lab=chg2_b}
C {lab_pin.sym} 800 0 0 1 {name=l16 lab=vdd}
T {steer P, equal to N half} 720 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 0 0 0 {name=MND l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.17p ad=0.17p ps=1.68u pd=1.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1060 -30 0 1 {name=l17 lab=sink}
C {lab_pin.sym} 1060 30 0 1 {name=l18 lab=itvc}
C {lab_pin.sym} 1020 0 0 0 {name=l19 lab=dump}
C {lab_pin.sym} 1060 0 0 1 {name=l20 lab=vss}
T {dump steer N} 980 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 0 0 0 {name=MPD l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.17p ad=0.17p ps=1.68u pd=1.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1320 -30 0 1 {name=l21 lab=itvc}
C {lab_pin.sym} 1320 30 0 1 {name=l22 lab=sink}
C {lab_pin.sym} 1280 0 0 0 {name=l23 lab=dump_b}
C {lab_pin.sym} 1320 0 0 1 {name=l24 lab=vdd}
T {dump steer P} 1240 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 0 0 0 {name=MSINK l=2u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.17p ad=0.17p ps=1.68u pd=1.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1580 -30 0 1 {name=l25 lab=sink}
C {lab_pin.sym} 1580 30 0 1 {name=l26 lab=vss}
C {lab_pin.sym} 1540 0 0 0 {name=l27 lab=sink}
C {lab_pin.sym} 1580 0 0 1 {name=l28 lab=vss}
T {diode holds dump near 0.3 V} 1500 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1820 0 0 0 {name=MNS3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.102p ad=0.102p ps=1.28u pd=1.28u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1840 -30 0 1 {name=l29 lab=c3}
C {lab_pin.sym} 1840 30 0 1 {name=l30 lab=c1}
C {lab_pin.sym} 1800 0 0 0 {name=l31 lab=share1}
C {lab_pin.sym} 1840 0 0 1 {name=l32 lab=vss}
T {share N, minimum for low injection} 1760 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 220 0 0 {name=MPS3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.102p ad=0.102p ps=1.28u pd=1.28u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 190 0 1 {name=l33 lab=c1}
C {lab_pin.sym} 20 250 0 1 {name=l34 lab=c3}
C {lab_pin.sym} -20 220 0 0 {name=l35 lab=share1_b}
C {lab_pin.sym} 20 220 0 1 {name=l36 lab=vdd}
T {share P, cancels N injection} -60 265 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 220 0 0 {name=MNX3 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.051p ad=0.051p ps=0.98u pd=0.98u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 280 190 0 1 {name=l37 lab=c3}
C {lab_pin.sym} 280 250 0 1 {name=l38 lab=c3}
C {lab_pin.sym} 240 220 0 0 {name=l39 lab=share1_b}
C {lab_pin.sym} 280 220 0 1 {name=l40 lab=vss}
T {dummy, half of share N} 200 265 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 220 0 0 {name=MPX3 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.051p ad=0.051p ps=0.98u pd=0.98u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 540 190 0 1 {name=l41 lab=c3}
C {lab_pin.sym} 540 250 0 1 {name=l42 lab=c3}
C {lab_pin.sym} 500 220 0 0 {name=l43 lab=share1}
C {lab_pin.sym} 540 220 0 1 {name=l44 lab=vdd}
T {dummy, half of share P} 460 265 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 220 0 0 {name=MNS4 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.102p ad=0.102p ps=1.28u pd=1.28u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 800 190 0 1 {name=l45 lab=c4}
C {lab_pin.sym} 800 250 0 1 {name=l46 lab=c2}
C {lab_pin.sym} 760 220 0 0 {name=l47 lab=share2}
C {lab_pin.sym} 800 220 0 1 {name=l48 lab=vss}
T {share N, minimum for low injection} 720 265 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 220 0 0 {name=MPS4 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.102p ad=0.102p ps=1.28u pd=1.28u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1060 190 0 1 {name=l49 lab=c2}
C {lab_pin.sym} 1060 250 0 1 {name=l50 lab=c4}
C {lab_pin.sym} 1020 220 0 0 {name=l51 lab=share2_b}
C {lab_pin.sym} 1060 220 0 1 {name=l52 lab=vdd}
T {share P, cancels N injection} 980 265 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 220 0 0 {name=MNX4 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.051p ad=0.051p ps=0.98u pd=0.98u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1320 190 0 1 {name=l53 lab=c4}
C {lab_pin.sym} 1320 250 0 1 {name=l54 lab=c4}
C {lab_pin.sym} 1280 220 0 0 {name=l55 lab=share2_b}
C {lab_pin.sym} 1320 220 0 1 {name=l56 lab=vss}
T {dummy, half of share N} 1240 265 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 220 0 0 {name=MPX4 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.051p ad=0.051p ps=0.98u pd=0.98u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1580 190 0 1 {name=l57 lab=c4}
C {lab_pin.sym} 1580 250 0 1 {name=l58 lab=c4}
C {lab_pin.sym} 1540 220 0 0 {name=l59 lab=share2}
C {lab_pin.sym} 1580 220 0 1 {name=l60 lab=vdd}
T {dummy, half of share P} 1500 265 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1820 220 0 0 {name=MR1 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.102p ad=0.102p ps=1.28u pd=1.28u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1840 190 0 1 {name=l61 lab=c1}
C {lab_pin.sym} 1840 250 0 1 {name=l62 lab=vss}
C {lab_pin.sym} 1800 220 0 0 {name=l63 lab=clear1}
C {lab_pin.sym} 1840 220 0 1 {name=l64 lab=vss}
T {clear, L=0.5u keeps leakage low} 1760 265 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 440 0 0 {name=MR2 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.102p ad=0.102p ps=1.28u pd=1.28u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 410 0 1 {name=l65 lab=c2}
C {lab_pin.sym} 20 470 0 1 {name=l66 lab=vss}
C {lab_pin.sym} -20 440 0 0 {name=l67 lab=clear2}
C {lab_pin.sym} 20 440 0 1 {name=l68 lab=vss}
T {clear, L=0.5u keeps leakage low} -60 485 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 440 0 0 {name=MR3 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.102p ad=0.102p ps=1.28u pd=1.28u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 280 410 0 1 {name=l69 lab=c3}
C {lab_pin.sym} 280 470 0 1 {name=l70 lab=vss}
C {lab_pin.sym} 240 440 0 0 {name=l71 lab=clear34}
C {lab_pin.sym} 280 440 0 1 {name=l72 lab=vss}
T {clear, L=0.5u keeps leakage low} 200 485 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 440 0 0 {name=MR4 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.102p ad=0.102p ps=1.28u pd=1.28u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 540 410 0 1 {name=l73 lab=c4}
C {lab_pin.sym} 540 470 0 1 {name=l74 lab=vss}
C {lab_pin.sym} 500 440 0 0 {name=l75 lab=clear34}
C {lab_pin.sym} 540 440 0 1 {name=l76 lab=vss}
T {clear, L=0.5u keeps leakage low} 460 485 0 0 0.2 0.2 {}
