v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -800 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -760 0 0 {name=p2 lab=vss}
C {iopin.sym} -400 -720 0 0 {name=p3 lab=ib}
C {ipin.sym} -400 -680 0 0 {name=p4 lab=vh}
C {opin.sym} -400 -640 0 0 {name=p5 lab=osc}
C {opin.sym} -400 -600 0 0 {name=p6 lab=clk_out}
C {sg13g2_pr/sg13_lv_pmos.sym} -200 -600 0 0 {name=MPD1 l=4u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} -180 -630 2 1 {name=l1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -220 -600 0 0 {name=l2 sig_type=std_logic lab=ib}
C {lab_pin.sym} -180 -570 2 1 {name=l3 sig_type=std_logic lab=ib}
C {lab_pin.sym} -180 -600 2 1 {name=l4 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} -140 -600 0 0 {name=MPD2 l=4u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} -120 -630 2 1 {name=l5 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -160 -600 0 0 {name=l6 sig_type=std_logic lab=ib}
C {lab_pin.sym} -120 -570 2 1 {name=l7 sig_type=std_logic lab=ib}
C {lab_pin.sym} -120 -600 2 1 {name=l8 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} -80 -600 0 0 {name=MPD3 l=4u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} -60 -630 2 1 {name=l9 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -100 -600 0 0 {name=l10 sig_type=std_logic lab=ib}
C {lab_pin.sym} -60 -570 2 1 {name=l11 sig_type=std_logic lab=ib}
C {lab_pin.sym} -60 -600 2 1 {name=l12 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} -20 -600 0 0 {name=MPD4 l=4u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 0 -630 2 1 {name=l13 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -40 -600 0 0 {name=l14 sig_type=std_logic lab=ib}
C {lab_pin.sym} 0 -570 2 1 {name=l15 sig_type=std_logic lab=ib}
C {lab_pin.sym} 0 -600 2 1 {name=l16 sig_type=std_logic lab=vdd}
T {input diode, L=4u and Iu/4 per unit for weak inversion} -220 -670 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -600 0 0 {name=MPB1 l=4u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 420 -630 2 1 {name=l17 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 380 -600 0 0 {name=l18 sig_type=std_logic lab=ib}
C {lab_pin.sym} 420 -570 2 1 {name=l19 sig_type=std_logic lab=y}
C {lab_pin.sym} 420 -600 2 1 {name=l20 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 460 -600 0 0 {name=MPB2 l=4u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 480 -630 2 1 {name=l21 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 440 -600 0 0 {name=l22 sig_type=std_logic lab=ib}
C {lab_pin.sym} 480 -570 2 1 {name=l23 sig_type=std_logic lab=y}
C {lab_pin.sym} 480 -600 2 1 {name=l24 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 -600 0 0 {name=MPB3 l=4u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 540 -630 2 1 {name=l25 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 500 -600 0 0 {name=l26 sig_type=std_logic lab=ib}
C {lab_pin.sym} 540 -570 2 1 {name=l27 sig_type=std_logic lab=y}
C {lab_pin.sym} 540 -600 2 1 {name=l28 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 580 -600 0 0 {name=MPB4 l=4u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 600 -630 2 1 {name=l29 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 560 -600 0 0 {name=l30 sig_type=std_logic lab=ib}
C {lab_pin.sym} 600 -570 2 1 {name=l31 sig_type=std_logic lab=y}
C {lab_pin.sym} 600 -600 2 1 {name=l32 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 -600 0 0 {name=MPB5 l=4u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 660 -630 2 1 {name=l33 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 620 -600 0 0 {name=l34 sig_type=std_logic lab=ib}
C {lab_pin.sym} 660 -570 2 1 {name=l35 sig_type=std_logic lab=y}
C {lab_pin.sym} 660 -600 2 1 {name=l36 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 -600 0 0 {name=MPB6 l=4u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 720 -630 2 1 {name=l37 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 680 -600 0 0 {name=l38 sig_type=std_logic lab=ib}
C {lab_pin.sym} 720 -570 2 1 {name=l39 sig_type=std_logic lab=y}
C {lab_pin.sym} 720 -600 2 1 {name=l40 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 760 -600 0 0 {name=MPB7 l=4u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 780 -630 2 1 {name=l41 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 740 -600 0 0 {name=l42 sig_type=std_logic lab=ib}
C {lab_pin.sym} 780 -570 2 1 {name=l43 sig_type=std_logic lab=y}
C {lab_pin.sym} 780 -600 2 1 {name=l44 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 820 -600 0 0 {name=MPB8 l=4u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 840 -630 2 1 {name=l45 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 800 -600 0 0 {name=l46 sig_type=std_logic lab=ib}
C {lab_pin.sym} 840 -570 2 1 {name=l47 sig_type=std_logic lab=y}
C {lab_pin.sym} 840 -600 2 1 {name=l48 sig_type=std_logic lab=vdd}
T {bias current 2 Iu, sets fmax} 380 -670 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -600 0 0 {name=MPMIN l=6u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1020 -630 2 1 {name=l49 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 980 -600 0 0 {name=l50 sig_type=std_logic lab=ib}
C {lab_pin.sym} 1020 -570 2 1 {name=l51 sig_type=std_logic lab=nmin}
C {lab_pin.sym} 1020 -600 2 1 {name=l52 sig_type=std_logic lab=vdd}
T {floor of about Iu/6 keeps the VCO running at any vh and puts the 1 MHz point near 0.57 V} 980 -670 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 -600 0 0 {name=MPTH1 l=4u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1620 -630 2 1 {name=l53 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1580 -600 0 0 {name=l54 sig_type=std_logic lab=ib}
C {lab_pin.sym} 1620 -570 2 1 {name=l55 sig_type=std_logic lab=nth}
C {lab_pin.sym} 1620 -600 2 1 {name=l56 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1660 -600 0 0 {name=MPTH2 l=4u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1680 -630 2 1 {name=l57 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1640 -600 0 0 {name=l58 sig_type=std_logic lab=ib}
C {lab_pin.sym} 1680 -570 2 1 {name=l59 sig_type=std_logic lab=nth}
C {lab_pin.sym} 1680 -600 2 1 {name=l60 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1720 -600 0 0 {name=MPTH3 l=4u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1740 -630 2 1 {name=l61 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1700 -600 0 0 {name=l62 sig_type=std_logic lab=ib}
C {lab_pin.sym} 1740 -570 2 1 {name=l63 sig_type=std_logic lab=nth}
C {lab_pin.sym} 1740 -600 2 1 {name=l64 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1780 -600 0 0 {name=MPTH4 l=4u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1800 -630 2 1 {name=l65 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1760 -600 0 0 {name=l66 sig_type=std_logic lab=ib}
C {lab_pin.sym} 1800 -570 2 1 {name=l67 sig_type=std_logic lab=nth}
C {lab_pin.sym} 1800 -600 2 1 {name=l68 sig_type=std_logic lab=vdd}
T {threshold current Iu into RTH and the I2 sink} 1580 -670 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 600 0 0 {name=MPMINC l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.68p ad=0.68p ps=4.68u pd=4.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1020 570 2 1 {name=l69 sig_type=std_logic lab=nmin}
C {lab_pin.sym} 980 600 0 0 {name=l70 sig_type=std_logic lab=vcg}
C {lab_pin.sym} 1020 630 2 1 {name=l71 sig_type=std_logic lab=x}
C {lab_pin.sym} 1020 600 2 1 {name=l72 sig_type=std_logic lab=nmin}
T {cascode, MPMIN sees no supply step} 980 530 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 600 0 0 {name=MPTHC l=0.5u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=2.72p ad=2.72p ps=16.68u pd=16.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1620 570 2 1 {name=l73 sig_type=std_logic lab=nth}
C {lab_pin.sym} 1580 600 0 0 {name=l74 sig_type=std_logic lab=vcg}
C {lab_pin.sym} 1620 630 2 1 {name=l75 sig_type=std_logic lab=vref}
C {lab_pin.sym} 1620 600 2 1 {name=l76 sig_type=std_logic lab=nth}
T {cascode, MPTH sees no supply step} 1580 530 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1600 -300 0 0 {name=RTH w=0.5e-6 l=601e-6 model=rppd body=vss spiceprefix=X b=9 m=1}
C {lab_pin.sym} 1600 -330 2 1 {name=l77 sig_type=std_logic lab=vref}
C {lab_pin.sym} 1600 -270 2 1 {name=l78 sig_type=std_logic lab=vss}
T {threshold (Iu - I2) RTH, about 0.24 V at tt} 1650 -350 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2200 900 0 0 {name=CIB model=cap_cmim w=8e-6 l=8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2200 870 2 1 {name=l79 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2200 930 2 1 {name=l80 sig_type=std_logic lab=ib}
T {holds the mirror Vsg through supply steps and switching kicks} 2250 850 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -200 -300 0 0 {name=MPNB l=4u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} -180 -330 2 1 {name=l81 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -220 -300 0 0 {name=l82 sig_type=std_logic lab=ib}
C {lab_pin.sym} -180 -270 2 1 {name=l83 sig_type=std_logic lab=v2}
C {lab_pin.sym} -180 -300 2 1 {name=l84 sig_type=std_logic lab=vdd}
T {Iu/4 into the NMOS reference stack} -220 -370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 0 0 0 {name=MNNB l=2u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} -180 -30 2 1 {name=l85 sig_type=std_logic lab=vn}
C {lab_pin.sym} -220 0 0 0 {name=l86 sig_type=std_logic lab=vn}
C {lab_pin.sym} -180 30 2 1 {name=l87 sig_type=std_logic lab=vss}
C {lab_pin.sym} -180 0 2 1 {name=l88 sig_type=std_logic lab=vss}
T {NMOS reference diode} -220 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 0 {name=MNCG l=2u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 420 -30 2 1 {name=l89 sig_type=std_logic lab=vcg}
C {lab_pin.sym} 380 0 0 0 {name=l90 sig_type=std_logic lab=vn}
C {lab_pin.sym} 420 30 2 1 {name=l91 sig_type=std_logic lab=vss}
C {lab_pin.sym} 420 0 2 1 {name=l92 sig_type=std_logic lab=vss}
T {sinks Iu/4 from the cascode diode} 380 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -300 0 0 {name=MPCG l=20u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.17p ad=0.17p ps=1.68u pd=1.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 420 -330 2 1 {name=l93 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 380 -300 0 0 {name=l94 sig_type=std_logic lab=vcg}
C {lab_pin.sym} 420 -270 2 1 {name=l95 sig_type=std_logic lab=vcg}
C {lab_pin.sym} 420 -300 2 1 {name=l96 sig_type=std_logic lab=vdd}
T {long diode, puts y about 0.2 V below vdd} 380 -370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -300 0 0 {name=MPCAS l=0.5u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=2.72p ad=2.72p ps=16.68u pd=16.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1020 -330 2 1 {name=l97 sig_type=std_logic lab=y}
C {lab_pin.sym} 980 -300 0 0 {name=l98 sig_type=std_logic lab=vcg}
C {lab_pin.sym} 1020 -270 2 1 {name=l99 sig_type=std_logic lab=x}
C {lab_pin.sym} 1020 -300 2 1 {name=l100 sig_type=std_logic lab=vdd}
T {wide cascode, low Vsg keeps MPB saturated} 980 -370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 0 0 0 {name=MNTUNE l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.68p ad=0.68p ps=4.68u pd=4.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1020 -30 2 1 {name=l101 sig_type=std_logic lab=y}
C {lab_pin.sym} 980 0 0 0 {name=l102 sig_type=std_logic lab=vh}
C {lab_pin.sym} 1020 30 2 1 {name=l103 sig_type=std_logic lab=s}
C {lab_pin.sym} 1020 0 2 1 {name=l104 sig_type=std_logic lab=vss}
T {tuning device, Vgs small against the RS drop} 980 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1000 300 0 0 {name=RS w=0.5e-6 l=390e-6 model=rppd body=vss spiceprefix=X b=19 m=1}
C {lab_pin.sym} 1000 270 2 1 {name=l105 sig_type=std_logic lab=s}
C {lab_pin.sym} 1000 330 2 1 {name=l106 sig_type=std_logic lab=vss}
T {degeneration sets kV about 1.5 MHz/V} 1050 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 -600 0 0 {name=MNSA l=1u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.17p ad=0.17p ps=1.68u pd=1.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2220 -630 2 1 {name=l107 sig_type=std_logic lab=x}
C {lab_pin.sym} 2180 -600 0 0 {name=l108 sig_type=std_logic lab=qd}
C {lab_pin.sym} 2220 -570 2 1 {name=l109 sig_type=std_logic lab=ca}
C {lab_pin.sym} 2220 -600 2 1 {name=l110 sig_type=std_logic lab=vss}
T {steering switch, L=1u for low leakage} 2180 -670 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 -600 0 0 {name=MNSB l=1u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.17p ad=0.17p ps=1.68u pd=1.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2820 -630 2 1 {name=l111 sig_type=std_logic lab=x}
C {lab_pin.sym} 2780 -600 0 0 {name=l112 sig_type=std_logic lab=qn}
C {lab_pin.sym} 2820 -570 2 1 {name=l113 sig_type=std_logic lab=cb}
C {lab_pin.sym} 2820 -600 2 1 {name=l114 sig_type=std_logic lab=vss}
T {steering switch, L=1u for low leakage} 2780 -670 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 0 0 0 {name=MNRA l=1u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.17p ad=0.17p ps=1.68u pd=1.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2220 -30 2 1 {name=l115 sig_type=std_logic lab=ca}
C {lab_pin.sym} 2180 0 0 0 {name=l116 sig_type=std_logic lab=qn}
C {lab_pin.sym} 2220 30 2 1 {name=l117 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2220 0 2 1 {name=l118 sig_type=std_logic lab=vss}
T {reset switch, L=1u for low leakage} 2180 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 0 0 0 {name=MNRB l=1u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.17p ad=0.17p ps=1.68u pd=1.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2820 -30 2 1 {name=l119 sig_type=std_logic lab=cb}
C {lab_pin.sym} 2780 0 0 0 {name=l120 sig_type=std_logic lab=qd}
C {lab_pin.sym} 2820 30 2 1 {name=l121 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2820 0 2 1 {name=l122 sig_type=std_logic lab=vss}
T {reset switch, L=1u for low leakage} 2780 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2200 300 0 0 {name=CA model=cap_cmim w=12.0e-6 l=12.0e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2200 270 2 1 {name=l123 sig_type=std_logic lab=ca}
C {lab_pin.sym} 2200 330 2 1 {name=l124 sig_type=std_logic lab=vss}
T {timing capacitor 216 fF} 2250 250 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2800 300 0 0 {name=CB model=cap_cmim w=12.0e-6 l=12.0e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2800 270 2 1 {name=l125 sig_type=std_logic lab=cb}
C {lab_pin.sym} 2800 330 2 1 {name=l126 sig_type=std_logic lab=vss}
T {timing capacitor 216 fF} 2850 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3400 -600 0 0 {name=MPTA1 l=4u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 3420 -630 2 1 {name=l127 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3380 -600 0 0 {name=l128 sig_type=std_logic lab=ib}
C {lab_pin.sym} 3420 -570 2 1 {name=l129 sig_type=std_logic lab=ta}
C {lab_pin.sym} 3420 -600 2 1 {name=l130 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 3460 -600 0 0 {name=MPTA2 l=4u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 3480 -630 2 1 {name=l131 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3440 -600 0 0 {name=l132 sig_type=std_logic lab=ib}
C {lab_pin.sym} 3480 -570 2 1 {name=l133 sig_type=std_logic lab=ta}
C {lab_pin.sym} 3480 -600 2 1 {name=l134 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 3520 -600 0 0 {name=MPTA3 l=4u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 3540 -630 2 1 {name=l135 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3500 -600 0 0 {name=l136 sig_type=std_logic lab=ib}
C {lab_pin.sym} 3540 -570 2 1 {name=l137 sig_type=std_logic lab=ta}
C {lab_pin.sym} 3540 -600 2 1 {name=l138 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 3580 -600 0 0 {name=MPTA4 l=4u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 3600 -630 2 1 {name=l139 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3560 -600 0 0 {name=l140 sig_type=std_logic lab=ib}
C {lab_pin.sym} 3600 -570 2 1 {name=l141 sig_type=std_logic lab=ta}
C {lab_pin.sym} 3600 -600 2 1 {name=l142 sig_type=std_logic lab=vdd}
T {tail current Iu, sets the comparator delay} 3380 -670 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3400 -300 0 0 {name=MPIA1 l=1u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.68p ad=0.68p ps=4.68u pd=4.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 3420 -330 2 1 {name=l143 sig_type=std_logic lab=ta}
C {lab_pin.sym} 3380 -300 0 0 {name=l144 sig_type=std_logic lab=ca}
C {lab_pin.sym} 3420 -270 2 1 {name=l145 sig_type=std_logic lab=da}
C {lab_pin.sym} 3420 -300 2 1 {name=l146 sig_type=std_logic lab=ta}
T {input pair, weak inversion, well on the tail so that vref sees no supply step} 3380 -370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4000 -300 0 0 {name=MPIA2 l=1u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.68p ad=0.68p ps=4.68u pd=4.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 4020 -330 2 1 {name=l147 sig_type=std_logic lab=ta}
C {lab_pin.sym} 3980 -300 0 0 {name=l148 sig_type=std_logic lab=vref}
C {lab_pin.sym} 4020 -270 2 1 {name=l149 sig_type=std_logic lab=oa}
C {lab_pin.sym} 4020 -300 2 1 {name=l150 sig_type=std_logic lab=ta}
T {input pair, weak inversion, well on the tail} 3980 -370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3400 0 0 0 {name=MNLA1 l=1u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.17p ad=0.17p ps=1.68u pd=1.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 3420 -30 2 1 {name=l151 sig_type=std_logic lab=da}
C {lab_pin.sym} 3380 0 0 0 {name=l152 sig_type=std_logic lab=da}
C {lab_pin.sym} 3420 30 2 1 {name=l153 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3420 0 2 1 {name=l154 sig_type=std_logic lab=vss}
T {mirror load, small for speed} 3380 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4000 0 0 0 {name=MNLA2 l=1u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.17p ad=0.17p ps=1.68u pd=1.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 4020 -30 2 1 {name=l155 sig_type=std_logic lab=oa}
C {lab_pin.sym} 3980 0 0 0 {name=l156 sig_type=std_logic lab=da}
C {lab_pin.sym} 4020 30 2 1 {name=l157 sig_type=std_logic lab=vss}
C {lab_pin.sym} 4020 0 2 1 {name=l158 sig_type=std_logic lab=vss}
T {mirror load, small for speed} 3980 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4600 0 0 0 {name=MNCA l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.17p ad=0.17p ps=1.68u pd=1.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 4620 -30 2 1 {name=l159 sig_type=std_logic lab=pa}
C {lab_pin.sym} 4580 0 0 0 {name=l160 sig_type=std_logic lab=oa}
C {lab_pin.sym} 4620 30 2 1 {name=l161 sig_type=std_logic lab=vss}
C {lab_pin.sym} 4620 0 2 1 {name=l162 sig_type=std_logic lab=vss}
T {twice the load W/L, trips at balance} 4580 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4600 -600 0 0 {name=MPLA1 l=4u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 4620 -630 2 1 {name=l163 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 4580 -600 0 0 {name=l164 sig_type=std_logic lab=ib}
C {lab_pin.sym} 4620 -570 2 1 {name=l165 sig_type=std_logic lab=pa}
C {lab_pin.sym} 4620 -600 2 1 {name=l166 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 4660 -600 0 0 {name=MPLA2 l=4u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 4680 -630 2 1 {name=l167 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 4640 -600 0 0 {name=l168 sig_type=std_logic lab=ib}
C {lab_pin.sym} 4680 -570 2 1 {name=l169 sig_type=std_logic lab=pa}
C {lab_pin.sym} 4680 -600 2 1 {name=l170 sig_type=std_logic lab=vdd}
T {second stage load Iu/2} 4580 -670 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4600 -300 0 0 {name=MPUA l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.051p ad=0.051p ps=0.98u pd=0.98u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 4620 -330 2 1 {name=l171 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 4580 -300 0 0 {name=l172 sig_type=std_logic lab=qd}
C {lab_pin.sym} 4620 -270 2 1 {name=l173 sig_type=std_logic lab=pa}
C {lab_pin.sym} 4620 -300 2 1 {name=l174 sig_type=std_logic lab=vdd}
T {weak release, the latch input stays low a few ns after the flip} 4580 -370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 5200 -600 0 0 {name=MPTB1 l=4u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 5220 -630 2 1 {name=l175 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 5180 -600 0 0 {name=l176 sig_type=std_logic lab=ib}
C {lab_pin.sym} 5220 -570 2 1 {name=l177 sig_type=std_logic lab=tb}
C {lab_pin.sym} 5220 -600 2 1 {name=l178 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 5260 -600 0 0 {name=MPTB2 l=4u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 5280 -630 2 1 {name=l179 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 5240 -600 0 0 {name=l180 sig_type=std_logic lab=ib}
C {lab_pin.sym} 5280 -570 2 1 {name=l181 sig_type=std_logic lab=tb}
C {lab_pin.sym} 5280 -600 2 1 {name=l182 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 5320 -600 0 0 {name=MPTB3 l=4u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 5340 -630 2 1 {name=l183 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 5300 -600 0 0 {name=l184 sig_type=std_logic lab=ib}
C {lab_pin.sym} 5340 -570 2 1 {name=l185 sig_type=std_logic lab=tb}
C {lab_pin.sym} 5340 -600 2 1 {name=l186 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 5380 -600 0 0 {name=MPTB4 l=4u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 5400 -630 2 1 {name=l187 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 5360 -600 0 0 {name=l188 sig_type=std_logic lab=ib}
C {lab_pin.sym} 5400 -570 2 1 {name=l189 sig_type=std_logic lab=tb}
C {lab_pin.sym} 5400 -600 2 1 {name=l190 sig_type=std_logic lab=vdd}
T {tail current Iu, sets the comparator delay} 5180 -670 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 5200 -300 0 0 {name=MPIB1 l=1u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.68p ad=0.68p ps=4.68u pd=4.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 5220 -330 2 1 {name=l191 sig_type=std_logic lab=tb}
C {lab_pin.sym} 5180 -300 0 0 {name=l192 sig_type=std_logic lab=cb}
C {lab_pin.sym} 5220 -270 2 1 {name=l193 sig_type=std_logic lab=db}
C {lab_pin.sym} 5220 -300 2 1 {name=l194 sig_type=std_logic lab=tb}
T {input pair, weak inversion, well on the tail so that vref sees no supply step} 5180 -370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 5800 -300 0 0 {name=MPIB2 l=1u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.68p ad=0.68p ps=4.68u pd=4.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 5820 -330 2 1 {name=l195 sig_type=std_logic lab=tb}
C {lab_pin.sym} 5780 -300 0 0 {name=l196 sig_type=std_logic lab=vref}
C {lab_pin.sym} 5820 -270 2 1 {name=l197 sig_type=std_logic lab=ob}
C {lab_pin.sym} 5820 -300 2 1 {name=l198 sig_type=std_logic lab=tb}
T {input pair, weak inversion, well on the tail} 5780 -370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 5200 0 0 0 {name=MNLB1 l=1u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.17p ad=0.17p ps=1.68u pd=1.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 5220 -30 2 1 {name=l199 sig_type=std_logic lab=db}
C {lab_pin.sym} 5180 0 0 0 {name=l200 sig_type=std_logic lab=db}
C {lab_pin.sym} 5220 30 2 1 {name=l201 sig_type=std_logic lab=vss}
C {lab_pin.sym} 5220 0 2 1 {name=l202 sig_type=std_logic lab=vss}
T {mirror load, small for speed} 5180 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 5800 0 0 0 {name=MNLB2 l=1u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.17p ad=0.17p ps=1.68u pd=1.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 5820 -30 2 1 {name=l203 sig_type=std_logic lab=ob}
C {lab_pin.sym} 5780 0 0 0 {name=l204 sig_type=std_logic lab=db}
C {lab_pin.sym} 5820 30 2 1 {name=l205 sig_type=std_logic lab=vss}
C {lab_pin.sym} 5820 0 2 1 {name=l206 sig_type=std_logic lab=vss}
T {mirror load, small for speed} 5780 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 6400 0 0 0 {name=MNCB l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.17p ad=0.17p ps=1.68u pd=1.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 6420 -30 2 1 {name=l207 sig_type=std_logic lab=pb}
C {lab_pin.sym} 6380 0 0 0 {name=l208 sig_type=std_logic lab=ob}
C {lab_pin.sym} 6420 30 2 1 {name=l209 sig_type=std_logic lab=vss}
C {lab_pin.sym} 6420 0 2 1 {name=l210 sig_type=std_logic lab=vss}
T {twice the load W/L, trips at balance} 6380 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 6400 -600 0 0 {name=MPLB1 l=4u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 6420 -630 2 1 {name=l211 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 6380 -600 0 0 {name=l212 sig_type=std_logic lab=ib}
C {lab_pin.sym} 6420 -570 2 1 {name=l213 sig_type=std_logic lab=pb}
C {lab_pin.sym} 6420 -600 2 1 {name=l214 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 6460 -600 0 0 {name=MPLB2 l=4u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 6480 -630 2 1 {name=l215 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 6440 -600 0 0 {name=l216 sig_type=std_logic lab=ib}
C {lab_pin.sym} 6480 -570 2 1 {name=l217 sig_type=std_logic lab=pb}
C {lab_pin.sym} 6480 -600 2 1 {name=l218 sig_type=std_logic lab=vdd}
T {second stage load Iu/2} 6380 -670 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 6400 -300 0 0 {name=MPUB l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.051p ad=0.051p ps=0.98u pd=0.98u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 6420 -330 2 1 {name=l219 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 6380 -300 0 0 {name=l220 sig_type=std_logic lab=qn}
C {lab_pin.sym} 6420 -270 2 1 {name=l221 sig_type=std_logic lab=pb}
C {lab_pin.sym} 6420 -300 2 1 {name=l222 sig_type=std_logic lab=vdd}
T {weak release, the latch input stays low a few ns after the flip} 6380 -370 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_buf_1.sym} 7600 -600 0 0 {name=XBQ VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 7560 -600 0 0 {name=l223 sig_type=std_logic lab=q}
C {lab_pin.sym} 7640 -600 2 1 {name=l224 sig_type=std_logic lab=qd}
T {switches follow q alone, so a half-set latch cannot reset a capacitor} 7560 -670 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 7600 -300 0 0 {name=XIQ VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 7560 -300 0 0 {name=l225 sig_type=std_logic lab=qd}
C {lab_pin.sym} 7640 -300 2 1 {name=l226 sig_type=std_logic lab=qn}
T {switches follow q alone} 7560 -370 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} 7000 -600 0 0 {name=XNQ VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 6940 -620 0 0 {name=l227 sig_type=std_logic lab=sn}
C {lab_pin.sym} 6940 -580 0 0 {name=l228 sig_type=std_logic lab=qb}
C {lab_pin.sym} 7060 -600 2 1 {name=l229 sig_type=std_logic lab=q}
T {SR latch} 6960 -670 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} 7000 -300 0 0 {name=XNQB VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 6940 -320 0 0 {name=l230 sig_type=std_logic lab=rn}
C {lab_pin.sym} 6940 -280 0 0 {name=l231 sig_type=std_logic lab=q}
C {lab_pin.sym} 7060 -300 2 1 {name=l232 sig_type=std_logic lab=qb}
T {SR latch} 6960 -370 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_buf_1.sym} 7000 0 0 0 {name=XBOSC VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 6960 0 0 0 {name=l233 sig_type=std_logic lab=q}
C {lab_pin.sym} 7040 0 2 1 {name=l234 sig_type=std_logic lab=osc}
T {osc drives about 10 fF} 6960 -70 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_buf_2.sym} 7000 300 0 0 {name=XBCLK VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 6960 300 0 0 {name=l235 sig_type=std_logic lab=q}
C {lab_pin.sym} 7040 300 2 1 {name=l236 sig_type=std_logic lab=clk_out}
T {clk_out drives 100 fF} 6960 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 300 0 0 {name=MND2 l=2u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} -180 270 2 1 {name=l237 sig_type=std_logic lab=v2}
C {lab_pin.sym} -220 300 0 0 {name=l238 sig_type=std_logic lab=v2}
C {lab_pin.sym} -180 330 2 1 {name=l239 sig_type=std_logic lab=vn}
C {lab_pin.sym} -180 300 2 1 {name=l240 sig_type=std_logic lab=vss}
T {second NMOS diode, v2 sits two Vgs above vss} -220 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 300 0 0 {name=MNF l=20u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.051p ad=0.051p ps=0.98u pd=0.98u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 420 270 2 1 {name=l241 sig_type=std_logic lab=nth}
C {lab_pin.sym} 380 300 0 0 {name=l242 sig_type=std_logic lab=v2}
C {lab_pin.sym} 420 330 2 1 {name=l243 sig_type=std_logic lab=vs}
C {lab_pin.sym} 420 300 2 1 {name=l244 sig_type=std_logic lab=vss}
T {narrow long follower leaves about 80 mV on R2, so I2 is about Iu/5 at tt and falls when hot or fast} 380 230 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 400 600 0 0 {name=R2 w=0.5e-6 l=390e-6 model=rppd body=vss spiceprefix=X b=19 m=1}
C {lab_pin.sym} 400 570 2 1 {name=l245 sig_type=std_logic lab=vs}
C {lab_pin.sym} 400 630 2 1 {name=l246 sig_type=std_logic lab=vss}
T {same rppd as RS, so I2 follows the resistor corner} 450 550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4000 300 0 0 {name=MPXA l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.102p ad=0.102p ps=1.28u pd=1.28u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 4020 270 2 1 {name=l247 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3980 300 0 0 {name=l248 sig_type=std_logic lab=pa}
C {lab_pin.sym} 4020 330 2 1 {name=l249 sig_type=std_logic lab=ra}
C {lab_pin.sym} 4020 300 2 1 {name=l250 sig_type=std_logic lab=vdd}
T {lifts ra within about 1 ns once pa falls past mid-rail} 3980 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4000 600 0 0 {name=MNXA l=2u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.051p ad=0.051p ps=0.98u pd=0.98u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 4020 570 2 1 {name=l251 sig_type=std_logic lab=ra}
C {lab_pin.sym} 3980 600 0 0 {name=l252 sig_type=std_logic lab=pa}
C {lab_pin.sym} 4020 630 2 1 {name=l253 sig_type=std_logic lab=vss}
C {lab_pin.sym} 4020 600 2 1 {name=l254 sig_type=std_logic lab=vss}
T {long NMOS limits the crowbar current while pa falls slowly} 3980 530 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4600 300 0 0 {name=MPYA l=1u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.17p ad=0.17p ps=1.68u pd=1.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 4620 270 2 1 {name=l255 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 4580 300 0 0 {name=l256 sig_type=std_logic lab=ra}
C {lab_pin.sym} 4620 330 2 1 {name=l257 sig_type=std_logic lab=rn}
C {lab_pin.sym} 4620 300 2 1 {name=l258 sig_type=std_logic lab=vdd}
T {release edge of the latch input within 1 ns} 4580 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4600 600 0 0 {name=MNYA l=4u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.051p ad=0.051p ps=0.98u pd=0.98u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 4620 570 2 1 {name=l259 sig_type=std_logic lab=rn}
C {lab_pin.sym} 4580 600 0 0 {name=l260 sig_type=std_logic lab=ra}
C {lab_pin.sym} 4620 630 2 1 {name=l261 sig_type=std_logic lab=vss}
C {lab_pin.sym} 4620 600 2 1 {name=l262 sig_type=std_logic lab=vss}
T {set edge of 1.5 to 2 ns, slow enough that no time step swallows it} 4580 530 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 5800 300 0 0 {name=MPXB l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.102p ad=0.102p ps=1.28u pd=1.28u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 5820 270 2 1 {name=l263 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 5780 300 0 0 {name=l264 sig_type=std_logic lab=pb}
C {lab_pin.sym} 5820 330 2 1 {name=l265 sig_type=std_logic lab=sa}
C {lab_pin.sym} 5820 300 2 1 {name=l266 sig_type=std_logic lab=vdd}
T {lifts sa within about 1 ns once pb falls past mid-rail} 5780 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 5800 600 0 0 {name=MNXB l=2u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.051p ad=0.051p ps=0.98u pd=0.98u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 5820 570 2 1 {name=l267 sig_type=std_logic lab=sa}
C {lab_pin.sym} 5780 600 0 0 {name=l268 sig_type=std_logic lab=pb}
C {lab_pin.sym} 5820 630 2 1 {name=l269 sig_type=std_logic lab=vss}
C {lab_pin.sym} 5820 600 2 1 {name=l270 sig_type=std_logic lab=vss}
T {long NMOS limits the crowbar current while pb falls slowly} 5780 530 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 6400 300 0 0 {name=MPYB l=1u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.17p ad=0.17p ps=1.68u pd=1.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 6420 270 2 1 {name=l271 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 6380 300 0 0 {name=l272 sig_type=std_logic lab=sa}
C {lab_pin.sym} 6420 330 2 1 {name=l273 sig_type=std_logic lab=sn}
C {lab_pin.sym} 6420 300 2 1 {name=l274 sig_type=std_logic lab=vdd}
T {release edge of the latch input within 1 ns} 6380 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 6400 600 0 0 {name=MNYB l=4u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.051p ad=0.051p ps=0.98u pd=0.98u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 6420 570 2 1 {name=l275 sig_type=std_logic lab=sn}
C {lab_pin.sym} 6380 600 0 0 {name=l276 sig_type=std_logic lab=sa}
C {lab_pin.sym} 6420 630 2 1 {name=l277 sig_type=std_logic lab=vss}
C {lab_pin.sym} 6420 600 2 1 {name=l278 sig_type=std_logic lab=vss}
T {set edge of 1.5 to 2 ns, slow enough that no time step swallows it} 6380 530 0 0 0.2 0.2 {}
