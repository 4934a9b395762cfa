phase generator testbench, fast mode, with its switch and wire loads

.param fs=80e6 tclk={1/fs}
.csparam fs={fs}

vdd vdd 0 {vdd}
vss vss 0 0
vcmi cmi 0 0.3
vcm cm 0 0.55

* clock and pins through real source impedances
vclk clks 0 pulse(0 {vdd} 5n 50p 50p {tclk/2-50p} {tclk})
rclk clks clk 50
ven ens 0 pwl(0 0 3n 0 3.05n {vdd})
ren ens en 50
vrst rsts 0 pwl(0 {vdd} 40n {vdd} 40.05n 0)
rrst rsts rsti 50
vval vals 0 pwl(0 0 60n 0 60.05n {vdd})
rval vals validi 50

xdut vdd vss clk en rsti validi p1 p1b p1e p1eb p2 p2b p2e p2eb sel selb ca cab cb cbb
+ ia0 ia1 ib0 ib1 ckc cko rst rstb valid chopa chopab chopb chopbb phase_generator

* phase loads: 12 transmission gates and 4 nmos switches per phase, cmfb and sampler controls, wire
xtg1a cm cm p1 p1b vdd vss switch_tg
xtg1b cm cm p1 p1b vdd vss switch_tg
xtg1c cm cm p1 p1b vdd vss switch_tg
xtg1d cm cm p1 p1b vdd vss switch_tg
xtg1e cm cm p1 p1b vdd vss switch_tg
xtg1f cm cm p1 p1b vdd vss switch_tg
xtg1g cm cm p1 p1b vdd vss switch_tg
xtg1h cm cm p1 p1b vdd vss switch_tg
xtg1i cm cm p1 p1b vdd vss switch_tg
xtg1j cm cm p1 p1b vdd vss switch_tg
xtg1k cm cm p1 p1b vdd vss switch_tg
xtg1l cm cm p1 p1b vdd vss switch_tg
xsn1a cmi cmi p1 vss switch_n
xsn1b cmi cmi p1 vss switch_n
xsn1c cmi cmi p1 vss switch_n
xsn1d cmi cmi p1 vss switch_n
xcp1 p1 vss cparasitic c=95f
xcp1b p1b vss cparasitic c=95f
xtg2a cm cm p2 p2b vdd vss switch_tg
xtg2b cm cm p2 p2b vdd vss switch_tg
xtg2c cm cm p2 p2b vdd vss switch_tg
xtg2d cm cm p2 p2b vdd vss switch_tg
xtg2e cm cm p2 p2b vdd vss switch_tg
xtg2f cm cm p2 p2b vdd vss switch_tg
xtg2g cm cm p2 p2b vdd vss switch_tg
xtg2h cm cm p2 p2b vdd vss switch_tg
xtg2i cm cm p2 p2b vdd vss switch_tg
xtg2j cm cm p2 p2b vdd vss switch_tg
xtg2k cm cm p2 p2b vdd vss switch_tg
xtg2l cm cm p2 p2b vdd vss switch_tg
xsn2a cmi cmi p2 vss switch_n
xsn2b cmi cmi p2 vss switch_n
xsn2c cmi cmi p2 vss switch_n
xsn2d cmi cmi p2 vss switch_n
xcp2 p2 vss cparasitic c=95f
xcp2b p2b vss cparasitic c=95f

* early phases: 8 bottom-plate switches each and wire
xbe1a cmi cmi p1e vss switch_n
xbe1b cmi cmi p1e vss switch_n
xbe1c cmi cmi p1e vss switch_n
xbe1d cmi cmi p1e vss switch_n
xbe1e cmi cmi p1e vss switch_n
xbe1f cmi cmi p1e vss switch_n
xbe1g cmi cmi p1e vss switch_n
xbe1h cmi cmi p1e vss switch_n
xcp1e p1e vss cparasitic c=75f
xcp1eb p1eb vss cparasitic c=30f
xbe2a cmi cmi p2e vss switch_n
xbe2b cmi cmi p2e vss switch_n
xbe2c cmi cmi p2e vss switch_n
xbe2d cmi cmi p2e vss switch_n
xbe2e cmi cmi p2e vss switch_n
xbe2f cmi cmi p2e vss switch_n
xbe2g cmi cmi p2e vss switch_n
xbe2h cmi cmi p2e vss switch_n
xcp2e p2e vss cparasitic c=75f
xcp2eb p2eb vss cparasitic c=30f

