HABRA start-up from enable in fast and narrow mode, CNT = 3

.param fs=80e6 tone_bin=57 ftone={tone_bin/224*fs} phase_deg=0 ampl=0.4 mode_level={vdd}
.param cnt3=0 cnt2=0 cnt1={vdd} cnt0={vdd}
.include $ROOT/benches/modulator_top.inc

* a node shunt of 1e9 Ohm in place of the project's 1e10: with the CMFB reset gate the
* transient operating point at fast_hot failed gmin and source stepping at 1e10
.options rshunt=1e9

* common mode of each ota's outputs and summing nodes
bcm1a cm1a 0 v=(v(xdut.w1ap)+v(xdut.w1an))/2
bcm1b cm1b 0 v=(v(xdut.w1bp)+v(xdut.w1bn))/2
bcm2a cm2a 0 v=(v(xdut.w2ap)+v(xdut.w2an))/2
bcm2b cm2b 0 v=(v(xdut.w2bp)+v(xdut.w2bn))/2
bin1a in1a 0 v=(v(xdut.xres1.sumap)+v(xdut.xres1.suman))/2
bin1b in1b 0 v=(v(xdut.xres1.sumbp)+v(xdut.xres1.sumbn))/2
bin2a in2a 0 v=(v(xdut.xres2.sumap)+v(xdut.xres2.suman))/2
bin2b in2b 0 v=(v(xdut.xres2.sumbp)+v(xdut.xres2.sumbn))/2

* bias monitors: one kit device on each bias line, its drain held at mid-rail
vmp1 mp1 0 0.6
xmp1 mp1 xdut.vbp1 vdd vdd sg13_lv_pmos w=2u l=1u
vmn1 mn1 0 0.6
xmn1 mn1 xdut.vbn1 0 0 sg13_lv_nmos w=2u l=1u
vmp2 mp2 0 0.6
xmp2 mp2 xdut.vbp2 vdd vdd sg13_lv_pmos w=2u l=1u
vmn2 mn2 0 0.6
xmn2 mn2 xdut.vbn2 0 0 sg13_lv_nmos w=2u l=1u

.csparam tper_fast={1/80e6}
.csparam tper_narrow={1/42.8e6}
.csparam ten={ten}
.csparam supply={vdd}

.control
set num_threads=1
let worst_valid = 0
let worst_cm = 0
let worst_in = 0
let worst_bias = 0
let worst_bias_reset = 0
let half = supply/2
foreach narrow 0 1
  if $narrow = 1
    alterparam fs=42.8e6
    alterparam tone_bin=56
    alterparam phase_deg=45
    alterparam mode_level=0
    reset
    let tper = tper_narrow
  else
    let tper = tper_fast
  end
  let ten_mode = 2.5*tper
  let tstop = ten_mode + 1.3e-6
  save valid xdut.rst cm1a cm1b cm2a cm2b in1a in1b in2a in2b vmp1#branch vmn1#branch vmp2#branch vmn2#branch
  tran 1n $&tstop

  meas tran t_valid when v(valid)=$&half rise=1
  meas tran t_release when v(xdut.rst)=$&half fall=1
  let valid_us = (t_valid - ten_mode)*1e6
  let release_us = (t_release - ten_mode)*1e6
  if $narrow = 1
    echo "valid_narrow_us = $&valid_us"
    echo "reset_release_narrow_us = $&release_us"
  else
    echo "valid_fast_us = $&valid_us"
    echo "reset_release_fast_us = $&release_us"
  end
  let worst_valid = max(worst_valid, valid_us)

* averages over one path cycle at VALID and at reset release, against the last path cycle of the run
  let at_valid = t_valid + 2*tper
  let at_release = t_release + 2*tper
  let end_start = tstop - 2*tper
  foreach node cm1a cm1b cm2a cm2b
    meas tran atv avg v($node) from=$&t_valid to=$&at_valid
    meas tran fin avg v($node) from=$&end_start to=$&tstop
    let err = abs(atv - fin)*1e3
    echo "output common mode at valid, $node, narrow $narrow: $&err mV from final"
    let worst_cm = max(worst_cm, err)
  end
  foreach node in1a in1b in2a in2b
    meas tran atv avg v($node) from=$&t_valid to=$&at_valid
    meas tran fin avg v($node) from=$&end_start to=$&tstop
    let err = abs(atv - fin)*1e3
    echo "input common mode at valid, $node, narrow $narrow: $&err mV from final"
    let worst_in = max(worst_in, err)
  end
  foreach dev vmp1 vmn1 vmp2 vmn2
    meas tran atv avg i($dev) from=$&t_valid to=$&at_valid
    meas tran atr avg i($dev) from=$&t_release to=$&at_release
    meas tran fin avg i($dev) from=$&end_start to=$&tstop
    let worst_bias = max(worst_bias, abs(atv/fin - 1)*100)
    let worst_bias_reset = max(worst_bias_reset, abs(atr/fin - 1)*100)
  end
end

echo "valid_us = $&worst_valid"
echo "cm_error_mv = $&worst_cm"
echo "bias_error_pct = $&worst_bias"
echo "bias_error_reset_pct = $&worst_bias_reset"
echo "input_cm_error_mv = $&worst_in"
.endc
.end
