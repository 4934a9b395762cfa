* run and figures of the whole-modulator benches; the including deck sets fs, tone_bin and ampl

* bias monitors: one kit device on each bias line, its drain held at mid-rail
vmp1 mp1 0 0.6
xmp1 mp1 xdut.vbp1 vdd vdd sg13_lv_pmos w=2u l=1u
vmn1 mn1 0 0.6
xmn1 mn1 xdut.vbn1 0 0 sg13_lv_nmos w=2u l=1u
vmp2 mp2 0 0.6
xmp2 mp2 xdut.vbp2 vdd vdd sg13_lv_pmos w=2u l=1u
vmn2 mn2 0 0.6
xmn2 mn2 xdut.vbn2 0 0 sg13_lv_nmos w=2u l=1u

* junction gmin of 1e-10 S: with the CMFB reset gate a narrow run at fast_hot lost its
* timestep at 0.57 ns at a diode of a sampler's isolated well, and a node shunt of 1e9
* in its place lost the operating point at slow_cold
.options gmin=1e-10

* klu and a charge tolerance of 1e-13 C for the truncation error: on a 27-cycle fast deck at typ
* the default 1e-14 rejected 26% of the time points, and the pair cut the cpu time by 32%; a whole
* fast run at typ gave the same figures within the scatter of the measurements (tone error 0.049
* against 0.035 dB, image 54.5 against 54.9 dB) in half the time
.options klu chgtol=1e-13

* gear integration in both modes: under the trapezoidal rule a fast run at slow_hot lost its time
* step on the extracted first resonator, and narrow runs lost it at slow_hot (1.77 us) on the
* present drawing, and at typ and fast_hot with the rule damped (xmu=0.4); with gear all eight complete
.options method=gear

.csparam fs_hz={fs}
.csparam bin={tone_bin}
.csparam amplitude={ampl}
.csparam tper_run={tper}
.csparam t_enable={ten}
.csparam first_edge={tfirst}
.csparam window_start={tfirst+32*tper}
.csparam tstop={tfirst+256*tper}
.csparam supply={vdd}

.control
set num_threads=1
save bs valid vdd vrefp vrefn vcm ibias vdd#branch vrp#branch vrn#branch vcm#branch
save xdut.w1ap xdut.w1an xdut.w1bp xdut.w1bn xdut.w2ap xdut.w2an xdut.w2bp xdut.w2bn
save xdut.xres1.sumap xdut.xres1.suman xdut.xres1.sumbp xdut.xres1.sumbn
save xdut.xres2.sumap xdut.xres2.suman xdut.xres2.sumbp xdut.xres2.sumbn
save xdut.rst xdut.p1 vmp1#branch vmn1#branch vmp2#branch vmn2#branch
* steps of at most 0.5 ns: this charge tolerance lies far above the few fC on the comparator's
* nodes, so steps of up to 1 ns were tried through slow decisions; in a fast run at slow_cold
* Newton then failed down to the smallest step, and with this bound the run went through
tran 1n $&tstop 0 0.5n

* power into every supply, reference and bias pin over the record
let pin = -(v(vdd)*i(vdd) + v(vrefp)*i(vrp) + v(vrefn)*i(vrn) + v(vcm)*i(vcm)) + v(ibias)*(10e-6 - v(ibias)/10e6)
meas tran power avg pin from=$&window_start to=$&tstop
let power_mw = power*1e3
echo "power_mw = $&power_mw"

* integrator peaks, differential
let w1a = abs(v(xdut.w1ap)-v(xdut.w1an))
let w1b = abs(v(xdut.w1bp)-v(xdut.w1bn))
let w2a = abs(v(xdut.w2ap)-v(xdut.w2an))
let w2b = abs(v(xdut.w2bp)-v(xdut.w2bn))
meas tran w1a_peak max w1a from=$&window_start to=$&tstop
meas tran w1b_peak max w1b from=$&window_start to=$&tstop
meas tran w2a_peak max w2a from=$&window_start to=$&tstop
meas tran w2b_peak max w2b from=$&window_start to=$&tstop
let w1_peak = max(w1a_peak, w1b_peak)
let w2_peak = max(w2a_peak, w2b_peak)
echo "w1_peak_v = $&w1_peak"
echo "w2_peak_v = $&w2_peak"

