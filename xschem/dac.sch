v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 -370 0 0 {name=p2 lab=VSS}
C {iopin.sym} -400 -340 0 0 {name=p3 lab=VREFP}
C {iopin.sym} -400 -310 0 0 {name=p4 lab=VREFN}
C {ipin.sym} -400 -280 0 0 {name=p5 lab=D}
C {ipin.sym} -400 -250 0 0 {name=p6 lab=DB}
C {ipin.sym} -400 -220 0 0 {name=p7 lab=SEL}
C {ipin.sym} -400 -190 0 0 {name=p8 lab=SELB}
C {ipin.sym} -400 -160 0 0 {name=p9 lab=CA}
C {ipin.sym} -400 -130 0 0 {name=p10 lab=CAB}
C {ipin.sym} -400 -100 0 0 {name=p11 lab=CB}
C {ipin.sym} -400 -70 0 0 {name=p12 lab=CBB}
C {ipin.sym} -400 -40 0 0 {name=p13 lab=CKO}
C {opin.sym} -250 -10 0 0 {name=p14 lab=XA1P}
C {opin.sym} -250 20 0 0 {name=p15 lab=XA1N}
C {opin.sym} -250 50 0 0 {name=p16 lab=XA2P}
C {opin.sym} -250 80 0 0 {name=p17 lab=XA2N}
C {opin.sym} -250 110 0 0 {name=p18 lab=XB1P}
C {opin.sym} -250 140 0 0 {name=p19 lab=XB1N}
C {opin.sym} -250 170 0 0 {name=p20 lab=XB2P}
C {opin.sym} -250 200 0 0 {name=p21 lab=XB2N}
C {opin.sym} -250 230 0 0 {name=p22 lab=BS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MPAIND l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 30 0 1 {name=l1 sig_type=std_logic lab=p_ain}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=D}
C {lab_pin.sym} 20 -30 0 1 {name=l3 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=VDD}
T {series pair, 2x nmos} 60 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 0 0 0 {name=MPAINC l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 30 0 1 {name=l5 sig_type=std_logic lab=a_db}
C {lab_pin.sym} 680 0 0 0 {name=l6 sig_type=std_logic lab=SELB}
C {lab_pin.sym} 720 -30 0 1 {name=l7 sig_type=std_logic lab=p_ain}
C {lab_pin.sym} 720 0 0 1 {name=l8 sig_type=std_logic lab=VDD}
T {series pair, 2x nmos} 760 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 0 0 0 {name=MNAINC l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 -30 0 1 {name=l9 sig_type=std_logic lab=a_db}
C {lab_pin.sym} 1380 0 0 0 {name=l10 sig_type=std_logic lab=SEL}
C {lab_pin.sym} 1420 30 0 1 {name=l11 sig_type=std_logic lab=n_ain}
C {lab_pin.sym} 1420 0 0 1 {name=l12 sig_type=std_logic lab=VSS}
T {series pair, 30 fF in 4 ns} 1460 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 0 0 0 {name=MNAIND l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 -30 0 1 {name=l13 sig_type=std_logic lab=n_ain}
C {lab_pin.sym} 2080 0 0 0 {name=l14 sig_type=std_logic lab=D}
C {lab_pin.sym} 2120 30 0 1 {name=l15 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2120 0 0 1 {name=l16 sig_type=std_logic lab=VSS}
T {series pair, 30 fF in 4 ns} 2160 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 0 0 0 {name=MPAQ l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2820 30 0 1 {name=l17 sig_type=std_logic lab=a_d}
C {lab_pin.sym} 2780 0 0 0 {name=l18 sig_type=std_logic lab=a_db}
C {lab_pin.sym} 2820 -30 0 1 {name=l19 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2820 0 0 1 {name=l20 sig_type=std_logic lab=VDD}
T {2x the nmos} 2860 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3500 0 0 0 {name=MNAQ l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3520 -30 0 1 {name=l21 sig_type=std_logic lab=a_d}
C {lab_pin.sym} 3480 0 0 0 {name=l22 sig_type=std_logic lab=a_db}
C {lab_pin.sym} 3520 30 0 1 {name=l23 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3520 0 0 1 {name=l24 sig_type=std_logic lab=VSS}
T {30 fF of reference gates and mux} 3560 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 300 0 0 {name=MPAFBD l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 330 0 1 {name=l25 sig_type=std_logic lab=p_afb}
C {lab_pin.sym} -20 300 0 0 {name=l26 sig_type=std_logic lab=a_d}
C {lab_pin.sym} 20 270 0 1 {name=l27 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 300 0 1 {name=l28 sig_type=std_logic lab=VDD}
T {keeper, minimum} 60 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 300 0 0 {name=MPAFBC l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 330 0 1 {name=l29 sig_type=std_logic lab=a_db}
C {lab_pin.sym} 680 300 0 0 {name=l30 sig_type=std_logic lab=SEL}
C {lab_pin.sym} 720 270 0 1 {name=l31 sig_type=std_logic lab=p_afb}
C {lab_pin.sym} 720 300 0 1 {name=l32 sig_type=std_logic lab=VDD}
T {keeper, minimum} 760 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 300 0 0 {name=MNAFBC l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 270 0 1 {name=l33 sig_type=std_logic lab=a_db}
C {lab_pin.sym} 1380 300 0 0 {name=l34 sig_type=std_logic lab=SELB}
C {lab_pin.sym} 1420 330 0 1 {name=l35 sig_type=std_logic lab=n_afb}
C {lab_pin.sym} 1420 300 0 1 {name=l36 sig_type=std_logic lab=VSS}
T {keeper, minimum} 1460 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 300 0 0 {name=MNAFBD l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 270 0 1 {name=l37 sig_type=std_logic lab=n_afb}
C {lab_pin.sym} 2080 300 0 0 {name=l38 sig_type=std_logic lab=a_d}
C {lab_pin.sym} 2120 330 0 1 {name=l39 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2120 300 0 1 {name=l40 sig_type=std_logic lab=VSS}
T {keeper, minimum} 2160 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 300 0 0 {name=MNAM0 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 270 0 1 {name=l41 sig_type=std_logic lab=a_c1}
C {lab_pin.sym} 2780 300 0 0 {name=l42 sig_type=std_logic lab=CAB}
C {lab_pin.sym} 2820 330 0 1 {name=l43 sig_type=std_logic lab=a_d}
C {lab_pin.sym} 2820 300 0 1 {name=l44 sig_type=std_logic lab=VSS}
T {20 fF load, 4 ns to settle} 2860 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3500 300 0 0 {name=MPAM0 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3520 330 0 1 {name=l45 sig_type=std_logic lab=a_c1}
C {lab_pin.sym} 3480 300 0 0 {name=l46 sig_type=std_logic lab=CA}
C {lab_pin.sym} 3520 270 0 1 {name=l47 sig_type=std_logic lab=a_d}
C {lab_pin.sym} 3520 300 0 1 {name=l48 sig_type=std_logic lab=VDD}
T {2x the nmos} 3560 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 600 0 0 {name=MNAM1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 570 0 1 {name=l49 sig_type=std_logic lab=a_c1}
C {lab_pin.sym} -20 600 0 0 {name=l50 sig_type=std_logic lab=CA}
C {lab_pin.sym} 20 630 0 1 {name=l51 sig_type=std_logic lab=a_db}
C {lab_pin.sym} 20 600 0 1 {name=l52 sig_type=std_logic lab=VSS}
T {20 fF load, 4 ns to settle} 60 590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 600 0 0 {name=MPAM1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 630 0 1 {name=l53 sig_type=std_logic lab=a_c1}
C {lab_pin.sym} 680 600 0 0 {name=l54 sig_type=std_logic lab=CAB}
C {lab_pin.sym} 720 570 0 1 {name=l55 sig_type=std_logic lab=a_db}
C {lab_pin.sym} 720 600 0 1 {name=l56 sig_type=std_logic lab=VDD}
T {2x the nmos} 760 590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 600 0 0 {name=MPAC l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 630 0 1 {name=l57 sig_type=std_logic lab=a_c1b}
C {lab_pin.sym} 1380 600 0 0 {name=l58 sig_type=std_logic lab=a_c1}
C {lab_pin.sym} 1420 570 0 1 {name=l59 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1420 600 0 1 {name=l60 sig_type=std_logic lab=VDD}
T {2x the nmos} 1460 590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 600 0 0 {name=MNAC l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 570 0 1 {name=l61 sig_type=std_logic lab=a_c1b}
C {lab_pin.sym} 2080 600 0 0 {name=l62 sig_type=std_logic lab=a_c1}
C {lab_pin.sym} 2120 630 0 1 {name=l63 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2120 600 0 1 {name=l64 sig_type=std_logic lab=VSS}
T {one 4u/10u reference gate} 2160 590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 600 0 0 {name=MPA1P l=0.13u w=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2820 630 0 1 {name=l65 sig_type=std_logic lab=XA1P}
C {lab_pin.sym} 2780 600 0 0 {name=l66 sig_type=std_logic lab=a_c1b}
C {lab_pin.sym} 2820 570 0 1 {name=l67 sig_type=std_logic lab=VREFP}
C {lab_pin.sym} 2820 600 0 1 {name=l68 sig_type=std_logic lab=VDD}
T {320 Ohm from VREFP (350 slow_cold), RC with Cs1 under 55 ps} 2860 590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3500 600 0 0 {name=MNA1P l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3520 570 0 1 {name=l69 sig_type=std_logic lab=XA1P}
C {lab_pin.sym} 3480 600 0 0 {name=l70 sig_type=std_logic lab=a_c1b}
C {lab_pin.sym} 3520 630 0 1 {name=l71 sig_type=std_logic lab=VREFN}
C {lab_pin.sym} 3520 600 0 1 {name=l72 sig_type=std_logic lab=VSS}
T {200 Ohm (290 slow_cold), RC with Cs1 under 50 ps} 3560 590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 900 0 0 {name=MPA1N l=0.13u w=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 930 0 1 {name=l73 sig_type=std_logic lab=XA1N}
C {lab_pin.sym} -20 900 0 0 {name=l74 sig_type=std_logic lab=a_c1}
C {lab_pin.sym} 20 870 0 1 {name=l75 sig_type=std_logic lab=VREFP}
C {lab_pin.sym} 20 900 0 1 {name=l76 sig_type=std_logic lab=VDD}
T {320 Ohm from VREFP (350 slow_cold), RC with Cs1 under 55 ps} 60 890 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 900 0 0 {name=MNA1N l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 870 0 1 {name=l77 sig_type=std_logic lab=XA1N}
C {lab_pin.sym} 680 900 0 0 {name=l78 sig_type=std_logic lab=a_c1}
C {lab_pin.sym} 720 930 0 1 {name=l79 sig_type=std_logic lab=VREFN}
C {lab_pin.sym} 720 900 0 1 {name=l80 sig_type=std_logic lab=VSS}
T {200 Ohm (290 slow_cold), RC with Cs1 under 50 ps} 760 890 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 900 0 0 {name=MPA2P l=0.13u w=5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 930 0 1 {name=l81 sig_type=std_logic lab=XA2P}
C {lab_pin.sym} 1380 900 0 0 {name=l82 sig_type=std_logic lab=a_db}
C {lab_pin.sym} 1420 870 0 1 {name=l83 sig_type=std_logic lab=VREFP}
C {lab_pin.sym} 1420 900 0 1 {name=l84 sig_type=std_logic lab=VDD}
T {620 Ohm from VREFP (690 slow_cold), RC with Cd2 about 50 ps} 1460 890 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 900 0 0 {name=MNA2P l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 870 0 1 {name=l85 sig_type=std_logic lab=XA2P}
C {lab_pin.sym} 2080 900 0 0 {name=l86 sig_type=std_logic lab=a_db}
C {lab_pin.sym} 2120 930 0 1 {name=l87 sig_type=std_logic lab=VREFN}
C {lab_pin.sym} 2120 900 0 1 {name=l88 sig_type=std_logic lab=VSS}
T {440 Ohm (650 slow_cold), RC with Cd2 under 50 ps} 2160 890 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 900 0 0 {name=MPA2N l=0.13u w=5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2820 930 0 1 {name=l89 sig_type=std_logic lab=XA2N}
C {lab_pin.sym} 2780 900 0 0 {name=l90 sig_type=std_logic lab=a_d}
C {lab_pin.sym} 2820 870 0 1 {name=l91 sig_type=std_logic lab=VREFP}
C {lab_pin.sym} 2820 900 0 1 {name=l92 sig_type=std_logic lab=VDD}
T {620 Ohm from VREFP (690 slow_cold), RC with Cd2 about 50 ps} 2860 890 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3500 900 0 0 {name=MNA2N l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3520 870 0 1 {name=l93 sig_type=std_logic lab=XA2N}
C {lab_pin.sym} 3480 900 0 0 {name=l94 sig_type=std_logic lab=a_d}
C {lab_pin.sym} 3520 930 0 1 {name=l95 sig_type=std_logic lab=VREFN}
C {lab_pin.sym} 3520 900 0 1 {name=l96 sig_type=std_logic lab=VSS}
T {440 Ohm (650 slow_cold), RC with Cd2 under 50 ps} 3560 890 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1200 0 0 {name=MPBIND l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1230 0 1 {name=l97 sig_type=std_logic lab=p_bin}
C {lab_pin.sym} -20 1200 0 0 {name=l98 sig_type=std_logic lab=D}
C {lab_pin.sym} 20 1170 0 1 {name=l99 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 1200 0 1 {name=l100 sig_type=std_logic lab=VDD}
T {series pair, 2x nmos} 60 1190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 1200 0 0 {name=MPBINC l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 1230 0 1 {name=l101 sig_type=std_logic lab=b_db}
C {lab_pin.sym} 680 1200 0 0 {name=l102 sig_type=std_logic lab=SEL}
C {lab_pin.sym} 720 1170 0 1 {name=l103 sig_type=std_logic lab=p_bin}
C {lab_pin.sym} 720 1200 0 1 {name=l104 sig_type=std_logic lab=VDD}
T {series pair, 2x nmos} 760 1190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 1200 0 0 {name=MNBINC l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 1170 0 1 {name=l105 sig_type=std_logic lab=b_db}
C {lab_pin.sym} 1380 1200 0 0 {name=l106 sig_type=std_logic lab=SELB}
C {lab_pin.sym} 1420 1230 0 1 {name=l107 sig_type=std_logic lab=n_bin}
C {lab_pin.sym} 1420 1200 0 1 {name=l108 sig_type=std_logic lab=VSS}
T {series pair, 30 fF in 4 ns} 1460 1190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 1200 0 0 {name=MNBIND l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 1170 0 1 {name=l109 sig_type=std_logic lab=n_bin}
C {lab_pin.sym} 2080 1200 0 0 {name=l110 sig_type=std_logic lab=D}
C {lab_pin.sym} 2120 1230 0 1 {name=l111 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2120 1200 0 1 {name=l112 sig_type=std_logic lab=VSS}
T {series pair, 30 fF in 4 ns} 2160 1190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 1200 0 0 {name=MPBQ l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2820 1230 0 1 {name=l113 sig_type=std_logic lab=b_d}
C {lab_pin.sym} 2780 1200 0 0 {name=l114 sig_type=std_logic lab=b_db}
C {lab_pin.sym} 2820 1170 0 1 {name=l115 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2820 1200 0 1 {name=l116 sig_type=std_logic lab=VDD}
T {2x the nmos} 2860 1190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3500 1200 0 0 {name=MNBQ l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3520 1170 0 1 {name=l117 sig_type=std_logic lab=b_d}
C {lab_pin.sym} 3480 1200 0 0 {name=l118 sig_type=std_logic lab=b_db}
C {lab_pin.sym} 3520 1230 0 1 {name=l119 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3520 1200 0 1 {name=l120 sig_type=std_logic lab=VSS}
T {30 fF of reference gates and mux} 3560 1190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1500 0 0 {name=MPBFBD l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1530 0 1 {name=l121 sig_type=std_logic lab=p_bfb}
C {lab_pin.sym} -20 1500 0 0 {name=l122 sig_type=std_logic lab=b_d}
C {lab_pin.sym} 20 1470 0 1 {name=l123 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 1500 0 1 {name=l124 sig_type=std_logic lab=VDD}
T {keeper, minimum} 60 1490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 1500 0 0 {name=MPBFBC l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 1530 0 1 {name=l125 sig_type=std_logic lab=b_db}
C {lab_pin.sym} 680 1500 0 0 {name=l126 sig_type=std_logic lab=SELB}
C {lab_pin.sym} 720 1470 0 1 {name=l127 sig_type=std_logic lab=p_bfb}
C {lab_pin.sym} 720 1500 0 1 {name=l128 sig_type=std_logic lab=VDD}
T {keeper, minimum} 760 1490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 1500 0 0 {name=MNBFBC l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 1470 0 1 {name=l129 sig_type=std_logic lab=b_db}
C {lab_pin.sym} 1380 1500 0 0 {name=l130 sig_type=std_logic lab=SEL}
C {lab_pin.sym} 1420 1530 0 1 {name=l131 sig_type=std_logic lab=n_bfb}
C {lab_pin.sym} 1420 1500 0 1 {name=l132 sig_type=std_logic lab=VSS}
T {keeper, minimum} 1460 1490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 1500 0 0 {name=MNBFBD l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 1470 0 1 {name=l133 sig_type=std_logic lab=n_bfb}
C {lab_pin.sym} 2080 1500 0 0 {name=l134 sig_type=std_logic lab=b_d}
C {lab_pin.sym} 2120 1530 0 1 {name=l135 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2120 1500 0 1 {name=l136 sig_type=std_logic lab=VSS}
T {keeper, minimum} 2160 1490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 1500 0 0 {name=MNBM0 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 1470 0 1 {name=l137 sig_type=std_logic lab=b_c1}
C {lab_pin.sym} 2780 1500 0 0 {name=l138 sig_type=std_logic lab=CBB}
C {lab_pin.sym} 2820 1530 0 1 {name=l139 sig_type=std_logic lab=b_d}
C {lab_pin.sym} 2820 1500 0 1 {name=l140 sig_type=std_logic lab=VSS}
T {20 fF load, 4 ns to settle} 2860 1490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3500 1500 0 0 {name=MPBM0 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3520 1530 0 1 {name=l141 sig_type=std_logic lab=b_c1}
C {lab_pin.sym} 3480 1500 0 0 {name=l142 sig_type=std_logic lab=CB}
C {lab_pin.sym} 3520 1470 0 1 {name=l143 sig_type=std_logic lab=b_d}
C {lab_pin.sym} 3520 1500 0 1 {name=l144 sig_type=std_logic lab=VDD}
T {2x the nmos} 3560 1490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1800 0 0 {name=MNBM1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1770 0 1 {name=l145 sig_type=std_logic lab=b_c1}
C {lab_pin.sym} -20 1800 0 0 {name=l146 sig_type=std_logic lab=CB}
C {lab_pin.sym} 20 1830 0 1 {name=l147 sig_type=std_logic lab=b_db}
C {lab_pin.sym} 20 1800 0 1 {name=l148 sig_type=std_logic lab=VSS}
T {20 fF load, 4 ns to settle} 60 1790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 1800 0 0 {name=MPBM1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 1830 0 1 {name=l149 sig_type=std_logic lab=b_c1}
C {lab_pin.sym} 680 1800 0 0 {name=l150 sig_type=std_logic lab=CBB}
C {lab_pin.sym} 720 1770 0 1 {name=l151 sig_type=std_logic lab=b_db}
C {lab_pin.sym} 720 1800 0 1 {name=l152 sig_type=std_logic lab=VDD}
T {2x the nmos} 760 1790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 1800 0 0 {name=MPBC l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 1830 0 1 {name=l153 sig_type=std_logic lab=b_c1b}
C {lab_pin.sym} 1380 1800 0 0 {name=l154 sig_type=std_logic lab=b_c1}
C {lab_pin.sym} 1420 1770 0 1 {name=l155 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1420 1800 0 1 {name=l156 sig_type=std_logic lab=VDD}
T {2x the nmos} 1460 1790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 1800 0 0 {name=MNBC l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 1770 0 1 {name=l157 sig_type=std_logic lab=b_c1b}
C {lab_pin.sym} 2080 1800 0 0 {name=l158 sig_type=std_logic lab=b_c1}
C {lab_pin.sym} 2120 1830 0 1 {name=l159 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2120 1800 0 1 {name=l160 sig_type=std_logic lab=VSS}
T {one 4u/10u reference gate} 2160 1790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 1800 0 0 {name=MPB1P l=0.13u w=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2820 1830 0 1 {name=l161 sig_type=std_logic lab=XB1P}
C {lab_pin.sym} 2780 1800 0 0 {name=l162 sig_type=std_logic lab=b_c1b}
C {lab_pin.sym} 2820 1770 0 1 {name=l163 sig_type=std_logic lab=VREFP}
C {lab_pin.sym} 2820 1800 0 1 {name=l164 sig_type=std_logic lab=VDD}
T {320 Ohm from VREFP (350 slow_cold), RC with Cs1 under 55 ps} 2860 1790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3500 1800 0 0 {name=MNB1P l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3520 1770 0 1 {name=l165 sig_type=std_logic lab=XB1P}
C {lab_pin.sym} 3480 1800 0 0 {name=l166 sig_type=std_logic lab=b_c1b}
C {lab_pin.sym} 3520 1830 0 1 {name=l167 sig_type=std_logic lab=VREFN}
C {lab_pin.sym} 3520 1800 0 1 {name=l168 sig_type=std_logic lab=VSS}
T {200 Ohm (290 slow_cold), RC with Cs1 under 50 ps} 3560 1790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2100 0 0 {name=MPB1N l=0.13u w=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2130 0 1 {name=l169 sig_type=std_logic lab=XB1N}
C {lab_pin.sym} -20 2100 0 0 {name=l170 sig_type=std_logic lab=b_c1}
C {lab_pin.sym} 20 2070 0 1 {name=l171 sig_type=std_logic lab=VREFP}
C {lab_pin.sym} 20 2100 0 1 {name=l172 sig_type=std_logic lab=VDD}
T {320 Ohm from VREFP (350 slow_cold), RC with Cs1 under 55 ps} 60 2090 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 2100 0 0 {name=MNB1N l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 2070 0 1 {name=l173 sig_type=std_logic lab=XB1N}
C {lab_pin.sym} 680 2100 0 0 {name=l174 sig_type=std_logic lab=b_c1}
C {lab_pin.sym} 720 2130 0 1 {name=l175 sig_type=std_logic lab=VREFN}
C {lab_pin.sym} 720 2100 0 1 {name=l176 sig_type=std_logic lab=VSS}
T {200 Ohm (290 slow_cold), RC with Cs1 under 50 ps} 760 2090 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 2100 0 0 {name=MPB2P l=0.13u w=5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 2130 0 1 {name=l177 sig_type=std_logic lab=XB2P}
C {lab_pin.sym} 1380 2100 0 0 {name=l178 sig_type=std_logic lab=b_db}
C {lab_pin.sym} 1420 2070 0 1 {name=l179 sig_type=std_logic lab=VREFP}
C {lab_pin.sym} 1420 2100 0 1 {name=l180 sig_type=std_logic lab=VDD}
T {620 Ohm from VREFP (690 slow_cold), RC with Cd2 about 50 ps} 1460 2090 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 2100 0 0 {name=MNB2P l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 2070 0 1 {name=l181 sig_type=std_logic lab=XB2P}
C {lab_pin.sym} 2080 2100 0 0 {name=l182 sig_type=std_logic lab=b_db}
C {lab_pin.sym} 2120 2130 0 1 {name=l183 sig_type=std_logic lab=VREFN}
C {lab_pin.sym} 2120 2100 0 1 {name=l184 sig_type=std_logic lab=VSS}
T {440 Ohm (650 slow_cold), RC with Cd2 under 50 ps} 2160 2090 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 2100 0 0 {name=MPB2N l=0.13u w=5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2820 2130 0 1 {name=l185 sig_type=std_logic lab=XB2N}
C {lab_pin.sym} 2780 2100 0 0 {name=l186 sig_type=std_logic lab=b_d}
C {lab_pin.sym} 2820 2070 0 1 {name=l187 sig_type=std_logic lab=VREFP}
C {lab_pin.sym} 2820 2100 0 1 {name=l188 sig_type=std_logic lab=VDD}
T {620 Ohm from VREFP (690 slow_cold), RC with Cd2 about 50 ps} 2860 2090 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3500 2100 0 0 {name=MNB2N l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3520 2070 0 1 {name=l189 sig_type=std_logic lab=XB2N}
C {lab_pin.sym} 3480 2100 0 0 {name=l190 sig_type=std_logic lab=b_d}
C {lab_pin.sym} 3520 2130 0 1 {name=l191 sig_type=std_logic lab=VREFN}
C {lab_pin.sym} 3520 2100 0 1 {name=l192 sig_type=std_logic lab=VSS}
T {440 Ohm (650 slow_cold), RC with Cd2 under 50 ps} 3560 2090 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2400 0 0 {name=MNRM0 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2370 0 1 {name=l193 sig_type=std_logic lab=r_d}
C {lab_pin.sym} -20 2400 0 0 {name=l194 sig_type=std_logic lab=CAB}
C {lab_pin.sym} 20 2430 0 1 {name=l195 sig_type=std_logic lab=D}
C {lab_pin.sym} 20 2400 0 1 {name=l196 sig_type=std_logic lab=VSS}
T {minimum, drives one gate} 60 2390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 2400 0 0 {name=MPRM0 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 2430 0 1 {name=l197 sig_type=std_logic lab=r_d}
C {lab_pin.sym} 680 2400 0 0 {name=l198 sig_type=std_logic lab=CA}
C {lab_pin.sym} 720 2370 0 1 {name=l199 sig_type=std_logic lab=D}
C {lab_pin.sym} 720 2400 0 1 {name=l200 sig_type=std_logic lab=VDD}
T {2x the nmos} 760 2390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 2400 0 0 {name=MNRM1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 2370 0 1 {name=l201 sig_type=std_logic lab=r_d}
C {lab_pin.sym} 1380 2400 0 0 {name=l202 sig_type=std_logic lab=CA}
C {lab_pin.sym} 1420 2430 0 1 {name=l203 sig_type=std_logic lab=DB}
C {lab_pin.sym} 1420 2400 0 1 {name=l204 sig_type=std_logic lab=VSS}
T {minimum, drives one gate} 1460 2390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 2400 0 0 {name=MPRM1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 2430 0 1 {name=l205 sig_type=std_logic lab=r_d}
C {lab_pin.sym} 2080 2400 0 0 {name=l206 sig_type=std_logic lab=CAB}
C {lab_pin.sym} 2120 2370 0 1 {name=l207 sig_type=std_logic lab=DB}
C {lab_pin.sym} 2120 2400 0 1 {name=l208 sig_type=std_logic lab=VDD}
T {2x the nmos} 2160 2390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 2400 0 0 {name=MPRCK l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2820 2430 0 1 {name=l209 sig_type=std_logic lab=ckb}
C {lab_pin.sym} 2780 2400 0 0 {name=l210 sig_type=std_logic lab=CKO}
C {lab_pin.sym} 2820 2370 0 1 {name=l211 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2820 2400 0 1 {name=l212 sig_type=std_logic lab=VDD}
T {2x the nmos} 2860 2390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3500 2400 0 0 {name=MNRCK l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3520 2370 0 1 {name=l213 sig_type=std_logic lab=ckb}
C {lab_pin.sym} 3480 2400 0 0 {name=l214 sig_type=std_logic lab=CKO}
C {lab_pin.sym} 3520 2430 0 1 {name=l215 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3520 2400 0 1 {name=l216 sig_type=std_logic lab=VSS}
T {four clock gates} 3560 2390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2700 0 0 {name=MNRMT l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2670 0 1 {name=l217 sig_type=std_logic lab=r_m1}
C {lab_pin.sym} -20 2700 0 0 {name=l218 sig_type=std_logic lab=ckb}
C {lab_pin.sym} 20 2730 0 1 {name=l219 sig_type=std_logic lab=r_d}
C {lab_pin.sym} 20 2700 0 1 {name=l220 sig_type=std_logic lab=VSS}
T {master input, minimum} 60 2690 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 2700 0 0 {name=MPRMT l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 2730 0 1 {name=l221 sig_type=std_logic lab=r_m1}
C {lab_pin.sym} 680 2700 0 0 {name=l222 sig_type=std_logic lab=CKO}
C {lab_pin.sym} 720 2670 0 1 {name=l223 sig_type=std_logic lab=r_d}
C {lab_pin.sym} 720 2700 0 1 {name=l224 sig_type=std_logic lab=VDD}
T {2x the nmos} 760 2690 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 2700 0 0 {name=MPRMI l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 2730 0 1 {name=l225 sig_type=std_logic lab=r_m2}
C {lab_pin.sym} 1380 2700 0 0 {name=l226 sig_type=std_logic lab=r_m1}
C {lab_pin.sym} 1420 2670 0 1 {name=l227 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1420 2700 0 1 {name=l228 sig_type=std_logic lab=VDD}
T {2x the nmos} 1460 2690 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 2700 0 0 {name=MNRMI l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 2670 0 1 {name=l229 sig_type=std_logic lab=r_m2}
C {lab_pin.sym} 2080 2700 0 0 {name=l230 sig_type=std_logic lab=r_m1}
C {lab_pin.sym} 2120 2730 0 1 {name=l231 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2120 2700 0 1 {name=l232 sig_type=std_logic lab=VSS}
T {drives the slave gate} 2160 2690 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 2700 0 0 {name=MPRMFD l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2820 2730 0 1 {name=l233 sig_type=std_logic lab=p_rmf}
C {lab_pin.sym} 2780 2700 0 0 {name=l234 sig_type=std_logic lab=r_m2}
C {lab_pin.sym} 2820 2670 0 1 {name=l235 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2820 2700 0 1 {name=l236 sig_type=std_logic lab=VDD}
T {keeper, minimum} 2860 2690 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3500 2700 0 0 {name=MPRMFC l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3520 2730 0 1 {name=l237 sig_type=std_logic lab=r_m1}
C {lab_pin.sym} 3480 2700 0 0 {name=l238 sig_type=std_logic lab=ckb}
C {lab_pin.sym} 3520 2670 0 1 {name=l239 sig_type=std_logic lab=p_rmf}
C {lab_pin.sym} 3520 2700 0 1 {name=l240 sig_type=std_logic lab=VDD}
T {keeper, minimum} 3560 2690 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 3000 0 0 {name=MNRMFC l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2970 0 1 {name=l241 sig_type=std_logic lab=r_m1}
C {lab_pin.sym} -20 3000 0 0 {name=l242 sig_type=std_logic lab=CKO}
C {lab_pin.sym} 20 3030 0 1 {name=l243 sig_type=std_logic lab=n_rmf}
C {lab_pin.sym} 20 3000 0 1 {name=l244 sig_type=std_logic lab=VSS}
T {keeper, minimum} 60 2990 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 3000 0 0 {name=MNRMFD l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 2970 0 1 {name=l245 sig_type=std_logic lab=n_rmf}
C {lab_pin.sym} 680 3000 0 0 {name=l246 sig_type=std_logic lab=r_m2}
C {lab_pin.sym} 720 3030 0 1 {name=l247 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 720 3000 0 1 {name=l248 sig_type=std_logic lab=VSS}
T {keeper, minimum} 760 2990 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 3000 0 0 {name=MNRSI l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 2970 0 1 {name=l249 sig_type=std_logic lab=r_s1}
C {lab_pin.sym} 1380 3000 0 0 {name=l250 sig_type=std_logic lab=CKO}
C {lab_pin.sym} 1420 3030 0 1 {name=l251 sig_type=std_logic lab=r_m2}
C {lab_pin.sym} 1420 3000 0 1 {name=l252 sig_type=std_logic lab=VSS}
T {slave input, minimum} 1460 2990 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 3000 0 0 {name=MPRSI l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 3030 0 1 {name=l253 sig_type=std_logic lab=r_s1}
C {lab_pin.sym} 2080 3000 0 0 {name=l254 sig_type=std_logic lab=ckb}
C {lab_pin.sym} 2120 2970 0 1 {name=l255 sig_type=std_logic lab=r_m2}
C {lab_pin.sym} 2120 3000 0 1 {name=l256 sig_type=std_logic lab=VDD}
T {2x the nmos} 2160 2990 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 3000 0 0 {name=MPRSO l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2820 3030 0 1 {name=l257 sig_type=std_logic lab=BS}
C {lab_pin.sym} 2780 3000 0 0 {name=l258 sig_type=std_logic lab=r_s1}
C {lab_pin.sym} 2820 2970 0 1 {name=l259 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2820 3000 0 1 {name=l260 sig_type=std_logic lab=VDD}
T {2x the nmos} 2860 2990 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3500 3000 0 0 {name=MNRSO l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3520 2970 0 1 {name=l261 sig_type=std_logic lab=BS}
C {lab_pin.sym} 3480 3000 0 0 {name=l262 sig_type=std_logic lab=r_s1}
C {lab_pin.sym} 3520 3030 0 1 {name=l263 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3520 3000 0 1 {name=l264 sig_type=std_logic lab=VSS}
T {50 fF pin load} 3560 2990 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 3300 0 0 {name=MPRSFD l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 3330 0 1 {name=l265 sig_type=std_logic lab=p_rsf}
C {lab_pin.sym} -20 3300 0 0 {name=l266 sig_type=std_logic lab=BS}
C {lab_pin.sym} 20 3270 0 1 {name=l267 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 3300 0 1 {name=l268 sig_type=std_logic lab=VDD}
T {keeper, minimum} 60 3290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 3300 0 0 {name=MPRSFC l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 3330 0 1 {name=l269 sig_type=std_logic lab=r_s1}
C {lab_pin.sym} 680 3300 0 0 {name=l270 sig_type=std_logic lab=CKO}
C {lab_pin.sym} 720 3270 0 1 {name=l271 sig_type=std_logic lab=p_rsf}
C {lab_pin.sym} 720 3300 0 1 {name=l272 sig_type=std_logic lab=VDD}
T {keeper, minimum} 760 3290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 3300 0 0 {name=MNRSFC l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 3270 0 1 {name=l273 sig_type=std_logic lab=r_s1}
C {lab_pin.sym} 1380 3300 0 0 {name=l274 sig_type=std_logic lab=ckb}
C {lab_pin.sym} 1420 3330 0 1 {name=l275 sig_type=std_logic lab=n_rsf}
C {lab_pin.sym} 1420 3300 0 1 {name=l276 sig_type=std_logic lab=VSS}
T {keeper, minimum} 1460 3290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 3300 0 0 {name=MNRSFD l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 3270 0 1 {name=l277 sig_type=std_logic lab=n_rsf}
C {lab_pin.sym} 2080 3300 0 0 {name=l278 sig_type=std_logic lab=BS}
C {lab_pin.sym} 2120 3330 0 1 {name=l279 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2120 3300 0 1 {name=l280 sig_type=std_logic lab=VSS}
T {keeper, minimum} 2160 3290 0 0 0.2 0.2 {}
T {reference inverters switch between VREFP and VREFN, with their wells on VDD and VSS} -400 -480 0 0 0.3 0.3 {}
T {the code latches read D only, DB serves the register mux} -400 -530 0 0 0.3 0.3 {}
