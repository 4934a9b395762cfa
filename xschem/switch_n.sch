v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 -160 0 0 {name=p1 lab=A}
C {iopin.sym} -200 -130 0 0 {name=p2 lab=B}
C {ipin.sym} -200 -100 0 0 {name=p3 lab=G}
C {iopin.sym} -200 -70 0 0 {name=p4 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=A}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=G}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=B}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VSS}
T {2u: about 700 Ohm at 0.3 V and slow_cold, under T/20 with Cs1} 60 -10 0 0 0.2 0.2 {}
