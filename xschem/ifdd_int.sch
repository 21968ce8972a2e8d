v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 0 0 0 {name=p0 lab=vdd}
C {iopin.sym} -400 20 0 0 {name=p1 lab=vss}
C {ipin.sym} -400 40 0 0 {name=p2 lab=ib}
C {ipin.sym} -400 60 0 0 {name=p3 lab=v3}
C {ipin.sym} -400 80 0 0 {name=p4 lab=v4}
C {ipin.sym} -400 100 0 0 {name=p5 lab=window}
C {ipin.sym} -400 120 0 0 {name=p6 lab=window_b}
C {ipin.sym} -400 140 0 0 {name=p7 lab=init}
C {ipin.sym} -400 160 0 0 {name=p8 lab=init_b}
C {opin.sym} -400 180 0 0 {name=p9 lab=vh}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MP0 l=4u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} 20 30 0 1 {name=l2 lab=ib}
C {lab_pin.sym} -20 0 0 0 {name=l3 lab=ib}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vdd}
T {diode for the 100 nA from bias_core} -60 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 0 0 0 {name=MPT l=4u w=1.1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.374p ad=0.374p ps=2.88u pd=2.88u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 280 -30 0 1 {name=l5 lab=vdd}
C {lab_pin.sym} 280 30 0 1 {name=l6 lab=tp}
C {lab_pin.sym} 240 0 0 0 {name=l7 lab=ib}
C {lab_pin.sym} 280 0 0 1 {name=l8 lab=vdd}
T {tail 110 nA, 1.1 times MP0, for L of 0.3
or more at ss_cold} 200 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 0 0 0 {name=MPN l=4u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 540 -30 0 1 {name=l9 lab=vdd}
C {lab_pin.sym} 540 30 0 1 {name=l10 lab=nb}
C {lab_pin.sym} 500 0 0 0 {name=l11 lab=ib}
C {lab_pin.sym} 540 0 0 1 {name=l12 lab=vdd}
T {feeds the NMOS bias diode} 460 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 0 0 0 {name=MPC l=4u w=0.25u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.085p ad=0.085p ps=1.18u pd=1.18u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 800 -30 0 1 {name=l13 lab=vdd}
C {lab_pin.sym} 800 30 0 1 {name=l14 lab=ncas}
C {lab_pin.sym} 760 0 0 0 {name=l15 lab=ib}
C {lab_pin.sym} 800 0 0 1 {name=l16 lab=vdd}
T {25 nA for the NMOS cascode bias} 720 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 0 0 0 {name=MPR l=4u w=0.9u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.306p ad=0.306p ps=2.48u pd=2.48u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1060 -30 0 1 {name=l17 lab=vdd}
C {lab_pin.sym} 1060 30 0 1 {name=l18 lab=pre}
C {lab_pin.sym} 1020 0 0 0 {name=l19 lab=ib}
C {lab_pin.sym} 1060 0 0 1 {name=l20 lab=vdd}
T {90 nA, near the tuning current of the VCO at 1 MHz} 980 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 0 0 0 {name=MNB0 l=80u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=1.36p ad=1.36p ps=8.68u pd=8.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1320 -30 0 1 {name=l21 lab=nb}
C {lab_pin.sym} 1320 30 0 1 {name=l22 lab=vss}
C {lab_pin.sym} 1280 0 0 0 {name=l23 lab=nb}
C {lab_pin.sym} 1320 0 0 1 {name=l24 lab=vss}
T {diode for the sinks alone, at their W/L} 1240 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 0 0 0 {name=MNCB l=1u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.17p ad=0.17p ps=1.68u pd=1.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1580 -30 0 1 {name=l25 lab=ncas}
C {lab_pin.sym} 1580 30 0 1 {name=l26 lab=ncb}
C {lab_pin.sym} 1540 0 0 0 {name=l27 lab=ncas}
C {lab_pin.sym} 1580 0 0 1 {name=l28 lab=vss}
T {cascode bias, same density as the cascodes} 1500 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1820 0 0 0 {name=MNCD l=6u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.102p ad=0.102p ps=1.28u pd=1.28u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1840 -30 0 1 {name=l29 lab=ncb}
C {lab_pin.sym} 1840 30 0 1 {name=l30 lab=vss}
C {lab_pin.sym} 1800 0 0 0 {name=l31 lab=ncb}
C {lab_pin.sym} 1840 0 0 1 {name=l32 lab=vss}
T {sets the sinks Vds near 0.2 V at
ff_hot and 0.33 V at ss_cold} 1760 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 220 0 0 {name=MNPB l=10u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.051p ad=0.051p ps=0.98u pd=0.98u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 190 0 1 {name=l33 lab=pcas}
C {lab_pin.sym} 20 250 0 1 {name=l34 lab=vss}
C {lab_pin.sym} -20 220 0 0 {name=l35 lab=nba}
C {lab_pin.sym} 20 220 0 1 {name=l36 lab=vss}
T {25 nA for the PMOS cascode bias} -60 265 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 220 0 0 {name=MPCB l=1u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.17p ad=0.17p ps=1.68u pd=1.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 280 190 0 1 {name=l37 lab=pcb}
C {lab_pin.sym} 280 250 0 1 {name=l38 lab=pcas}
C {lab_pin.sym} 240 220 0 0 {name=l39 lab=pcas}
C {lab_pin.sym} 280 220 0 1 {name=l40 lab=vdd}
T {cascode bias, same density as the cascodes} 200 265 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 220 0 0 {name=MPCD l=2u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 540 190 0 1 {name=l41 lab=vdd}
C {lab_pin.sym} 540 250 0 1 {name=l42 lab=pcb}
C {lab_pin.sym} 500 220 0 0 {name=l43 lab=pcb}
C {lab_pin.sym} 540 220 0 1 {name=l44 lab=vdd}
T {gives the mirror 0.2 V of Vsd} 460 265 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 220 0 0 {name=M1 l=2.45u w=12.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=4.148p ad=4.148p ps=25.08u pd=25.08u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 800 190 0 1 {name=l45 lab=tp}
C {lab_pin.sym} 800 250 0 1 {name=l46 lab=n1}
C {lab_pin.sym} 760 220 0 0 {name=l47 lab=v3}
C {lab_pin.sym} 800 220 0 1 {name=l48 lab=vdd}
T {input, 30 um2 at W/L 5: 0.57 mV of offset
sigma from the pair alone. Well on vdd raises
Vsg 0.13 V, so at 0 V inputs the pair stays
saturated above the sinks} 720 265 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 220 0 0 {name=M2 l=2.45u w=12.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=4.148p ad=4.148p ps=25.08u pd=25.08u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1060 190 0 1 {name=l49 lab=tp}
C {lab_pin.sym} 1060 250 0 1 {name=l50 lab=n2}
C {lab_pin.sym} 1020 220 0 0 {name=l51 lab=v4}
C {lab_pin.sym} 1060 220 0 1 {name=l52 lab=vdd}
T {input, matched to M1} 980 265 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 220 0 0 {name=MNB1 l=80u w=4.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=1.632p ad=1.632p ps=10.28u pd=10.28u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1320 190 0 1 {name=l53 lab=n1}
C {lab_pin.sym} 1320 250 0 1 {name=l54 lab=vss}
C {lab_pin.sym} 1280 220 0 0 {name=l55 lab=nb}
C {lab_pin.sym} 1320 220 0 1 {name=l56 lab=vss}
T {sink 120 nA in moderate inversion, its gm
1.2 times the pair's: 384 um2 at W/L 0.06
keep it to 0.35 mV of the offset sigma} 1240 265 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 220 0 0 {name=MNB2 l=80u w=4.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=1.632p ad=1.632p ps=10.28u pd=10.28u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1580 190 0 1 {name=l57 lab=n2}
C {lab_pin.sym} 1580 250 0 1 {name=l58 lab=vss}
C {lab_pin.sym} 1540 220 0 0 {name=l59 lab=nb}
C {lab_pin.sym} 1580 220 0 1 {name=l60 lab=vss}
T {sink 120 nA, matched to MNB1} 1500 265 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1820 220 0 0 {name=MNC1 l=4u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=1.36p ad=1.36p ps=8.68u pd=8.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1840 190 0 1 {name=l61 lab=fl}
C {lab_pin.sym} 1840 250 0 1 {name=l62 lab=n1}
C {lab_pin.sym} 1800 220 0 0 {name=l63 lab=ncas}
C {lab_pin.sym} 1840 220 0 1 {name=l64 lab=vss}
T {NMOS cascode, L=4u: its gm/gds
of about 40 sets the gain} 1760 265 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 440 0 0 {name=MNC2 l=4u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=1.36p ad=1.36p ps=8.68u pd=8.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 410 0 1 {name=l65 lab=ota}
C {lab_pin.sym} 20 470 0 1 {name=l66 lab=n2}
C {lab_pin.sym} -20 440 0 0 {name=l67 lab=ncas}
C {lab_pin.sym} 20 440 0 1 {name=l68 lab=vss}
T {NMOS cascode} -60 485 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 440 0 0 {name=MPC1 l=1u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.68p ad=0.68p ps=4.68u pd=4.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 280 410 0 1 {name=l69 lab=m1}
C {lab_pin.sym} 280 470 0 1 {name=l70 lab=fl}
C {lab_pin.sym} 240 440 0 0 {name=l71 lab=pcas}
C {lab_pin.sym} 280 440 0 1 {name=l72 lab=vdd}
T {PMOS cascode} 200 485 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 440 0 0 {name=MPC2 l=1u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.68p ad=0.68p ps=4.68u pd=4.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 540 410 0 1 {name=l73 lab=m2}
C {lab_pin.sym} 540 470 0 1 {name=l74 lab=ota}
C {lab_pin.sym} 500 440 0 0 {name=l75 lab=pcas}
C {lab_pin.sym} 540 440 0 1 {name=l76 lab=vdd}
T {PMOS cascode} 460 485 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 440 0 0 {name=MPM1 l=22.4u w=1.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.476p ad=0.476p ps=3.48u pd=3.48u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 800 410 0 1 {name=l77 lab=vdd}
C {lab_pin.sym} 800 470 0 1 {name=l78 lab=m1}
C {lab_pin.sym} 760 440 0 0 {name=l79 lab=fl}
C {lab_pin.sym} 800 440 0 1 {name=l80 lab=vdd}
T {wide-swing mirror, 31 um2 at W/L 1/16:
about 0.4 mV of the offset sigma} 720 485 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 440 0 0 {name=MPM2 l=22.4u w=1.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.476p ad=0.476p ps=3.48u pd=3.48u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1060 410 0 1 {name=l81 lab=vdd}
C {lab_pin.sym} 1060 470 0 1 {name=l82 lab=m2}
C {lab_pin.sym} 1020 440 0 0 {name=l83 lab=fl}
C {lab_pin.sym} 1060 440 0 1 {name=l84 lab=vdd}
T {wide-swing mirror, matched to MPM1} 980 485 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 440 0 0 {name=MHN l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.051p ad=0.051p ps=0.98u pd=0.98u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1320 410 0 1 {name=l85 lab=vh}
C {lab_pin.sym} 1320 470 0 1 {name=l86 lab=ota}
C {lab_pin.sym} 1280 440 0 0 {name=l87 lab=window}
C {lab_pin.sym} 1320 440 0 1 {name=l88 lab=vss}
T {hold switch, both ends near Vh when off,
smallest size, as its channel charge
lands on C_H at every window} 1240 485 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 440 0 0 {name=MHP l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.051p ad=0.051p ps=0.98u pd=0.98u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1580 410 0 1 {name=l89 lab=ota}
C {lab_pin.sym} 1580 470 0 1 {name=l90 lab=vh}
C {lab_pin.sym} 1540 440 0 0 {name=l91 lab=window_b}
C {lab_pin.sym} 1580 440 0 1 {name=l92 lab=vdd}
T {hold switch P half, equal size,
so the halves cancel near mid-rail} 1500 485 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1820 440 0 0 {name=MKN l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.102p ad=0.102p ps=1.28u pd=1.28u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1840 410 0 1 {name=l93 lab=guard}
C {lab_pin.sym} 1840 470 0 1 {name=l94 lab=ota}
C {lab_pin.sym} 1800 440 0 0 {name=l95 lab=window_b}
C {lab_pin.sym} 1840 440 0 1 {name=l96 lab=vss}
T {parks the output on the guard} 1760 485 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 660 0 0 {name=MKP l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.102p ad=0.102p ps=1.28u pd=1.28u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 630 0 1 {name=l97 lab=ota}
C {lab_pin.sym} 20 690 0 1 {name=l98 lab=guard}
C {lab_pin.sym} -20 660 0 0 {name=l99 lab=window}
C {lab_pin.sym} 20 660 0 1 {name=l100 lab=vdd}
T {park switch P half} -60 705 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 660 0 0 {name=MGT l=10u w=0.75u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.255p ad=0.255p ps=2.18u pd=2.18u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 280 630 0 1 {name=l101 lab=gt}
C {lab_pin.sym} 280 690 0 1 {name=l102 lab=vss}
C {lab_pin.sym} 240 660 0 0 {name=l103 lab=nba}
C {lab_pin.sym} 280 660 0 1 {name=l104 lab=vss}
T {guard tail 150 nA, 1.4 times the
OTA tail it must absorb when parked} 200 705 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 660 0 0 {name=MG1 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.68p ad=0.68p ps=4.68u pd=4.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 540 630 0 1 {name=l105 lab=gm1}
C {lab_pin.sym} 540 690 0 1 {name=l106 lab=gt}
C {lab_pin.sym} 500 660 0 0 {name=l107 lab=vh}
C {lab_pin.sym} 540 660 0 1 {name=l108 lab=vss}
T {guard input, follows Vh} 460 705 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 660 0 0 {name=MG2 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.68p ad=0.68p ps=4.68u pd=4.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 800 630 0 1 {name=l109 lab=guard}
C {lab_pin.sym} 800 690 0 1 {name=l110 lab=gt}
C {lab_pin.sym} 760 660 0 0 {name=l111 lab=guard}
C {lab_pin.sym} 800 660 0 1 {name=l112 lab=vss}
T {guard feedback input} 720 705 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 660 0 0 {name=MGL1 l=4u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.17p ad=0.17p ps=1.68u pd=1.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1060 630 0 1 {name=l113 lab=vdd}
C {lab_pin.sym} 1060 690 0 1 {name=l114 lab=gm1}
C {lab_pin.sym} 1020 660 0 0 {name=l115 lab=gm1}
C {lab_pin.sym} 1060 660 0 1 {name=l116 lab=vdd}
T {guard mirror load} 980 705 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 660 0 0 {name=MGL2 l=4u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.17p ad=0.17p ps=1.68u pd=1.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1320 630 0 1 {name=l117 lab=vdd}
C {lab_pin.sym} 1320 690 0 1 {name=l118 lab=guard}
C {lab_pin.sym} 1280 660 0 0 {name=l119 lab=gm1}
C {lab_pin.sym} 1320 660 0 1 {name=l120 lab=vdd}
T {guard mirror load} 1240 705 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 660 0 0 {name=MREP l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.68p ad=0.68p ps=4.68u pd=4.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1580 630 0 1 {name=l121 lab=pre}
C {lab_pin.sym} 1580 690 0 1 {name=l122 lab=pdeg}
C {lab_pin.sym} 1540 660 0 0 {name=l123 lab=pre}
C {lab_pin.sym} 1580 660 0 1 {name=l124 lab=vss}
T {replica of the VCO tuning device} 1500 705 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1820 660 0 0 {name=RREP w=0.5e-6 l=390e-6 model=rppd body=vss spiceprefix=X b=19 m=1}
C {lab_pin.sym} 1820 630 0 1 {name=l125 lab=pdeg}
C {lab_pin.sym} 1820 690 0 1 {name=l126 lab=vss}
T {replica of the VCO degeneration RS} 1760 705 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 880 0 0 {name=MSE1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.102p ad=0.102p ps=1.28u pd=1.28u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 850 0 1 {name=l127 lab=nbp}
C {lab_pin.sym} 20 910 0 1 {name=l128 lab=nba}
C {lab_pin.sym} -20 880 0 0 {name=l129 lab=init}
C {lab_pin.sym} 20 880 0 1 {name=l130 lab=vss}
T {passes the sink bias in init} -60 925 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 880 0 0 {name=MSE2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.102p ad=0.102p ps=1.28u pd=1.28u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 280 850 0 1 {name=l131 lab=nbp}
C {lab_pin.sym} 280 910 0 1 {name=l132 lab=vss}
C {lab_pin.sym} 240 880 0 0 {name=l133 lab=init_b}
C {lab_pin.sym} 280 880 0 1 {name=l134 lab=vss}
T {turns the tail off after init} 200 925 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 880 0 0 {name=MBT l=10u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=1.7p ad=1.7p ps=10.68u pd=10.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 540 850 0 1 {name=l135 lab=bt}
C {lab_pin.sym} 540 910 0 1 {name=l136 lab=vss}
C {lab_pin.sym} 500 880 0 0 {name=l137 lab=nbp}
C {lab_pin.sym} 540 880 0 1 {name=l138 lab=vss}
T {tail 1 uA while init is high, presets C_H in about 2 us} 460 925 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 880 0 0 {name=MB1 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.68p ad=0.68p ps=4.68u pd=4.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 800 850 0 1 {name=l139 lab=bm}
C {lab_pin.sym} 800 910 0 1 {name=l140 lab=bt}
C {lab_pin.sym} 760 880 0 0 {name=l141 lab=pre}
C {lab_pin.sym} 800 880 0 1 {name=l142 lab=vss}
T {preset buffer input} 720 925 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 880 0 0 {name=MB2 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.68p ad=0.68p ps=4.68u pd=4.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1060 850 0 1 {name=l143 lab=bout}
C {lab_pin.sym} 1060 910 0 1 {name=l144 lab=bt}
C {lab_pin.sym} 1020 880 0 0 {name=l145 lab=vh}
C {lab_pin.sym} 1060 880 0 1 {name=l146 lab=vss}
T {preset buffer feedback from Vh} 980 925 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 880 0 0 {name=MBL1 l=1u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1320 850 0 1 {name=l147 lab=vdd}
C {lab_pin.sym} 1320 910 0 1 {name=l148 lab=bm}
C {lab_pin.sym} 1280 880 0 0 {name=l149 lab=bm}
C {lab_pin.sym} 1320 880 0 1 {name=l150 lab=vdd}
T {preset buffer mirror load} 1240 925 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 880 0 0 {name=MBL2 l=1u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1580 850 0 1 {name=l151 lab=vdd}
C {lab_pin.sym} 1580 910 0 1 {name=l152 lab=bout}
C {lab_pin.sym} 1540 880 0 0 {name=l153 lab=bm}
C {lab_pin.sym} 1580 880 0 1 {name=l154 lab=vdd}
T {preset buffer mirror load} 1500 925 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1820 880 0 0 {name=MT1 l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1840 850 0 1 {name=l155 lab=tmid}
C {lab_pin.sym} 1840 910 0 1 {name=l156 lab=bout}
C {lab_pin.sym} 1800 880 0 0 {name=l157 lab=init}
C {lab_pin.sym} 1840 880 0 1 {name=l158 lab=vss}
T {preset T switch, outer} 1760 925 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1100 0 0 {name=MT1P l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 1070 0 1 {name=l159 lab=bout}
C {lab_pin.sym} 20 1130 0 1 {name=l160 lab=tmid}
C {lab_pin.sym} -20 1100 0 0 {name=l161 lab=init_b}
C {lab_pin.sym} 20 1100 0 1 {name=l162 lab=vdd}
T {outer P half for presets near 0.7 V} -60 1145 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 1100 0 0 {name=MT2 l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 280 1070 0 1 {name=l163 lab=vh}
C {lab_pin.sym} 280 1130 0 1 {name=l164 lab=tmid}
C {lab_pin.sym} 240 1100 0 0 {name=l165 lab=init}
C {lab_pin.sym} 280 1100 0 1 {name=l166 lab=vss}
T {preset T switch, inner, guarded} 200 1145 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 1100 0 0 {name=MT2P l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 540 1070 0 1 {name=l167 lab=tmid}
C {lab_pin.sym} 540 1130 0 1 {name=l168 lab=vh}
C {lab_pin.sym} 500 1100 0 0 {name=l169 lab=init_b}
C {lab_pin.sym} 540 1100 0 1 {name=l170 lab=vdd}
T {inner P half} 460 1145 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 1100 0 0 {name=MT3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.102p ad=0.102p ps=1.28u pd=1.28u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 800 1070 0 1 {name=l171 lab=tmid}
C {lab_pin.sym} 800 1130 0 1 {name=l172 lab=guard}
C {lab_pin.sym} 760 1100 0 0 {name=l173 lab=init_b}
C {lab_pin.sym} 800 1100 0 1 {name=l174 lab=vss}
T {guards the T switch middle} 720 1145 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1040 1100 0 0 {name=CH model=cap_cmim w=36.5e-6 l=36.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1040 1070 0 1 {name=l175 lab=vh}
C {lab_pin.sym} 1040 1130 0 1 {name=l176 lab=vss}
T {C_H 2 pF, 50 mV per window at 100 nA} 980 1145 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 1100 0 0 {name=MPNA l=4u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.17p ad=0.17p ps=1.68u pd=1.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1320 1070 0 1 {name=l177 lab=vdd}
C {lab_pin.sym} 1320 1130 0 1 {name=l178 lab=nba}
C {lab_pin.sym} 1280 1100 0 0 {name=l179 lab=ib}
C {lab_pin.sym} 1320 1100 0 1 {name=l180 lab=vdd}
T {50 nA for the bias diode of the
small mirrors, so the large sink
gates do not slow the preset} 1240 1145 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 1100 0 0 {name=MNBA l=10u w=0.25u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.085p ad=0.085p ps=1.18u pd=1.18u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1580 1070 0 1 {name=l181 lab=nba}
C {lab_pin.sym} 1580 1130 0 1 {name=l182 lab=vss}
C {lab_pin.sym} 1540 1100 0 0 {name=l183 lab=nba}
C {lab_pin.sym} 1580 1100 0 1 {name=l184 lab=vss}
T {diode at the L of MNPB, MGT
and the preset tail MBT} 1500 1145 0 0 0.2 0.2 {}
