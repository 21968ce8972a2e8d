v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -300 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -400 -270 0 0 {name=p2 lab=vss}
C {devices/iopin.sym} -400 -240 0 0 {name=p3 lab=ib}
C {devices/iopin.sym} -400 -210 0 0 {name=p4 lab=itvc}
T {REFERENCE, 2 UNITS} -40 -200 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -80 0 0 {name=MREF1 l=8u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.68p ad=0.68p ps=4.68u pd=4.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 20 -110 0 1 {name=l5 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -20 -80 0 0 {name=l6 sig_type=std_logic lab=ib}
C {devices/lab_pin.sym} 20 -50 0 1 {name=l7 sig_type=std_logic lab=reference_mid}
C {devices/lab_pin.sym} 20 -80 0 1 {name=l8 sig_type=std_logic lab=vdd}
T {L=8u for mirror matching, 50
nA a unit} -40 -35 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 120 0 0 {name=MREFCASC1 l=1u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=2.72p ad=2.72p ps=16.68u pd=16.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 20 90 0 1 {name=l9 sig_type=std_logic lab=reference_mid}
C {devices/lab_pin.sym} -20 120 0 0 {name=l10 sig_type=std_logic lab=ib}
C {devices/lab_pin.sym} 20 150 0 1 {name=l11 sig_type=std_logic lab=ib}
C {devices/lab_pin.sym} 20 120 0 1 {name=l12 sig_type=std_logic lab=vdd}
T {self-cascode, W/L 32 times the
unit, holds the unit near Ut
ln33} -40 165 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -80 0 0 {name=MREF2 l=8u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.68p ad=0.68p ps=4.68u pd=4.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 320 -110 0 1 {name=l13 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 280 -80 0 0 {name=l14 sig_type=std_logic lab=ib}
C {devices/lab_pin.sym} 320 -50 0 1 {name=l15 sig_type=std_logic lab=reference_mid}
C {devices/lab_pin.sym} 320 -80 0 1 {name=l16 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 120 0 0 {name=MREFCASC2 l=1u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=2.72p ad=2.72p ps=16.68u pd=16.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 320 90 0 1 {name=l17 sig_type=std_logic lab=reference_mid}
C {devices/lab_pin.sym} 280 120 0 0 {name=l18 sig_type=std_logic lab=ib}
C {devices/lab_pin.sym} 320 150 0 1 {name=l19 sig_type=std_logic lab=ib}
C {devices/lab_pin.sym} 320 120 0 1 {name=l20 sig_type=std_logic lab=vdd}
T {OUTPUT, 3 UNITS} 760 -200 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -80 0 0 {name=MOUT1 l=8u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.68p ad=0.68p ps=4.68u pd=4.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 820 -110 0 1 {name=l21 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 780 -80 0 0 {name=l22 sig_type=std_logic lab=ib}
C {devices/lab_pin.sym} 820 -50 0 1 {name=l23 sig_type=std_logic lab=output_mid}
C {devices/lab_pin.sym} 820 -80 0 1 {name=l24 sig_type=std_logic lab=vdd}
T {three units give 1.5 Iu, about
150 nA} 760 -35 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 120 0 0 {name=MOUTCASC1 l=1u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=2.72p ad=2.72p ps=16.68u pd=16.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 820 90 0 1 {name=l25 sig_type=std_logic lab=output_mid}
C {devices/lab_pin.sym} 780 120 0 0 {name=l26 sig_type=std_logic lab=ib}
C {devices/lab_pin.sym} 820 150 0 1 {name=l27 sig_type=std_logic lab=itvc}
C {devices/lab_pin.sym} 820 120 0 1 {name=l28 sig_type=std_logic lab=vdd}
T {self-cascode keeps the source
saturated up to vdd - 0.25 V} 760 165 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 -80 0 0 {name=MOUT2 l=8u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.68p ad=0.68p ps=4.68u pd=4.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 1120 -110 0 1 {name=l29 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1080 -80 0 0 {name=l30 sig_type=std_logic lab=ib}
C {devices/lab_pin.sym} 1120 -50 0 1 {name=l31 sig_type=std_logic lab=output_mid}
C {devices/lab_pin.sym} 1120 -80 0 1 {name=l32 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 120 0 0 {name=MOUTCASC2 l=1u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=2.72p ad=2.72p ps=16.68u pd=16.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 1120 90 0 1 {name=l33 sig_type=std_logic lab=output_mid}
C {devices/lab_pin.sym} 1080 120 0 0 {name=l34 sig_type=std_logic lab=ib}
C {devices/lab_pin.sym} 1120 150 0 1 {name=l35 sig_type=std_logic lab=itvc}
C {devices/lab_pin.sym} 1120 120 0 1 {name=l36 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 -80 0 0 {name=MOUT3 l=8u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.68p ad=0.68p ps=4.68u pd=4.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 1420 -110 0 1 {name=l37 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1380 -80 0 0 {name=l38 sig_type=std_logic lab=ib}
C {devices/lab_pin.sym} 1420 -50 0 1 {name=l39 sig_type=std_logic lab=output_mid}
C {devices/lab_pin.sym} 1420 -80 0 1 {name=l40 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 120 0 0 {name=MOUTCASC3 l=1u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=2.72p ad=2.72p ps=16.68u pd=16.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 1420 90 0 1 {name=l41 sig_type=std_logic lab=output_mid}
C {devices/lab_pin.sym} 1380 120 0 0 {name=l42 sig_type=std_logic lab=ib}
C {devices/lab_pin.sym} 1420 150 0 1 {name=l43 sig_type=std_logic lab=itvc}
C {devices/lab_pin.sym} 1420 120 0 1 {name=l44 sig_type=std_logic lab=vdd}
