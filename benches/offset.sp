HABRA first resonator residual offset, input and dac nodes held at VCM

.include $ROOT/spice/resonator1.spice
.include $ROOT/spice/resonator2.spice

.param fs=80e6 tper={1/fs}
.param tclk0={0.25*tper}
.param ten={0.5*tper}
.param trst={tclk0+8*tper+0.5*tper}

* supply, references and bias as at the pins
vdd vdd 0 {vdd}
vcm vcm_src 0 0.55
rcm vcm_src vcm 10
ibias 0 ibias 10u
rbias ibias 0 10meg

* no input and no dac charge, so only offset and charge injection move the integrators
rinp vcm_src inp 50
rinn vcm_src inn 50
rxa1p vcm_src xa1p 10
rxa1n vcm_src xa1n 10
rxb1p vcm_src xb1p 10
rxb1n vcm_src xb1n 10
rxa2p vcm_src xa2p 10
rxa2n vcm_src xa2n 10
rxb2p vcm_src xb2p 10
rxb2n vcm_src xb2n 10

* clock, enable and fast mode through 50 Ohm, reset released after eight cycles
vclk clk_src 0 pulse(0 {vdd} {tclk0} 50p 50p {tper/2-50p} {tper})
rclk clk_src clk 50
ven en_src 0 pulse(0 {vdd} {ten} 50p 50p 1 2)
ren en_src en 50
vmode mode 0 {vdd}
vrst rst_src 0 pulse({vdd} 0 {trst} 50p 50p 1 2)
rrst rst_src rsti 50
vval validi 0 0

xbias vdd 0 ibias en mode vbp1 vbn1 vbp2 vbn2 vbpc vbnc vcmi bias
xphase vdd 0 clk en rsti validi p1 p1b p1e p1eb p2 p2b p2e p2eb sel selb
+ ca cab cb cbb ia0 ia1 ib0 ib1 ckc cko rst rstb valid chopa chopab chopb chopbb phase_generator
xres1 vdd 0 inp inn vcmi vcm xa1p xa1n xb1p xb1n p1 p1b p2 p2b p1e p2e
+ ia0 ia1 ib0 ib1 chopa chopab chopb chopbb rst rstb vbp1 vbn1 vbpc vbnc w1ap w1an w1bp w1bn
+ w1ap w1an w1bp w1bn resonator1
xres2 vdd 0 w1ap w1an w1bp w1bn vcmi vcm xa2p xa2n xb2p xb2n p1 p1b p2 p2b p1e p2e
+ rst rstb vbp2 vbn2 vbpc vbnc w2ap w2an w2bp w2bn resonator2

* gear integration: with mismatch samples the trapezoidal rule lost its timestep at the
* sampler's isolated-well diodes (sample 1 at typ stopped at 272 ns)
.options method=gear
* a node shunt of 1e9 Ohm in place of the project's 1e10: sample 4 lost its operating
* point at the same diodes; it leaks Ci1 with a time constant near 1 ms
.options rshunt=1e9

* comparator as the load on the second integrators
xcomp vdd 0 w2ap w2an w2bp w2bn sel selb ckc q qb comparator

.csparam first_edge={tclk0}
.csparam tstop={tclk0+90*tper}
.csparam fs_hz={fs}

.control
set num_threads=1
save w1ap w1an w1bp w1bn
tran 1n $&tstop
let w1a = v(w1ap)-v(w1an)
let w1b = v(w1bp)-v(w1bn)
wrdata w1.txt w1a w1b
echo "fs_hz = $&fs_hz" > record.txt
echo "first_edge_s = $&first_edge" >> record.txt
echo "first_cycle = 10" >> record.txt
echo "cycles = 80" >> record.txt
echo "a1 = 0.1666667" >> record.txt
echo "full_scale_v = 0.8" >> record.txt
.endc
.end
