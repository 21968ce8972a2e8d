v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -400 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -400 -370 0 0 {name=p2 lab=vss}
C {devices/iopin.sym} -400 -340 0 0 {name=p3 lab=ib_tvc}
C {devices/iopin.sym} -400 -310 0 0 {name=p4 lab=ib_vco}
C {devices/iopin.sym} -400 -280 0 0 {name=p5 lab=ib_int}
T {CORE} -40 -330 0 0 0.4 0.4 {}
C {sg13g2_pr/rppd.sym} 380 -200 0 0 {name=RCORE w=0.5e-6 l=2290e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 380 -230 0 1 {name=l6 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 380 -170 0 1 {name=l7 sig_type=std_logic lab=pair_source}
T {rppd, 1.18 MOhm sets 50 nA in
each branch} 340 -155 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MDIODEP l=2u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=1.36p ad=1.36p ps=8.68u pd=8.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l8 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -20 0 0 0 {name=l9 sig_type=std_logic lab=gate_p}
C {devices/lab_pin.sym} 20 30 0 1 {name=l10 sig_type=std_logic lab=gate_p}
C {devices/lab_pin.sym} 20 0 0 1 {name=l11 sig_type=std_logic lab=vdd}
T {W/L=2 keeps the pair in weak
inversion} -40 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 340 0 0 0 {name=MPAIR1 l=2u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=1.36p ad=1.36p ps=8.68u pd=8.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 360 -30 0 1 {name=l12 sig_type=std_logic lab=pair_source}
C {devices/lab_pin.sym} 320 0 0 0 {name=l13 sig_type=std_logic lab=gate_p}
C {devices/lab_pin.sym} 360 30 0 1 {name=l14 sig_type=std_logic lab=pair_drain}
C {devices/lab_pin.sym} 360 0 0 1 {name=l15 sig_type=std_logic lab=vdd}
T {eight units of MDIODEP, ratio
8} 300 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 0 0 0 {name=MPAIR2 l=2u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=1.36p ad=1.36p ps=8.68u pd=8.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 660 -30 0 1 {name=l16 sig_type=std_logic lab=pair_source}
C {devices/lab_pin.sym} 620 0 0 0 {name=l17 sig_type=std_logic lab=gate_p}
C {devices/lab_pin.sym} 660 30 0 1 {name=l18 sig_type=std_logic lab=pair_drain}
C {devices/lab_pin.sym} 660 0 0 1 {name=l19 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 940 0 0 0 {name=MPAIR3 l=2u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=1.36p ad=1.36p ps=8.68u pd=8.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 960 -30 0 1 {name=l20 sig_type=std_logic lab=pair_source}
C {devices/lab_pin.sym} 920 0 0 0 {name=l21 sig_type=std_logic lab=gate_p}
C {devices/lab_pin.sym} 960 30 0 1 {name=l22 sig_type=std_logic lab=pair_drain}
C {devices/lab_pin.sym} 960 0 0 1 {name=l23 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1240 0 0 0 {name=MPAIR4 l=2u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=1.36p ad=1.36p ps=8.68u pd=8.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 1260 -30 0 1 {name=l24 sig_type=std_logic lab=pair_source}
C {devices/lab_pin.sym} 1220 0 0 0 {name=l25 sig_type=std_logic lab=gate_p}
C {devices/lab_pin.sym} 1260 30 0 1 {name=l26 sig_type=std_logic lab=pair_drain}
C {devices/lab_pin.sym} 1260 0 0 1 {name=l27 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1540 0 0 0 {name=MPAIR5 l=2u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=1.36p ad=1.36p ps=8.68u pd=8.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 1560 -30 0 1 {name=l28 sig_type=std_logic lab=pair_source}
C {devices/lab_pin.sym} 1520 0 0 0 {name=l29 sig_type=std_logic lab=gate_p}
C {devices/lab_pin.sym} 1560 30 0 1 {name=l30 sig_type=std_logic lab=pair_drain}
C {devices/lab_pin.sym} 1560 0 0 1 {name=l31 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1840 0 0 0 {name=MPAIR6 l=2u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=1.36p ad=1.36p ps=8.68u pd=8.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 1860 -30 0 1 {name=l32 sig_type=std_logic lab=pair_source}
C {devices/lab_pin.sym} 1820 0 0 0 {name=l33 sig_type=std_logic lab=gate_p}
C {devices/lab_pin.sym} 1860 30 0 1 {name=l34 sig_type=std_logic lab=pair_drain}
C {devices/lab_pin.sym} 1860 0 0 1 {name=l35 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2140 0 0 0 {name=MPAIR7 l=2u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=1.36p ad=1.36p ps=8.68u pd=8.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 2160 -30 0 1 {name=l36 sig_type=std_logic lab=pair_source}
C {devices/lab_pin.sym} 2120 0 0 0 {name=l37 sig_type=std_logic lab=gate_p}
C {devices/lab_pin.sym} 2160 30 0 1 {name=l38 sig_type=std_logic lab=pair_drain}
C {devices/lab_pin.sym} 2160 0 0 1 {name=l39 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2440 0 0 0 {name=MPAIR8 l=2u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=1.36p ad=1.36p ps=8.68u pd=8.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 2460 -30 0 1 {name=l40 sig_type=std_logic lab=pair_source}
C {devices/lab_pin.sym} 2420 0 0 0 {name=l41 sig_type=std_logic lab=gate_p}
C {devices/lab_pin.sym} 2460 30 0 1 {name=l42 sig_type=std_logic lab=pair_drain}
C {devices/lab_pin.sym} 2460 0 0 1 {name=l43 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 340 200 0 0 {name=MCASCP l=1u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=2.72p ad=2.72p ps=16.68u pd=16.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 360 170 0 1 {name=l44 sig_type=std_logic lab=pair_drain}
C {devices/lab_pin.sym} 320 200 0 0 {name=l45 sig_type=std_logic lab=cascode_p}
C {devices/lab_pin.sym} 360 230 0 1 {name=l46 sig_type=std_logic lab=cascode_n}
C {devices/lab_pin.sym} 360 200 0 1 {name=l47 sig_type=std_logic lab=vdd}
T {twice MBIASP2, so the pair
sits at Vsd = Vsg - IR} 300 245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 340 380 0 0 {name=MCASCDIODE l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=1.36p ad=1.36p ps=8.68u pd=8.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 360 350 0 1 {name=l48 sig_type=std_logic lab=cascode_n}
C {devices/lab_pin.sym} 320 380 0 0 {name=l49 sig_type=std_logic lab=cascode_n}
C {devices/lab_pin.sym} 360 410 0 1 {name=l50 sig_type=std_logic lab=gate_n}
C {devices/lab_pin.sym} 360 380 0 1 {name=l51 sig_type=std_logic lab=vss}
T {stacked diode sets the NMOS
cascode gate} 300 425 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 340 560 0 0 {name=MDIODEN l=8u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.68p ad=0.68p ps=4.68u pd=4.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 360 530 0 1 {name=l52 sig_type=std_logic lab=gate_n}
C {devices/lab_pin.sym} 320 560 0 0 {name=l53 sig_type=std_logic lab=gate_n}
C {devices/lab_pin.sym} 360 590 0 1 {name=l54 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 360 560 0 1 {name=l55 sig_type=std_logic lab=vss}
T {L=8u, unit of every NMOS
mirror} 300 605 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 380 0 0 {name=MCASCMIRROR l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=1.36p ad=1.36p ps=8.68u pd=8.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 20 350 0 1 {name=l56 sig_type=std_logic lab=gate_p}
C {devices/lab_pin.sym} -20 380 0 0 {name=l57 sig_type=std_logic lab=cascode_n}
C {devices/lab_pin.sym} 20 410 0 1 {name=l58 sig_type=std_logic lab=mirror_drain}
C {devices/lab_pin.sym} 20 380 0 1 {name=l59 sig_type=std_logic lab=vss}
T {density of MCASCDIODE, so Vds
matches} -40 425 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 560 0 0 {name=MMIRRORN l=8u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.68p ad=0.68p ps=4.68u pd=4.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 20 530 0 1 {name=l60 sig_type=std_logic lab=mirror_drain}
C {devices/lab_pin.sym} -20 560 0 0 {name=l61 sig_type=std_logic lab=gate_n}
C {devices/lab_pin.sym} 20 590 0 1 {name=l62 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 560 0 1 {name=l63 sig_type=std_logic lab=vss}
T {mirror unit, Vds equal to
MDIODEN} -40 605 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 700 560 0 0 {name=CWIREGATE model=cparasitic C=10f spiceprefix=X}
C {devices/lab_pin.sym} 700 530 0 1 {name=l64 sig_type=std_logic lab=gate_n}
C {devices/lab_pin.sym} 700 590 0 1 {name=l65 sig_type=std_logic lab=vss}
T {gate_n runs to six output
units} 660 605 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1000 560 0 0 {name=CWIRECASCODE model=cparasitic C=10f spiceprefix=X}
C {devices/lab_pin.sym} 1000 530 0 1 {name=l66 sig_type=std_logic lab=cascode_n}
C {devices/lab_pin.sym} 1000 590 0 1 {name=l67 sig_type=std_logic lab=vss}
T {cascode_n runs to six output
units} 960 605 0 0 0.2 0.2 {}
T {PMOS CASCODE BIAS} 1260 130 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 200 0 0 {name=MBIASP1 l=2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.68p ad=0.68p ps=4.68u pd=4.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 1320 170 0 1 {name=l68 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1280 200 0 0 {name=l69 sig_type=std_logic lab=bias_p_mid}
C {devices/lab_pin.sym} 1320 230 0 1 {name=l70 sig_type=std_logic lab=bias_p_mid}
C {devices/lab_pin.sym} 1320 200 0 1 {name=l71 sig_type=std_logic lab=vdd}
T {half a pair unit at 25 nA} 1260 245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 380 0 0 {name=MBIASP2 l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=1.36p ad=1.36p ps=8.68u pd=8.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 1320 350 0 1 {name=l72 sig_type=std_logic lab=bias_p_mid}
C {devices/lab_pin.sym} 1280 380 0 0 {name=l73 sig_type=std_logic lab=cascode_p}
C {devices/lab_pin.sym} 1320 410 0 1 {name=l74 sig_type=std_logic lab=cascode_p}
C {devices/lab_pin.sym} 1320 380 0 1 {name=l75 sig_type=std_logic lab=vdd}
T {half of MCASCP} 1260 425 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 560 0 0 {name=MSINKP l=8u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 1320 530 0 1 {name=l76 sig_type=std_logic lab=cascode_p}
C {devices/lab_pin.sym} 1280 560 0 0 {name=l77 sig_type=std_logic lab=gate_n}
C {devices/lab_pin.sym} 1320 590 0 1 {name=l78 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1320 560 0 1 {name=l79 sig_type=std_logic lab=vss}
T {half a mirror unit, 25 nA} 1260 605 0 0 0.2 0.2 {}
T {START-UP} 1900 130 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1900 200 0 0 {name=MPULLUP l=200u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.051p ad=0.051p ps=0.98u pd=0.98u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 1920 170 0 1 {name=l80 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1880 200 0 0 {name=l81 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1920 230 0 1 {name=l82 sig_type=std_logic lab=startup}
C {devices/lab_pin.sym} 1920 200 0 1 {name=l83 sig_type=std_logic lab=vdd}
T {L=200u limits the pull-up to
about 25 nA. The gate is tied
to vss because gate leakage
into a core node moved the
bias by 0.4% for 30 mV.} 1860 245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1900 380 0 0 {name=MSENSE l=8u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=1.36p ad=1.36p ps=8.68u pd=8.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 1920 350 0 1 {name=l84 sig_type=std_logic lab=startup}
C {devices/lab_pin.sym} 1880 380 0 0 {name=l85 sig_type=std_logic lab=gate_n}
C {devices/lab_pin.sym} 1920 410 0 1 {name=l86 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1920 380 0 1 {name=l87 sig_type=std_logic lab=vss}
T {two mirror units sink 2 Iu and
pull startup low} 1860 425 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 380 0 0 {name=MKICK l=4u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.17p ad=0.17p ps=1.68u pd=1.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 2320 350 0 1 {name=l88 sig_type=std_logic lab=gate_p}
C {devices/lab_pin.sym} 2280 380 0 0 {name=l89 sig_type=std_logic lab=startup}
C {devices/lab_pin.sym} 2320 410 0 1 {name=l90 sig_type=std_logic lab=cascode_n}
C {devices/lab_pin.sym} 2320 380 0 1 {name=l91 sig_type=std_logic lab=vss}
T {injects only while the core is
off. Its Vgs is about -0.4 V
once the core runs.} 2260 425 0 0 0.2 0.2 {}
T {OUTPUT SINKS, 2 UNITS EACH} -40 730 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 820 0 0 {name=MTVCCASC1 l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=1.36p ad=1.36p ps=8.68u pd=8.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 20 790 0 1 {name=l92 sig_type=std_logic lab=ib_tvc}
C {devices/lab_pin.sym} -20 820 0 0 {name=l93 sig_type=std_logic lab=cascode_n}
C {devices/lab_pin.sym} 20 850 0 1 {name=l94 sig_type=std_logic lab=tvc_mid}
C {devices/lab_pin.sym} 20 820 0 1 {name=l95 sig_type=std_logic lab=vss}
T {cascode unit, density of
MCASCDIODE} -40 865 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1000 0 0 {name=MTVC1 l=8u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.68p ad=0.68p ps=4.68u pd=4.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 20 970 0 1 {name=l96 sig_type=std_logic lab=tvc_mid}
C {devices/lab_pin.sym} -20 1000 0 0 {name=l97 sig_type=std_logic lab=gate_n}
C {devices/lab_pin.sym} 20 1030 0 1 {name=l98 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 1000 0 1 {name=l99 sig_type=std_logic lab=vss}
T {mirror unit, 50 nA} -40 1045 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 820 0 0 {name=MTVCCASC2 l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=1.36p ad=1.36p ps=8.68u pd=8.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 320 790 0 1 {name=l100 sig_type=std_logic lab=ib_tvc}
C {devices/lab_pin.sym} 280 820 0 0 {name=l101 sig_type=std_logic lab=cascode_n}
C {devices/lab_pin.sym} 320 850 0 1 {name=l102 sig_type=std_logic lab=tvc_mid}
C {devices/lab_pin.sym} 320 820 0 1 {name=l103 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 1000 0 0 {name=MTVC2 l=8u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.68p ad=0.68p ps=4.68u pd=4.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 320 970 0 1 {name=l104 sig_type=std_logic lab=tvc_mid}
C {devices/lab_pin.sym} 280 1000 0 0 {name=l105 sig_type=std_logic lab=gate_n}
C {devices/lab_pin.sym} 320 1030 0 1 {name=l106 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 320 1000 0 1 {name=l107 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 820 0 0 {name=MVCOCASC1 l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=1.36p ad=1.36p ps=8.68u pd=8.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 720 790 0 1 {name=l108 sig_type=std_logic lab=ib_vco}
C {devices/lab_pin.sym} 680 820 0 0 {name=l109 sig_type=std_logic lab=cascode_n}
C {devices/lab_pin.sym} 720 850 0 1 {name=l110 sig_type=std_logic lab=vco_mid}
C {devices/lab_pin.sym} 720 820 0 1 {name=l111 sig_type=std_logic lab=vss}
T {cascode unit, density of
MCASCDIODE} 660 865 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 1000 0 0 {name=MVCO1 l=8u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.68p ad=0.68p ps=4.68u pd=4.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 720 970 0 1 {name=l112 sig_type=std_logic lab=vco_mid}
C {devices/lab_pin.sym} 680 1000 0 0 {name=l113 sig_type=std_logic lab=gate_n}
C {devices/lab_pin.sym} 720 1030 0 1 {name=l114 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 720 1000 0 1 {name=l115 sig_type=std_logic lab=vss}
T {mirror unit, 50 nA} 660 1045 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 820 0 0 {name=MVCOCASC2 l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=1.36p ad=1.36p ps=8.68u pd=8.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 1020 790 0 1 {name=l116 sig_type=std_logic lab=ib_vco}
C {devices/lab_pin.sym} 980 820 0 0 {name=l117 sig_type=std_logic lab=cascode_n}
C {devices/lab_pin.sym} 1020 850 0 1 {name=l118 sig_type=std_logic lab=vco_mid}
C {devices/lab_pin.sym} 1020 820 0 1 {name=l119 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 1000 0 0 {name=MVCO2 l=8u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.68p ad=0.68p ps=4.68u pd=4.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 1020 970 0 1 {name=l120 sig_type=std_logic lab=vco_mid}
C {devices/lab_pin.sym} 980 1000 0 0 {name=l121 sig_type=std_logic lab=gate_n}
C {devices/lab_pin.sym} 1020 1030 0 1 {name=l122 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1020 1000 0 1 {name=l123 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 820 0 0 {name=MINTCASC1 l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=1.36p ad=1.36p ps=8.68u pd=8.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 1420 790 0 1 {name=l124 sig_type=std_logic lab=ib_int}
C {devices/lab_pin.sym} 1380 820 0 0 {name=l125 sig_type=std_logic lab=cascode_n}
C {devices/lab_pin.sym} 1420 850 0 1 {name=l126 sig_type=std_logic lab=int_mid}
C {devices/lab_pin.sym} 1420 820 0 1 {name=l127 sig_type=std_logic lab=vss}
T {cascode unit, density of
MCASCDIODE} 1360 865 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 1000 0 0 {name=MINT1 l=8u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.68p ad=0.68p ps=4.68u pd=4.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 1420 970 0 1 {name=l128 sig_type=std_logic lab=int_mid}
C {devices/lab_pin.sym} 1380 1000 0 0 {name=l129 sig_type=std_logic lab=gate_n}
C {devices/lab_pin.sym} 1420 1030 0 1 {name=l130 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1420 1000 0 1 {name=l131 sig_type=std_logic lab=vss}
T {mirror unit, 50 nA} 1360 1045 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 820 0 0 {name=MINTCASC2 l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=1.36p ad=1.36p ps=8.68u pd=8.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 1720 790 0 1 {name=l132 sig_type=std_logic lab=ib_int}
C {devices/lab_pin.sym} 1680 820 0 0 {name=l133 sig_type=std_logic lab=cascode_n}
C {devices/lab_pin.sym} 1720 850 0 1 {name=l134 sig_type=std_logic lab=int_mid}
C {devices/lab_pin.sym} 1720 820 0 1 {name=l135 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 1000 0 0 {name=MINT2 l=8u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.68p ad=0.68p ps=4.68u pd=4.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 1720 970 0 1 {name=l136 sig_type=std_logic lab=int_mid}
C {devices/lab_pin.sym} 1680 1000 0 0 {name=l137 sig_type=std_logic lab=gate_n}
C {devices/lab_pin.sym} 1720 1030 0 1 {name=l138 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1720 1000 0 1 {name=l139 sig_type=std_logic lab=vss}
