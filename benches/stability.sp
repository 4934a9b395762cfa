HABRA OTA differential and common-mode loop stability in the integrator networks

* Every case holds its own bias block, so that the cases share no bias line and
* can be excited together. P1 high refreshes Cref at VCM and VBP, P2 high shares
* it with Csense. Each network is run in both states because the two paths of a
* resonator drive their OTAs with the same P1 and P2.

* dc levels for the operating point through bench-only 1 MH inductors, open in
* the ac runs: summing nodes at VCMI, outputs at VCM and the cmfb node at VBP.
* This is the steady state of the switched-capacitor loop within the few mV
* that it moves the tail gate, and it leaves the dc solution free of loops.
.subckt dcpaths sp sn yp yn vcmi vbp vcm cmfb
lsp sp vcmi 1e6
lsn sn vcmi 1e6
lyp yp vcm 1e6
lyn yn vcm 1e6
lcm cmfb vbp 1e6
.ends

* loop probes
* differential: a voltage source in each output (y on the OTA, x on the network)
* and a current into x. Common mode: the cmfb loop never leaves the OTA, so it is
* broken at its cmfb node with the Norton form of a series test voltage. A current
* equal to the test voltage times the admittance of each element that reaches the
* node (Csense1, Csense2, the Mpcm-Mncm gate) is driven across that element, copied from a
* replica of the element in the bench. The replicas must follow the OTA sizes.
.subckt probes yp yn xp xn cmfb csb vdd p2b p2
vtp yp xp dc 0 ac 0
vtn yn xn dc 0 ac 0
itp 0 xp dc 0 ac 0
itn 0 xn dc 0 ac 0
vct cr 0 dc 0 ac 0
xrc cr crb cap_cmim w=5e-6 l=5e-6 m=1
vrc crb 0 0
fcp cmfb yp vrc 1
fcn cmfb yn vrc 1
vrb sdc 0 dc 0.6
vst sa sdc dc 0 ac 0
xrs sa p2b sb vdd sg13_lv_pmos w=4u l=0.13u ng=1 m=1
xrsn sa p2 sb 0 sg13_lv_nmos w=2u l=0.13u ng=1 m=1
vrs sb sdc 0
fsw cmfb csb vrs 1
ici 0 cmfb dc 0 ac 0
.ends

