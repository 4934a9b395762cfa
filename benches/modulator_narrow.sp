HABRA modulator in narrow mode, -6 dBFS tone in bin 56 of 224

.param fs=42.8e6 tone_bin=56 ftone={tone_bin/224*fs} phase_deg=45 ampl=0.4 mode_level=0
.param cnt3=0 cnt2=0 cnt1={vdd} cnt0={vdd}
.include $ROOT/benches/modulator_top.inc

* junction gmin of 1e-10 S: with the CMFB reset gate a narrow run at fast_hot lost its
* timestep at 0.57 ns at a diode of a sampler's isolated well, and a node shunt of 1e9
* in its place lost the operating point at slow_cold
.options gmin=1e-10

.csparam fs_hz={fs}
.csparam bin={tone_bin}
.csparam first_edge={tfirst}
.csparam window_start={tfirst+32*tper}
.csparam tstop={tfirst+256*tper}
.csparam supply={vdd}

.control
set num_threads=1
save bs vdd vrefp vrefn vcm ibias vdd#branch vrp#branch vrn#branch vcm#branch
save xdut.w1ap xdut.w1an xdut.w1bp xdut.w1bn xdut.w2ap xdut.w2an xdut.w2bp xdut.w2bn
tran 1n $&tstop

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

* bit stream and its timing for the tone measurement
wrdata bits.txt v(bs)
echo "fs_hz = $&fs_hz" > record.txt
echo "first_edge_s = $&first_edge" >> record.txt
echo "cycles = 256" >> record.txt
echo "dropped = 32" >> record.txt
echo "tone_bin = $&bin" >> record.txt
echo "amplitude_v = 0.4" >> record.txt
echo "full_scale_v = 0.8" >> record.txt
echo "vdd = $&supply" >> record.txt
.endc
.end
