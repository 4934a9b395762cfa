HABRA first resonator: phase margin of both path OTAs inside the extracted core

* The phase pins are held still, so the summing nodes and each OTA's cmfb node
* have only capacitive paths, and the extracted core takes no bench element
* inside it. RST and RSTB are held where the core's own reset switches just
* conduct: each comes from a diode-connected copy of its switch device on a
* small current, so the switch conductance follows the corner. At typ the
* summing-node switches conduct about 5e-7 S (ireset 30 nA) and the cmfb
* switches about 6e-6 S (iresetb 300 nA), which puts the summing nodes within
* about 1 mV of VCMI and the cmfb nodes within 0.2 mV of VBP1, and stays small
* against the 1.3 pF at each summing node near 100 MHz (8e-4 S). The OTA
* outputs carry the folded cascode's current imbalance of a few uA, which a
* switch this weak cannot hold, so they are pins with 1 MH inductors to VCM, as
* in the schematic stability bench.
.param ireset = 30n
.param iresetb = 300n

* The blocks around the core are not drawn, and the sign-off drops a deck's
* includes for a drawn block, so their schematic netlists are copied here.
* begin of cells copied from their schematics by scripts/bench_cells.py
.subckt bias VDD VSS IBIAS EN MODE VBP1 VBN1 VBP2 VBN2 VBPC VBNC VCMI
XMpen enb EN VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XMnen enb EN VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XMpd IBIAS enb VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XMref IBIAS IBIAS VSS VSS sg13_lv_nmos w=4u l=2u ng=1 m=1
XMleg1 VBP1 IBIAS VSS VSS sg13_lv_nmos w=2u l=2u ng=1 m=1
XMleg2 leg2 IBIAS VSS VSS sg13_lv_nmos w=2u l=2u ng=1 m=1
XMmode VBP1 MODE leg2 VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XMleg3 VBPC IBIAS VSS VSS sg13_lv_nmos w=4u l=2u ng=1 m=1
XMleg4 pref IBIAS VSS VSS sg13_lv_nmos w=2u l=2u ng=1 m=1
XMpref pref pref VDD VDD sg13_lv_pmos w=4u l=0.4u ng=1 m=1
XMtop1 a1 VBP1 VDD VDD sg13_lv_pmos w=9.33u l=0.4u ng=2 m=1
XMcas1 VBP1 VBPC a1 VDD sg13_lv_pmos w=8u l=0.3u ng=2 m=1
XMtop2 a2 VBP1 VDD VDD sg13_lv_pmos w=18.67u l=0.4u ng=4 m=1
XMcas2 VBN1 VBPC a2 VDD sg13_lv_pmos w=16u l=0.3u ng=2 m=1
XMcas3 VBN1 VBNC b2 VSS sg13_lv_nmos w=8u l=0.5u ng=2 m=1
XMsink1 b2 VBN1 VSS VSS sg13_lv_nmos w=14.67u l=1u ng=2 m=1
XMsink2 b4 VBN1 VSS VSS sg13_lv_nmos w=7.33u l=1u ng=1 m=1
XMcas4 VBP2 VBNC b4 VSS sg13_lv_nmos w=4u l=0.5u ng=1 m=1
XMcas5 VBP2 VBPC a3 VDD sg13_lv_pmos w=16u l=0.3u ng=2 m=1
XMtop3 a3 VBP2 VDD VDD sg13_lv_pmos w=18.67u l=0.4u ng=4 m=1
XMtop4 a4 VBP1 VDD VDD sg13_lv_pmos w=18.67u l=0.4u ng=4 m=1
XMcas6 VBN2 VBPC a4 VDD sg13_lv_pmos w=16u l=0.3u ng=2 m=1
XMcas7 VBN2 VBNC b5 VSS sg13_lv_nmos w=16u l=0.5u ng=2 m=1
XMsink3 b5 VBN2 VSS VSS sg13_lv_nmos w=29.33u l=1u ng=4 m=1
XRpc VDD pc VSS rppd w=0.5e-6 l=30e-6 m=1 b=0
XMgpc VBPC VBPC pc VDD sg13_lv_pmos w=8u l=0.3u ng=1 m=1
XMpnc VBNC pref VDD VDD sg13_lv_pmos w=8u l=0.4u ng=2 m=1
XMgnc VBNC VBNC nc VSS sg13_lv_nmos w=4u l=0.5u ng=1 m=1
XRnc nc VSS VSS rppd w=0.5e-6 l=32.5e-6 m=1 b=0
XMpcm VCMI pref VDD VDD sg13_lv_pmos w=16u l=0.4u ng=2 m=1
XMcmi VCMI VCMI VSS VSS sg13_lv_nmos w=16u l=0.5u ng=2 m=1
XCdec VCMI VSS cap_cmim w=40e-6 l=40e-6 m=1
XMoff1 VBP1 EN VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XMoff2 VBP2 EN VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XMoff3 VBPC EN VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XMoff4 pref EN VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XMoff5 VBN1 enb VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XMoff6 VBN2 enb VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XMoff7 VBNC enb VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XMoff8 VCMI enb VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1
.ends bias
.subckt switch_n A B G VSS
XM1 A G B VSS sg13_lv_nmos w=2u l=0.13u ng=1 m=1
.ends switch_n
.subckt switch_tg A B G GB VDD VSS
XM1 A G B VSS sg13_lv_nmos w=2u l=0.13u ng=1 m=1
XM2 B GB A VDD sg13_lv_pmos w=4u l=0.13u ng=1 m=1
.ends switch_tg
* end of copied cells