* stage 1 integration: cs1 from the dac references into the summing nodes
.subckt s1int vdd vcm vrefp vrefn mode p1 p1b p2 p2b
ibias 0 ib 10u
rbias ib 0 10meg
xbias vdd 0 ib vdd mode vbp1 vbn1 vbp2 vbn2 vbpc vbnc vcmi bias
vsup vdd vdda 0
xdut vdda 0 sp sn yp yn vcm vbp1 vbn1 vbpc vbnc 0 vdd p1 p1b p2 p2b 0 vdd ota
xpr yp yn xp xn xdut.cmfb xdut.csb vdd p2b p2 probes
xdc sp sn yp yn vcmi vbp1 vcm xdut.cmfb dcpaths
* starting guesses: without them the operating point needs gmin stepping away
* from typ, which takes minutes on this many blocks
.nodeset v(ib)=0.4 v(vbp1)={vdd-0.45} v(vbn1)=0.3 v(vbp2)={vdd-0.41} v(vbn2)=0.27
.nodeset v(vbpc)={vdd-0.62} v(vbnc)=0.54 v(vcmi)=0.3
.nodeset v(xbias.pc)={vdd-0.16} v(xbias.nc)=0.17 v(xbias.pref)={vdd-0.45} v(xbias.a1)={vdd-0.16} v(xbias.a2)={vdd-0.16}
.nodeset v(xbias.a3)={vdd-0.16} v(xbias.a4)={vdd-0.16} v(xbias.b2)=0.17 v(xbias.b4)=0.17 v(xbias.b5)=0.17
.nodeset v(xdut.tail)=0.75 v(xdut.d1)=0.17 v(xdut.d2)=0.17 v(xdut.s1)=0.18 v(xdut.s2)=0.18 v(xdut.g1)=0.3 v(xdut.g2)=0.3
.nodeset v(xdut.t1)={vdd-0.13} v(xdut.t2)={vdd-0.13} v(xdut.u1)={vdd-0.16} v(xdut.u2)={vdd-0.16} v(xdut.csp)=0.55 v(xdut.csn)=0.55
xcsp0 bp tp cap_cmim w=7e-6 l=7e-6 m=1
xcsp1 bp tp cap_cmim w=7e-6 l=7e-6 m=1
xcsn0 bn tn cap_cmim w=7e-6 l=7e-6 m=1
xcsn1 bn tn cap_cmim w=7e-6 l=7e-6 m=1
xrfp tp vrefp vdd 0 vdd 0 switch_tg
xrfn tn vrefn vdd 0 vdd 0 switch_tg
xsmp tp vcm 0 vdd vdd 0 switch_tg
xsmn tn vcm 0 vdd vdd 0 switch_tg
xbvp bp vcmi 0 0 switch_n
xbvn bn vcmi 0 0 switch_n
xchsp bp sn vdd 0 switch_n
xchsn bn sp vdd 0 switch_n
xchxp bp sp 0 0 switch_n
xchxn bn sn 0 0 switch_n
xcin00 sn xp cap_cmim w=7e-6 l=7e-6 m=1
xcin01 sn xp cap_cmim w=7e-6 l=7e-6 m=1
xcin02 sn xp cap_cmim w=7e-6 l=7e-6 m=1
xcin03 sn xp cap_cmim w=7e-6 l=7e-6 m=1
xcin04 sn xp cap_cmim w=7e-6 l=7e-6 m=1
xcin05 sn xp cap_cmim w=7e-6 l=7e-6 m=1
xcin06 sn xp cap_cmim w=7e-6 l=7e-6 m=1
xcin07 sn xp cap_cmim w=7e-6 l=7e-6 m=1
xcin08 sn xp cap_cmim w=7e-6 l=7e-6 m=1
xcin09 sn xp cap_cmim w=7e-6 l=7e-6 m=1
xcin10 sn xp cap_cmim w=7e-6 l=7e-6 m=1
xcin11 sn xp cap_cmim w=7e-6 l=7e-6 m=1
xcip00 sp xn cap_cmim w=7e-6 l=7e-6 m=1
xcip01 sp xn cap_cmim w=7e-6 l=7e-6 m=1
xcip02 sp xn cap_cmim w=7e-6 l=7e-6 m=1
xcip03 sp xn cap_cmim w=7e-6 l=7e-6 m=1
xcip04 sp xn cap_cmim w=7e-6 l=7e-6 m=1
xcip05 sp xn cap_cmim w=7e-6 l=7e-6 m=1
xcip06 sp xn cap_cmim w=7e-6 l=7e-6 m=1
xcip07 sp xn cap_cmim w=7e-6 l=7e-6 m=1
xcip08 sp xn cap_cmim w=7e-6 l=7e-6 m=1
xcip09 sp xn cap_cmim w=7e-6 l=7e-6 m=1
xcip10 sp xn cap_cmim w=7e-6 l=7e-6 m=1
xcip11 sp xn cap_cmim w=7e-6 l=7e-6 m=1
xrsp sp vcmi 0 0 switch_n
xrsn sn vcmi 0 0 switch_n
xrop xp vcm 0 vdd vdd 0 switch_tg
xron xn vcm 0 vdd vdd 0 switch_tg
xnxp xp vcm 0 vdd vdd 0 switch_tg
xnxn xn vcm 0 vdd vdd 0 switch_tg
xwtp tp 0 cparasitic c=8f
xwtn tn 0 cparasitic c=8f
xwbp bp 0 cparasitic c=6f
xwbn bn 0 cparasitic c=6f
xwsp sp 0 cparasitic c=12f
xwsn sn 0 cparasitic c=12f
xwop xp 0 cparasitic c=25f
xwon xn 0 cparasitic c=25f
.ends

