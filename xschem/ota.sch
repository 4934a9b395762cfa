v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -600 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 -570 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 -540 0 0 {name=p3 lab=INP}
C {ipin.sym} -400 -510 0 0 {name=p4 lab=INN}
C {opin.sym} -400 -480 0 0 {name=p5 lab=OUTP}
C {opin.sym} -400 -450 0 0 {name=p6 lab=OUTN}
C {ipin.sym} -400 -420 0 0 {name=p7 lab=VCM}
C {ipin.sym} -400 -390 0 0 {name=p8 lab=VBP}
C {ipin.sym} -400 -360 0 0 {name=p9 lab=VBN}
C {ipin.sym} -400 -330 0 0 {name=p10 lab=VBPC}
C {ipin.sym} -400 -300 0 0 {name=p11 lab=VBNC}
C {ipin.sym} -400 -270 0 0 {name=p12 lab=CH}
C {ipin.sym} -400 -240 0 0 {name=p13 lab=CHB}
C {ipin.sym} -400 -210 0 0 {name=p14 lab=P1}
C {ipin.sym} -400 -180 0 0 {name=p15 lab=P1B}
C {ipin.sym} -400 -150 0 0 {name=p16 lab=P2}
C {ipin.sym} -400 -120 0 0 {name=p17 lab=P2B}
C {ipin.sym} -400 -90 0 0 {name=p18 lab=RST}
C {ipin.sym} -400 -60 0 0 {name=p19 lab=RSTB}
T {input pair and cmfb tail} 0 -680 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -600 0 0 {name=Mtail l=0.4u w=66u ng=12 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -570 0 1 {name=l_Mtail_d lab=tail}
C {lab_pin.sym} -20 -600 0 0 {name=l_Mtail_g lab=cmfb}
C {lab_pin.sym} 20 -630 0 1 {name=l_Mtail_s lab=VDD}
C {lab_pin.sym} 20 -600 0 1 {name=l_Mtail_b lab=VDD}
T {cmfb device, 90 uA in stage 1 fast mode, same L and density as the top sources so that VBP is its reference} 70 -620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -450 0 0 {name=Min1 l=0.2u w=24u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -420 0 1 {name=l_Min1_d lab=d1}
C {lab_pin.sym} -20 -450 0 0 {name=l_Min1_g lab=g1}
C {lab_pin.sym} 20 -480 0 1 {name=l_Min1_s lab=tail}
C {lab_pin.sym} 20 -450 0 1 {name=l_Min1_b lab=tail}
T {gm near 0.65 mS at 45 uA, narrow so that the input chopper pole and the feedback factor stay high, body on tail for headroom} 70 -470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -300 0 0 {name=Min2 l=0.2u w=24u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -270 0 1 {name=l_Min2_d lab=d2}
C {lab_pin.sym} -20 -300 0 0 {name=l_Min2_g lab=g2}
C {lab_pin.sym} 20 -330 0 1 {name=l_Min2_s lab=tail}
C {lab_pin.sym} 20 -300 0 1 {name=l_Min2_b lab=tail}
T {matched to Min1} 70 -320 0 0 0.2 0.2 {}
T {folded cascode} 0 -210 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -110 0 0 {name=Mtop1 l=0.4u w=42u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -80 0 1 {name=l_Mtop1_d lab=t1}
C {lab_pin.sym} -20 -110 0 0 {name=l_Mtop1_g lab=VBP}
C {lab_pin.sym} 20 -140 0 1 {name=l_Mtop1_s lab=VDD}
C {lab_pin.sym} 20 -110 0 1 {name=l_Mtop1_b lab=VDD}
T {45 uA at 0.13 V vdsat, same L and density as the replica in the bias block} 70 -130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 40 0 0 {name=Mtop2 l=0.4u w=42u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 70 0 1 {name=l_Mtop2_d lab=t2}
C {lab_pin.sym} -20 40 0 0 {name=l_Mtop2_g lab=VBP}
C {lab_pin.sym} 20 10 0 1 {name=l_Mtop2_s lab=VDD}
C {lab_pin.sym} 20 40 0 1 {name=l_Mtop2_b lab=VDD}
T {matched to Mtop1} 70 20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 190 0 0 {name=Mcp1 l=0.3u w=36u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 220 0 1 {name=l_Mcp1_d lab=OUTN}
C {lab_pin.sym} -20 190 0 0 {name=l_Mcp1_g lab=VBPC}
C {lab_pin.sym} 20 160 0 1 {name=l_Mcp1_s lab=u1}
C {lab_pin.sym} 20 190 0 1 {name=l_Mcp1_b lab=VDD}
T {moderate inversion, keeps saturation at the top of the swing at 1.08 V} 70 170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 340 0 0 {name=Mcp2 l=0.3u w=36u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 370 0 1 {name=l_Mcp2_d lab=OUTP}
C {lab_pin.sym} -20 340 0 0 {name=l_Mcp2_g lab=VBPC}
C {lab_pin.sym} 20 310 0 1 {name=l_Mcp2_s lab=u2}
C {lab_pin.sym} 20 340 0 1 {name=l_Mcp2_b lab=VDD}
T {matched to Mcp1} 70 320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 490 0 0 {name=Mcn1 l=0.5u w=18u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 460 0 1 {name=l_Mcn1_d lab=OUTN}
C {lab_pin.sym} -20 490 0 0 {name=l_Mcn1_g lab=VBNC}
C {lab_pin.sym} 20 520 0 1 {name=l_Mcn1_s lab=s1}
C {lab_pin.sym} 20 490 0 1 {name=l_Mcn1_b lab=VSS}
T {L=0.5u and narrow so that its Cgs stays small at the folding node} 70 470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 640 0 0 {name=Mcn2 l=0.5u w=18u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 610 0 1 {name=l_Mcn2_d lab=OUTP}
C {lab_pin.sym} -20 640 0 0 {name=l_Mcn2_g lab=VBNC}
C {lab_pin.sym} 20 670 0 1 {name=l_Mcn2_s lab=s2}
C {lab_pin.sym} 20 640 0 1 {name=l_Mcn2_b lab=VSS}
T {matched to Mcn1} 70 620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 790 0 0 {name=Msink1 l=1u w=66u ng=12 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 760 0 1 {name=l_Msink1_d lab=d1}
C {lab_pin.sym} -20 790 0 0 {name=l_Msink1_g lab=VBN}
C {lab_pin.sym} 20 820 0 1 {name=l_Msink1_s lab=VSS}
C {lab_pin.sym} 20 790 0 1 {name=l_Msink1_b lab=VSS}
T {90 uA at 0.12 V vdsat, L=1u for output resistance at 0.17 V drain} 70 770 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 940 0 0 {name=Msink2 l=1u w=66u ng=12 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 910 0 1 {name=l_Msink2_d lab=d2}
C {lab_pin.sym} -20 940 0 0 {name=l_Msink2_g lab=VBN}
C {lab_pin.sym} 20 970 0 1 {name=l_Msink2_s lab=VSS}
C {lab_pin.sym} 20 940 0 1 {name=l_Msink2_b lab=VSS}
T {matched to Msink1} 70 920 0 0 0.2 0.2 {}
T {input chopper, CH high swaps} 900 -680 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 -600 0 0 {name=Mchi1 l=0.13u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 -630 0 1 {name=l_Mchi1_d lab=INP}
C {lab_pin.sym} 880 -600 0 0 {name=l_Mchi1_g lab=CHB}
C {lab_pin.sym} 920 -570 0 1 {name=l_Mchi1_s lab=g1}
C {lab_pin.sym} 920 -600 0 1 {name=l_Mchi1_b lab=VSS}
T {small and equal to limit charge injection, pole with the input gate above 2 GHz at slow_cold} 970 -620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 -450 0 0 {name=Mchi2 l=0.13u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 -480 0 1 {name=l_Mchi2_d lab=INN}
C {lab_pin.sym} 880 -450 0 0 {name=l_Mchi2_g lab=CHB}
C {lab_pin.sym} 920 -420 0 1 {name=l_Mchi2_s lab=g2}
C {lab_pin.sym} 920 -450 0 1 {name=l_Mchi2_b lab=VSS}
T {equal to Mchi1} 970 -470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 -300 0 0 {name=Mchi3 l=0.13u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 -330 0 1 {name=l_Mchi3_d lab=INP}
C {lab_pin.sym} 880 -300 0 0 {name=l_Mchi3_g lab=CH}
C {lab_pin.sym} 920 -270 0 1 {name=l_Mchi3_s lab=g2}
C {lab_pin.sym} 920 -300 0 1 {name=l_Mchi3_b lab=VSS}
T {equal to Mchi1} 970 -320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 -150 0 0 {name=Mchi4 l=0.13u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 -180 0 1 {name=l_Mchi4_d lab=INN}
C {lab_pin.sym} 880 -150 0 0 {name=l_Mchi4_g lab=CH}
C {lab_pin.sym} 920 -120 0 1 {name=l_Mchi4_s lab=g1}
C {lab_pin.sym} 920 -150 0 1 {name=l_Mchi4_b lab=VSS}
T {equal to Mchi1} 970 -170 0 0 0.2 0.2 {}
T {folding node chopper} 900 -60 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 40 0 0 {name=Mchf1 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 10 0 1 {name=l_Mchf1_d lab=d1}
C {lab_pin.sym} 880 40 0 0 {name=l_Mchf1_g lab=CHB}
C {lab_pin.sym} 920 70 0 1 {name=l_Mchf1_s lab=s1}
C {lab_pin.sym} 920 40 0 1 {name=l_Mchf1_b lab=VSS}
T {about 10 mV drop at 45 uA, small drain cap at the folding node} 970 20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 190 0 0 {name=Mchf2 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 160 0 1 {name=l_Mchf2_d lab=d2}
C {lab_pin.sym} 880 190 0 0 {name=l_Mchf2_g lab=CHB}
C {lab_pin.sym} 920 220 0 1 {name=l_Mchf2_s lab=s2}
C {lab_pin.sym} 920 190 0 1 {name=l_Mchf2_b lab=VSS}
T {equal to Mchf1} 970 170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 340 0 0 {name=Mchf3 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 310 0 1 {name=l_Mchf3_d lab=d1}
C {lab_pin.sym} 880 340 0 0 {name=l_Mchf3_g lab=CH}
C {lab_pin.sym} 920 370 0 1 {name=l_Mchf3_s lab=s2}
C {lab_pin.sym} 920 340 0 1 {name=l_Mchf3_b lab=VSS}
T {equal to Mchf1} 970 320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 490 0 0 {name=Mchf4 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 460 0 1 {name=l_Mchf4_d lab=d2}
C {lab_pin.sym} 880 490 0 0 {name=l_Mchf4_g lab=CH}
C {lab_pin.sym} 920 520 0 1 {name=l_Mchf4_s lab=s1}
C {lab_pin.sym} 920 490 0 1 {name=l_Mchf4_b lab=VSS}
T {equal to Mchf1} 970 470 0 0 0.2 0.2 {}
T {top source chopper} 900 540 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 640 0 0 {name=Mcht1 l=0.13u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 670 0 1 {name=l_Mcht1_d lab=u1}
C {lab_pin.sym} 880 640 0 0 {name=l_Mcht1_g lab=CH}
C {lab_pin.sym} 920 610 0 1 {name=l_Mcht1_s lab=t1}
C {lab_pin.sym} 920 640 0 1 {name=l_Mcht1_b lab=VDD}
T {pmos near VDD, twice the nmos width for the same drop} 970 620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 790 0 0 {name=Mcht2 l=0.13u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 820 0 1 {name=l_Mcht2_d lab=u2}
C {lab_pin.sym} 880 790 0 0 {name=l_Mcht2_g lab=CH}
C {lab_pin.sym} 920 760 0 1 {name=l_Mcht2_s lab=t2}
C {lab_pin.sym} 920 790 0 1 {name=l_Mcht2_b lab=VDD}
T {equal to Mcht1} 970 770 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 940 0 0 {name=Mcht3 l=0.13u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 970 0 1 {name=l_Mcht3_d lab=u2}
C {lab_pin.sym} 880 940 0 0 {name=l_Mcht3_g lab=CHB}
C {lab_pin.sym} 920 910 0 1 {name=l_Mcht3_s lab=t1}
C {lab_pin.sym} 920 940 0 1 {name=l_Mcht3_b lab=VDD}
T {equal to Mcht1} 970 920 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 1090 0 0 {name=Mcht4 l=0.13u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 1120 0 1 {name=l_Mcht4_d lab=u1}
C {lab_pin.sym} 880 1090 0 0 {name=l_Mcht4_g lab=CHB}
C {lab_pin.sym} 920 1060 0 1 {name=l_Mcht4_s lab=t2}
C {lab_pin.sym} 920 1090 0 1 {name=l_Mcht4_b lab=VDD}
T {equal to Mcht1} 970 1070 0 0 0.2 0.2 {}
T {switched-capacitor cmfb} 1800 -680 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 1800 -600 0 0 {name=Csense1 model=cap_cmim w=5e-6 l=5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1800 -630 0 1 {name=l_Csense1_a lab=OUTP}
C {lab_pin.sym} 1800 -570 0 1 {name=l_Csense1_b lab=cmfb}
T {below a unit to spare the output load, common mode only so matching does not matter} 1870 -620 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1800 -450 0 0 {name=Csense2 model=cap_cmim w=5e-6 l=5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1800 -480 0 1 {name=l_Csense2_a lab=OUTN}
C {lab_pin.sym} 1800 -420 0 1 {name=l_Csense2_b lab=cmfb}
T {equal to Csense1} 1870 -470 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1800 -300 0 0 {name=Cref1 model=cap_cmim w=4e-6 l=4e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1800 -330 0 1 {name=l_Cref1_a lab=csp}
C {lab_pin.sym} 1800 -270 0 1 {name=l_Cref1_b lab=csb}
T {refreshes Csense within a few cycles} 1870 -320 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1800 -150 0 0 {name=Cref2 model=cap_cmim w=4e-6 l=4e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1800 -180 0 1 {name=l_Cref2_a lab=csn}
C {lab_pin.sym} 1800 -120 0 1 {name=l_Cref2_b lab=csb}
T {equal to Cref1} 1870 -170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 40 0 0 {name=Msout1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 10 0 1 {name=l_Msout1_d lab=OUTP}
C {lab_pin.sym} 1780 40 0 0 {name=l_Msout1_g lab=P2}
C {lab_pin.sym} 1820 70 0 1 {name=l_Msout1_s lab=csp}
C {lab_pin.sym} 1820 40 0 1 {name=l_Msout1_b lab=VSS}
T {transmission gate over the output swing, 2u/4u so Cref settles in P2 at mid-rail and slow_cold} 1870 20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 190 0 0 {name=Mpout1 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 220 0 1 {name=l_Mpout1_d lab=csp}
C {lab_pin.sym} 1780 190 0 0 {name=l_Mpout1_g lab=P2B}
C {lab_pin.sym} 1820 160 0 1 {name=l_Mpout1_s lab=OUTP}
C {lab_pin.sym} 1820 190 0 1 {name=l_Mpout1_b lab=VDD}
T {pmos half of the gate} 1870 170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 340 0 0 {name=Msout2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 310 0 1 {name=l_Msout2_d lab=OUTN}
C {lab_pin.sym} 1780 340 0 0 {name=l_Msout2_g lab=P2}
C {lab_pin.sym} 1820 370 0 1 {name=l_Msout2_s lab=csn}
C {lab_pin.sym} 1820 340 0 1 {name=l_Msout2_b lab=VSS}
T {equal to Msout1} 1870 320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 490 0 0 {name=Mpout2 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 520 0 1 {name=l_Mpout2_d lab=csn}
C {lab_pin.sym} 1780 490 0 0 {name=l_Mpout2_g lab=P2B}
C {lab_pin.sym} 1820 460 0 1 {name=l_Mpout2_s lab=OUTN}
C {lab_pin.sym} 1820 490 0 1 {name=l_Mpout2_b lab=VDD}
T {equal to Mpout1} 1870 470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 640 0 0 {name=Msref1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 610 0 1 {name=l_Msref1_d lab=VCM}
C {lab_pin.sym} 1780 640 0 0 {name=l_Msref1_g lab=P1}
C {lab_pin.sym} 1820 670 0 1 {name=l_Msref1_s lab=csp}
C {lab_pin.sym} 1820 640 0 1 {name=l_Msref1_b lab=VSS}
T {2u with a 4u pmos partner: about 49 kOhm at 0.55 V at slow_cold (dc run of the kit's ss models), under 2 ns with Cref in a 12 ns phase} 1870 620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 790 0 0 {name=Msref2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 760 0 1 {name=l_Msref2_d lab=VCM}
C {lab_pin.sym} 1780 790 0 0 {name=l_Msref2_g lab=P1}
C {lab_pin.sym} 1820 820 0 1 {name=l_Msref2_s lab=csn}
C {lab_pin.sym} 1820 790 0 1 {name=l_Msref2_b lab=VSS}
T {equal to Msref1} 1870 770 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 940 0 0 {name=Mpcm l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 970 0 1 {name=l_Mpcm_d lab=csb}
C {lab_pin.sym} 1780 940 0 0 {name=l_Mpcm_g lab=P2B}
C {lab_pin.sym} 1820 910 0 1 {name=l_Mpcm_s lab=cmfb}
C {lab_pin.sym} 1820 940 0 1 {name=l_Mpcm_b lab=VDD}
T {4u with a 2u nmos partner, the same gate as Msref1, so csb settles near mid-rail at slow_cold} 1870 920 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 1090 0 0 {name=Mpref l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 1120 0 1 {name=l_Mpref_d lab=csb}
C {lab_pin.sym} 1780 1090 0 0 {name=l_Mpref_g lab=P1B}
C {lab_pin.sym} 1820 1060 0 1 {name=l_Mpref_s lab=VBP}
C {lab_pin.sym} 1820 1090 0 1 {name=l_Mpref_b lab=VDD}
T {equal to Mpcm} 1870 1070 0 0 0.2 0.2 {}
T {Cref holds VCM - VBP while P1 is high and is shared with Csense while P2 is high, so the tail settles where the output common mode equals VCM.} 1800 1300 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 640 0 0 {name=Mpsref1 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2220 610 0 1 {name=l_Mpsref1_d lab=csp}
C {lab_pin.sym} 2180 640 0 0 {name=l_Mpsref1_g lab=P1B}
C {lab_pin.sym} 2220 670 0 1 {name=l_Mpsref1_s lab=VCM}
C {lab_pin.sym} 2220 640 0 1 {name=l_Mpsref1_b lab=VDD}
T {pmos half of the VCM gate: an nmos alone could not pull Cref down from the output level to VCM at slow_cold} 2270 620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 790 0 0 {name=Mpsref2 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2220 760 0 1 {name=l_Mpsref2_d lab=csn}
C {lab_pin.sym} 2180 790 0 0 {name=l_Mpsref2_g lab=P1B}
C {lab_pin.sym} 2220 820 0 1 {name=l_Mpsref2_s lab=VCM}
C {lab_pin.sym} 2220 790 0 1 {name=l_Mpsref2_b lab=VDD}
T {equal to Mpsref1} 2270 770 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 940 0 0 {name=Mncm l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2220 910 0 1 {name=l_Mncm_d lab=cmfb}
C {lab_pin.sym} 2180 940 0 0 {name=l_Mncm_g lab=P2}
C {lab_pin.sym} 2220 970 0 1 {name=l_Mncm_s lab=csb}
C {lab_pin.sym} 2220 940 0 1 {name=l_Mncm_b lab=VSS}
T {nmos half of the csb-cmfb gate, 2u as in the other CMFB gates; its clock edge runs opposite to Mpcm's} 2270 920 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 1090 0 0 {name=Mnref l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2220 1060 0 1 {name=l_Mnref_d lab=VBP}
C {lab_pin.sym} 2180 1090 0 0 {name=l_Mnref_g lab=P1}
C {lab_pin.sym} 2220 1120 0 1 {name=l_Mnref_s lab=csb}
C {lab_pin.sym} 2220 1090 0 1 {name=l_Mnref_b lab=VSS}
T {equal to Mncm} 2270 1070 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 1240 0 0 {name=Mnrst l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2220 1210 0 1 {name=l_Mnrst_d lab=cmfb}
C {lab_pin.sym} 2180 1240 0 0 {name=l_Mnrst_g lab=RST}
C {lab_pin.sym} 2220 1270 0 1 {name=l_Mnrst_s lab=VBP}
C {lab_pin.sym} 2220 1240 0 1 {name=l_Mnrst_b lab=VSS}
T {reset holds the tail gate at VBP while the outputs sit at VCM, so Csense starts at its settled charge; 2u/4u for VBP of 0.55 V to 1 V} 2270 1220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 1390 0 0 {name=Mprst l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2220 1360 0 1 {name=l_Mprst_d lab=VBP}
C {lab_pin.sym} 2180 1390 0 0 {name=l_Mprst_g lab=RSTB}
C {lab_pin.sym} 2220 1420 0 1 {name=l_Mprst_s lab=cmfb}
C {lab_pin.sym} 2220 1390 0 1 {name=l_Mprst_b lab=VDD}
T {pmos half of the reset gate} 2270 1370 0 0 0.2 0.2 {}
