HABRA power-down current with EN low, the clock stopped and the bias source left on

.include $ROOT/spice/resonator1.spice
.include $ROOT/spice/resonator2.spice
.include $ROOT/spice/modulator.spice
.include $ROOT/build/sequencer/sequencer_gates.spice

* supply and references, 10 Ohm to each reference pin
vdd vdd 0 {vdd}
vrp vrp_src 0 0.95
rrp vrp_src vrefp 10
vrn vrn_src 0 0.15
rrn vrn_src vrefn 10
vcm vcm_src 0 0.55
rcm vcm_src vcm 10

* bias current stays on, with its 10 MOhm shunt
ibias 0 ibias 10u
rbias ibias 0 10meg

* inputs at the common mode, clock stopped low, EN low, fast mode, CNT = 3
rinp vcm_src inp 50
rinn vcm_src inn 50
vclk clk_src 0 0
rclk clk_src clk 50
ven en_src 0 0
ren en_src en 50
vmode mode_src 0 {vdd}
rmode mode_src mode 50
vcnt3 cnt3 0 0
vcnt2 cnt2 0 0
vcnt1 cnt1 0 {vdd}
vcnt0 cnt0 0 {vdd}

* the sequencer as synthesised, on the kit's standard cells
xseq clk en mode cnt3 cnt2 cnt1 cnt0 rsti validi vdd 0 sequencer_gates

xdut vdd 0 inp inn vrefp vrefn vcm ibias clk en mode rsti validi bs valid modulator
cbs bs 0 50f
cvalid valid 0 50f

.control
set num_threads=1
save vdd#branch vrp#branch vrn#branch vcm#branch ibias
* a transient, because a failed operating point would pass silently into a metastable start
tran 1n 2u
meas tran ivdd avg i(vdd) from=1.5u to=2u
meas tran ivrp avg i(vrp) from=1.5u to=2u
meas tran ivrn avg i(vrn) from=1.5u to=2u
meas tran ivcm avg i(vcm) from=1.5u to=2u
meas tran vibias avg v(ibias) from=1.5u to=2u
let idd_ua = (abs(ivdd) + abs(ivrp) + abs(ivrn) + abs(ivcm))*1e6
let vdd_ua = abs(ivdd)*1e6
let refs_ua = (abs(ivrp) + abs(ivrn) + abs(ivcm))*1e6
echo "idd_ua = $&idd_ua"
echo "vdd_only_ua = $&vdd_ua"
echo "references_ua = $&refs_ua"
echo "ibias_pin_v = $&vibias"
.endc
.end
