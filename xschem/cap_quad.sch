v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 0 0 0 {name=p0 lab=c1}
C {iopin.sym} -400 20 0 0 {name=p1 lab=c2}
C {iopin.sym} -400 40 0 0 {name=p2 lab=c3}
C {iopin.sym} -400 60 0 0 {name=p3 lab=c4}
C {iopin.sym} -400 80 0 0 {name=p4 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 0 0 0 0 {name=C1 model=cap_cmim w=15.76e-6 l=15.76e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 -30 0 1 {name=l1 lab=c1}
C {lab_pin.sym} 0 30 0 1 {name=l2 lab=vss}
T {C1 375 fF, 248 um2 unit, sigma(C1-C2) 0.09%} -60 45 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 260 0 0 0 {name=C2 model=cap_cmim w=15.76e-6 l=15.76e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 260 -30 0 1 {name=l3 lab=c2}
C {lab_pin.sym} 260 30 0 1 {name=l4 lab=vss}
T {C2 375 fF, 248 um2 unit, sigma(C1-C2) 0.09%} 200 45 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 520 0 0 0 {name=C3 model=cap_cmim w=15.76e-6 l=15.76e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 520 -30 0 1 {name=l5 lab=c3}
C {lab_pin.sym} 520 30 0 1 {name=l6 lab=vss}
T {C3 375 fF, 248 um2 unit, sigma(C1-C2) 0.09%} 460 45 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 780 0 0 0 {name=C4 model=cap_cmim w=15.76e-6 l=15.76e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 780 -30 0 1 {name=l7 lab=c4}
C {lab_pin.sym} 780 30 0 1 {name=l8 lab=vss}
T {C4 375 fF, 248 um2 unit, sigma(C1-C2) 0.09%} 720 45 0 0 0.2 0.2 {}