* stage 1 hold: summing nodes float, the output drives cs2 of stage 2
.subckt s1hold vdd vcm vrefp vrefn mode p1 p1b p2 p2b
ibias 0 ib 10u
rbias ib 0 10meg
xbias vdd 0 ib vdd mode vbp1 vbn1 vbp2 vbn2 vbpc vbnc vcmi bias
vsup vdd vdda 0
xdut vdda 0 sp sn yp yn vcm vbp1 vbn1 vbpc vbnc 0 vdd p1 p1b p2 p2b 0 vdd ota
xpr yp yn xp xn xdut.cmfb xdut.csb vdd p2b p2 probes
xdc sp sn yp yn vcmi vbp1 vcm xdut.cmfb dcpaths
.nodeset v(ib)=0.4 v(vbp1)={vdd-0.45} v(vbn1)=0.3 v(vbp2)={vdd-0.41} v(vbn2)=0.27
.nodeset v(vbpc)={vdd-0.62} v(vbnc)=0.54 v(vcmi)=0.3
.nodeset v(xbias.pc)={vdd-0.16} v(xbias.nc)=0.17 v(xbias.pref)={vdd-0.45} v(xbias.a1)={vdd-0.16} v(xbias.a2)={vdd-0.16}
.nodeset v(xbias.a3)={vdd-0.16} v(xbias.a4)={vdd-0.16} v(xbias.b2)=0.17 v(xbias.b4)=0.17 v(xbias.b5)=0.17
.nodeset v(xdut.tail)=0.75 v(xdut.d1)=0.17 v(xdut.d2)=0.17 v(xdut.s1)=0.18 v(xdut.s2)=0.18 v(xdut.g1)=0.3 v(xdut.g2)=0.3
.nodeset v(xdut.t1)={vdd-0.13} v(xdut.t2)={vdd-0.13} v(xdut.u1)={vdd-0.16} v(xdut.u2)={vdd-0.16} v(xdut.csp)=0.55 v(xdut.csn)=0.55
xcsp0 bp tp cap_cmim w=7e-6 l=7e-6 m=1
xcsp1 bp tp cap_cmim w=7e-6 l=7e-6 m=1
xcsn0 bn tn cap_cmim w=7e-6 l=7e-6 m=1
xcsn1 bn tn cap_cmim w=7e-6 l=7e-6 m=1
xrfp tp vrefp 0 vdd vdd 0 switch_tg
xrfn tn vrefn 0 vdd vdd 0 switch_tg
xsmp tp vcm vdd 0 vdd 0 switch_tg
xsmn tn vcm vdd 0 vdd 0 switch_tg
xbvp bp vcmi vdd 0 switch_n
xbvn bn vcmi vdd 0 switch_n
xchsp bp sn 0 0 switch_n
xchsn bn sp 0 0 switch_n
xchxp bp sp 0 0 switch_n
xchxn bn sn 0 0 switch_n
xcin00 sn xp cap_cmim w=7e-6 l=7e-6 m=1
xcin01 sn xp cap_cmim w=7e-6 l=7e-6 m=1
xcin02 sn xp cap_cmim w=7e-6 l=7e-6 m=1
xcin03 sn xp cap_cmim w=7e-6 l=7e-6 m=1
xcin04 sn xp cap_cmim w=7e-6 l=7e-6 m=1
xcin05 sn xp cap_cmim w=7e-6 l=7e-6 m=1
xcin06 sn xp cap_cmim w=7e-6 l=7e-6 m=1
xcin07 sn xp cap_cmim w=7e-6 l=7e-6 m=1
xcin08 sn xp cap_cmim w=7e-6 l=7e-6 m=1
xcin09 sn xp cap_cmim w=7e-6 l=7e-6 m=1
xcin10 sn xp cap_cmim w=7e-6 l=7e-6 m=1
xcin11 sn xp cap_cmim w=7e-6 l=7e-6 m=1
xcip00 sp xn cap_cmim w=7e-6 l=7e-6 m=1
xcip01 sp xn cap_cmim w=7e-6 l=7e-6 m=1
xcip02 sp xn cap_cmim w=7e-6 l=7e-6 m=1
xcip03 sp xn cap_cmim w=7e-6 l=7e-6 m=1
xcip04 sp xn cap_cmim w=7e-6 l=7e-6 m=1
xcip05 sp xn cap_cmim w=7e-6 l=7e-6 m=1
xcip06 sp xn cap_cmim w=7e-6 l=7e-6 m=1
xcip07 sp xn cap_cmim w=7e-6 l=7e-6 m=1
xcip08 sp xn cap_cmim w=7e-6 l=7e-6 m=1
xcip09 sp xn cap_cmim w=7e-6 l=7e-6 m=1
xcip10 sp xn cap_cmim w=7e-6 l=7e-6 m=1
xcip11 sp xn cap_cmim w=7e-6 l=7e-6 m=1
xrsp sp vcmi 0 0 switch_n
xrsn sn vcmi 0 0 switch_n
xrop xp vcm 0 vdd vdd 0 switch_tg
xron xn vcm 0 vdd vdd 0 switch_tg
* stage 2 samples: cs2 and cd2 on one bottom plate held at VCMI
xnxp xp c2tp vdd 0 vdd 0 switch_tg
xnxn xn c2tn vdd 0 vdd 0 switch_tg
xncp c2tp vcm 0 vdd vdd 0 switch_tg
xncn c2tn vcm 0 vdd vdd 0 switch_tg
xc2p0 c2bp c2tp cap_cmim w=7e-6 l=7e-6 m=1
xc2p1 c2bp c2tp cap_cmim w=7e-6 l=7e-6 m=1
xc2p2 c2bp c2tp cap_cmim w=7e-6 l=7e-6 m=1
xc2n0 c2bn c2tn cap_cmim w=7e-6 l=7e-6 m=1
xc2n1 c2bn c2tn cap_cmim w=7e-6 l=7e-6 m=1
xc2n2 c2bn c2tn cap_cmim w=7e-6 l=7e-6 m=1
xd2p c2bp d2tp cap_cmim w=7e-6 l=7e-6 m=1
xd2n c2bn d2tn cap_cmim w=7e-6 l=7e-6 m=1
xdcp d2tp vcm vdd 0 vdd 0 switch_tg
xdcn d2tn vcm vdd 0 vdd 0 switch_tg
xdrp d2tp vrefp 0 vdd vdd 0 switch_tg
xdrn d2tn vrefn 0 vdd vdd 0 switch_tg
xn2vp c2bp vcmi vdd 0 switch_n
xn2vn c2bn vcmi vdd 0 switch_n
xn2sp c2bp vcmi 0 0 switch_n
xn2sn c2bn vcmi 0 0 switch_n
xwtp tp 0 cparasitic c=8f
xwtn tn 0 cparasitic c=8f
xwbp bp 0 cparasitic c=6f
xwbn bn 0 cparasitic c=6f
xwsp sp 0 cparasitic c=12f
xwsn sn 0 cparasitic c=12f
xwop xp 0 cparasitic c=25f
xwon xn 0 cparasitic c=25f
xw2tp c2tp 0 cparasitic c=8f
xw2tn c2tn 0 cparasitic c=8f
xw2bp c2bp 0 cparasitic c=6f
xw2bn c2bn 0 cparasitic c=6f
.ends

