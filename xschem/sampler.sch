v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 -370 0 0 {name=p2 lab=VSS}
C {iopin.sym} -400 -340 0 0 {name=p3 lab=IN}
C {iopin.sym} -400 -310 0 0 {name=p4 lab=OUT}
C {ipin.sym} -400 -280 0 0 {name=p5 lab=PH}
C {ipin.sym} -400 -250 0 0 {name=p6 lab=PHB}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M1 l=0.13u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=OUT}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=G}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=IN}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=BB}
T {8u: about 110 Ohm at slow_cold with 0.95 V of drive, against 400 Ohm} 70 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -300 0 0 {name=M2 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -330 0 1 {name=l5 lab=IN}
C {lab_pin.sym} -20 -300 0 0 {name=l6 lab=PHB}
C {lab_pin.sym} 20 -270 0 1 {name=l7 lab=OUT}
C {lab_pin.sym} 20 -300 0 1 {name=l8 lab=VDD}
T {4u: helps at the top of the range, where the drive of M1 sags} 70 -310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 0 0 0 {name=M3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 -30 0 1 {name=l9 lab=IN}
C {lab_pin.sym} 480 0 0 0 {name=l10 lab=G}
C {lab_pin.sym} 520 30 0 1 {name=l11 lab=BB}
C {lab_pin.sym} 520 0 0 1 {name=l12 lab=BB}
T {1u: BB only carries the gate-node parasitics} 570 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 300 0 0 {name=M4 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 270 0 1 {name=l13 lab=BB}
C {lab_pin.sym} 480 300 0 0 {name=l14 lab=PHB}
C {lab_pin.sym} 520 330 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 520 300 0 1 {name=l16 lab=VSS}
T {2u: BB falls fast when PH falls and takes G below threshold} 570 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -300 0 0 {name=M5 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 -330 0 1 {name=l17 lab=BT}
C {lab_pin.sym} 980 -300 0 0 {name=l18 lab=G}
C {lab_pin.sym} 1020 -270 0 1 {name=l19 lab=VDD}
C {lab_pin.sym} 1020 -300 0 1 {name=l20 lab=BT}
T {1u: recharges C1 within the 12.5 ns hold} 1070 -310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 0 0 0 {name=M6 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 -30 0 1 {name=l21 lab=BT}
C {lab_pin.sym} 980 0 0 0 {name=l22 lab=Z}
C {lab_pin.sym} 1020 30 0 1 {name=l23 lab=G}
C {lab_pin.sym} 1020 0 0 1 {name=l24 lab=BT}
T {2u: G within 10% of full drive 0.4 ns after PH at slow_cold} 1070 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 -300 0 0 {name=M7 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 -330 0 1 {name=l25 lab=VDD}
C {lab_pin.sym} 1480 -300 0 0 {name=l26 lab=PH}
C {lab_pin.sym} 1520 -270 0 1 {name=l27 lab=Z}
C {lab_pin.sym} 1520 -300 0 1 {name=l28 lab=VDD}
T {0.5u: holds M6 off while C1 recharges} 1570 -310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 0 0 0 {name=M8 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 -30 0 1 {name=l29 lab=Z}
C {lab_pin.sym} 1480 0 0 0 {name=l30 lab=PH}
C {lab_pin.sym} 1520 30 0 1 {name=l31 lab=BB}
C {lab_pin.sym} 1520 0 0 1 {name=l32 lab=VSS}
T {0.5u: turns M6 on at the PH edge} 1570 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 300 0 0 {name=M9 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 270 0 1 {name=l33 lab=Z}
C {lab_pin.sym} 1480 300 0 0 {name=l34 lab=G}
C {lab_pin.sym} 1520 330 0 1 {name=l35 lab=BB}
C {lab_pin.sym} 1520 300 0 1 {name=l36 lab=BB}
T {0.5u: keeps the gate of M6 at BB once G is up} 1570 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 0 0 0 {name=M10 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 -30 0 1 {name=l37 lab=G}
C {lab_pin.sym} 1980 0 0 0 {name=l38 lab=VDD}
C {lab_pin.sym} 2020 30 0 1 {name=l39 lab=K}
C {lab_pin.sym} 2020 0 0 1 {name=l40 lab=BB}
T {2u: cascode, wide so K follows G down} 2070 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 300 0 0 {name=M11 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 270 0 1 {name=l41 lab=K}
C {lab_pin.sym} 1980 300 0 0 {name=l42 lab=PHB}
C {lab_pin.sym} 2020 330 0 1 {name=l43 lab=VSS}
C {lab_pin.sym} 2020 300 0 1 {name=l44 lab=VSS}
T {0.5u: narrow so K never runs 1.5 V below G} 2070 290 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2500 0 0 0 {name=C1 model=cap_cmim w=12e-6 l=12e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2500 -30 0 1 {name=l45 lab=BT}
C {lab_pin.sym} 2500 30 0 1 {name=l46 lab=BB}
T {12u x 12u, about 220 fF: ten times the G-node parasitics, so the drive stays within 4% of VDD over the range} 2570 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/isolbox.sym} 2500 400 0 0 {name=D1 model=isolbox l=8u w=12u spiceprefix=X}
C {lab_pin.sym} 2500 340 0 1 {name=l47 lab=BB}
C {lab_pin.sym} 2500 400 0 1 {name=l48 lab=VDD}
C {lab_pin.sym} 2500 460 0 1 {name=l49 lab=VSS}
T {isolated p-well of M1, M3, M9 and M10} 2570 390 0 0 0.2 0.2 {}
T {input switch} 0 -450 0 0 0.25 0.25 {}
T {bootstrap} 500 -450 0 0 0.25 0.25 {}
T {M1, M3, M9 and M10 sit in one isolated p-well tied to BB, which follows IN while tracking
and VSS in hold. The boosted G then stays under the 1.5 V rating against every terminal,
and M1 has no body effect.} 0 600 0 0 0.25 0.25 {}
