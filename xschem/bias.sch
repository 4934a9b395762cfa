v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -600 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 -570 0 0 {name=p2 lab=VSS}
C {iopin.sym} -400 -540 0 0 {name=p3 lab=IBIAS}
C {ipin.sym} -400 -510 0 0 {name=p4 lab=EN}
C {ipin.sym} -400 -480 0 0 {name=p5 lab=MODE}
C {opin.sym} -400 -450 0 0 {name=p6 lab=VBP1}
C {opin.sym} -400 -420 0 0 {name=p7 lab=VBN1}
C {opin.sym} -400 -390 0 0 {name=p8 lab=VBP2}
C {opin.sym} -400 -360 0 0 {name=p9 lab=VBN2}
C {opin.sym} -400 -330 0 0 {name=p10 lab=VBPC}
C {opin.sym} -400 -300 0 0 {name=p11 lab=VBNC}
C {opin.sym} -400 -270 0 0 {name=p12 lab=VCMI}
T {enable, input and power-down sink} 0 -680 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -600 0 0 {name=Mpen l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -570 0 1 {name=l_Mpen_d lab=enb}
C {lab_pin.sym} -20 -600 0 0 {name=l_Mpen_g lab=EN}
C {lab_pin.sym} 20 -630 0 1 {name=l_Mpen_s lab=VDD}
C {lab_pin.sym} 20 -600 0 1 {name=l_Mpen_b lab=VDD}
T {logic inverter} 70 -620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -450 0 0 {name=Mnen l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -480 0 1 {name=l_Mnen_d lab=enb}
C {lab_pin.sym} -20 -450 0 0 {name=l_Mnen_g lab=EN}
C {lab_pin.sym} 20 -420 0 1 {name=l_Mnen_s lab=VSS}
C {lab_pin.sym} 20 -450 0 1 {name=l_Mnen_b lab=VSS}
T {logic inverter} 70 -470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -300 0 0 {name=Mpd l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -330 0 1 {name=l_Mpd_d lab=IBIAS}
C {lab_pin.sym} -20 -300 0 0 {name=l_Mpd_g lab=enb}
C {lab_pin.sym} 20 -270 0 1 {name=l_Mpd_s lab=VSS}
C {lab_pin.sym} 20 -300 0 1 {name=l_Mpd_b lab=VSS}
T {absorbs the 10 uA bench current in power-down with a few tens of mV at the pin} 70 -320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -150 0 0 {name=Mref l=2u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -180 0 1 {name=l_Mref_d lab=IBIAS}
C {lab_pin.sym} -20 -150 0 0 {name=l_Mref_g lab=IBIAS}
C {lab_pin.sym} 20 -120 0 1 {name=l_Mref_s lab=VSS}
C {lab_pin.sym} 20 -150 0 1 {name=l_Mref_b lab=VSS}
T {10 uA input diode, L=2u for mirror accuracy} 70 -170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=Mleg1 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l_Mleg1_d lab=VBP1}
C {lab_pin.sym} -20 0 0 0 {name=l_Mleg1_g lab=IBIAS}
C {lab_pin.sym} 20 30 0 1 {name=l_Mleg1_s lab=VSS}
C {lab_pin.sym} 20 0 0 1 {name=l_Mleg1_b lab=VSS}
T {5 uA leg} 70 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 150 0 0 {name=Mleg2 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 120 0 1 {name=l_Mleg2_d lab=leg2}
C {lab_pin.sym} -20 150 0 0 {name=l_Mleg2_g lab=IBIAS}
C {lab_pin.sym} 20 180 0 1 {name=l_Mleg2_s lab=VSS}
C {lab_pin.sym} 20 150 0 1 {name=l_Mleg2_b lab=VSS}
T {5 uA leg added in fast mode} 70 130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 300 0 0 {name=Mmode l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 270 0 1 {name=l_Mmode_d lab=VBP1}
C {lab_pin.sym} -20 300 0 0 {name=l_Mmode_g lab=MODE}
C {lab_pin.sym} 20 330 0 1 {name=l_Mmode_s lab=leg2}
C {lab_pin.sym} 20 300 0 1 {name=l_Mmode_b lab=VSS}
T {mode switch in the drain, no error on the mirror} 70 280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 450 0 0 {name=Mleg3 l=2u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 420 0 1 {name=l_Mleg3_d lab=VBPC}
C {lab_pin.sym} -20 450 0 0 {name=l_Mleg3_g lab=IBIAS}
C {lab_pin.sym} 20 480 0 1 {name=l_Mleg3_s lab=VSS}
C {lab_pin.sym} 20 450 0 1 {name=l_Mleg3_b lab=VSS}
T {10 uA for the cascode gate of the pmos side, sets its settling time} 70 430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 600 0 0 {name=Mleg4 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 570 0 1 {name=l_Mleg4_d lab=pref}
C {lab_pin.sym} -20 600 0 0 {name=l_Mleg4_g lab=IBIAS}
C {lab_pin.sym} 20 630 0 1 {name=l_Mleg4_s lab=VSS}
C {lab_pin.sym} 20 600 0 1 {name=l_Mleg4_b lab=VSS}
T {5 uA for the constant pmos mirror} 70 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 750 0 0 {name=Mpref l=0.4u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 780 0 1 {name=l_Mpref_d lab=pref}
C {lab_pin.sym} -20 750 0 0 {name=l_Mpref_g lab=pref}
C {lab_pin.sym} 20 720 0 1 {name=l_Mpref_s lab=VDD}
C {lab_pin.sym} 20 750 0 1 {name=l_Mpref_b lab=VDD}
T {constant-current pmos diode} 70 730 0 0 0.2 0.2 {}
T {stage 1 bias, replicas at the ota densities} 900 -680 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -600 0 0 {name=Mtop1 l=0.4u w=9.33u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 -570 0 1 {name=l_Mtop1_d lab=a1}
C {lab_pin.sym} 880 -600 0 0 {name=l_Mtop1_g lab=VBP1}
C {lab_pin.sym} 920 -630 0 1 {name=l_Mtop1_s lab=VDD}
C {lab_pin.sym} 920 -600 0 1 {name=l_Mtop1_b lab=VDD}
T {replica of the ota top source at 10 uA, a third of its width} 970 -620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -450 0 0 {name=Mcas1 l=0.3u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 -420 0 1 {name=l_Mcas1_d lab=VBP1}
C {lab_pin.sym} 880 -450 0 0 {name=l_Mcas1_g lab=VBPC}
C {lab_pin.sym} 920 -480 0 1 {name=l_Mcas1_s lab=a1}
C {lab_pin.sym} 920 -450 0 1 {name=l_Mcas1_b lab=VDD}
T {replica of the ota pmos cascode, sets Mtop1 drain as in the ota} 970 -470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -300 0 0 {name=Mtop2 l=0.4u w=18.67u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 -270 0 1 {name=l_Mtop2_d lab=a2}
C {lab_pin.sym} 880 -300 0 0 {name=l_Mtop2_g lab=VBP1}
C {lab_pin.sym} 920 -330 0 1 {name=l_Mtop2_s lab=VDD}
C {lab_pin.sym} 920 -300 0 1 {name=l_Mtop2_b lab=VDD}
T {twice Mtop1, 20 uA into the sink replica} 970 -320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -150 0 0 {name=Mcas2 l=0.3u w=16u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 -120 0 1 {name=l_Mcas2_d lab=VBN1}
C {lab_pin.sym} 880 -150 0 0 {name=l_Mcas2_g lab=VBPC}
C {lab_pin.sym} 920 -180 0 1 {name=l_Mcas2_s lab=a2}
C {lab_pin.sym} 920 -150 0 1 {name=l_Mcas2_b lab=VDD}
T {cascode of Mtop2} 970 -170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 0 0 0 {name=Mcas3 l=0.5u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 -30 0 1 {name=l_Mcas3_d lab=VBN1}
C {lab_pin.sym} 880 0 0 0 {name=l_Mcas3_g lab=VBNC}
C {lab_pin.sym} 920 30 0 1 {name=l_Mcas3_s lab=b2}
C {lab_pin.sym} 920 0 0 1 {name=l_Mcas3_b lab=VSS}
T {replica of the ota nmos cascode} 970 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 150 0 0 {name=Msink1 l=1u w=14.67u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 120 0 1 {name=l_Msink1_d lab=b2}
C {lab_pin.sym} 880 150 0 0 {name=l_Msink1_g lab=VBN1}
C {lab_pin.sym} 920 180 0 1 {name=l_Msink1_s lab=VSS}
C {lab_pin.sym} 920 150 0 1 {name=l_Msink1_b lab=VSS}
T {replica of the ota sink at 20 uA, a third of its width} 970 130 0 0 0.2 0.2 {}
T {stage 2 bias, half the current density} 900 240 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 340 0 0 {name=Msink2 l=1u w=7.33u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 310 0 1 {name=l_Msink2_d lab=b4}
C {lab_pin.sym} 880 340 0 0 {name=l_Msink2_g lab=VBN1}
C {lab_pin.sym} 920 370 0 1 {name=l_Msink2_s lab=VSS}
C {lab_pin.sym} 920 340 0 1 {name=l_Msink2_b lab=VSS}
T {half of Msink1, 10 uA into the stage 2 top replica} 970 320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 490 0 0 {name=Mcas4 l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 460 0 1 {name=l_Mcas4_d lab=VBP2}
C {lab_pin.sym} 880 490 0 0 {name=l_Mcas4_g lab=VBNC}
C {lab_pin.sym} 920 520 0 1 {name=l_Mcas4_s lab=b4}
C {lab_pin.sym} 920 490 0 1 {name=l_Mcas4_b lab=VSS}
T {cascode of Msink2} 970 470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 640 0 0 {name=Mcas5 l=0.3u w=16u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 670 0 1 {name=l_Mcas5_d lab=VBP2}
C {lab_pin.sym} 880 640 0 0 {name=l_Mcas5_g lab=VBPC}
C {lab_pin.sym} 920 610 0 1 {name=l_Mcas5_s lab=a3}
C {lab_pin.sym} 920 640 0 1 {name=l_Mcas5_b lab=VDD}
T {replica of the ota pmos cascode at the stage 2 density} 970 620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 790 0 0 {name=Mtop3 l=0.4u w=18.67u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 820 0 1 {name=l_Mtop3_d lab=a3}
C {lab_pin.sym} 880 790 0 0 {name=l_Mtop3_g lab=VBP2}
C {lab_pin.sym} 920 760 0 1 {name=l_Mtop3_s lab=VDD}
C {lab_pin.sym} 920 790 0 1 {name=l_Mtop3_b lab=VDD}
T {twice the width of Mtop1 at the same current, so the ota gets half} 970 770 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 940 0 0 {name=Mtop4 l=0.4u w=18.67u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 970 0 1 {name=l_Mtop4_d lab=a4}
C {lab_pin.sym} 880 940 0 0 {name=l_Mtop4_g lab=VBP1}
C {lab_pin.sym} 920 910 0 1 {name=l_Mtop4_s lab=VDD}
C {lab_pin.sym} 920 940 0 1 {name=l_Mtop4_b lab=VDD}
T {20 uA into the stage 2 sink replica} 970 920 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 1090 0 0 {name=Mcas6 l=0.3u w=16u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 1120 0 1 {name=l_Mcas6_d lab=VBN2}
C {lab_pin.sym} 880 1090 0 0 {name=l_Mcas6_g lab=VBPC}
C {lab_pin.sym} 920 1060 0 1 {name=l_Mcas6_s lab=a4}
C {lab_pin.sym} 920 1090 0 1 {name=l_Mcas6_b lab=VDD}
T {cascode of Mtop4} 970 1070 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 1240 0 0 {name=Mcas7 l=0.5u w=16u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 1210 0 1 {name=l_Mcas7_d lab=VBN2}
C {lab_pin.sym} 880 1240 0 0 {name=l_Mcas7_g lab=VBNC}
C {lab_pin.sym} 920 1270 0 1 {name=l_Mcas7_s lab=b5}
C {lab_pin.sym} 920 1240 0 1 {name=l_Mcas7_b lab=VSS}
T {replica of the ota nmos cascode at the stage 2 density} 970 1220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 1390 0 0 {name=Msink3 l=1u w=29.33u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 1360 0 1 {name=l_Msink3_d lab=b5}
C {lab_pin.sym} 880 1390 0 0 {name=l_Msink3_g lab=VBN2}
C {lab_pin.sym} 920 1420 0 1 {name=l_Msink3_s lab=VSS}
C {lab_pin.sym} 920 1390 0 1 {name=l_Msink3_b lab=VSS}
T {twice the width of Msink1 at the same current, so the ota gets half} 970 1370 0 0 0.2 0.2 {}
T {cascode gates and VCMI} 1800 -680 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 1800 -600 0 0 {name=Rpc w=0.5e-6 l=30e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1800 -630 0 1 {name=l_Rpc_a lab=VDD}
C {lab_pin.sym} 1800 -570 0 1 {name=l_Rpc_b lab=pc}
T {15.7 kOhm, 0.16 V at 10 uA for the top source and its chopper} 1870 -620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 -450 0 0 {name=Mgpc l=0.3u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 -420 0 1 {name=l_Mgpc_d lab=VBPC}
C {lab_pin.sym} 1780 -450 0 0 {name=l_Mgpc_g lab=VBPC}
C {lab_pin.sym} 1820 -480 0 1 {name=l_Mgpc_s lab=pc}
C {lab_pin.sym} 1820 -450 0 1 {name=l_Mgpc_b lab=VDD}
T {replica of the ota pmos cascode at 10 uA} 1870 -470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 -300 0 0 {name=Mpnc l=0.4u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 -270 0 1 {name=l_Mpnc_d lab=VBNC}
C {lab_pin.sym} 1780 -300 0 0 {name=l_Mpnc_g lab=pref}
C {lab_pin.sym} 1820 -330 0 1 {name=l_Mpnc_s lab=VDD}
C {lab_pin.sym} 1820 -300 0 1 {name=l_Mpnc_b lab=VDD}
T {10 uA from the constant mirror, sets the VBNC settling time} 1870 -320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 -150 0 0 {name=Mgnc l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 -180 0 1 {name=l_Mgnc_d lab=VBNC}
C {lab_pin.sym} 1780 -150 0 0 {name=l_Mgnc_g lab=VBNC}
C {lab_pin.sym} 1820 -120 0 1 {name=l_Mgnc_s lab=nc}
C {lab_pin.sym} 1820 -150 0 1 {name=l_Mgnc_b lab=VSS}
T {replica of the ota nmos cascode at 10 uA} 1870 -170 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1800 0 0 0 {name=Rnc w=0.5e-6 l=32.5e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1800 -30 0 1 {name=l_Rnc_a lab=nc}
C {lab_pin.sym} 1800 30 0 1 {name=l_Rnc_b lab=VSS}
T {17 kOhm, 0.17 V at 10 uA for the sink and its chopper} 1870 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 150 0 0 {name=Mpcm l=0.4u w=16u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 180 0 1 {name=l_Mpcm_d lab=VCMI}
C {lab_pin.sym} 1780 150 0 0 {name=l_Mpcm_g lab=pref}
C {lab_pin.sym} 1820 120 0 1 {name=l_Mpcm_s lab=VDD}
C {lab_pin.sym} 1820 150 0 1 {name=l_Mpcm_b lab=VDD}
T {20 uA into the VCMI diode} 1870 130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 300 0 0 {name=Mcmi l=0.5u w=16u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 270 0 1 {name=l_Mcmi_d lab=VCMI}
C {lab_pin.sym} 1780 300 0 0 {name=l_Mcmi_g lab=VCMI}
C {lab_pin.sym} 1820 330 0 1 {name=l_Mcmi_s lab=VSS}
C {lab_pin.sym} 1820 300 0 1 {name=l_Mcmi_b lab=VSS}
T {about 0.3 V at 20 uA, 1/gm near 2 kOhm for the bottom-plate switch current} 1870 280 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1800 450 0 0 {name=Cdec model=cap_cmim w=40e-6 l=40e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1800 420 0 1 {name=l_Cdec_a lab=VCMI}
C {lab_pin.sym} 1800 480 0 1 {name=l_Cdec_b lab=VSS}
T {2.4 pF, holds VCMI within a few mV over the phase-edge charge} 1870 430 0 0 0.2 0.2 {}
T {power-down clamps} 2700 -680 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2700 -600 0 0 {name=Moff1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2720 -570 0 1 {name=l_Moff1_d lab=VBP1}
C {lab_pin.sym} 2680 -600 0 0 {name=l_Moff1_g lab=EN}
C {lab_pin.sym} 2720 -630 0 1 {name=l_Moff1_s lab=VDD}
C {lab_pin.sym} 2720 -600 0 1 {name=l_Moff1_b lab=VDD}
T {pulls VBP1 to VDD when EN is low} 2770 -620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2700 -450 0 0 {name=Moff2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2720 -420 0 1 {name=l_Moff2_d lab=VBP2}
C {lab_pin.sym} 2680 -450 0 0 {name=l_Moff2_g lab=EN}
C {lab_pin.sym} 2720 -480 0 1 {name=l_Moff2_s lab=VDD}
C {lab_pin.sym} 2720 -450 0 1 {name=l_Moff2_b lab=VDD}
T {same for VBP2} 2770 -470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2700 -300 0 0 {name=Moff3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2720 -270 0 1 {name=l_Moff3_d lab=VBPC}
C {lab_pin.sym} 2680 -300 0 0 {name=l_Moff3_g lab=EN}
C {lab_pin.sym} 2720 -330 0 1 {name=l_Moff3_s lab=VDD}
C {lab_pin.sym} 2720 -300 0 1 {name=l_Moff3_b lab=VDD}
T {same for VBPC} 2770 -320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2700 -150 0 0 {name=Moff4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2720 -120 0 1 {name=l_Moff4_d lab=pref}
C {lab_pin.sym} 2680 -150 0 0 {name=l_Moff4_g lab=EN}
C {lab_pin.sym} 2720 -180 0 1 {name=l_Moff4_s lab=VDD}
C {lab_pin.sym} 2720 -150 0 1 {name=l_Moff4_b lab=VDD}
T {same for the constant mirror} 2770 -170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2700 0 0 0 {name=Moff5 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2720 -30 0 1 {name=l_Moff5_d lab=VBN1}
C {lab_pin.sym} 2680 0 0 0 {name=l_Moff5_g lab=enb}
C {lab_pin.sym} 2720 30 0 1 {name=l_Moff5_s lab=VSS}
C {lab_pin.sym} 2720 0 0 1 {name=l_Moff5_b lab=VSS}
T {pulls VBN1 to VSS when EN is low} 2770 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2700 150 0 0 {name=Moff6 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2720 120 0 1 {name=l_Moff6_d lab=VBN2}
C {lab_pin.sym} 2680 150 0 0 {name=l_Moff6_g lab=enb}
C {lab_pin.sym} 2720 180 0 1 {name=l_Moff6_s lab=VSS}
C {lab_pin.sym} 2720 150 0 1 {name=l_Moff6_b lab=VSS}
T {same for VBN2} 2770 130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2700 300 0 0 {name=Moff7 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2720 270 0 1 {name=l_Moff7_d lab=VBNC}
C {lab_pin.sym} 2680 300 0 0 {name=l_Moff7_g lab=enb}
C {lab_pin.sym} 2720 330 0 1 {name=l_Moff7_s lab=VSS}
C {lab_pin.sym} 2720 300 0 1 {name=l_Moff7_b lab=VSS}
T {same for VBNC} 2770 280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2700 450 0 0 {name=Moff8 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2720 420 0 1 {name=l_Moff8_d lab=VCMI}
C {lab_pin.sym} 2680 450 0 0 {name=l_Moff8_g lab=enb}
C {lab_pin.sym} 2720 480 0 1 {name=l_Moff8_s lab=VSS}
C {lab_pin.sym} 2720 450 0 1 {name=l_Moff8_b lab=VSS}
T {same for VCMI} 2770 430 0 0 0.2 0.2 {}