* stage 2 integration: cs2 tops at VCM and cd2 tops on the references
.subckt s2int vdd vcm vrefp vrefn mode p1 p1b p2 p2b
ibias 0 ib 10u
rbias ib 0 10meg
xbias vdd 0 ib vdd mode vbp1 vbn1 vbp2 vbn2 vbpc vbnc vcmi bias
vsup vdd vdda 0
xdut vdda 0 sp sn yp yn vcm vbp2 vbn2 vbpc vbnc 0 vdd p1 p1b p2 p2b 0 vdd ota
xpr yp yn xp xn xdut.cmfb xdut.csb vdd p2b p2 probes
xdc sp sn yp yn vcmi vbp2 vcm xdut.cmfb dcpaths
.nodeset v(ib)=0.4 v(vbp1)={vdd-0.45} v(vbn1)=0.3 v(vbp2)={vdd-0.41} v(vbn2)=0.27
.nodeset v(vbpc)={vdd-0.62} v(vbnc)=0.54 v(vcmi)=0.3
.nodeset v(xbias.pc)={vdd-0.16} v(xbias.nc)=0.17 v(xbias.pref)={vdd-0.45} v(xbias.a1)={vdd-0.16} v(xbias.a2)={vdd-0.16}
.nodeset v(xbias.a3)={vdd-0.16} v(xbias.a4)={vdd-0.16} v(xbias.b2)=0.17 v(xbias.b4)=0.17 v(xbias.b5)=0.17
.nodeset v(xdut.tail)=0.75 v(xdut.d1)=0.17 v(xdut.d2)=0.17 v(xdut.s1)=0.18 v(xdut.s2)=0.18 v(xdut.g1)=0.3 v(xdut.g2)=0.3
.nodeset v(xdut.t1)={vdd-0.13} v(xdut.t2)={vdd-0.13} v(xdut.u1)={vdd-0.16} v(xdut.u2)={vdd-0.16} v(xdut.csp)=0.55 v(xdut.csn)=0.55
xc2p0 bp tp cap_cmim w=7e-6 l=7e-6 m=1
xc2p1 bp tp cap_cmim w=7e-6 l=7e-6 m=1
xc2p2 bp tp cap_cmim w=7e-6 l=7e-6 m=1
xc2n0 bn tn cap_cmim w=7e-6 l=7e-6 m=1
xc2n1 bn tn cap_cmim w=7e-6 l=7e-6 m=1
xc2n2 bn tn cap_cmim w=7e-6 l=7e-6 m=1
xd2p bp dp cap_cmim w=7e-6 l=7e-6 m=1
xd2n bn dn cap_cmim w=7e-6 l=7e-6 m=1
xs1p tp vcm 0 vdd vdd 0 switch_tg
xs1n tn vcm 0 vdd vdd 0 switch_tg
xscp tp vcm vdd 0 vdd 0 switch_tg
xscn tn vcm vdd 0 vdd 0 switch_tg
xdcp dp vcm 0 vdd vdd 0 switch_tg
xdcn dn vcm 0 vdd vdd 0 switch_tg
xdrp dp vrefp vdd 0 vdd 0 switch_tg
xdrn dn vrefn vdd 0 vdd 0 switch_tg
xbvp bp vcmi 0 0 switch_n
xbvn bn vcmi 0 0 switch_n
xbip bp sn vdd 0 switch_n
xbin bn sp vdd 0 switch_n
xcin0 sn xp cap_cmim w=7e-6 l=7e-6 m=1
xcin1 sn xp cap_cmim w=7e-6 l=7e-6 m=1
xcin2 sn xp cap_cmim w=7e-6 l=7e-6 m=1
xcin3 sn xp cap_cmim w=7e-6 l=7e-6 m=1
xcin4 sn xp cap_cmim w=7e-6 l=7e-6 m=1
xcin5 sn xp cap_cmim w=7e-6 l=7e-6 m=1
xcin6 sn xp cap_cmim w=7e-6 l=7e-6 m=1
xcin7 sn xp cap_cmim w=7e-6 l=7e-6 m=1
xcip0 sp xn cap_cmim w=7e-6 l=7e-6 m=1
xcip1 sp xn cap_cmim w=7e-6 l=7e-6 m=1
xcip2 sp xn cap_cmim w=7e-6 l=7e-6 m=1
xcip3 sp xn cap_cmim w=7e-6 l=7e-6 m=1
xcip4 sp xn cap_cmim w=7e-6 l=7e-6 m=1
xcip5 sp xn cap_cmim w=7e-6 l=7e-6 m=1
xcip6 sp xn cap_cmim w=7e-6 l=7e-6 m=1
xcip7 sp xn cap_cmim w=7e-6 l=7e-6 m=1
xrsp sp vcmi 0 0 switch_n
xrsn sn vcmi 0 0 switch_n
xrop xp vcm 0 vdd vdd 0 switch_tg
xron xn vcm 0 vdd vdd 0 switch_tg
* comparator mux, off; the other path's OTA holds the comparator input
xmxp xp vcm 0 vdd vdd 0 switch_tg
xmxn xn vcm 0 vdd vdd 0 switch_tg
xwtp tp 0 cparasitic c=8f
xwtn tn 0 cparasitic c=8f
xwbp bp 0 cparasitic c=6f
xwbn bn 0 cparasitic c=6f
xwsp sp 0 cparasitic c=12f
xwsn sn 0 cparasitic c=12f
xwop xp 0 cparasitic c=25f
xwon xn 0 cparasitic c=25f
.ends

