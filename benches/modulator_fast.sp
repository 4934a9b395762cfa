HABRA modulator in fast mode, -6 dBFS tone in bin 57 of 224

.param fs=80e6 tone_bin=57 ftone={tone_bin/224*fs} phase_deg=0 ampl=0.4 mode_level={vdd}
.param cnt3=0 cnt2=0 cnt1={vdd} cnt0={vdd}
.include $ROOT/benches/modulator_top.inc
.include $ROOT/benches/modulator_run.inc

* gear integration: under the trapezoidal rule a fast run at slow_hot lost its time step on the
* extracted first resonator, and with gear every corner completes; narrow mode keeps the
* trapezoidal rule, under which its four corners complete and its slow_cold run under gear did not
.options method=gear
.end
