v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 -160 0 0 {name=p1 lab=A}
C {iopin.sym} -200 -130 0 0 {name=p2 lab=B}
C {ipin.sym} -200 -100 0 0 {name=p3 lab=G}
C {ipin.sym} -200 -70 0 0 {name=p4 lab=GB}
C {iopin.sym} -200 -40 0 0 {name=p5 lab=VDD}
C {iopin.sym} -200 -10 0 0 {name=p6 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 100 0 0 {name=M1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 70 0 1 {name=l1 lab=A}
C {lab_pin.sym} -20 100 0 0 {name=l2 lab=G}
C {lab_pin.sym} 20 130 0 1 {name=l3 lab=B}
C {lab_pin.sym} 20 100 0 1 {name=l4 lab=VSS}
T {2u: carries the low half of the 0.15 to 0.95 V range} 60 90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -100 0 0 {name=M2 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -130 0 1 {name=l5 lab=A}
C {lab_pin.sym} -20 -100 0 0 {name=l6 lab=GB}
C {lab_pin.sym} 20 -70 0 1 {name=l7 lab=B}
C {lab_pin.sym} 20 -100 0 1 {name=l8 lab=VDD}
T {4u: twice the nmos for the weaker hole mobility, so Ron is flat near VCM} 60 -110 0 0 0.2 0.2 {}