* stage 2 hold: summing nodes float, the output drives the comparator mux
.subckt s2hold vdd vcm vrefp vrefn mode p1 p1b p2 p2b
ibias 0 ib 10u
rbias ib 0 10meg
xbias vdd 0 ib vdd mode vbp1 vbn1 vbp2 vbn2 vbpc vbnc vcmi bias
vsup vdd vdda 0
xdut vdda 0 sp sn yp yn vcm vbp2 vbn2 vbpc vbnc 0 vdd p1 p1b p2 p2b 0 vdd ota
xpr yp yn xp xn xdut.cmfb xdut.csb vdd p2b p2 probes
xdc sp sn yp yn vcmi vbp2 vcm xdut.cmfb dcpaths
.nodeset v(ib)=0.4 v(vbp1)={vdd-0.45} v(vbn1)=0.3 v(vbp2)={vdd-0.41} v(vbn2)=0.27
.nodeset v(vbpc)={vdd-0.62} v(vbnc)=0.54 v(vcmi)=0.3
.nodeset v(xbias.pc)={vdd-0.16} v(xbias.nc)=0.17 v(xbias.pref)={vdd-0.45} v(xbias.a1)={vdd-0.16} v(xbias.a2)={vdd-0.16}
.nodeset v(xbias.a3)={vdd-0.16} v(xbias.a4)={vdd-0.16} v(xbias.b2)=0.17 v(xbias.b4)=0.17 v(xbias.b5)=0.17
.nodeset v(xdut.tail)=0.75 v(xdut.d1)=0.17 v(xdut.d2)=0.17 v(xdut.s1)=0.18 v(xdut.s2)=0.18 v(xdut.g1)=0.3 v(xdut.g2)=0.3
.nodeset v(xdut.t1)={vdd-0.13} v(xdut.t2)={vdd-0.13} v(xdut.u1)={vdd-0.16} v(xdut.u2)={vdd-0.16} v(xdut.csp)=0.55 v(xdut.csn)=0.55
xc2p0 bp tp cap_cmim w=7e-6 l=7e-6 m=1
xc2p1 bp tp cap_cmim w=7e-6 l=7e-6 m=1
xc2p2 bp tp cap_cmim w=7e-6 l=7e-6 m=1
xc2n0 bn tn cap_cmim w=7e-6 l=7e-6 m=1
xc2n1 bn tn cap_cmim w=7e-6 l=7e-6 m=1
xc2n2 bn tn cap_cmim w=7e-6 l=7e-6 m=1
xd2p bp dp cap_cmim w=7e-6 l=7e-6 m=1
xd2n bn dn cap_cmim w=7e-6 l=7e-6 m=1
xs1p tp vcm vdd 0 vdd 0 switch_tg
xs1n tn vcm vdd 0 vdd 0 switch_tg
xscp tp vcm 0 vdd vdd 0 switch_tg
xscn tn vcm 0 vdd vdd 0 switch_tg
xdcp dp vcm vdd 0 vdd 0 switch_tg
xdcn dn vcm vdd 0 vdd 0 switch_tg
xdrp dp vrefp 0 vdd vdd 0 switch_tg
xdrn dn vrefn 0 vdd vdd 0 switch_tg
xbvp bp vcmi vdd 0 switch_n
xbvn bn vcmi vdd 0 switch_n
xbip bp sn 0 0 switch_n
xbin bn sp 0 0 switch_n
xcin0 sn xp cap_cmim w=7e-6 l=7e-6 m=1
xcin1 sn xp cap_cmim w=7e-6 l=7e-6 m=1
xcin2 sn xp cap_cmim w=7e-6 l=7e-6 m=1
xcin3 sn xp cap_cmim w=7e-6 l=7e-6 m=1
xcin4 sn xp cap_cmim w=7e-6 l=7e-6 m=1
xcin5 sn xp cap_cmim w=7e-6 l=7e-6 m=1
xcin6 sn xp cap_cmim w=7e-6 l=7e-6 m=1
xcin7 sn xp cap_cmim w=7e-6 l=7e-6 m=1
xcip0 sp xn cap_cmim w=7e-6 l=7e-6 m=1
xcip1 sp xn cap_cmim w=7e-6 l=7e-6 m=1
xcip2 sp xn cap_cmim w=7e-6 l=7e-6 m=1
xcip3 sp xn cap_cmim w=7e-6 l=7e-6 m=1
xcip4 sp xn cap_cmim w=7e-6 l=7e-6 m=1
xcip5 sp xn cap_cmim w=7e-6 l=7e-6 m=1
xcip6 sp xn cap_cmim w=7e-6 l=7e-6 m=1
xcip7 sp xn cap_cmim w=7e-6 l=7e-6 m=1
xrsp sp vcmi 0 0 switch_n
xrsn sn vcmi 0 0 switch_n
xrop xp vcm 0 vdd vdd 0 switch_tg
xron xn vcm 0 vdd vdd 0 switch_tg
* comparator mux, on, with the comparator's input gate
xmxp xp cmpp vdd 0 vdd 0 switch_tg
xmxn xn cmpn vdd 0 vdd 0 switch_tg
xcgp cmpp 0 cparasitic c=15f
xcgn cmpn 0 cparasitic c=15f
xwtp tp 0 cparasitic c=8f
xwtn tn 0 cparasitic c=8f
xwbp bp 0 cparasitic c=6f
xwbn bn 0 cparasitic c=6f
xwsp sp 0 cparasitic c=12f
xwsn sn 0 cparasitic c=12f
xwop xp 0 cparasitic c=25f
xwon xn 0 cparasitic c=25f
.ends