* stage 2 sampling network of one path, as in the second resonator, its summing
* node replaced by VCMI
.subckt stage2load w1p w1n vcm vcmi xrp xrn ps psb pi pib pse vdd
xs2ip w1p tp ps psb vdd 0 switch_tg
xs2in w1n tn ps psb vdd 0 switch_tg
xs2cp tp vcm pi pib vdd 0 switch_tg
xs2cn tn vcm pi pib vdd 0 switch_tg
xd2cp dp vcm ps psb vdd 0 switch_tg
xd2cn dn vcm ps psb vdd 0 switch_tg
xd2rp dp xrp pi pib vdd 0 switch_tg
xd2rn dn xrn pi pib vdd 0 switch_tg
xbotp bp vcmi pse 0 switch_n
xbotn bn vcmi pse 0 switch_n
xintp bp vcmi pi 0 switch_n
xintn bn vcmi pi 0 switch_n
xcsp0 bp tp cap_cmim w=7e-6 l=7e-6
xcsp1 bp tp cap_cmim w=7e-6 l=7e-6
xcsp2 bp tp cap_cmim w=7e-6 l=7e-6
xcdp bp dp cap_cmim w=7e-6 l=7e-6
xcsn0 bn tn cap_cmim w=7e-6 l=7e-6
xcsn1 bn tn cap_cmim w=7e-6 l=7e-6
xcsn2 bn tn cap_cmim w=7e-6 l=7e-6
xcdn bn dn cap_cmim w=7e-6 l=7e-6
xwtp tp 0 cparasitic c=8f
xwtn tn 0 cparasitic c=8f
xwdp dp 0 cparasitic c=4f
xwdn dn 0 cparasitic c=4f
xwbp bp 0 cparasitic c=6f
xwbn bn 0 cparasitic c=6f
.ends

* loop probes of one path: a voltage source in each output, y on the OTA side
* and x on the network side, a current into x, and the dc path of the output
.subckt probes yp yn xp xn vcm
vtp yp xp dc 0 ac 0
vtn yn xn dc 0 ac 0
itp 0 xp dc 0 ac 0
itn 0 xn dc 0 ac 0
lyp yp vcm 1e6
lyn yn vcm 1e6
.ends

* supply, references, input and mode as at the pins
vdd vdd 0 {vdd}
vsup vdd vddc 0
vcms vcm0 0 0.55
rcm vcm0 vcm 10
vrps vrp0 0 0.95
rrp vrp0 vrefp 10
vrns vrn0 0 0.15
rrn vrn0 vrefn 10
rip vcm0 inp 50
rin vcm0 inn 50
vmode mode 0 0
ibias 0 ib 10u
rbias ib 0 10meg
xbias vdd 0 ib vdd mode vbp1 vbn1 vbp2 vbn2 vbpc vbnc vcmi bias

* phase and chop pins, set for each case below
vp1 p1 0 0
vp1b p1b 0 0
vp2 p2 0 0
vp2b p2b 0 0
vp1e p1e 0 0
vp2e p2e 0 0
via0 ia0 0 0
via1 ia1 0 0
vib0 ib0 0 0
vib1 ib1 0 0
vcha cha 0 0
vchab chab 0 0
vchb chb 0 0
vchbb chbb 0 0

* reset levels from copies of the reset devices on buffered copies of their
* sources, so that the copies draw nothing from the bias lines
ecmi rsts 0 vcmi 0 1
irst 0 rst {ireset}
xdrst rst rst rsts 0 sg13_lv_nmos w=2u l=0.13u ng=1 m=1
crst rst 0 1n
ebp1 rstbs 0 vbp1 0 1
irstb rstb 0 {iresetb}
xdrstb rstb rstb rstbs vdd sg13_lv_pmos w=4u l=0.13u ng=1 m=1
crstb rstb 0 1n

