DAC testbench, fast mode, driven by the phase generator and a comparator-like source

.param fs=80e6 tclk={1/fs}
.csparam fs={fs}

vdd vdd 0 {vdd}
vss vss 0 0
vcmi cmi 0 0.3
vcm cm 0 0.55

* references through the pin resistance, with the decoupling of the modulator
vrefp refps 0 0.95
rrefp refps vrefp 10
xdecp vrefp vss cparasitic c=2p
vrefn refns 0 0.15
rrefn refns vrefn 10
xdecn vrefn vss cparasitic c=2p

* clock and enable
vclk clks 0 pulse(0 {vdd} 5n 50p 50p {tclk/2-50p} {tclk})
rclk clks clk 50
ven ens 0 pwl(0 0 3n 0 3.05n {vdd})
ren ens en 50
vrst rsti 0 0
vval validi 0 0

* comparator-like decisions 1 ns after each falling clock edge, 1 0 1 0 0 1 0 1 1 0
vd ds 0 pwl(0 0 12.25n 0 12.35n {vdd} 24.75n {vdd} 24.85n 0 37.25n 0 37.35n {vdd} 49.75n {vdd} 49.85n 0
+ 74.75n 0 74.85n {vdd} 87.25n {vdd} 87.35n 0 99.75n 0 99.85n {vdd} 124.75n {vdd} 124.85n 0)
vdb dbs 0 pwl(0 {vdd} 12.25n {vdd} 12.35n 0 24.75n 0 24.85n {vdd} 37.25n {vdd} 37.35n 0 49.75n 0 49.85n {vdd}
+ 74.75n {vdd} 74.85n 0 87.25n 0 87.35n {vdd} 99.75n {vdd} 99.85n 0 124.75n 0 124.85n {vdd})
rd ds d 1k
rdb dbs db 1k

xpg vdd vss clk en rsti validi p1 p1b p1e p1eb p2 p2b p2e p2eb sel selb ca cab cb cbb
+ ia0 ia1 ib0 ib1 ckc cko rst rstb valid chopa chopab chopb chopbb phase_generator

xdut vdd vss vrefp vrefn d db sel selb ca cab cb cbb cko xa1p xa1n xa2p xa2n xb1p xb1n xb2p xb2n bs dac

* Cs1 and Cd2 with their integration and sampling switches, path A integrates on P2
xia1p xa1p ta1p p2 p2b vdd vss switch_tg
xca1pa ta1p ba1p cap_cmim w=7e-6 l=7e-6
xca1pb ta1p ba1p cap_cmim w=7e-6 l=7e-6
xga1p ba1p cmi p2 vss switch_n
xsa1p ta1p cm p1 p1b vdd vss switch_tg
xea1p ba1p cmi p1e vss switch_n
xia1n xa1n ta1n p2 p2b vdd vss switch_tg
xca1na ta1n ba1n cap_cmim w=7e-6 l=7e-6
xca1nb ta1n ba1n cap_cmim w=7e-6 l=7e-6
xga1n ba1n cmi p2 vss switch_n
xsa1n ta1n cm p1 p1b vdd vss switch_tg
xea1n ba1n cmi p1e vss switch_n
xia2p xa2p ta2p p2 p2b vdd vss switch_tg
xca2p ta2p ba2p cap_cmim w=7e-6 l=7e-6
xga2p ba2p cmi p2 vss switch_n
xsa2p ta2p cm p1 p1b vdd vss switch_tg
xea2p ba2p cmi p1e vss switch_n
xia2n xa2n ta2n p2 p2b vdd vss switch_tg
xca2n ta2n ba2n cap_cmim w=7e-6 l=7e-6
xga2n ba2n cmi p2 vss switch_n
xsa2n ta2n cm p1 p1b vdd vss switch_tg
xea2n ba2n cmi p1e vss switch_n

* path B integrates on P1
xib1p xb1p tb1p p1 p1b vdd vss switch_tg
xcb1pa tb1p bb1p cap_cmim w=7e-6 l=7e-6
xcb1pb tb1p bb1p cap_cmim w=7e-6 l=7e-6
xgb1p bb1p cmi p1 vss switch_n
xsb1p tb1p cm p2 p2b vdd vss switch_tg
xeb1p bb1p cmi p2e vss switch_n
xib1n xb1n tb1n p1 p1b vdd vss switch_tg
xcb1na tb1n bb1n cap_cmim w=7e-6 l=7e-6
xcb1nb tb1n bb1n cap_cmim w=7e-6 l=7e-6
xgb1n bb1n cmi p1 vss switch_n
xsb1n tb1n cm p2 p2b vdd vss switch_tg
xeb1n bb1n cmi p2e vss switch_n
xib2p xb2p tb2p p1 p1b vdd vss switch_tg
xcb2p tb2p bb2p cap_cmim w=7e-6 l=7e-6
xgb2p bb2p cmi p1 vss switch_n
xsb2p tb2p cm p2 p2b vdd vss switch_tg
xeb2p bb2p cmi p2e vss switch_n
xib2n xb2n tb2n p1 p1b vdd vss switch_tg
xcb2n tb2n bb2n cap_cmim w=7e-6 l=7e-6
xgb2n bb2n cmi p1 vss switch_n
xsb2n tb2n cm p2 p2b vdd vss switch_tg
xeb2n bb2n cmi p2e vss switch_n