* open-loop gain with the outputs held at VCM +- vod/2 through 1 MH inductors
.subckt olgain vdd vcm vcmi vbp vbn vbpc vbnc vod=0
vsup vdd vdda 0
xdut vdda 0 sp sn yp yn vcm vbp vbn vbpc vbnc 0 vdd vdd 0 0 vdd 0 vdd ota
vac acs 0 dc 0 ac 1
esp sp vcmi vol='0.5*v(acs)'
esn sn vcmi vol='-0.5*v(acs)'
eop op 0 vol='v(vcm)+vod/2'
eon on 0 vol='v(vcm)-vod/2'
lyp yp op 1e6
lyn yn on 1e6
lcm xdut.cmfb vbp 1e6
.nodeset v(xdut.tail)=0.75 v(xdut.d1)=0.17 v(xdut.d2)=0.17 v(xdut.s1)=0.18 v(xdut.s2)=0.18 v(xdut.g1)=0.3 v(xdut.g2)=0.3
.nodeset v(xdut.t1)={vdd-0.13} v(xdut.t2)={vdd-0.13} v(xdut.u1)={vdd-0.16} v(xdut.u2)={vdd-0.16} v(xdut.csp)=0.55 v(xdut.csn)=0.55
xwop yp 0 cparasitic c=25f
xwon yn 0 cparasitic c=25f
.ends

* supply, references and mode as at the pins
vdd vdd 0 {vdd}
vcms vcm0 0 0.55
rcm vcm0 vcm 10
vrps vrp0 0 0.95
rrp vrp0 vrefp 10
vrns vrn0 0 0.15
rrn vrn0 vrefn 10
vmf mfast 0 {vdd}
vmn mnarrow 0 0

* cases: stage, network, cmfb phase that is high, mode
xstage1_int_p1_fast vdd vcm vrefp vrefn mfast vdd 0 0 vdd s1int
xstage1_int_p2_fast vdd vcm vrefp vrefn mfast 0 vdd vdd 0 s1int
xstage1_hold_p1_fast vdd vcm vrefp vrefn mfast vdd 0 0 vdd s1hold
xstage1_hold_p2_fast vdd vcm vrefp vrefn mfast 0 vdd vdd 0 s1hold
xstage2_int_p1_fast vdd vcm vrefp vrefn mfast vdd 0 0 vdd s2int
xstage2_int_p2_fast vdd vcm vrefp vrefn mfast 0 vdd vdd 0 s2int
xstage2_hold_p1_fast vdd vcm vrefp vrefn mfast vdd 0 0 vdd s2hold
xstage2_hold_p2_fast vdd vcm vrefp vrefn mfast 0 vdd vdd 0 s2hold
xstage1_int_p1_narrow vdd vcm vrefp vrefn mnarrow vdd 0 0 vdd s1int
xstage1_int_p2_narrow vdd vcm vrefp vrefn mnarrow 0 vdd vdd 0 s1int
xstage1_hold_p1_narrow vdd vcm vrefp vrefn mnarrow vdd 0 0 vdd s1hold
xstage1_hold_p2_narrow vdd vcm vrefp vrefn mnarrow 0 vdd vdd 0 s1hold
xstage2_int_p1_narrow vdd vcm vrefp vrefn mnarrow vdd 0 0 vdd s2int
xstage2_int_p2_narrow vdd vcm vrefp vrefn mnarrow 0 vdd vdd 0 s2int
xstage2_hold_p1_narrow vdd vcm vrefp vrefn mnarrow vdd 0 0 vdd s2hold
xstage2_hold_p2_narrow vdd vcm vrefp vrefn mnarrow 0 vdd vdd 0 s2hold

