HABRA modulator in narrow mode, -6 dBFS tone in bin 56 of 224

.param fs=42.8e6 tone_bin=56 ftone={tone_bin/224*fs} phase_deg=45 ampl=0.4 mode_level=0
.param cnt3=0 cnt2=0 cnt1={vdd} cnt0={vdd}
.include $ROOT/benches/modulator_top.inc
.include $ROOT/benches/modulator_run.inc
.end
