* pins of the modulator as the plan's bench conditions give them
* the including deck sets fs, ftone, phase_deg, ampl, mode_level and cnt3..cnt0

.include $ROOT/spice/resonator1.spice
.include $ROOT/spice/resonator2.spice
.include $ROOT/spice/modulator.spice

.param tper={1/fs}

* the clock runs for three cycles before EN rises, as in the receiver, so the
* sequencer's registers see their asynchronous clear; cycle 0 starts at tfirst
.param tclk0={0.25*tper}
.param ten={2.5*tper}
.param tfirst={tclk0+3*tper}

* supply and references, 10 Ohm to each reference pin
vdd vdd 0 {vdd}
vrp vrp_src 0 0.95
rrp vrp_src vrefp 10
vrn vrn_src 0 0.15
rrn vrn_src vrefn 10
vcm vcm_src 0 0.55
rcm vcm_src vcm 10

* bias current with its 10 MOhm shunt
ibias 0 ibias 10u
rbias ibias 0 10meg

* input tone, 50 Ohm each side about VCM
vinp inp_src 0 sin(0.55 {ampl/2} {ftone} 0 0 {phase_deg})
rinp inp_src inp 50
vinn inn_src 0 sin(0.55 {-ampl/2} {ftone} 0 0 {phase_deg})
rinn inn_src inn 50

* clock, enable and mode with 50 ps edges through 50 Ohm
vclk clk_src 0 pulse(0 {vdd} {tclk0} 50p 50p {tper/2-50p} {tper})
rclk clk_src clk 50
ven en_src 0 pulse(0 {vdd} {ten} 50p 50p 1 2)
ren en_src en 50
vmode mode_src 0 {mode_level}
rmode mode_src mode 50

* valid delay setting
vcnt3 cnt3 0 {cnt3}
vcnt2 cnt2 0 {cnt2}
vcnt1 cnt1 0 {cnt1}
vcnt0 cnt0 0 {cnt0}

* sequencer in co-simulation
.include $ROOT/benches/sequencer_cosim.inc

xdut vdd 0 inp inn vrefp vrefn vcm ibias clk en mode rsti validi bs valid modulator

* pin loads
cbs bs 0 50f
cvalid valid 0 50f