* open-loop gain of stage 1 and stage 2 in both modes, at the output centre
* and at 0.25 V a side (the OTA is symmetric, so one sign serves for both)
ibf 0 ibf 10u
rbf ibf 0 10meg
xbf vdd 0 ibf vdd mfast vbp1f vbn1f vbp2f vbn2f vbpcf vbncf vcmif bias
ibn 0 ibn 10u
rbn ibn 0 10meg
xbn vdd 0 ibn vdd mnarrow vbp1n vbn1n vbp2n vbn2n vbpcn vbncn vcmin bias
.nodeset v(ibf)=0.4 v(vbp1f)={vdd-0.45} v(vbn1f)=0.3 v(vbp2f)={vdd-0.41} v(vbn2f)=0.27 v(vbpcf)={vdd-0.62} v(vbncf)=0.54 v(vcmif)=0.3
.nodeset v(ibn)=0.4 v(vbp1n)={vdd-0.41} v(vbn1n)=0.27 v(vbp2n)={vdd-0.38} v(vbn2n)=0.24 v(vbpcn)={vdd-0.62} v(vbncn)=0.54 v(vcmin)=0.3
.nodeset v(xbf.pc)={vdd-0.16} v(xbf.nc)=0.17 v(xbf.pref)={vdd-0.45} v(xbf.a1)={vdd-0.16} v(xbf.a2)={vdd-0.16}
.nodeset v(xbf.a3)={vdd-0.16} v(xbf.a4)={vdd-0.16} v(xbf.b2)=0.17 v(xbf.b4)=0.17 v(xbf.b5)=0.17
.nodeset v(xbn.pc)={vdd-0.16} v(xbn.nc)=0.17 v(xbn.pref)={vdd-0.45} v(xbn.a1)={vdd-0.16} v(xbn.a2)={vdd-0.16}
.nodeset v(xbn.a3)={vdd-0.16} v(xbn.a4)={vdd-0.16} v(xbn.b2)=0.17 v(xbn.b4)=0.17 v(xbn.b5)=0.17
xgstage1_fastc vdd vcm vcmif vbp1f vbn1f vbpcf vbncf olgain
xgstage1_faste vdd vcm vcmif vbp1f vbn1f vbpcf vbncf olgain vod=0.5
xgstage2_fastc vdd vcm vcmif vbp2f vbn2f vbpcf vbncf olgain
xgstage2_faste vdd vcm vcmif vbp2f vbn2f vbpcf vbncf olgain vod=0.5
xgstage1_narrowc vdd vcm vcmin vbp1n vbn1n vbpcn vbncn olgain
xgstage1_narrowe vdd vcm vcmin vbp1n vbn1n vbpcn vbncn olgain vod=0.5
xgstage2_narrowc vdd vcm vcmin vbp2n vbn2n vbpcn vbncn olgain
xgstage2_narrowe vdd vcm vcmin vbp2n vbn2n vbpcn vbncn olgain vod=0.5

.control
set num_threads=1
set cases = ( stage1_int_p1_fast stage1_int_p2_fast stage1_hold_p1_fast stage1_hold_p2_fast stage2_int_p1_fast stage2_int_p2_fast stage2_hold_p1_fast stage2_hold_p2_fast stage1_int_p1_narrow stage1_int_p2_narrow stage1_hold_p1_narrow stage1_hold_p2_narrow stage2_int_p1_narrow stage2_int_p2_narrow stage2_hold_p1_narrow stage2_hold_p2_narrow )
foreach c $cases
  save v(x{$c}.yp) v(x{$c}.yn) v(x{$c}.xp) v(x{$c}.xn) v(x{$c}.xdut.cmfb) v(x{$c}.xdut.csb)
  save i(v.x{$c}.vsup) i(v.x{$c}.xpr.vtp) i(v.x{$c}.xpr.vtn) i(v.x{$c}.xpr.vrc) i(v.x{$c}.xpr.vrs)
end
foreach g stage1_fast stage2_fast stage1_narrow stage2_narrow
  save v(xg{$g}c.yp) v(xg{$g}c.yn) v(xg{$g}e.yp) v(xg{$g}e.yn)
end

op

* supply current of one ota, integration network with Cref on the references
let i = i(v.xstage1_int_p1_fast.vsup)*1e6
echo "idd_stage1_fast_ua = $&i"
let i = i(v.xstage2_int_p1_fast.vsup)*1e6
echo "idd_stage2_fast_ua = $&i"
let i = i(v.xstage1_int_p1_narrow.vsup)*1e6
echo "idd_stage1_narrow_ua = $&i"
let i = i(v.xstage2_int_p1_narrow.vsup)*1e6
echo "idd_stage2_narrow_ua = $&i"

