v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 0 0 0 {name=p0 lab=vdd}
C {iopin.sym} -400 20 0 0 {name=p1 lab=vss}
C {iopin.sym} -400 40 0 0 {name=p2 lab=ib}
C {iopin.sym} -400 60 0 0 {name=p3 lab=itvc}
T {REFERENCE, 2 UNITS} -40 -80 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MREF1 l=8u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.68p ad=0.68p ps=4.68u pd=4.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} 20 30 0 1 {name=l2 lab=reference_mid}
C {lab_pin.sym} -20 0 0 0 {name=l3 lab=ib}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vdd}
T {L=8u for mirror matching,
50 nA a unit} -60 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 0 0 0 {name=MREF2 l=8u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.68p ad=0.68p ps=4.68u pd=4.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 320 -30 0 1 {name=l5 lab=vdd}
C {lab_pin.sym} 320 30 0 1 {name=l6 lab=reference_mid}
C {lab_pin.sym} 280 0 0 0 {name=l7 lab=ib}
C {lab_pin.sym} 320 0 0 1 {name=l8 lab=vdd}
T {reference unit} 240 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 0 0 0 {name=MREFCASC1 l=1u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=2.72p ad=2.72p ps=16.68u pd=16.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 620 -30 0 1 {name=l9 lab=reference_mid}
C {lab_pin.sym} 620 30 0 1 {name=l10 lab=ib}
C {lab_pin.sym} 580 0 0 0 {name=l11 lab=ib}
C {lab_pin.sym} 620 0 0 1 {name=l12 lab=vdd}
T {self-cascode, W/L 32 times the
unit, holds the unit near Ut ln33} 540 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 0 0 0 {name=MREFCASC2 l=1u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=2.72p ad=2.72p ps=16.68u pd=16.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 920 -30 0 1 {name=l13 lab=reference_mid}
C {lab_pin.sym} 920 30 0 1 {name=l14 lab=ib}
C {lab_pin.sym} 880 0 0 0 {name=l15 lab=ib}
C {lab_pin.sym} 920 0 0 1 {name=l16 lab=vdd}
T {reference cascode} 840 45 0 0 0.2 0.2 {}
T {OUTPUT, 3 UNITS} -40 140 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 220 0 0 {name=MOUT1 l=8u w=2.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.731p ad=0.731p ps=4.98u pd=4.98u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 190 0 1 {name=l17 lab=vdd}
C {lab_pin.sym} 20 250 0 1 {name=l18 lab=output_mid}
C {lab_pin.sym} -20 220 0 0 {name=l19 lab=ib}
C {lab_pin.sym} 20 220 0 1 {name=l20 lab=vdd}
T {three units of W=2.15u give 1.6 ib,
about 158 nA, so K is 0.4 V/us on
375 fF at tt. More units would add
cascode drains, 7 fF each, on itvc} -60 265 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 220 0 0 {name=MOUT2 l=8u w=2.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.731p ad=0.731p ps=4.98u pd=4.98u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 320 190 0 1 {name=l21 lab=vdd}
C {lab_pin.sym} 320 250 0 1 {name=l22 lab=output_mid}
C {lab_pin.sym} 280 220 0 0 {name=l23 lab=ib}
C {lab_pin.sym} 320 220 0 1 {name=l24 lab=vdd}
T {output unit} 240 265 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 220 0 0 {name=MOUT3 l=8u w=2.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.731p ad=0.731p ps=4.98u pd=4.98u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 620 190 0 1 {name=l25 lab=vdd}
C {lab_pin.sym} 620 250 0 1 {name=l26 lab=output_mid}
C {lab_pin.sym} 580 220 0 0 {name=l27 lab=ib}
C {lab_pin.sym} 620 220 0 1 {name=l28 lab=vdd}
T {output unit} 540 265 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 220 0 0 {name=MOUTCASC1 l=1u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=2.72p ad=2.72p ps=16.68u pd=16.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 920 190 0 1 {name=l29 lab=output_mid}
C {lab_pin.sym} 920 250 0 1 {name=l30 lab=itvc}
C {lab_pin.sym} 880 220 0 0 {name=l31 lab=ib}
C {lab_pin.sym} 920 220 0 1 {name=l32 lab=vdd}
T {self-cascode keeps the source
saturated up to vdd - 0.25 V} 840 265 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 220 0 0 {name=MOUTCASC2 l=1u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=2.72p ad=2.72p ps=16.68u pd=16.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1220 190 0 1 {name=l33 lab=output_mid}
C {lab_pin.sym} 1220 250 0 1 {name=l34 lab=itvc}
C {lab_pin.sym} 1180 220 0 0 {name=l35 lab=ib}
C {lab_pin.sym} 1220 220 0 1 {name=l36 lab=vdd}
T {output cascode} 1140 265 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 440 0 0 {name=MOUTCASC3 l=1u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=2.72p ad=2.72p ps=16.68u pd=16.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 410 0 1 {name=l37 lab=output_mid}
C {lab_pin.sym} 20 470 0 1 {name=l38 lab=itvc}
C {lab_pin.sym} -20 440 0 0 {name=l39 lab=ib}
C {lab_pin.sym} 20 440 0 1 {name=l40 lab=vdd}
T {output cascode} -60 485 0 0 0.2 0.2 {}