* integration drives: two chop switches each and wire
xia0a cmi cmi ia0 vss switch_n
xia0b cmi cmi ia0 vss switch_n
xia1a cmi cmi ia1 vss switch_n
xia1b cmi cmi ia1 vss switch_n
xib0a cmi cmi ib0 vss switch_n
xib0b cmi cmi ib0 vss switch_n
xib1a cmi cmi ib1 vss switch_n
xib1b cmi cmi ib1 vss switch_n
xcia0 ia0 vss cparasitic c=50f
xcia1 ia1 vss cparasitic c=50f
xcib0 ib0 vss cparasitic c=50f
xcib1 ib1 vss cparasitic c=50f

* path select: comparator mux, DAC latches and wire
xsel1 cm cm sel selb vdd vss switch_tg
xsel2 cm cm sel selb vdd vss switch_tg
xsel3 cm cm selb sel vdd vss switch_tg
xsel4 cm cm selb sel vdd vss switch_tg
xcsel sel vss cparasitic c=70f
xcselb selb vss cparasitic c=70f

* chop: DAC, eight small chopper switches and wire
xcca ca vss cparasitic c=75f
xccab cab vss cparasitic c=75f
xccb cb vss cparasitic c=75f
xccbb cbb vss cparasitic c=75f

* first OTA choppers: six chopper gates of 4 to 8 um each and wire
xccha chopa vss cparasitic c=90f
xcchab chopab vss cparasitic c=90f
xcchb chopb vss cparasitic c=90f
xcchbb chopbb vss cparasitic c=90f

* comparator and output register clocks, reset switches, valid pin
xcckc ckc vss cparasitic c=80f
xccko cko vss cparasitic c=60f
xcrst rst vss cparasitic c=175f
xcrstb rstb vss cparasitic c=175f
xcval valid vss cparasitic c=50f

* stacked gates leave internal nodes floating at the operating point, which fails to converge at -40 C without a shunt
.option rshunt=1e12

.control
set num_threads=1
save v(clk) v(p1) v(p2) v(p1e) v(p2e) v(p1b) v(ia0) v(ia1) v(ib0) v(ib1) v(sel) v(ca) v(cb) v(ckc) v(cko) v(rst) v(valid) v(chopa) v(chopb)
save i(vdd) v(vdd)
let tclk = 1/fs
let tstop = 5e-9 + 10.8*tclk
tran 20p $&tstop
let tpow = 5e-9 + 4*tclk
let t0 = 5e-9 + 8*tclk
meas tran vsup avg v(vdd) from=$&tpow to=$&t0
let vh = vsup/2
let vlo = vsup*0.1
let vhi = vsup*0.9

* skew: clock pin to early-phase fall, one sampling edge of each path
meas tran tfa when v(p1e)=$&vh fall=1 td=$&t0
meas tran tfb when v(p2e)=$&vh fall=1 td=$&t0
let ta0 = tfa - 1e-9
let tb0 = tfb - 1e-9
meas tran tca when v(clk)=$&vh rise=1 td=$&ta0
meas tran tcb when v(clk)=$&vh rise=1 td=$&tb0
let delay_a = tfa - tca
let delay_b = tfb - tcb
let skew = delay_a - delay_b

