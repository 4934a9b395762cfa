HABRA first resonator path mismatch: gain, sampling instant and residual offset of each path, fast then narrow mode

.include $ROOT/spice/resonator1.spice
.include $ROOT/spice/resonator2.spice

* fast mode first; the control block reruns narrow mode with the same mismatch draw
.param fs=80e6 mode_level={vdd} tone={57/224*fs}
.param tper={1/fs}
.param tclk0={0.25*tper}
.param ten={0.5*tper}
.param trst={tclk0+8*tper+0.5*tper}

* input schedule in clock edges, counted from the first clock edge at the source's 50% point
* every level is held for two edges, one sample of each path
.param level=0.4 full_samples=4 first_edge=12 length={2*full_samples+4}
.param tedge0={tclk0+25p}
.func tchange(n) {tedge0+(n-0.7)*tper}
.param dcp={first_edge} dcn={first_edge+length} sinep={first_edge+2*length} sinen={first_edge+3*length}

* supply, references and bias as at the pins
vdd vdd 0 {vdd}
vcm vcm_src 0 0.55
rcm vcm_src vcm 10
ibias 0 ibias 10u
rbias ibias 0 10meg

* dc levels of both signs, then the same envelope on a sine at fs/2 that crosses zero at every
* clock edge, so its samples measure each path's sampling instant
* each segment opens and closes with half a level, so the held outputs swing about zero
vdc xdc 0 pwl(0 0
+ {tchange(dcp)} 0 {tchange(dcp)+200p} {level/2}
+ {tchange(dcp+2)} {level/2} {tchange(dcp+2)+200p} {level}
+ {tchange(dcp+length-2)} {level} {tchange(dcp+length-2)+200p} {level/2}
+ {tchange(dcn)} {level/2} {tchange(dcn)+200p} {-level/2}
+ {tchange(dcn+2)} {-level/2} {tchange(dcn+2)+200p} {-level}
+ {tchange(dcn+length-2)} {-level} {tchange(dcn+length-2)+200p} {-level/2}
+ {tchange(dcn+length)} {-level/2} {tchange(dcn+length)+200p} 0
+ )
venv xenv 0 pwl(0 0
+ {tchange(sinep)} 0 {tchange(sinep)+200p} {level/2}
+ {tchange(sinep+2)} {level/2} {tchange(sinep+2)+200p} {level}
+ {tchange(sinep+length-2)} {level} {tchange(sinep+length-2)+200p} {level/2}
+ {tchange(sinen)} {level/2} {tchange(sinen)+200p} {-level/2}
+ {tchange(sinen+2)} {-level/2} {tchange(sinen+2)+200p} {-level}
+ {tchange(sinen+length-2)} {-level} {tchange(sinen+length-2)+200p} {-level/2}
+ {tchange(sinen+length)} {-level/2} {tchange(sinen+length)+200p} 0
+ )
bin xin 0 v=v(xdc)+v(xenv)*sin({3.141592653589793*fs}*(time-{tedge0}))
einp inp_src vcm_src xin 0 0.5
einn inn_src vcm_src xin 0 -0.5
rinp inp_src inp 50
rinn inn_src inn 50

* dac nodes at vcm, so the first integrators see only the input
rxa1p vcm_src xa1p 10
rxa1n vcm_src xa1n 10
rxb1p vcm_src xb1p 10
rxb1n vcm_src xb1n 10
rxa2p vcm_src xa2p 10
rxa2n vcm_src xa2n 10
rxb2p vcm_src xb2p 10
rxb2n vcm_src xb2n 10

* clock, enable and mode through 50 Ohm, reset released after eight cycles
vclk clk_src 0 pulse(0 {vdd} {tclk0} 50p 50p {tper/2-50p} {tper})
rclk clk_src clk 50
ven en_src 0 pulse(0 {vdd} {ten} 50p 50p 1 2)
ren en_src en 50
vmode mode_src 0 {mode_level}
rmode mode_src mode 50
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

* comparator as the load on the second integrators
xcomp vdd 0 w2ap w2an w2bp w2bn sel selb ckc q qb comparator

* gear integration and the 1e9 Ohm node shunt of the offset bench, which carried its mismatch samples
* reltol is 3e-4 because at the project's 2e-3 the held steps scattered by up to 1 mV. On the nominal
* circuit 3e-4 and 1e-5 agreed within 0.12 ps of skew, 0.02% of gain and 2.5 ps of sampling instant.
.options method=gear rshunt=1e9 reltol=3e-4

.csparam tstop={tclk0+(first_edge+4*length+2)*tper}
.csparam fs_hz={fs}
.csparam first_edge_s={tedge0}
.csparam first_step={first_edge}
.csparam steps={4*length}
.csparam tone_hz={tone}
.csparam vdd_v={vdd}

.control
set num_threads=1
set wr_singlescale
let mode = 0
while mode < 2
  if mode = 1
    alterparam fs=42.8e6
    alterparam mode_level=0
    alterparam tone=10.72e6
    reset
  end
  save w1ap w1an w1bp w1bn ia0 ia1 ib0 ib1 xdc xenv
  tran 1n $&tstop
  let w1a = v(w1ap)-v(w1an)
  let w1b = v(w1bp)-v(w1bn)
  if mode = 0
    set waves = w1_fast.txt
    set record = record_fast.txt
  else
    set waves = w1_narrow.txt
    set record = record_narrow.txt
  end
  wrdata $waves w1a w1b ia0 ia1 ib0 ib1 xdc xenv
  echo "fs_hz = $&fs_hz" > $record
  echo "first_edge_s = $&first_edge_s" >> $record
  echo "first_step = $&first_step" >> $record
  echo "steps = $&steps" >> $record
  echo "hold_read = 0.9" >> $record
  echo "vdd = $&vdd_v" >> $record
  echo "tone_hz = $&tone_hz" >> $record
  echo "full_scale_v = 0.8" >> $record
  let mode = mode + 1
end
.endc
.end