* rest of the phase generator load, as wire and gate capacitance
xcp1 p1 vss cparasitic c=100f
xcp1b p1b vss cparasitic c=100f
xcp2 p2 vss cparasitic c=100f
xcp2b p2b vss cparasitic c=100f
xcp1e p1e vss cparasitic c=75f
xcp2e p2e vss cparasitic c=75f
xcp1eb p1eb vss cparasitic c=30f
xcp2eb p2eb vss cparasitic c=30f
xcia0 ia0 vss cparasitic c=60f
xcia1 ia1 vss cparasitic c=60f
xcib0 ib0 vss cparasitic c=60f
xcib1 ib1 vss cparasitic c=60f
xcsel sel vss cparasitic c=50f
xcselb selb vss cparasitic c=50f
xcca ca vss cparasitic c=60f
xccab cab vss cparasitic c=60f
xccb cb vss cparasitic c=60f
xccha chopa vss cparasitic c=90f
xcchab chopab vss cparasitic c=90f
xcchb chopb vss cparasitic c=90f
xcchbb chopbb vss cparasitic c=90f
xccbb cbb vss cparasitic c=60f
xcckc ckc vss cparasitic c=80f
xccko cko vss cparasitic c=50f
xcrst rst vss cparasitic c=175f
xcrstb rstb vss cparasitic c=175f
xcval valid vss cparasitic c=50f
xcbs bs vss cparasitic c=50f

* stacked gates leave internal nodes floating at the operating point, which fails to converge at -40 C without a shunt
.option rshunt=1e12

.control
set num_threads=1
save v(p1) v(p2) v(xa1p) v(xa1n) v(xa2p) v(xa2n) v(xb1p) v(xb1n) v(xb2p) v(xb2n) v(bs) v(vdd) i(vrefp) i(vrefn)
let tclk = 1/fs
tran 20p 134n
meas tran vsup avg v(vdd) from=20n to=120n
let vh = vsup/2
let vlo = vsup/10

compose dbits values 1 0 1 0 0 1 0 1 1 0
let code_errors = 0
let bs_errors = 0
let settle_margin = 1
let k = 0
while k < 10
  let dk = dbits[$&k]
  let ca = (floor(k/2) - 2*floor(k/4)) eq 1
  let cb = (floor((k + 3)/2) - 2*floor((k + 3)/4)) eq 1
  let even = (k - 2*floor(k/2)) eq 0

  * output bit after the edge that ends period k
  let tbs = 5e-9 + (k + 1)*tclk + 3e-9
  meas tran bsk find v(bs) at=$&tbs
  let bs_exp = dk + ca - 2*dk*ca
  let bs_errors = bs_errors + ((bsk gt vh) ne bs_exp)

  * reference levels in the integration period that follows
  let tmid = 5e-9 + (k + 1.5)*tclk
  let tsearch = 5e-9 + (k + 1)*tclk - 1e-9
  if even
    let c1 = dk + ca - 2*dk*ca
    meas tran tint when v(p2)=$&vlo rise=1 td=$&tsearch
  else
    let c1 = dk + cb - 2*dk*cb
    meas tran tint when v(p1)=$&vlo rise=1 td=$&tsearch
  end
  let x1p = 0.15 + 0.8*c1
  let x1n = 0.95 - 0.8*c1
  let x2p = 0.15 + 0.8*dk
  let x2n = 0.95 - 0.8*dk
  if k lt 9
    if even
      meas tran m1p find v(xa1p) at=$&tmid
      meas tran m1n find v(xa1n) at=$&tmid
      meas tran m2p find v(xa2p) at=$&tmid
      meas tran m2n find v(xa2n) at=$&tmid
    else
      meas tran m1p find v(xb1p) at=$&tmid
      meas tran m1n find v(xb1n) at=$&tmid
      meas tran m2p find v(xb2p) at=$&tmid
      meas tran m2n find v(xb2n) at=$&tmid
    end
    let code_errors = code_errors + (abs(m1p - x1p) gt 0.05) + (abs(m1n - x1n) gt 0.05)
    let code_errors = code_errors + (abs(m2p - x2p) gt 0.05) + (abs(m2n - x2n) gt 0.05)
  end

  * last time each node of this path was more than 8 mV from its reference level
  * the gate edge of the integration switch itself couples into X, so the search stops 100 ps before P2 or P1 reaches 10%
  if k gt 0
    let before = time lt (tint - 100e-12)
    if even
      let l1p = vecmax((abs(v(xa1p) - x1p) gt 8e-3)*before*time)
      let l1n = vecmax((abs(v(xa1n) - x1n) gt 8e-3)*before*time)
      let l2p = vecmax((abs(v(xa2p) - x2p) gt 8e-3)*before*time)
      let l2n = vecmax((abs(v(xa2n) - x2n) gt 8e-3)*before*time)
    else
      let l1p = vecmax((abs(v(xb1p) - x1p) gt 8e-3)*before*time)
      let l1n = vecmax((abs(v(xb1n) - x1n) gt 8e-3)*before*time)
      let l2p = vecmax((abs(v(xb2p) - x2p) gt 8e-3)*before*time)
      let l2n = vecmax((abs(v(xb2n) - x2n) gt 8e-3)*before*time)
    end
    let l1 = (l1p + l1n + abs(l1p - l1n))/2
    let l2 = (l2p + l2n + abs(l2p - l2n))/2
    let last = (l1 + l2 + abs(l1 - l2))/2
    let m = tint - last
    let settle_margin = (settle_margin + m - abs(settle_margin - m))/2
  end
  let k = k + 1
end

* reference currents over eight periods
meas tran irefp avg i(vrefp) from=30n to=130n
meas tran irefn avg i(vrefn) from=30n to=130n

let settle_margin_ns = settle_margin*1e9
let refp_ua = -irefp*1e6
let refn_ua = irefn*1e6
echo "settle_margin_ns = $&settle_margin_ns"
echo "code_errors = $&code_errors"
echo "bs_errors = $&bs_errors"
echo "refp_ua = $&refp_ua"
echo "refn_ua = $&refn_ua"
.endc
.end