* early lead and non-overlap on both transitions
meas tran tp1f when v(p1)=$&vh fall=1 td=$&t0
meas tran tp2f when v(p2)=$&vh fall=1 td=$&t0
meas tran tp2r when v(p2)=$&vh rise=1 td=$&tp1f
meas tran tp1r when v(p1)=$&vh rise=1 td=$&tp2f
let lead_a = tp1f - tfa
let lead_b = tp2f - tfb
let gap_12 = tp2r - tp1f
let gap_21 = tp1r - tp2f
let early_lead = (lead_a + lead_b - abs(lead_a - lead_b))/2
let non_overlap = (gap_12 + gap_21 - abs(gap_12 - gap_21))/2

* edges at the switch gates
meas tran e1 trig v(p1) val=$&vhi fall=1 td=$&t0 targ v(p1) val=$&vlo fall=1 td=$&t0
meas tran e2 trig v(p1) val=$&vlo rise=1 td=$&t0 targ v(p1) val=$&vhi rise=1 td=$&t0
meas tran e3 trig v(p1b) val=$&vlo rise=1 td=$&t0 targ v(p1b) val=$&vhi rise=1 td=$&t0
meas tran e4 trig v(p1b) val=$&vhi fall=1 td=$&t0 targ v(p1b) val=$&vlo fall=1 td=$&t0
meas tran e5 trig v(p1e) val=$&vhi fall=1 td=$&t0 targ v(p1e) val=$&vlo fall=1 td=$&t0
meas tran e6 trig v(p1e) val=$&vlo rise=1 td=$&t0 targ v(p1e) val=$&vhi rise=1 td=$&t0
meas tran e7 trig v(ia0) val=$&vlo rise=1 td=$&t0 targ v(ia0) val=$&vhi rise=1 td=$&t0
meas tran e8 trig v(ia0) val=$&vhi fall=1 td=$&t0 targ v(ia0) val=$&vlo fall=1 td=$&t0
let e12 = (e1 + e2 + abs(e1 - e2))/2
let e34 = (e3 + e4 + abs(e3 - e4))/2
let e56 = (e5 + e6 + abs(e5 - e6))/2
let e1234 = (e12 + e34 + abs(e12 - e34))/2
let phase_edge = (e1234 + e56 + abs(e1234 - e56))/2
let drive_edge = (e7 + e8 + abs(e7 - e8))/2

* sequence of the first eight periods, read in the middle of each
let errors = 0
let k = 0
let ca_prev = 1
let ca_last = 0
while k < 8
  let tk = 5e-9 + (k + 0.5)*tclk
  meas tran s_p1 find v(p1) at=$&tk
  meas tran s_p2 find v(p2) at=$&tk
  meas tran s_sel find v(sel) at=$&tk
  meas tran s_ca find v(ca) at=$&tk
  meas tran s_cb find v(cb) at=$&tk
  meas tran s_ia0 find v(ia0) at=$&tk
  meas tran s_ia1 find v(ia1) at=$&tk
  meas tran s_ib0 find v(ib0) at=$&tk
  meas tran s_ib1 find v(ib1) at=$&tk
  let tk_late = 5e-9 + (k + 0.9)*tclk
  let tk_early = 5e-9 + (k + 0.25)*tclk
  meas tran s_chopa find v(chopa) at=$&tk_late
  meas tran s_chopb find v(chopb) at=$&tk_late
  meas tran s_chopa_early find v(chopa) at=$&tk_early
  let even = (k - 2*floor(k/2)) eq 0
  let ca_exp = (floor(k/2) - 2*floor(k/4)) eq 1
  let b_p1 = s_p1 gt vh
  let b_p2 = s_p2 gt vh
  let b_sel = s_sel gt vh
  let b_ca = s_ca gt vh
  let b_cb = s_cb gt vh
  let b_ia0 = s_ia0 gt vh
  let b_ia1 = s_ia1 gt vh
  let b_ib0 = s_ib0 gt vh
  let b_ib1 = s_ib1 gt vh
  let bad = (b_p1 ne even) + (b_p2 eq even) + (b_sel ne even) + (b_ca ne ca_exp) + (b_cb ne ca_prev)
  let bad = bad + (b_ia0 ne ((1 - even)*(1 - ca_exp))) + (b_ia1 ne ((1 - even)*ca_exp))
  let bad = bad + (b_ib0 ne (even*(1 - ca_prev))) + (b_ib1 ne (even*ca_prev))