xcore vddc 0 inp inn vcmi vcm vrefp vrefn vrefp vrefn p1 p1b p2 p2b p1e p2e
+ ia0 ia1 ib0 ib1 cha chab chb chbb rst rstb vbp1 vbn1 vbpc vbnc
+ xap xan xbp xbn yap yan ybp ybn resonator1
xpra yap yan xap xan vcm probes
xprb ybp ybn xbp xbn vcm probes
xlda xap xan vcm vcmi vrefp vrefn p1 p1b p2 p2b p1e vdd stage2load
xldb xbp xbn vcm vcmi vrefp vrefn p2 p2b p1 p1b p2e vdd stage2load

* starting guesses, as in the schematic stability bench
.nodeset v(ib)=0.4 v(vbp1)={vdd-0.45} v(vbn1)=0.3 v(vbp2)={vdd-0.41} v(vbn2)=0.27
.nodeset v(vbpc)={vdd-0.62} v(vbnc)=0.54 v(vcmi)=0.3 v(rst)=0.6 v(rstb)={vdd-0.8}
.nodeset v(xbias.pc)={vdd-0.16} v(xbias.nc)=0.17 v(xbias.pref)={vdd-0.45} v(xbias.a1)={vdd-0.16} v(xbias.a2)={vdd-0.16}
.nodeset v(xbias.a3)={vdd-0.16} v(xbias.a4)={vdd-0.16} v(xbias.b2)=0.17 v(xbias.b4)=0.17 v(xbias.b5)=0.17
.nodeset v(xcore.sumap)=0.3 v(xcore.suman)=0.3 v(xcore.sumbp)=0.3 v(xcore.sumbn)=0.3
.nodeset v(xcore.xotaa_tail)=0.75 v(xcore.xotaa_d1)=0.17 v(xcore.xotaa_d2)=0.17 v(xcore.xotaa_s1)=0.18 v(xcore.xotaa_s2)=0.18
.nodeset v(xcore.xotaa_g1)=0.3 v(xcore.xotaa_g2)=0.3 v(xcore.xotaa_t1)={vdd-0.13} v(xcore.xotaa_t2)={vdd-0.13}
.nodeset v(xcore.xotaa_u1)={vdd-0.16} v(xcore.xotaa_u2)={vdd-0.16} v(xcore.xotaa_csp)=0.55 v(xcore.xotaa_csn)=0.55
.nodeset v(xcore.xotaa_cmfb)={vdd-0.45} v(xcore.xotaa_csb)={vdd-0.45}
.nodeset v(xcore.xotab_tail)=0.75 v(xcore.xotab_d1)=0.17 v(xcore.xotab_d2)=0.17 v(xcore.xotab_s1)=0.18 v(xcore.xotab_s2)=0.18
.nodeset v(xcore.xotab_g1)=0.3 v(xcore.xotab_g2)=0.3 v(xcore.xotab_t1)={vdd-0.13} v(xcore.xotab_t2)={vdd-0.13}
.nodeset v(xcore.xotab_u1)={vdd-0.16} v(xcore.xotab_u2)={vdd-0.16} v(xcore.xotab_csp)=0.55 v(xcore.xotab_csn)=0.55
.nodeset v(xcore.xotab_cmfb)={vdd-0.45} v(xcore.xotab_csb)={vdd-0.45}

.control
set num_threads=1
foreach p a b
  save v(y{$p}p) v(y{$p}n) v(x{$p}p) v(x{$p}n) i(v.xpr{$p}.vtp) i(v.xpr{$p}.vtn) i(l.xpr{$p}.lyp) i(l.xpr{$p}.lyn)
end
save v(vcmi) v(vbp1) v(rst) v(rstb) i(vsup)
save v(xcore.sumap) v(xcore.suman) v(xcore.sumbp) v(xcore.sumbn) v(xcore.xotaa_cmfb) v(xcore.xotab_cmfb)
let vd = @vdd[dc]