* start-up: valid time, and each level over one path cycle at VALID against the last path cycle
let half = supply/2
meas tran t_valid when v(valid)=$&half rise=1
meas tran t_release when v(xdut.rst)=$&half fall=1
let valid_us = (t_valid - t_enable)*1e6
let release_us = (t_release - t_enable)*1e6
echo "valid_us = $&valid_us"
echo "reset_release_us = $&release_us"
let at_valid = t_valid + 2*tper_run
let at_release = t_release + 2*tper_run
let end_start = tstop - 2*tper_run

let cm1a = (v(xdut.w1ap)+v(xdut.w1an))/2
let cm1b = (v(xdut.w1bp)+v(xdut.w1bn))/2
let cm2a = (v(xdut.w2ap)+v(xdut.w2an))/2
let cm2b = (v(xdut.w2bp)+v(xdut.w2bn))/2
let in1a = (v(xdut.xres1.sumap)+v(xdut.xres1.suman))/2
let in1b = (v(xdut.xres1.sumbp)+v(xdut.xres1.sumbn))/2
let in2a = (v(xdut.xres2.sumap)+v(xdut.xres2.suman))/2
let in2b = (v(xdut.xres2.sumbp)+v(xdut.xres2.sumbn))/2
let worst_cm = 0
foreach node cm1a cm1b cm2a cm2b
  meas tran atv avg $node from=$&t_valid to=$&at_valid
  meas tran fin avg $node from=$&end_start to=$&tstop
  let err = abs(atv - fin)*1e3
  echo "output common mode at valid, $node: $&err mV from final"
  let worst_cm = max(worst_cm, err)
end
let worst_in = 0
foreach node in1a in1b in2a in2b
  meas tran atv avg $node from=$&t_valid to=$&at_valid
  meas tran fin avg $node from=$&end_start to=$&tstop
  let err = abs(atv - fin)*1e3
  echo "input common mode at valid, $node: $&err mV from final"
  let worst_in = max(worst_in, err)
end
let worst_bias = 0
let worst_bias_reset = 0
foreach dev vmp1 vmn1 vmp2 vmn2
  meas tran atv avg i($dev) from=$&t_valid to=$&at_valid
  meas tran atr avg i($dev) from=$&t_release to=$&at_release
  meas tran fin avg i($dev) from=$&end_start to=$&tstop
  let worst_bias = max(worst_bias, abs(atv/fin - 1)*100)
  let worst_bias_reset = max(worst_bias_reset, abs(atr/fin - 1)*100)
end
echo "cm_error_mv = $&worst_cm"
echo "input_cm_error_mv = $&worst_in"
echo "bias_error_pct = $&worst_bias"
echo "bias_error_reset_pct = $&worst_bias_reset"

* path a samples in P1; the record's first cycle is path a's when P1 is high in its middle
let mid_first = window_start + 0.5*tper_run
meas tran p1_first find v(xdut.p1) at=$&mid_first
let parity = 1
if p1_first > half
  let parity = 0
end

* bit stream and its timing for the tone and path measurements
wrdata bits.txt v(bs)
echo "fs_hz = $&fs_hz" > record.txt
echo "first_edge_s = $&first_edge" >> record.txt
echo "cycles = 256" >> record.txt
echo "dropped = 32" >> record.txt
echo "tone_bin = $&bin" >> record.txt
echo "amplitude_v = $&amplitude" >> record.txt
echo "full_scale_v = 0.8" >> record.txt
echo "vdd = $&supply" >> record.txt
echo "path_a_parity = $&parity" >> record.txt
.endc
