HABRA modulator in fast mode, -6 dBFS tone in bin 57 of 224

.param fs=80e6 tone_bin=57 ftone={tone_bin/224*fs} phase_deg=0 ampl=0.4 mode_level={vdd}
.param cnt3=0 cnt2=0 cnt1={vdd} cnt0={vdd}
.include $ROOT/benches/modulator_top.inc
.include $ROOT/benches/modulator_run.inc
.end