* the first OTAs' choppers hold the latched chop from the middle of each hold phase on
  let bad = bad + ((s_chopa gt vh) ne (1 - ca_exp)) + ((s_chopb gt vh) ne (1 - ca_prev))
  if k > 0
    let bad = bad + ((s_chopa_early gt vh) ne (1 - ca_last))
  end
  let errors = errors + bad
  let ca_last = ca_exp
  let ca_prev = ca_exp
  let k = k + 1
end

* comparator and register clocks in both halves of period 3
let tq1 = 5e-9 + 3.25*tclk
let tq3 = 5e-9 + 3.75*tclk
meas tran c1 find v(ckc) at=$&tq1
meas tran c2 find v(ckc) at=$&tq3
meas tran c3 find v(cko) at=$&tq1
meas tran c4 find v(cko) at=$&tq3
let errors = errors + (c1 gt vh) + (c2 lt vh) + (c3 lt vh) + (c4 gt vh)

* reset and valid buffers follow their inputs
meas tran r1 find v(rst) at=30e-9
meas tran r2 find v(rst) at=50e-9
meas tran r3 find v(valid) at=50e-9
meas tran r4 find v(valid) at=70e-9
let errors = errors + (r1 lt vh) + (r2 gt vh) + (r3 gt vh) + (r4 lt vh)

* integration drive off before the sampling phase of its path comes on
let iasum = v(ia0) + v(ia1)
let ibsum = v(ib0) + v(ib1)
meas tran tiaf when iasum=$&vh fall=1 td=$&t0
meas tran tp1er when v(p1e)=$&vh rise=1 td=$&tiaf
meas tran tibf when ibsum=$&vh fall=1 td=$&t0
meas tran tp2er when v(p2e)=$&vh rise=1 td=$&tibf
let gap_a = tp1er - tiaf
let gap_b = tp2er - tibf
let drive_gap = (gap_a + gap_b - abs(gap_a - gap_b))/2

* time from each chopper edge to the end of that path's hold, which the first OTA has to settle
meas tran tchopa when v(chopa)=$&vh cross=1 td=$&t0
meas tran tchopae when v(p1e)=$&vh fall=1 td=$&tchopa
meas tran tchopb when v(chopb)=$&vh cross=1 td=$&t0
meas tran tchopbe when v(p2e)=$&vh fall=1 td=$&tchopb
let chop_settle = (tchopae - tchopa + tchopbe - tchopb - abs(tchopae - tchopa - tchopbe + tchopb))/2

* power over four periods
meas tran idd avg i(vdd) from=$&tpow to=$&t0
let power = -idd*vsup

* figures in ps and uW
let delay_a_ps = delay_a*1e12
let delay_b_ps = delay_b*1e12
let skew_ps = skew*1e12
let early_lead_ps = early_lead*1e12
let non_overlap_ps = non_overlap*1e12
let drive_gap_ps = drive_gap*1e12
let phase_edge_ps = phase_edge*1e12
let drive_edge_ps = drive_edge*1e12
let power_uw = power*1e6
let chop_settle_ns = chop_settle*1e9
echo "delay_a_ps = $&delay_a_ps"
echo "delay_b_ps = $&delay_b_ps"
echo "skew_ps = $&skew_ps"
echo "early_lead_ps = $&early_lead_ps"
echo "non_overlap_ps = $&non_overlap_ps"
echo "drive_gap_ps = $&drive_gap_ps"
echo "phase_edge_ps = $&phase_edge_ps"
echo "drive_edge_ps = $&drive_edge_ps"
echo "power_uw = $&power_uw"
echo "chop_settle_ns = $&chop_settle_ns"
echo "sequence_errors = $&errors"
.endc
.end