* replica switch of each case at the dc level of its cmfb node
foreach c $cases
  let vq = v(x{$c}.xdut.cmfb)
  alter @v.x{$c}.xpr.vrb[dc] = $&vq
end

* differential loop, voltage then current injection
foreach c $cases
  alter @v.x{$c}.xpr.vtp[acmag] = 0.5
  alter @v.x{$c}.xpr.vtn[acmag] = -0.5
end
ac dec 15 10k 10G
set dv = $curplot
foreach c $cases
  alter @v.x{$c}.xpr.vtp[acmag] = 0
  alter @v.x{$c}.xpr.vtn[acmag] = 0
  alter @i.x{$c}.xpr.itp[acmag] = 0.5
  alter @i.x{$c}.xpr.itn[acmag] = -0.5
end
ac dec 15 10k 10G
set di = $curplot

* common-mode loop, voltage then current injection at the cmfb node
foreach c $cases
  alter @i.x{$c}.xpr.itp[acmag] = 0
  alter @i.x{$c}.xpr.itn[acmag] = 0
  alter @v.x{$c}.xpr.vct[acmag] = 1
  alter @v.x{$c}.xpr.vst[acmag] = 1
end
ac dec 15 10k 10G
set cv = $curplot
foreach c $cases
  alter @v.x{$c}.xpr.vct[acmag] = 0
  alter @v.x{$c}.xpr.vst[acmag] = 0
  alter @i.x{$c}.xpr.ici[acmag] = 1
end
ac dec 15 10k 10G

* loop gain from both injections, t = (tv ti - 1)/(tv + ti + 2); the phase
* margin is taken at the first unity crossing, from the low-frequency phase
set pmmin = 1000
set cmpmmin = 1000
foreach c $cases
  let tv = -({$dv}.v(x{$c}.yp)-{$dv}.v(x{$c}.yn))/({$dv}.v(x{$c}.xp)-{$dv}.v(x{$c}.xn))
  let ti = -({$di}.i(v.x{$c}.xpr.vtp)-{$di}.i(v.x{$c}.xpr.vtn))/(1+{$di}.i(v.x{$c}.xpr.vtp)-{$di}.i(v.x{$c}.xpr.vtn))
  let t = (tv*ti-1)/(tv+ti+2)
  let tdb = db(t)
  let tph = 180*cph(t)/pi
  meas ac unity_hz when tdb=0 fall=1
  meas ac unity_phase_deg find tph at=unity_hz
  let pm = 180+unity_phase_deg-360*floor((tph[0]+180)/360)
  let fmhz = unity_hz/1e6
  echo "pm_{$c}_deg = $&pm"
  echo "ugf_{$c}_mhz = $&fmhz"
  if pm < $pmmin
    set pmmin = $&pm
  end

  let tv = -({$cv}.v(x{$c}.xdut.cmfb)+1)/{$cv}.v(x{$c}.xdut.cmfb)
  let vg = v(x{$c}.xdut.cmfb)
  let iy = {$cv}.i(v.x{$c}.xpr.vrc)*(2*vg-v(x{$c}.yp)-v(x{$c}.yn)) + {$cv}.i(v.x{$c}.xpr.vrs)*(vg-v(x{$c}.xdut.csb))
  let ti = iy/(1-iy)
  let t = (tv*ti-1)/(tv+ti+2)
  let tdb = db(t)
  let tph = 180*cph(t)/pi
  meas ac unity_hz when tdb=0 fall=1
  meas ac unity_phase_deg find tph at=unity_hz
  let pm = 180+unity_phase_deg-360*floor((tph[0]+180)/360)
  let fmhz = unity_hz/1e6
  echo "cm_pm_{$c}_deg = $&pm"
  echo "cm_ugf_{$c}_mhz = $&fmhz"
  if pm < $cmpmmin
    set cmpmmin = $&pm
  end
end
echo "pm_deg = $pmmin"
echo "cm_pm_deg = $cmpmmin"

* gain at 10 kHz, from the first ac run
set gmin = 1000
set gcentre = 1000
foreach g stage1_fast stage2_fast stage1_narrow stage2_narrow
  let a = db({$dv}.v(xg{$g}c.yp)-{$dv}.v(xg{$g}c.yn))
  let a0 = a[0]
  echo "gain_{$g}_db = $&a0"
  if a0 < $gcentre
    set gcentre = $&a0
  end
  let a = db({$dv}.v(xg{$g}e.yp)-{$dv}.v(xg{$g}e.yn))
  let a0 = a[0]
  echo "gain_edge_{$g}_db = $&a0"
  if a0 < $gmin
    set gmin = $&a0
  end
end
if $gcentre < $gmin
  set gmin = $gcentre
end
echo "gain_db = $gcentre"
echo "gain_min_db = $gmin"
.endc
.end
