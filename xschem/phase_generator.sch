v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 -370 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 -340 0 0 {name=p3 lab=CLK}
C {ipin.sym} -400 -310 0 0 {name=p4 lab=EN}
C {ipin.sym} -400 -280 0 0 {name=p5 lab=RSTI}
C {ipin.sym} -400 -250 0 0 {name=p6 lab=VALIDI}
C {opin.sym} -250 -220 0 0 {name=p7 lab=P1}
C {opin.sym} -250 -190 0 0 {name=p8 lab=P1B}
C {opin.sym} -250 -160 0 0 {name=p9 lab=P1E}
C {opin.sym} -250 -130 0 0 {name=p10 lab=P1EB}
C {opin.sym} -250 -100 0 0 {name=p11 lab=P2}
C {opin.sym} -250 -70 0 0 {name=p12 lab=P2B}
C {opin.sym} -250 -40 0 0 {name=p13 lab=P2E}
C {opin.sym} -250 -10 0 0 {name=p14 lab=P2EB}
C {opin.sym} -250 20 0 0 {name=p15 lab=SEL}
C {opin.sym} -250 50 0 0 {name=p16 lab=SELB}
C {opin.sym} -250 80 0 0 {name=p17 lab=CA}
C {opin.sym} -250 110 0 0 {name=p18 lab=CAB}
C {opin.sym} -250 140 0 0 {name=p19 lab=CB}
C {opin.sym} -250 170 0 0 {name=p20 lab=CBB}
C {opin.sym} -250 200 0 0 {name=p21 lab=IA0}
C {opin.sym} -250 230 0 0 {name=p22 lab=IA1}
C {opin.sym} -250 260 0 0 {name=p23 lab=IB0}
C {opin.sym} -250 290 0 0 {name=p24 lab=IB1}
C {opin.sym} -250 320 0 0 {name=p25 lab=CKC}
C {opin.sym} -250 350 0 0 {name=p26 lab=CKO}
C {opin.sym} -250 380 0 0 {name=p27 lab=RST}
C {opin.sym} -250 410 0 0 {name=p28 lab=RSTB}
C {opin.sym} -250 440 0 0 {name=p29 lab=VALID}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MPCK0 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 30 0 1 {name=l1 sig_type=std_logic lab=clkn}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 20 -30 0 1 {name=l3 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=VDD}
T {2x the nmos} 60 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 0 0 0 {name=MNCK0 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 -30 0 1 {name=l5 sig_type=std_logic lab=clkn}
C {lab_pin.sym} 680 0 0 0 {name=l6 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 720 30 0 1 {name=l7 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 720 0 0 1 {name=l8 sig_type=std_logic lab=VSS}
T {light load on the clock pin} 760 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 0 0 0 {name=MPCKGA l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 30 0 1 {name=l9 sig_type=std_logic lab=clki}
C {lab_pin.sym} 1380 0 0 0 {name=l10 sig_type=std_logic lab=clkn}
C {lab_pin.sym} 1420 -30 0 1 {name=l11 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1420 0 0 1 {name=l12 sig_type=std_logic lab=VDD}
T {EN low holds clki high} 1460 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 0 0 0 {name=MPCKGB l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 30 0 1 {name=l13 sig_type=std_logic lab=clki}
C {lab_pin.sym} 2080 0 0 0 {name=l14 sig_type=std_logic lab=EN}
C {lab_pin.sym} 2120 -30 0 1 {name=l15 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2120 0 0 1 {name=l16 sig_type=std_logic lab=VDD}
T {EN low holds clki high} 2160 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 0 0 0 {name=MNCKGA l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 -30 0 1 {name=l17 sig_type=std_logic lab=clki}
C {lab_pin.sym} 2780 0 0 0 {name=l18 sig_type=std_logic lab=clkn}
C {lab_pin.sym} 2820 30 0 1 {name=l19 sig_type=std_logic lab=n_ckg}
C {lab_pin.sym} 2820 0 0 1 {name=l20 sig_type=std_logic lab=VSS}
T {series pair, drives 25 fF} 2860 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3500 0 0 0 {name=MNCKGB l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3520 -30 0 1 {name=l21 sig_type=std_logic lab=n_ckg}
C {lab_pin.sym} 3480 0 0 0 {name=l22 sig_type=std_logic lab=EN}
C {lab_pin.sym} 3520 30 0 1 {name=l23 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3520 0 0 1 {name=l24 sig_type=std_logic lab=VSS}
T {series pair, drives 25 fF} 3560 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 300 0 0 {name=MPCKC l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 330 0 1 {name=l25 sig_type=std_logic lab=CKC}
C {lab_pin.sym} -20 300 0 0 {name=l26 sig_type=std_logic lab=clki}
C {lab_pin.sym} 20 270 0 1 {name=l27 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 300 0 1 {name=l28 sig_type=std_logic lab=VDD}
T {2x the nmos} 60 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 300 0 0 {name=MNCKC l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 270 0 1 {name=l29 sig_type=std_logic lab=CKC}
C {lab_pin.sym} 680 300 0 0 {name=l30 sig_type=std_logic lab=clki}
C {lab_pin.sym} 720 330 0 1 {name=l31 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 720 300 0 1 {name=l32 sig_type=std_logic lab=VSS}
T {comparator clock, 80 fF} 760 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 300 0 0 {name=MPCKO l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 330 0 1 {name=l33 sig_type=std_logic lab=CKO}
C {lab_pin.sym} 1380 300 0 0 {name=l34 sig_type=std_logic lab=clkn}
C {lab_pin.sym} 1420 270 0 1 {name=l35 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1420 300 0 1 {name=l36 sig_type=std_logic lab=VDD}
T {2x the nmos} 1460 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 300 0 0 {name=MNCKO l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 270 0 1 {name=l37 sig_type=std_logic lab=CKO}
C {lab_pin.sym} 2080 300 0 0 {name=l38 sig_type=std_logic lab=clkn}
C {lab_pin.sym} 2120 330 0 1 {name=l39 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2120 300 0 1 {name=l40 sig_type=std_logic lab=VSS}
T {register clock, 60 fF, edge not critical} 2160 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 300 0 0 {name=MPDIVD l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2820 330 0 1 {name=l41 sig_type=std_logic lab=p_div}
C {lab_pin.sym} 2780 300 0 0 {name=l42 sig_type=std_logic lab=P1EB}
C {lab_pin.sym} 2820 270 0 1 {name=l43 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2820 300 0 1 {name=l44 sig_type=std_logic lab=VDD}
T {minimum, holds half a period} 2860 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3500 300 0 0 {name=MPDIVC l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3520 330 0 1 {name=l45 sig_type=std_logic lab=psel}
C {lab_pin.sym} 3480 300 0 0 {name=l46 sig_type=std_logic lab=clki}
C {lab_pin.sym} 3520 270 0 1 {name=l47 sig_type=std_logic lab=p_div}
C {lab_pin.sym} 3520 300 0 1 {name=l48 sig_type=std_logic lab=VDD}
T {minimum, holds half a period} 3560 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 600 0 0 {name=MPDIVR l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 630 0 1 {name=l49 sig_type=std_logic lab=psel}
C {lab_pin.sym} -20 600 0 0 {name=l50 sig_type=std_logic lab=EN}
C {lab_pin.sym} 20 570 0 1 {name=l51 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 600 0 1 {name=l52 sig_type=std_logic lab=VDD}
T {reset only, minimum} 60 590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 600 0 0 {name=MNDIVC l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 570 0 1 {name=l53 sig_type=std_logic lab=psel}
C {lab_pin.sym} 680 600 0 0 {name=l54 sig_type=std_logic lab=clkn}
C {lab_pin.sym} 720 630 0 1 {name=l55 sig_type=std_logic lab=n_div}
C {lab_pin.sym} 720 600 0 1 {name=l56 sig_type=std_logic lab=VSS}
T {minimum, holds half a period} 760 590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 600 0 0 {name=MNDIVD l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 570 0 1 {name=l57 sig_type=std_logic lab=n_div}
C {lab_pin.sym} 1380 600 0 0 {name=l58 sig_type=std_logic lab=P1EB}
C {lab_pin.sym} 1420 630 0 1 {name=l59 sig_type=std_logic lab=m_div}
C {lab_pin.sym} 1420 600 0 1 {name=l60 sig_type=std_logic lab=VSS}
T {minimum, holds half a period} 1460 590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 600 0 0 {name=MNDIVR l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 570 0 1 {name=l61 sig_type=std_logic lab=m_div}
C {lab_pin.sym} 2080 600 0 0 {name=l62 sig_type=std_logic lab=EN}
C {lab_pin.sym} 2120 630 0 1 {name=l63 sig_type=std_logic lab=k_div}
C {lab_pin.sym} 2120 600 0 1 {name=l64 sig_type=std_logic lab=VSS}
T {minimum, holds half a period} 2160 590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 600 0 0 {name=MNDIVK l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 570 0 1 {name=l65 sig_type=std_logic lab=k_div}
C {lab_pin.sym} 2780 600 0 0 {name=l66 sig_type=std_logic lab=CKC}
C {lab_pin.sym} 2820 630 0 1 {name=l67 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2820 600 0 1 {name=l68 sig_type=std_logic lab=VSS}
T {minimum, opens after clki falls} 2860 590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3500 600 0 0 {name=MPSD l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3520 630 0 1 {name=l69 sig_type=std_logic lab=pselb}
C {lab_pin.sym} 3480 600 0 0 {name=l70 sig_type=std_logic lab=psel}
C {lab_pin.sym} 3520 570 0 1 {name=l71 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 3520 600 0 1 {name=l72 sig_type=std_logic lab=VDD}
T {2x the nmos} 3560 590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 900 0 0 {name=MNSD l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 870 0 1 {name=l73 sig_type=std_logic lab=pselb}
C {lab_pin.sym} -20 900 0 0 {name=l74 sig_type=std_logic lab=psel}
C {lab_pin.sym} 20 930 0 1 {name=l75 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 900 0 1 {name=l76 sig_type=std_logic lab=VSS}
T {minimum, static select for GB} 60 890 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 900 0 0 {name=MPSD2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 930 0 1 {name=l77 sig_type=std_logic lab=psels}
C {lab_pin.sym} 680 900 0 0 {name=l78 sig_type=std_logic lab=pselb}
C {lab_pin.sym} 720 870 0 1 {name=l79 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 720 900 0 1 {name=l80 sig_type=std_logic lab=VDD}
T {2x the nmos} 760 890 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 900 0 0 {name=MNSD2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 870 0 1 {name=l81 sig_type=std_logic lab=psels}
C {lab_pin.sym} 1380 900 0 0 {name=l82 sig_type=std_logic lab=pselb}
C {lab_pin.sym} 1420 930 0 1 {name=l83 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1420 900 0 1 {name=l84 sig_type=std_logic lab=VSS}
T {minimum, static select for GA} 1460 890 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 900 0 0 {name=MPGAA l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 930 0 1 {name=l85 sig_type=std_logic lab=gan}
C {lab_pin.sym} 2080 900 0 0 {name=l86 sig_type=std_logic lab=clki}
C {lab_pin.sym} 2120 870 0 1 {name=l87 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2120 900 0 1 {name=l88 sig_type=std_logic lab=VDD}
T {matched to GB} 2160 890 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 900 0 0 {name=MPGAB l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2820 930 0 1 {name=l89 sig_type=std_logic lab=gan}
C {lab_pin.sym} 2780 900 0 0 {name=l90 sig_type=std_logic lab=psels}
C {lab_pin.sym} 2820 870 0 1 {name=l91 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2820 900 0 1 {name=l92 sig_type=std_logic lab=VDD}
T {matched to GB} 2860 890 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3500 900 0 0 {name=MNGAA l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3520 870 0 1 {name=l93 sig_type=std_logic lab=gan}
C {lab_pin.sym} 3480 900 0 0 {name=l94 sig_type=std_logic lab=clki}
C {lab_pin.sym} 3520 930 0 1 {name=l95 sig_type=std_logic lab=n_ga}
C {lab_pin.sym} 3520 900 0 1 {name=l96 sig_type=std_logic lab=VSS}
T {matched to GB, drives a 6u nand} 3560 890 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1200 0 0 {name=MNGAB l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1170 0 1 {name=l97 sig_type=std_logic lab=n_ga}
C {lab_pin.sym} -20 1200 0 0 {name=l98 sig_type=std_logic lab=psels}
C {lab_pin.sym} 20 1230 0 1 {name=l99 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 1200 0 1 {name=l100 sig_type=std_logic lab=VSS}
T {matched to GB, drives a 6u nand} 60 1190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 1200 0 0 {name=MPGBA l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 1230 0 1 {name=l101 sig_type=std_logic lab=gbn}
C {lab_pin.sym} 680 1200 0 0 {name=l102 sig_type=std_logic lab=clki}
C {lab_pin.sym} 720 1170 0 1 {name=l103 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 720 1200 0 1 {name=l104 sig_type=std_logic lab=VDD}
T {matched to GA} 760 1190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 1200 0 0 {name=MPGBB l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 1230 0 1 {name=l105 sig_type=std_logic lab=gbn}
C {lab_pin.sym} 1380 1200 0 0 {name=l106 sig_type=std_logic lab=pselb}
C {lab_pin.sym} 1420 1170 0 1 {name=l107 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1420 1200 0 1 {name=l108 sig_type=std_logic lab=VDD}
T {matched to GA} 1460 1190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 1200 0 0 {name=MNGBA l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 1170 0 1 {name=l109 sig_type=std_logic lab=gbn}
C {lab_pin.sym} 2080 1200 0 0 {name=l110 sig_type=std_logic lab=clki}
C {lab_pin.sym} 2120 1230 0 1 {name=l111 sig_type=std_logic lab=n_gb}
C {lab_pin.sym} 2120 1200 0 1 {name=l112 sig_type=std_logic lab=VSS}
T {matched to GA, drives a 6u nand} 2160 1190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 1200 0 0 {name=MNGBB l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 1170 0 1 {name=l113 sig_type=std_logic lab=n_gb}
C {lab_pin.sym} 2780 1200 0 0 {name=l114 sig_type=std_logic lab=pselb}
C {lab_pin.sym} 2820 1230 0 1 {name=l115 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2820 1200 0 1 {name=l116 sig_type=std_logic lab=VSS}
T {matched to GA, drives a 6u nand} 2860 1190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3500 1200 0 0 {name=MPL1A l=0.13u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3520 1230 0 1 {name=l117 sig_type=std_logic lab=p1n}
C {lab_pin.sym} 3480 1200 0 0 {name=l118 sig_type=std_logic lab=gan}
C {lab_pin.sym} 3520 1170 0 1 {name=l119 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 3520 1200 0 1 {name=l120 sig_type=std_logic lab=VDD}
T {matched to L2} 3560 1190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1500 0 0 {name=MPL1B l=0.13u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1530 0 1 {name=l121 sig_type=std_logic lab=p1n}
C {lab_pin.sym} -20 1500 0 0 {name=l122 sig_type=std_logic lab=p2off}
C {lab_pin.sym} 20 1470 0 1 {name=l123 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 1500 0 1 {name=l124 sig_type=std_logic lab=VDD}
T {matched to L2} 60 1490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 1500 0 0 {name=MNL1A l=0.13u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 1470 0 1 {name=l125 sig_type=std_logic lab=p1n}
C {lab_pin.sym} 680 1500 0 0 {name=l126 sig_type=std_logic lab=gan}
C {lab_pin.sym} 720 1530 0 1 {name=l127 sig_type=std_logic lab=n_l1}
C {lab_pin.sym} 720 1500 0 1 {name=l128 sig_type=std_logic lab=VSS}
T {drives the 6u/14u early buffer} 760 1490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 1500 0 0 {name=MNL1B l=0.13u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 1470 0 1 {name=l129 sig_type=std_logic lab=n_l1}
C {lab_pin.sym} 1380 1500 0 0 {name=l130 sig_type=std_logic lab=p2off}
C {lab_pin.sym} 1420 1530 0 1 {name=l131 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1420 1500 0 1 {name=l132 sig_type=std_logic lab=VSS}
T {drives the 6u/14u early buffer} 1460 1490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 1500 0 0 {name=MPL2A l=0.13u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 1530 0 1 {name=l133 sig_type=std_logic lab=p2n}
C {lab_pin.sym} 2080 1500 0 0 {name=l134 sig_type=std_logic lab=gbn}
C {lab_pin.sym} 2120 1470 0 1 {name=l135 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2120 1500 0 1 {name=l136 sig_type=std_logic lab=VDD}
T {matched to L1} 2160 1490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 1500 0 0 {name=MPL2B l=0.13u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2820 1530 0 1 {name=l137 sig_type=std_logic lab=p2n}
C {lab_pin.sym} 2780 1500 0 0 {name=l138 sig_type=std_logic lab=p1off}
C {lab_pin.sym} 2820 1470 0 1 {name=l139 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2820 1500 0 1 {name=l140 sig_type=std_logic lab=VDD}
T {matched to L1} 2860 1490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3500 1500 0 0 {name=MNL2A l=0.13u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3520 1470 0 1 {name=l141 sig_type=std_logic lab=p2n}
C {lab_pin.sym} 3480 1500 0 0 {name=l142 sig_type=std_logic lab=gbn}
C {lab_pin.sym} 3520 1530 0 1 {name=l143 sig_type=std_logic lab=n_l2}
C {lab_pin.sym} 3520 1500 0 1 {name=l144 sig_type=std_logic lab=VSS}
T {drives the 6u/14u early buffer} 3560 1490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1800 0 0 {name=MNL2B l=0.13u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1770 0 1 {name=l145 sig_type=std_logic lab=n_l2}
C {lab_pin.sym} -20 1800 0 0 {name=l146 sig_type=std_logic lab=p1off}
C {lab_pin.sym} 20 1830 0 1 {name=l147 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 1800 0 1 {name=l148 sig_type=std_logic lab=VSS}
T {drives the 6u/14u early buffer} 60 1790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 1800 0 0 {name=MPE1 l=0.13u w=14u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 1830 0 1 {name=l149 sig_type=std_logic lab=P1E}
C {lab_pin.sym} 680 1800 0 0 {name=l150 sig_type=std_logic lab=p1n}
C {lab_pin.sym} 720 1770 0 1 {name=l151 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 720 1800 0 1 {name=l152 sig_type=std_logic lab=VDD}
T {rise is in the non-overlap loop} 760 1790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 1800 0 0 {name=MNE1 l=0.13u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 1770 0 1 {name=l153 sig_type=std_logic lab=P1E}
C {lab_pin.sym} 1380 1800 0 0 {name=l154 sig_type=std_logic lab=p1n}
C {lab_pin.sym} 1420 1830 0 1 {name=l155 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1420 1800 0 1 {name=l156 sig_type=std_logic lab=VSS}
T {110 fF of bottom-plate gates and wire} 1460 1790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 1800 0 0 {name=MPEB1 l=0.13u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 1830 0 1 {name=l157 sig_type=std_logic lab=P1EB}
C {lab_pin.sym} 2080 1800 0 0 {name=l158 sig_type=std_logic lab=P1E}
C {lab_pin.sym} 2120 1770 0 1 {name=l159 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2120 1800 0 1 {name=l160 sig_type=std_logic lab=VDD}
T {weak rise sets the early lead} 2160 1790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 1800 0 0 {name=MNEB1 l=0.13u w=12u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 1770 0 1 {name=l161 sig_type=std_logic lab=P1EB}
C {lab_pin.sym} 2780 1800 0 0 {name=l162 sig_type=std_logic lab=P1E}
C {lab_pin.sym} 2820 1830 0 1 {name=l163 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2820 1800 0 1 {name=l164 sig_type=std_logic lab=VSS}
T {fast fall keeps the gap short} 2860 1790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3500 1800 0 0 {name=MPL1 l=0.13u w=36u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3520 1830 0 1 {name=l165 sig_type=std_logic lab=P1}
C {lab_pin.sym} 3480 1800 0 0 {name=l166 sig_type=std_logic lab=P1EB}
C {lab_pin.sym} 3520 1770 0 1 {name=l167 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 3520 1800 0 1 {name=l168 sig_type=std_logic lab=VDD}
T {2.6x nmos for the rising edge} 3560 1790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2100 0 0 {name=MNL1 l=0.13u w=14u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2070 0 1 {name=l169 sig_type=std_logic lab=P1}
C {lab_pin.sym} -20 2100 0 0 {name=l170 sig_type=std_logic lab=P1EB}
C {lab_pin.sym} 20 2130 0 1 {name=l171 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 2100 0 1 {name=l172 sig_type=std_logic lab=VSS}
T {215 fF of switch gates and wire} 60 2090 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 2100 0 0 {name=MPLB1 l=0.13u w=28u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 2130 0 1 {name=l173 sig_type=std_logic lab=P1B}
C {lab_pin.sym} 680 2100 0 0 {name=l174 sig_type=std_logic lab=P1}
C {lab_pin.sym} 720 2070 0 1 {name=l175 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 720 2100 0 1 {name=l176 sig_type=std_logic lab=VDD}
T {2x the nmos} 760 2090 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 2100 0 0 {name=MNLB1 l=0.13u w=14u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 2070 0 1 {name=l177 sig_type=std_logic lab=P1B}
C {lab_pin.sym} 1380 2100 0 0 {name=l178 sig_type=std_logic lab=P1}
C {lab_pin.sym} 1420 2130 0 1 {name=l179 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1420 2100 0 1 {name=l180 sig_type=std_logic lab=VSS}
T {165 fF of switch gates and wire} 1460 2090 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 2100 0 0 {name=MPF1 l=0.13u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 2130 0 1 {name=l181 sig_type=std_logic lab=p1off}
C {lab_pin.sym} 2080 2100 0 0 {name=l182 sig_type=std_logic lab=P1}
C {lab_pin.sym} 2120 2070 0 1 {name=l183 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2120 2100 0 1 {name=l184 sig_type=std_logic lab=VDD}
T {2x the nmos} 2160 2090 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 2100 0 0 {name=MNF1 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 2070 0 1 {name=l185 sig_type=std_logic lab=p1off}
C {lab_pin.sym} 2780 2100 0 0 {name=l186 sig_type=std_logic lab=P1}
C {lab_pin.sym} 2820 2130 0 1 {name=l187 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2820 2100 0 1 {name=l188 sig_type=std_logic lab=VSS}
T {feedback faster than P1B} 2860 2090 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3500 2100 0 0 {name=MPE2 l=0.13u w=14u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3520 2130 0 1 {name=l189 sig_type=std_logic lab=P2E}
C {lab_pin.sym} 3480 2100 0 0 {name=l190 sig_type=std_logic lab=p2n}
C {lab_pin.sym} 3520 2070 0 1 {name=l191 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 3520 2100 0 1 {name=l192 sig_type=std_logic lab=VDD}
T {rise is in the non-overlap loop} 3560 2090 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2400 0 0 {name=MNE2 l=0.13u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2370 0 1 {name=l193 sig_type=std_logic lab=P2E}
C {lab_pin.sym} -20 2400 0 0 {name=l194 sig_type=std_logic lab=p2n}
C {lab_pin.sym} 20 2430 0 1 {name=l195 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 2400 0 1 {name=l196 sig_type=std_logic lab=VSS}
T {110 fF of bottom-plate gates and wire} 60 2390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 2400 0 0 {name=MPEB2 l=0.13u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 2430 0 1 {name=l197 sig_type=std_logic lab=P2EB}
C {lab_pin.sym} 680 2400 0 0 {name=l198 sig_type=std_logic lab=P2E}
C {lab_pin.sym} 720 2370 0 1 {name=l199 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 720 2400 0 1 {name=l200 sig_type=std_logic lab=VDD}
T {weak rise sets the early lead} 760 2390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 2400 0 0 {name=MNEB2 l=0.13u w=12u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 2370 0 1 {name=l201 sig_type=std_logic lab=P2EB}
C {lab_pin.sym} 1380 2400 0 0 {name=l202 sig_type=std_logic lab=P2E}
C {lab_pin.sym} 1420 2430 0 1 {name=l203 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1420 2400 0 1 {name=l204 sig_type=std_logic lab=VSS}
T {fast fall keeps the gap short} 1460 2390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 2400 0 0 {name=MPL2 l=0.13u w=36u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 2430 0 1 {name=l205 sig_type=std_logic lab=P2}
C {lab_pin.sym} 2080 2400 0 0 {name=l206 sig_type=std_logic lab=P2EB}
C {lab_pin.sym} 2120 2370 0 1 {name=l207 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2120 2400 0 1 {name=l208 sig_type=std_logic lab=VDD}
T {2.6x nmos for the rising edge} 2160 2390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 2400 0 0 {name=MNL2 l=0.13u w=14u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 2370 0 1 {name=l209 sig_type=std_logic lab=P2}
C {lab_pin.sym} 2780 2400 0 0 {name=l210 sig_type=std_logic lab=P2EB}
C {lab_pin.sym} 2820 2430 0 1 {name=l211 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2820 2400 0 1 {name=l212 sig_type=std_logic lab=VSS}
T {215 fF of switch gates and wire} 2860 2390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3500 2400 0 0 {name=MPLB2 l=0.13u w=28u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3520 2430 0 1 {name=l213 sig_type=std_logic lab=P2B}
C {lab_pin.sym} 3480 2400 0 0 {name=l214 sig_type=std_logic lab=P2}
C {lab_pin.sym} 3520 2370 0 1 {name=l215 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 3520 2400 0 1 {name=l216 sig_type=std_logic lab=VDD}
T {2x the nmos} 3560 2390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2700 0 0 {name=MNLB2 l=0.13u w=14u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2670 0 1 {name=l217 sig_type=std_logic lab=P2B}
C {lab_pin.sym} -20 2700 0 0 {name=l218 sig_type=std_logic lab=P2}
C {lab_pin.sym} 20 2730 0 1 {name=l219 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 2700 0 1 {name=l220 sig_type=std_logic lab=VSS}
T {165 fF of switch gates and wire} 60 2690 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 2700 0 0 {name=MPF2 l=0.13u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 2730 0 1 {name=l221 sig_type=std_logic lab=p2off}
C {lab_pin.sym} 680 2700 0 0 {name=l222 sig_type=std_logic lab=P2}
C {lab_pin.sym} 720 2670 0 1 {name=l223 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 720 2700 0 1 {name=l224 sig_type=std_logic lab=VDD}
T {2x the nmos} 760 2690 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 2700 0 0 {name=MNF2 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 2670 0 1 {name=l225 sig_type=std_logic lab=p2off}
C {lab_pin.sym} 1380 2700 0 0 {name=l226 sig_type=std_logic lab=P2}
C {lab_pin.sym} 1420 2730 0 1 {name=l227 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1420 2700 0 1 {name=l228 sig_type=std_logic lab=VSS}
T {feedback faster than P2B} 1460 2690 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 2700 0 0 {name=MPSELB l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 2730 0 1 {name=l229 sig_type=std_logic lab=SELB}
C {lab_pin.sym} 2080 2700 0 0 {name=l230 sig_type=std_logic lab=P2EB}
C {lab_pin.sym} 2120 2670 0 1 {name=l231 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2120 2700 0 1 {name=l232 sig_type=std_logic lab=VDD}
T {2x the nmos} 2160 2690 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 2700 0 0 {name=MNSELB l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 2670 0 1 {name=l233 sig_type=std_logic lab=SELB}
C {lab_pin.sym} 2780 2700 0 0 {name=l234 sig_type=std_logic lab=P2EB}
C {lab_pin.sym} 2820 2730 0 1 {name=l235 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2820 2700 0 1 {name=l236 sig_type=std_logic lab=VSS}
T {70 fF, edge not critical} 2860 2690 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3500 2700 0 0 {name=MPSEL l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3520 2730 0 1 {name=l237 sig_type=std_logic lab=SEL}
C {lab_pin.sym} 3480 2700 0 0 {name=l238 sig_type=std_logic lab=SELB}
C {lab_pin.sym} 3520 2670 0 1 {name=l239 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 3520 2700 0 1 {name=l240 sig_type=std_logic lab=VDD}
T {2x the nmos} 3560 2690 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 3000 0 0 {name=MNSEL l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2970 0 1 {name=l241 sig_type=std_logic lab=SEL}
C {lab_pin.sym} -20 3000 0 0 {name=l242 sig_type=std_logic lab=SELB}
C {lab_pin.sym} 20 3030 0 1 {name=l243 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 3000 0 1 {name=l244 sig_type=std_logic lab=VSS}
T {70 fF, edge not critical} 60 2990 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 3000 0 0 {name=MPCHAD l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 3030 0 1 {name=l245 sig_type=std_logic lab=p_cha}
C {lab_pin.sym} 680 3000 0 0 {name=l246 sig_type=std_logic lab=CB}
C {lab_pin.sym} 720 2970 0 1 {name=l247 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 720 3000 0 1 {name=l248 sig_type=std_logic lab=VDD}
T {minimum, holds one period} 760 2990 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 3000 0 0 {name=MPCHAC l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 3030 0 1 {name=l249 sig_type=std_logic lab=cha}
C {lab_pin.sym} 1380 3000 0 0 {name=l250 sig_type=std_logic lab=P1B}
C {lab_pin.sym} 1420 2970 0 1 {name=l251 sig_type=std_logic lab=p_cha}
C {lab_pin.sym} 1420 3000 0 1 {name=l252 sig_type=std_logic lab=VDD}
T {minimum, holds one period} 1460 2990 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 3000 0 0 {name=MPCHAR l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 3030 0 1 {name=l253 sig_type=std_logic lab=cha}
C {lab_pin.sym} 2080 3000 0 0 {name=l254 sig_type=std_logic lab=EN}
C {lab_pin.sym} 2120 2970 0 1 {name=l255 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2120 3000 0 1 {name=l256 sig_type=std_logic lab=VDD}
T {reset only, minimum} 2160 2990 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 3000 0 0 {name=MNCHAC l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 2970 0 1 {name=l257 sig_type=std_logic lab=cha}
C {lab_pin.sym} 2780 3000 0 0 {name=l258 sig_type=std_logic lab=P1}
C {lab_pin.sym} 2820 3030 0 1 {name=l259 sig_type=std_logic lab=n_cha}
C {lab_pin.sym} 2820 3000 0 1 {name=l260 sig_type=std_logic lab=VSS}
T {minimum, holds one period} 2860 2990 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3500 3000 0 0 {name=MNCHAD l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3520 2970 0 1 {name=l261 sig_type=std_logic lab=n_cha}
C {lab_pin.sym} 3480 3000 0 0 {name=l262 sig_type=std_logic lab=CB}
C {lab_pin.sym} 3520 3030 0 1 {name=l263 sig_type=std_logic lab=m_cha}
C {lab_pin.sym} 3520 3000 0 1 {name=l264 sig_type=std_logic lab=VSS}
T {minimum, holds one period} 3560 2990 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 3300 0 0 {name=MNCHAR l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 3270 0 1 {name=l265 sig_type=std_logic lab=m_cha}
C {lab_pin.sym} -20 3300 0 0 {name=l266 sig_type=std_logic lab=EN}
C {lab_pin.sym} 20 3330 0 1 {name=l267 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 3300 0 1 {name=l268 sig_type=std_logic lab=VSS}
T {minimum, holds one period} 60 3290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 3300 0 0 {name=MPCAB l=0.13u w=5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 3330 0 1 {name=l269 sig_type=std_logic lab=CAB}
C {lab_pin.sym} 680 3300 0 0 {name=l270 sig_type=std_logic lab=cha}
C {lab_pin.sym} 720 3270 0 1 {name=l271 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 720 3300 0 1 {name=l272 sig_type=std_logic lab=VDD}
T {2.5x the nmos} 760 3290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 3300 0 0 {name=MNCAB l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 3270 0 1 {name=l273 sig_type=std_logic lab=CAB}
C {lab_pin.sym} 1380 3300 0 0 {name=l274 sig_type=std_logic lab=cha}
C {lab_pin.sym} 1420 3330 0 1 {name=l275 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1420 3300 0 1 {name=l276 sig_type=std_logic lab=VSS}
T {100 fF, switches outside its phase} 1460 3290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 3300 0 0 {name=MPCA l=0.13u w=5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 3330 0 1 {name=l277 sig_type=std_logic lab=CA}
C {lab_pin.sym} 2080 3300 0 0 {name=l278 sig_type=std_logic lab=CAB}
C {lab_pin.sym} 2120 3270 0 1 {name=l279 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2120 3300 0 1 {name=l280 sig_type=std_logic lab=VDD}
T {2.5x the nmos} 2160 3290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 3300 0 0 {name=MNCA l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 3270 0 1 {name=l281 sig_type=std_logic lab=CA}
C {lab_pin.sym} 2780 3300 0 0 {name=l282 sig_type=std_logic lab=CAB}
C {lab_pin.sym} 2820 3330 0 1 {name=l283 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2820 3300 0 1 {name=l284 sig_type=std_logic lab=VSS}
T {100 fF, switches outside its phase} 2860 3290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3500 3300 0 0 {name=MPCHBD l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3520 3330 0 1 {name=l285 sig_type=std_logic lab=p_chb}
C {lab_pin.sym} 3480 3300 0 0 {name=l286 sig_type=std_logic lab=CAB}
C {lab_pin.sym} 3520 3270 0 1 {name=l287 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 3520 3300 0 1 {name=l288 sig_type=std_logic lab=VDD}
T {minimum, holds one period} 3560 3290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 3600 0 0 {name=MPCHBC l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 3630 0 1 {name=l289 sig_type=std_logic lab=chb}
C {lab_pin.sym} -20 3600 0 0 {name=l290 sig_type=std_logic lab=P2B}
C {lab_pin.sym} 20 3570 0 1 {name=l291 sig_type=std_logic lab=p_chb}
C {lab_pin.sym} 20 3600 0 1 {name=l292 sig_type=std_logic lab=VDD}
T {minimum, holds one period} 60 3590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 3600 0 0 {name=MPCHBR l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 3630 0 1 {name=l293 sig_type=std_logic lab=chb}
C {lab_pin.sym} 680 3600 0 0 {name=l294 sig_type=std_logic lab=EN}
C {lab_pin.sym} 720 3570 0 1 {name=l295 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 720 3600 0 1 {name=l296 sig_type=std_logic lab=VDD}
T {reset only, minimum} 760 3590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 3600 0 0 {name=MNCHBC l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 3570 0 1 {name=l297 sig_type=std_logic lab=chb}
C {lab_pin.sym} 1380 3600 0 0 {name=l298 sig_type=std_logic lab=P2}
C {lab_pin.sym} 1420 3630 0 1 {name=l299 sig_type=std_logic lab=n_chb}
C {lab_pin.sym} 1420 3600 0 1 {name=l300 sig_type=std_logic lab=VSS}
T {minimum, holds one period} 1460 3590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 3600 0 0 {name=MNCHBD l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 3570 0 1 {name=l301 sig_type=std_logic lab=n_chb}
C {lab_pin.sym} 2080 3600 0 0 {name=l302 sig_type=std_logic lab=CAB}
C {lab_pin.sym} 2120 3630 0 1 {name=l303 sig_type=std_logic lab=m_chb}
C {lab_pin.sym} 2120 3600 0 1 {name=l304 sig_type=std_logic lab=VSS}
T {minimum, holds one period} 2160 3590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 3600 0 0 {name=MNCHBR l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 3570 0 1 {name=l305 sig_type=std_logic lab=m_chb}
C {lab_pin.sym} 2780 3600 0 0 {name=l306 sig_type=std_logic lab=EN}
C {lab_pin.sym} 2820 3630 0 1 {name=l307 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2820 3600 0 1 {name=l308 sig_type=std_logic lab=VSS}
T {minimum, holds one period} 2860 3590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3500 3600 0 0 {name=MPCBB l=0.13u w=5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3520 3630 0 1 {name=l309 sig_type=std_logic lab=CBB}
C {lab_pin.sym} 3480 3600 0 0 {name=l310 sig_type=std_logic lab=chb}
C {lab_pin.sym} 3520 3570 0 1 {name=l311 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 3520 3600 0 1 {name=l312 sig_type=std_logic lab=VDD}
T {2.5x the nmos} 3560 3590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 3900 0 0 {name=MNCBB l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 3870 0 1 {name=l313 sig_type=std_logic lab=CBB}
C {lab_pin.sym} -20 3900 0 0 {name=l314 sig_type=std_logic lab=chb}
C {lab_pin.sym} 20 3930 0 1 {name=l315 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 3900 0 1 {name=l316 sig_type=std_logic lab=VSS}
T {100 fF, switches outside its phase} 60 3890 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 3900 0 0 {name=MPCB l=0.13u w=5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 3930 0 1 {name=l317 sig_type=std_logic lab=CB}
C {lab_pin.sym} 680 3900 0 0 {name=l318 sig_type=std_logic lab=CBB}
C {lab_pin.sym} 720 3870 0 1 {name=l319 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 720 3900 0 1 {name=l320 sig_type=std_logic lab=VDD}
T {2.5x the nmos} 760 3890 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 3900 0 0 {name=MNCB l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 3870 0 1 {name=l321 sig_type=std_logic lab=CB}
C {lab_pin.sym} 1380 3900 0 0 {name=l322 sig_type=std_logic lab=CBB}
C {lab_pin.sym} 1420 3930 0 1 {name=l323 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1420 3900 0 1 {name=l324 sig_type=std_logic lab=VSS}
T {100 fF, switches outside its phase} 1460 3890 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 3900 0 0 {name=MPIA0B l=0.13u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 3930 0 1 {name=l325 sig_type=std_logic lab=p_ia0}
C {lab_pin.sym} 2080 3900 0 0 {name=l326 sig_type=std_logic lab=CA}
C {lab_pin.sym} 2120 3870 0 1 {name=l327 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2120 3900 0 1 {name=l328 sig_type=std_logic lab=VDD}
T {series pair, 4x nmos} 2160 3890 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 3900 0 0 {name=MPIA0A l=0.13u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2820 3930 0 1 {name=l329 sig_type=std_logic lab=IA0}
C {lab_pin.sym} 2780 3900 0 0 {name=l330 sig_type=std_logic lab=P2EB}
C {lab_pin.sym} 2820 3870 0 1 {name=l331 sig_type=std_logic lab=p_ia0}
C {lab_pin.sym} 2820 3900 0 1 {name=l332 sig_type=std_logic lab=VDD}
T {series pair, 4x nmos} 2860 3890 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3500 3900 0 0 {name=MNIA0A l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3520 3870 0 1 {name=l333 sig_type=std_logic lab=IA0}
C {lab_pin.sym} 3480 3900 0 0 {name=l334 sig_type=std_logic lab=P2EB}
C {lab_pin.sym} 3520 3930 0 1 {name=l335 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3520 3900 0 1 {name=l336 sig_type=std_logic lab=VSS}
T {two switch gates and wire, 60 fF} 3560 3890 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 4200 0 0 {name=MNIA0B l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 4170 0 1 {name=l337 sig_type=std_logic lab=IA0}
C {lab_pin.sym} -20 4200 0 0 {name=l338 sig_type=std_logic lab=CA}
C {lab_pin.sym} 20 4230 0 1 {name=l339 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 4200 0 1 {name=l340 sig_type=std_logic lab=VSS}
T {two switch gates and wire, 60 fF} 60 4190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 4200 0 0 {name=MPIA1B l=0.13u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 4230 0 1 {name=l341 sig_type=std_logic lab=p_ia1}
C {lab_pin.sym} 680 4200 0 0 {name=l342 sig_type=std_logic lab=CAB}
C {lab_pin.sym} 720 4170 0 1 {name=l343 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 720 4200 0 1 {name=l344 sig_type=std_logic lab=VDD}
T {series pair, 4x nmos} 760 4190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 4200 0 0 {name=MPIA1A l=0.13u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 4230 0 1 {name=l345 sig_type=std_logic lab=IA1}
C {lab_pin.sym} 1380 4200 0 0 {name=l346 sig_type=std_logic lab=P2EB}
C {lab_pin.sym} 1420 4170 0 1 {name=l347 sig_type=std_logic lab=p_ia1}
C {lab_pin.sym} 1420 4200 0 1 {name=l348 sig_type=std_logic lab=VDD}
T {series pair, 4x nmos} 1460 4190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 4200 0 0 {name=MNIA1A l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 4170 0 1 {name=l349 sig_type=std_logic lab=IA1}
C {lab_pin.sym} 2080 4200 0 0 {name=l350 sig_type=std_logic lab=P2EB}
C {lab_pin.sym} 2120 4230 0 1 {name=l351 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2120 4200 0 1 {name=l352 sig_type=std_logic lab=VSS}
T {two switch gates and wire, 60 fF} 2160 4190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 4200 0 0 {name=MNIA1B l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 4170 0 1 {name=l353 sig_type=std_logic lab=IA1}
C {lab_pin.sym} 2780 4200 0 0 {name=l354 sig_type=std_logic lab=CAB}
C {lab_pin.sym} 2820 4230 0 1 {name=l355 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2820 4200 0 1 {name=l356 sig_type=std_logic lab=VSS}
T {two switch gates and wire, 60 fF} 2860 4190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3500 4200 0 0 {name=MPIB0B l=0.13u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3520 4230 0 1 {name=l357 sig_type=std_logic lab=p_ib0}
C {lab_pin.sym} 3480 4200 0 0 {name=l358 sig_type=std_logic lab=CB}
C {lab_pin.sym} 3520 4170 0 1 {name=l359 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 3520 4200 0 1 {name=l360 sig_type=std_logic lab=VDD}
T {series pair, 4x nmos} 3560 4190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 4500 0 0 {name=MPIB0A l=0.13u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 4530 0 1 {name=l361 sig_type=std_logic lab=IB0}
C {lab_pin.sym} -20 4500 0 0 {name=l362 sig_type=std_logic lab=P1EB}
C {lab_pin.sym} 20 4470 0 1 {name=l363 sig_type=std_logic lab=p_ib0}
C {lab_pin.sym} 20 4500 0 1 {name=l364 sig_type=std_logic lab=VDD}
T {series pair, 4x nmos} 60 4490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 4500 0 0 {name=MNIB0A l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 4470 0 1 {name=l365 sig_type=std_logic lab=IB0}
C {lab_pin.sym} 680 4500 0 0 {name=l366 sig_type=std_logic lab=P1EB}
C {lab_pin.sym} 720 4530 0 1 {name=l367 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 720 4500 0 1 {name=l368 sig_type=std_logic lab=VSS}
T {two switch gates and wire, 60 fF} 760 4490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 4500 0 0 {name=MNIB0B l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 4470 0 1 {name=l369 sig_type=std_logic lab=IB0}
C {lab_pin.sym} 1380 4500 0 0 {name=l370 sig_type=std_logic lab=CB}
C {lab_pin.sym} 1420 4530 0 1 {name=l371 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1420 4500 0 1 {name=l372 sig_type=std_logic lab=VSS}
T {two switch gates and wire, 60 fF} 1460 4490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 4500 0 0 {name=MPIB1B l=0.13u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 4530 0 1 {name=l373 sig_type=std_logic lab=p_ib1}
C {lab_pin.sym} 2080 4500 0 0 {name=l374 sig_type=std_logic lab=CBB}
C {lab_pin.sym} 2120 4470 0 1 {name=l375 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2120 4500 0 1 {name=l376 sig_type=std_logic lab=VDD}
T {series pair, 4x nmos} 2160 4490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 4500 0 0 {name=MPIB1A l=0.13u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2820 4530 0 1 {name=l377 sig_type=std_logic lab=IB1}
C {lab_pin.sym} 2780 4500 0 0 {name=l378 sig_type=std_logic lab=P1EB}
C {lab_pin.sym} 2820 4470 0 1 {name=l379 sig_type=std_logic lab=p_ib1}
C {lab_pin.sym} 2820 4500 0 1 {name=l380 sig_type=std_logic lab=VDD}
T {series pair, 4x nmos} 2860 4490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3500 4500 0 0 {name=MNIB1A l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3520 4470 0 1 {name=l381 sig_type=std_logic lab=IB1}
C {lab_pin.sym} 3480 4500 0 0 {name=l382 sig_type=std_logic lab=P1EB}
C {lab_pin.sym} 3520 4530 0 1 {name=l383 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3520 4500 0 1 {name=l384 sig_type=std_logic lab=VSS}
T {two switch gates and wire, 60 fF} 3560 4490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 4800 0 0 {name=MNIB1B l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 4770 0 1 {name=l385 sig_type=std_logic lab=IB1}
C {lab_pin.sym} -20 4800 0 0 {name=l386 sig_type=std_logic lab=CBB}
C {lab_pin.sym} 20 4830 0 1 {name=l387 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 4800 0 1 {name=l388 sig_type=std_logic lab=VSS}
T {two switch gates and wire, 60 fF} 60 4790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 4800 0 0 {name=MPRSTB l=0.13u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 4830 0 1 {name=l389 sig_type=std_logic lab=RSTB}
C {lab_pin.sym} 680 4800 0 0 {name=l390 sig_type=std_logic lab=RSTI}
C {lab_pin.sym} 720 4770 0 1 {name=l391 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 720 4800 0 1 {name=l392 sig_type=std_logic lab=VDD}
T {2x the nmos} 760 4790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 4800 0 0 {name=MNRSTB l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 4770 0 1 {name=l393 sig_type=std_logic lab=RSTB}
C {lab_pin.sym} 1380 4800 0 0 {name=l394 sig_type=std_logic lab=RSTI}
C {lab_pin.sym} 1420 4830 0 1 {name=l395 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1420 4800 0 1 {name=l396 sig_type=std_logic lab=VSS}
T {175 fF of reset switch gates} 1460 4790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 4800 0 0 {name=MPRST l=0.13u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 4830 0 1 {name=l397 sig_type=std_logic lab=RST}
C {lab_pin.sym} 2080 4800 0 0 {name=l398 sig_type=std_logic lab=RSTB}
C {lab_pin.sym} 2120 4770 0 1 {name=l399 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2120 4800 0 1 {name=l400 sig_type=std_logic lab=VDD}
T {2x the nmos} 2160 4790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 4800 0 0 {name=MNRST l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 4770 0 1 {name=l401 sig_type=std_logic lab=RST}
C {lab_pin.sym} 2780 4800 0 0 {name=l402 sig_type=std_logic lab=RSTB}
C {lab_pin.sym} 2820 4830 0 1 {name=l403 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2820 4800 0 1 {name=l404 sig_type=std_logic lab=VSS}
T {175 fF of reset switch gates} 2860 4790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3500 4800 0 0 {name=MPVALN l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3520 4830 0 1 {name=l405 sig_type=std_logic lab=validn}
C {lab_pin.sym} 3480 4800 0 0 {name=l406 sig_type=std_logic lab=VALIDI}
C {lab_pin.sym} 3520 4770 0 1 {name=l407 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 3520 4800 0 1 {name=l408 sig_type=std_logic lab=VDD}
T {2x the nmos} 3560 4790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 5100 0 0 {name=MNVALN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 5070 0 1 {name=l409 sig_type=std_logic lab=validn}
C {lab_pin.sym} -20 5100 0 0 {name=l410 sig_type=std_logic lab=VALIDI}
C {lab_pin.sym} 20 5130 0 1 {name=l411 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 5100 0 1 {name=l412 sig_type=std_logic lab=VSS}
T {minimum} 60 5090 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 5100 0 0 {name=MPVAL l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 5130 0 1 {name=l413 sig_type=std_logic lab=VALID}
C {lab_pin.sym} 680 5100 0 0 {name=l414 sig_type=std_logic lab=validn}
C {lab_pin.sym} 720 5070 0 1 {name=l415 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 720 5100 0 1 {name=l416 sig_type=std_logic lab=VDD}
T {2x the nmos} 760 5090 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 5100 0 0 {name=MNVAL l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 5070 0 1 {name=l417 sig_type=std_logic lab=VALID}
C {lab_pin.sym} 1380 5100 0 0 {name=l418 sig_type=std_logic lab=validn}
C {lab_pin.sym} 1420 5130 0 1 {name=l419 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1420 5100 0 1 {name=l420 sig_type=std_logic lab=VSS}
T {50 fF pin load} 1460 5090 0 0 0.2 0.2 {}
T {psel floats while CLK is high, so GA and GB both read static copies of it to keep the two sampling edges matched} -400 -480 0 0 0.3 0.3 {}
T {DIV opens only when both clkn and CKC are high, so it closes before clki rises and opens after clki falls, and psel never moves while GA or GB is open} -400 -580 0 0 0.3 0.3 {}
T {EN low holds clki high, which parks the latch in the P2 state and the chop latches at CA = CB = 1} -400 -530 0 0 0.3 0.3 {}