* cases: mode, the phase that is high (p2: path A integrates and path B holds,
* p1: the reverse) and the chop state (c0: IA0, IB0 and CHOPA, CHOPB low,
* CHOPAB, CHOPBB high; c1: the other way)
set pmmin = 1000
set summax = 0
set cmfbmax = 0
foreach fast 1 0
  let m = vd * $fast
  alter @vmode[dc] = $&m
  if $fast > 0
    set mode = fast
  else
    set mode = narrow
  end
  foreach high 2 1
    let h2 = vd * ( $high - 1 )
    let h1 = vd - h2
    alter @vp1[dc] = $&h1
    alter @vp1b[dc] = $&h2
    alter @vp1e[dc] = $&h1
    alter @vp2[dc] = $&h2
    alter @vp2b[dc] = $&h1
    alter @vp2e[dc] = $&h2
    foreach chop 0 1
      let c1 = vd * $chop
      let c0 = vd - c1
      let a0 = c0 * h2 / vd
      let a1 = c1 * h2 / vd
      let b0 = c0 * h1 / vd
      let b1 = c1 * h1 / vd
      alter @via0[dc] = $&a0
      alter @via1[dc] = $&a1
      alter @vib0[dc] = $&b0
      alter @vib1[dc] = $&b1
      alter @vcha[dc] = $&c1
      alter @vchab[dc] = $&c0
      alter @vchb[dc] = $&c1
      alter @vchbb[dc] = $&c0
      set case = p{$high}_c{$chop}_{$mode}

      op

      * operating point against operation: summing nodes against VCMI, cmfb
      * nodes against VBP1, the imbalance current that the output inductors
      * carry, and the core's supply current
      let d = 1e3*max(max(abs(v(xcore.sumap)-v(vcmi)),abs(v(xcore.suman)-v(vcmi))),max(abs(v(xcore.sumbp)-v(vcmi)),abs(v(xcore.sumbn)-v(vcmi))))
      echo "sum_offset_{$case}_mv = $&d"
      if d > $summax
        set summax = $&d
      end
      let d = 1e3*max(abs(v(xcore.xotaa_cmfb)-v(vbp1)),abs(v(xcore.xotab_cmfb)-v(vbp1)))
      echo "cmfb_offset_{$case}_mv = $&d"
      if d > $cmfbmax
        set cmfbmax = $&d
      end
      let d = 1e6*(i(l.xpra.lyp)+i(l.xpra.lyn))
      echo "out_current_a_{$case}_ua = $&d"
      let d = 1e6*(i(l.xprb.lyp)+i(l.xprb.lyn))
      echo "out_current_b_{$case}_ua = $&d"
      let d = 1e6*i(vsup)
      echo "idd_core_{$case}_ua = $&d"
      let d = v(rst)
      echo "rst_{$case}_v = $&d"
      let d = v(rstb)
      echo "rstb_{$case}_v = $&d"

      * each path's differential loop, voltage then current injection; the
      * loop gain is t = (tv ti - 1)/(tv + ti + 2), and the phase margin is
      * taken at the first unity crossing, from the low-frequency phase
      foreach p a b
        alter @v.xpr{$p}.vtp[acmag] = 0.5
        alter @v.xpr{$p}.vtn[acmag] = -0.5
        ac dec 20 100k 3G
        set dv = $curplot
        alter @v.xpr{$p}.vtp[acmag] = 0
        alter @v.xpr{$p}.vtn[acmag] = 0
        alter @i.xpr{$p}.itp[acmag] = 0.5
        alter @i.xpr{$p}.itn[acmag] = -0.5
        ac dec 20 100k 3G
        set di = $curplot
        alter @i.xpr{$p}.itp[acmag] = 0
        alter @i.xpr{$p}.itn[acmag] = 0

        let tv = -({$dv}.v(y{$p}p)-{$dv}.v(y{$p}n))/({$dv}.v(x{$p}p)-{$dv}.v(x{$p}n))
        let ti = -({$di}.i(v.xpr{$p}.vtp)-{$di}.i(v.xpr{$p}.vtn))/(1+{$di}.i(v.xpr{$p}.vtp)-{$di}.i(v.xpr{$p}.vtn))
        let t = (tv*ti-1)/(tv+ti+2)
        let tdb = db(t)
        let tph = 180*cph(t)/pi
        meas ac unity_hz when tdb=0 fall=1
        meas ac unity_phase_deg find tph at=unity_hz
        let pm = 180+unity_phase_deg-360*floor((tph[0]+180)/360)
        let fmhz = unity_hz/1e6
        let t0 = tdb[0]
        echo "pm_{$p}_{$case}_deg = $&pm"
        echo "ugf_{$p}_{$case}_mhz = $&fmhz"
        echo "gain_{$p}_{$case}_db = $&t0"
        if pm < $pmmin
          set pmmin = $&pm
        end
        destroy $dv $di
      end
    end
  end
end
echo "sum_offset_mv = $summax"
echo "cmfb_offset_mv = $cmfbmax"
echo "pm_deg = $pmmin"
.endc
.end
