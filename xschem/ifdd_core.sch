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
T {STEERING} -40 -80 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MN1 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.051p ad=0.051p ps=0.98u pd=0.98u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=c1}
C {lab_pin.sym} 20 30 0 1 {name=l2 lab=itvc}
C {lab_pin.sym} -20 0 0 0 {name=l3 lab=chg1}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vss}
T {steer N, minimum size for least leakage: while
C1 ramps, the off MN2 leaks up to 0.2 nA
from itvc into C2 at ff_hot} -60 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 0 0 0 {name=MP1 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.051p ad=0.051p ps=0.98u pd=0.98u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 320 -30 0 1 {name=l5 lab=itvc}
C {lab_pin.sym} 320 30 0 1 {name=l6 lab=c1}
C {lab_pin.sym} 280 0 0 0 {name=l7 lab=chg1_b}
C {lab_pin.sym} 320 0 0 1 {name=l8 lab=vdd}
T {steer P, same gate area as MN1,
cancels its gate kick} 240 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 0 0 0 {name=MN2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.051p ad=0.051p ps=0.98u pd=0.98u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 620 -30 0 1 {name=l9 lab=c2}
C {lab_pin.sym} 620 30 0 1 {name=l10 lab=itvc}
C {lab_pin.sym} 580 0 0 0 {name=l11 lab=chg2}
C {lab_pin.sym} 620 0 0 1 {name=l12 lab=vss}
T {steer N, copy of MN1} 540 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 0 0 0 {name=MP2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.051p ad=0.051p ps=0.98u pd=0.98u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 920 -30 0 1 {name=l13 lab=itvc}
C {lab_pin.sym} 920 30 0 1 {name=l14 lab=c2}
C {lab_pin.sym} 880 0 0 0 {name=l15 lab=chg2_b}
C {lab_pin.sym} 920 0 0 1 {name=l16 lab=vdd}
T {steer P, copy of MP1} 840 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 0 0 0 {name=MND l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.051p ad=0.051p ps=0.98u pd=0.98u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1220 -30 0 1 {name=l17 lab=vss}
C {lab_pin.sym} 1220 30 0 1 {name=l18 lab=itvc}
C {lab_pin.sym} 1180 0 0 0 {name=l19 lab=dump}
C {lab_pin.sym} 1220 0 0 1 {name=l20 lab=vss}
T {dump to vss: holds itvc within a few mV
of the ramps' start, so no ramp
inherits the voltage of the one before} 1140 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 0 0 0 {name=MPD l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.051p ad=0.051p ps=0.98u pd=0.98u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1520 -30 0 1 {name=l21 lab=itvc}
C {lab_pin.sym} 1520 30 0 1 {name=l22 lab=vss}
C {lab_pin.sym} 1480 0 0 0 {name=l23 lab=dump_b}
C {lab_pin.sym} 1520 0 0 1 {name=l24 lab=vdd}
T {never conducts at 0 V,
cancels the gate kick of MND} 1440 45 0 0 0.2 0.2 {}
T {SHARE, C1 TO C3 AND C2 TO C4} -40 140 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 220 0 0 {name=MNS3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.102p ad=0.102p ps=1.28u pd=1.28u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 190 0 1 {name=l25 lab=c3}
C {lab_pin.sym} 20 250 0 1 {name=l26 lab=c1}
C {lab_pin.sym} -20 220 0 0 {name=l27 lab=share1}
C {lab_pin.sym} 20 220 0 1 {name=l28 lab=vss}
T {share N, short for low injection} -60 265 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 220 0 0 {name=MPS3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.102p ad=0.102p ps=1.28u pd=1.28u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 320 190 0 1 {name=l29 lab=c1}
C {lab_pin.sym} 320 250 0 1 {name=l30 lab=c3}
C {lab_pin.sym} 280 220 0 0 {name=l31 lab=share1_b}
C {lab_pin.sym} 320 220 0 1 {name=l32 lab=vdd}
T {share P, cancels part of the N injection} 240 265 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 220 0 0 {name=MNX3 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.051p ad=0.051p ps=0.98u pd=0.98u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 620 190 0 1 {name=l33 lab=c3}
C {lab_pin.sym} 620 250 0 1 {name=l34 lab=c3}
C {lab_pin.sym} 580 220 0 0 {name=l35 lab=share1_b}
C {lab_pin.sym} 620 220 0 1 {name=l36 lab=vss}
T {dummy, half of MNS3,
takes back its charge on C3} 540 265 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 220 0 0 {name=MPX3 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.051p ad=0.051p ps=0.98u pd=0.98u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 920 190 0 1 {name=l37 lab=c3}
C {lab_pin.sym} 920 250 0 1 {name=l38 lab=c3}
C {lab_pin.sym} 880 220 0 0 {name=l39 lab=share1}
C {lab_pin.sym} 920 220 0 1 {name=l40 lab=vdd}
T {dummy, half of MPS3} 840 265 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 220 0 0 {name=MNS4 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.102p ad=0.102p ps=1.28u pd=1.28u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1220 190 0 1 {name=l41 lab=c4}
C {lab_pin.sym} 1220 250 0 1 {name=l42 lab=c2}
C {lab_pin.sym} 1180 220 0 0 {name=l43 lab=share2}
C {lab_pin.sym} 1220 220 0 1 {name=l44 lab=vss}
T {copy of MNS3, so C4
gets the charge C3 gets} 1140 265 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 220 0 0 {name=MPS4 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.102p ad=0.102p ps=1.28u pd=1.28u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1520 190 0 1 {name=l45 lab=c2}
C {lab_pin.sym} 1520 250 0 1 {name=l46 lab=c4}
C {lab_pin.sym} 1480 220 0 0 {name=l47 lab=share2_b}
C {lab_pin.sym} 1520 220 0 1 {name=l48 lab=vdd}
T {copy of MPS3} 1440 265 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 220 0 0 {name=MNX4 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.051p ad=0.051p ps=0.98u pd=0.98u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1820 190 0 1 {name=l49 lab=c4}
C {lab_pin.sym} 1820 250 0 1 {name=l50 lab=c4}
C {lab_pin.sym} 1780 220 0 0 {name=l51 lab=share2_b}
C {lab_pin.sym} 1820 220 0 1 {name=l52 lab=vss}
T {copy of MNX3} 1740 265 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 220 0 0 {name=MPX4 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.051p ad=0.051p ps=0.98u pd=0.98u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2120 190 0 1 {name=l53 lab=c4}
C {lab_pin.sym} 2120 250 0 1 {name=l54 lab=c4}
C {lab_pin.sym} 2080 220 0 0 {name=l55 lab=share2}
C {lab_pin.sym} 2120 220 0 1 {name=l56 lab=vdd}
T {copy of MPX3} 2040 265 0 0 0.2 0.2 {}
T {CLEAR} -40 360 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 440 0 0 {name=MR1A l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.051p ad=0.051p ps=0.98u pd=0.98u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 410 0 1 {name=l57 lab=c1}
C {lab_pin.sym} 20 470 0 1 {name=l58 lab=clear1_mid}
C {lab_pin.sym} -20 440 0 0 {name=l59 lab=clear1}
C {lab_pin.sym} 20 440 0 1 {name=l60 lab=vss}
T {stacked pair at L=0.13u: 0.08 nA at 0.56 V
and ff_hot, against 0.2 nA for one device
and 2.3 nA for 0.3/0.5u (halo implants
raise Vt at short L). Holding the gate below
vss would need a negative supply} -60 485 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 440 0 0 {name=MR1B l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.051p ad=0.051p ps=0.98u pd=0.98u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 320 410 0 1 {name=l61 lab=clear1_mid}
C {lab_pin.sym} 320 470 0 1 {name=l62 lab=vss}
C {lab_pin.sym} 280 440 0 0 {name=l63 lab=clear1}
C {lab_pin.sym} 320 440 0 1 {name=l64 lab=vss}
T {lower device of the stack} 240 485 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 440 0 0 {name=MR2A l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.051p ad=0.051p ps=0.98u pd=0.98u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 620 410 0 1 {name=l65 lab=c2}
C {lab_pin.sym} 620 470 0 1 {name=l66 lab=clear2_mid}
C {lab_pin.sym} 580 440 0 0 {name=l67 lab=clear2}
C {lab_pin.sym} 620 440 0 1 {name=l68 lab=vss}
T {copy of MR1A} 540 485 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 440 0 0 {name=MR2B l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.051p ad=0.051p ps=0.98u pd=0.98u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 920 410 0 1 {name=l69 lab=clear2_mid}
C {lab_pin.sym} 920 470 0 1 {name=l70 lab=vss}
C {lab_pin.sym} 880 440 0 0 {name=l71 lab=clear2}
C {lab_pin.sym} 920 440 0 1 {name=l72 lab=vss}
T {copy of MR1B} 840 485 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 440 0 0 {name=MR3A l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.051p ad=0.051p ps=0.98u pd=0.98u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1220 410 0 1 {name=l73 lab=c3}
C {lab_pin.sym} 1220 470 0 1 {name=l74 lab=clear3_mid}
C {lab_pin.sym} 1180 440 0 0 {name=l75 lab=clear34}
C {lab_pin.sym} 1220 440 0 1 {name=l76 lab=vss}
T {C3 holds for a whole frame,
so it gets the same stack} 1140 485 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 440 0 0 {name=MR3B l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.051p ad=0.051p ps=0.98u pd=0.98u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1520 410 0 1 {name=l77 lab=clear3_mid}
C {lab_pin.sym} 1520 470 0 1 {name=l78 lab=vss}
C {lab_pin.sym} 1480 440 0 0 {name=l79 lab=clear34}
C {lab_pin.sym} 1520 440 0 1 {name=l80 lab=vss}
T {lower device of the stack} 1440 485 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 440 0 0 {name=MR4A l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.051p ad=0.051p ps=0.98u pd=0.98u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1820 410 0 1 {name=l81 lab=c4}
C {lab_pin.sym} 1820 470 0 1 {name=l82 lab=clear4_mid}
C {lab_pin.sym} 1780 440 0 0 {name=l83 lab=clear34}
C {lab_pin.sym} 1820 440 0 1 {name=l84 lab=vss}
T {copy of MR3A} 1740 485 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 440 0 0 {name=MR4B l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.051p ad=0.051p ps=0.98u pd=0.98u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2120 410 0 1 {name=l85 lab=clear4_mid}
C {lab_pin.sym} 2120 470 0 1 {name=l86 lab=vss}
C {lab_pin.sym} 2080 440 0 0 {name=l87 lab=clear34}
C {lab_pin.sym} 2120 440 0 1 {name=l88 lab=vss}
T {copy of MR3B} 2040 485 0 0 0.2 0.2 {}
