v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 -370 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 -340 0 0 {name=p3 lab=INAP}
C {ipin.sym} -400 -310 0 0 {name=p4 lab=INAN}
C {ipin.sym} -400 -280 0 0 {name=p5 lab=INBP}
C {ipin.sym} -400 -250 0 0 {name=p6 lab=INBN}
C {ipin.sym} -400 -220 0 0 {name=p7 lab=SEL}
C {ipin.sym} -400 -190 0 0 {name=p8 lab=SELB}
C {ipin.sym} -400 -160 0 0 {name=p9 lab=CK}
C {opin.sym} -400 -130 0 0 {name=p10 lab=Q}
C {opin.sym} -400 -100 0 0 {name=p11 lab=QB}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M1 l=0.13u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=INAP}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=SEL}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=VP}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VSS}
T {6u: with its pmos about 20 kOhm at 0.55 V and slow_cold} 70 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -300 0 0 {name=M2 l=0.13u w=12u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -330 0 1 {name=l5 lab=INAP}
C {lab_pin.sym} -20 -300 0 0 {name=l6 lab=SELB}
C {lab_pin.sym} 20 -270 0 1 {name=l7 lab=VP}
C {lab_pin.sym} 20 -300 0 1 {name=l8 lab=VDD}
T {12u: twice the nmos for hole mobility} 70 -310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 0 0 0 {name=M3 l=0.13u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 1 {name=l9 lab=INAN}
C {lab_pin.sym} 580 0 0 0 {name=l10 lab=SEL}
C {lab_pin.sym} 620 30 0 1 {name=l11 lab=VN}
C {lab_pin.sym} 620 0 0 1 {name=l12 lab=VSS}
T {matched to M1} 670 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -300 0 0 {name=M4 l=0.13u w=12u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -330 0 1 {name=l13 lab=INAN}
C {lab_pin.sym} 580 -300 0 0 {name=l14 lab=SELB}
C {lab_pin.sym} 620 -270 0 1 {name=l15 lab=VN}
C {lab_pin.sym} 620 -300 0 1 {name=l16 lab=VDD}
T {matched to M2} 670 -310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 0 0 0 {name=M5 l=0.13u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 1 {name=l17 lab=INBP}
C {lab_pin.sym} 1180 0 0 0 {name=l18 lab=SELB}
C {lab_pin.sym} 1220 30 0 1 {name=l19 lab=VP}
C {lab_pin.sym} 1220 0 0 1 {name=l20 lab=VSS}
T {matched to M1} 1270 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -300 0 0 {name=M6 l=0.13u w=12u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -330 0 1 {name=l21 lab=INBP}
C {lab_pin.sym} 1180 -300 0 0 {name=l22 lab=SEL}
C {lab_pin.sym} 1220 -270 0 1 {name=l23 lab=VP}
C {lab_pin.sym} 1220 -300 0 1 {name=l24 lab=VDD}
T {matched to M2} 1270 -310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 0 0 0 {name=M7 l=0.13u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 -30 0 1 {name=l25 lab=INBN}
C {lab_pin.sym} 1780 0 0 0 {name=l26 lab=SELB}
C {lab_pin.sym} 1820 30 0 1 {name=l27 lab=VN}
C {lab_pin.sym} 1820 0 0 1 {name=l28 lab=VSS}
T {matched to M1} 1870 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 -300 0 0 {name=M8 l=0.13u w=12u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 -330 0 1 {name=l29 lab=INBN}
C {lab_pin.sym} 1780 -300 0 0 {name=l30 lab=SEL}
C {lab_pin.sym} 1820 -270 0 1 {name=l31 lab=VN}
C {lab_pin.sym} 1820 -300 0 1 {name=l32 lab=VDD}
T {matched to M2} 1870 -310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1200 0 0 {name=M9 l=0.13u w=12u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1170 0 1 {name=l33 lab=TAIL}
C {lab_pin.sym} -20 1200 0 0 {name=l34 lab=CK}
C {lab_pin.sym} 20 1230 0 1 {name=l35 lab=VSS}
C {lab_pin.sym} 20 1200 0 1 {name=l36 lab=VSS}
T {12u: its drop stays small against the pair} 70 1190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 900 0 0 {name=M10 l=0.3u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 870 0 1 {name=l37 lab=DP}
C {lab_pin.sym} -20 900 0 0 {name=l38 lab=VP}
C {lab_pin.sym} 20 930 0 1 {name=l39 lab=TAIL}
C {lab_pin.sym} 20 900 0 1 {name=l40 lab=VSS}
T {4u/0.3u: see note on lengths; wider only loads VP and DP} 70 890 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 900 0 0 {name=M11 l=0.3u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 870 0 1 {name=l41 lab=DN}
C {lab_pin.sym} 580 900 0 0 {name=l42 lab=VN}
C {lab_pin.sym} 620 930 0 1 {name=l43 lab=TAIL}
C {lab_pin.sym} 620 900 0 1 {name=l44 lab=VSS}
T {matched to M10} 670 890 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 600 0 0 {name=M12 l=0.3u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 570 0 1 {name=l45 lab=XP}
C {lab_pin.sym} -20 600 0 0 {name=l46 lab=XN}
C {lab_pin.sym} 20 630 0 1 {name=l47 lab=DP}
C {lab_pin.sym} 20 600 0 1 {name=l48 lab=VSS}
T {0.8u/0.3u: see note on lengths} 70 590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 600 0 0 {name=M13 l=0.3u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 570 0 1 {name=l49 lab=XN}
C {lab_pin.sym} 580 600 0 0 {name=l50 lab=XP}
C {lab_pin.sym} 620 630 0 1 {name=l51 lab=DN}
C {lab_pin.sym} 620 600 0 1 {name=l52 lab=VSS}
T {matched to M12} 670 590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 600 0 0 {name=M14 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 570 0 1 {name=l53 lab=VDD}
C {lab_pin.sym} 1180 600 0 0 {name=l54 lab=XN}
C {lab_pin.sym} 1220 630 0 1 {name=l55 lab=XP}
C {lab_pin.sym} 1220 600 0 1 {name=l56 lab=VDD}
T {0.8u: wider regenerates no faster} 1270 590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 600 0 0 {name=M15 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 570 0 1 {name=l57 lab=VDD}
C {lab_pin.sym} 1780 600 0 0 {name=l58 lab=XP}
C {lab_pin.sym} 1820 630 0 1 {name=l59 lab=XN}
C {lab_pin.sym} 1820 600 0 1 {name=l60 lab=VDD}
T {matched to M14} 1870 590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 900 0 0 {name=M16 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 870 0 1 {name=l61 lab=VDD}
C {lab_pin.sym} 1180 900 0 0 {name=l62 lab=CK}
C {lab_pin.sym} 1220 930 0 1 {name=l63 lab=XP}
C {lab_pin.sym} 1220 900 0 1 {name=l64 lab=VDD}
T {0.3u: resets XP well inside the 6 ns reset half} 1270 890 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 900 0 0 {name=M17 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 870 0 1 {name=l65 lab=VDD}
C {lab_pin.sym} 1780 900 0 0 {name=l66 lab=CK}
C {lab_pin.sym} 1820 930 0 1 {name=l67 lab=XN}
C {lab_pin.sym} 1820 900 0 1 {name=l68 lab=VDD}
T {matched to M16} 1870 890 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1200 0 0 {name=M18 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 1170 0 1 {name=l69 lab=VDD}
C {lab_pin.sym} 1180 1200 0 0 {name=l70 lab=CK}
C {lab_pin.sym} 1220 1230 0 1 {name=l71 lab=DP}
C {lab_pin.sym} 1220 1200 0 1 {name=l72 lab=VDD}
T {0.3u: resets DP so no decision leaves a memory} 1270 1190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 1200 0 0 {name=M19 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 1170 0 1 {name=l73 lab=VDD}
C {lab_pin.sym} 1780 1200 0 0 {name=l74 lab=CK}
C {lab_pin.sym} 1820 1230 0 1 {name=l75 lab=DN}
C {lab_pin.sym} 1820 1200 0 1 {name=l76 lab=VDD}
T {matched to M18} 1870 1190 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 1600 0 0 {name=C1 model=cap_cmim w=1.5e-6 l=1.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 1570 0 1 {name=l77 lab=CK}
C {lab_pin.sym} 0 1630 0 1 {name=l78 lab=VP}
T {1.5u x 1.5u: see note on the lift} 70 1590 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 600 1600 0 0 {name=C2 model=cap_cmim w=1.5e-6 l=1.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 600 1570 0 1 {name=l79 lab=CK}
C {lab_pin.sym} 600 1630 0 1 {name=l80 lab=VN}
T {matched to C1} 670 1590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2600 -600 0 0 {name=M32 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2620 -630 0 1 {name=l81 lab=VDD}
C {lab_pin.sym} 2580 -600 0 0 {name=l82 lab=XP}
C {lab_pin.sym} 2620 -570 0 1 {name=l83 lab=XPB}
C {lab_pin.sym} 2620 -600 0 1 {name=l84 lab=VDD}
T {0.6u over 0.3u: trips early as XP falls} 2670 -610 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 -300 0 0 {name=M33 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2620 -330 0 1 {name=l85 lab=XPB}
C {lab_pin.sym} 2580 -300 0 0 {name=l86 lab=XP}
C {lab_pin.sym} 2620 -270 0 1 {name=l87 lab=VSS}
C {lab_pin.sym} 2620 -300 0 1 {name=l88 lab=VSS}
T {0.3u: clears XPB in the reset half} 2670 -310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3600 -600 0 0 {name=M34 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3620 -630 0 1 {name=l89 lab=VDD}
C {lab_pin.sym} 3580 -600 0 0 {name=l90 lab=XN}
C {lab_pin.sym} 3620 -570 0 1 {name=l91 lab=XNB}
C {lab_pin.sym} 3620 -600 0 1 {name=l92 lab=VDD}
T {matched to M32} 3670 -610 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3600 -300 0 0 {name=M35 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3620 -330 0 1 {name=l93 lab=XNB}
C {lab_pin.sym} 3580 -300 0 0 {name=l94 lab=XN}
C {lab_pin.sym} 3620 -270 0 1 {name=l95 lab=VSS}
C {lab_pin.sym} 3620 -300 0 1 {name=l96 lab=VSS}
T {matched to M33} 3670 -310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 300 0 0 {name=M20 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2620 270 0 1 {name=l97 lab=LN}
C {lab_pin.sym} 2580 300 0 0 {name=l98 lab=XPB}
C {lab_pin.sym} 2620 330 0 1 {name=l99 lab=VSS}
C {lab_pin.sym} 2620 300 0 1 {name=l100 lab=VSS}
T {0.8u: pulls LN and Q in one stage each} 2670 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 300 0 0 {name=M21 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3020 270 0 1 {name=l101 lab=LN}
C {lab_pin.sym} 2980 300 0 0 {name=l102 lab=LP}
C {lab_pin.sym} 3020 330 0 1 {name=l103 lab=VSS}
C {lab_pin.sym} 3020 300 0 1 {name=l104 lab=VSS}
T {0.8u: as M20} 3070 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2600 0 0 0 {name=M22 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2620 -30 0 1 {name=l105 lab=SN}
C {lab_pin.sym} 2580 0 0 0 {name=l106 lab=LP}
C {lab_pin.sym} 2620 30 0 1 {name=l107 lab=LN}
C {lab_pin.sym} 2620 0 0 1 {name=l108 lab=VDD}
T {2u: series pair, second output within 0.15 ns} 2670 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3000 0 0 0 {name=M23 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3020 -30 0 1 {name=l109 lab=VDD}
C {lab_pin.sym} 2980 0 0 0 {name=l110 lab=XPB}
C {lab_pin.sym} 3020 30 0 1 {name=l111 lab=SN}
C {lab_pin.sym} 3020 0 0 1 {name=l112 lab=VDD}
T {2u: as M22} 3070 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3600 300 0 0 {name=M24 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3620 270 0 1 {name=l113 lab=LP}
C {lab_pin.sym} 3580 300 0 0 {name=l114 lab=XNB}
C {lab_pin.sym} 3620 330 0 1 {name=l115 lab=VSS}
C {lab_pin.sym} 3620 300 0 1 {name=l116 lab=VSS}
T {matched to M20} 3670 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4000 300 0 0 {name=M25 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4020 270 0 1 {name=l117 lab=LP}
C {lab_pin.sym} 3980 300 0 0 {name=l118 lab=LN}
C {lab_pin.sym} 4020 330 0 1 {name=l119 lab=VSS}
C {lab_pin.sym} 4020 300 0 1 {name=l120 lab=VSS}
T {matched to M21} 4070 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3600 0 0 0 {name=M26 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3620 -30 0 1 {name=l121 lab=SP}
C {lab_pin.sym} 3580 0 0 0 {name=l122 lab=LN}
C {lab_pin.sym} 3620 30 0 1 {name=l123 lab=LP}
C {lab_pin.sym} 3620 0 0 1 {name=l124 lab=VDD}
T {matched to M22} 3670 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4000 0 0 0 {name=M27 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4020 -30 0 1 {name=l125 lab=VDD}
C {lab_pin.sym} 3980 0 0 0 {name=l126 lab=XNB}
C {lab_pin.sym} 4020 30 0 1 {name=l127 lab=SP}
C {lab_pin.sym} 4020 0 0 1 {name=l128 lab=VDD}
T {matched to M23} 4070 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2600 1000 0 0 {name=M28 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2620 970 0 1 {name=l129 lab=VDD}
C {lab_pin.sym} 2580 1000 0 0 {name=l130 lab=LN}
C {lab_pin.sym} 2620 1030 0 1 {name=l131 lab=Q}
C {lab_pin.sym} 2620 1000 0 1 {name=l132 lab=VDD}
T {2u: 20 fF of DAC code latch in about 0.1 ns at slow_cold} 2670 990 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 1300 0 0 {name=M29 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2620 1270 0 1 {name=l133 lab=Q}
C {lab_pin.sym} 2580 1300 0 0 {name=l134 lab=LN}
C {lab_pin.sym} 2620 1330 0 1 {name=l135 lab=VSS}
C {lab_pin.sym} 2620 1300 0 1 {name=l136 lab=VSS}
T {1u: half the pmos, equal edges} 2670 1290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3600 1000 0 0 {name=M30 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3620 970 0 1 {name=l137 lab=VDD}
C {lab_pin.sym} 3580 1000 0 0 {name=l138 lab=LP}
C {lab_pin.sym} 3620 1030 0 1 {name=l139 lab=QB}
C {lab_pin.sym} 3620 1000 0 1 {name=l140 lab=VDD}
T {matched to M28} 3670 990 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3600 1300 0 0 {name=M31 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3620 1270 0 1 {name=l141 lab=QB}
C {lab_pin.sym} 3580 1300 0 0 {name=l142 lab=LP}
C {lab_pin.sym} 3620 1330 0 1 {name=l143 lab=VSS}
C {lab_pin.sym} 3620 1300 0 1 {name=l144 lab=VSS}
T {matched to M29} 3670 1290 0 0 0.2 0.2 {}
T {path mux} 0 -450 0 0 0.25 0.25 {}
T {strongarm} 0 450 0 0 0.25 0.25 {}
T {x buffers} 2600 -750 0 0 0.25 0.25 {}
T {sr latch} 2600 -150 0 0 0.25 0.25 {}
T {output drivers} 2600 850 0 0 0.25 0.25 {}
T {XP and XN drive only the inverters M32 to M35, which start every decision in the same state.
A latch gate on XP directly sees a drain that sits at the last decision, which loads one side
more than the other and gave the first cut decision errors at 0.2 mV (typ and fast_hot).} 2600 1650 0 0 0.25 0.25 {}
T {The pair and the latch nmos are 0.3u long. With 0.55 V on the gate at slow_cold the kit's
minimum length is far weaker: a 0.13u device carries 1.9 uA per um, a 0.3u device 10 uA.} 0 1750 0 0 0.25 0.25 {}
T {C1 and C2 lift VP and VN as CK rises, against the pull of TAIL, DP and DN on the gates behind
the mux. Without them a 1 mV decision at slow_cold takes about 0.1 ns longer.} 0 1850 0 0 0.25 0.25 {}
