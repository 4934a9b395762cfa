* sequencer in co-simulation, its outputs driving the modulator's transistor buffers
* clock-to-output delay of the sequencer's registers stands at 150 ps

* the input bridge reads the sources ahead of their 50 Ohm, not the loaded pins: a code model
* input counts as unconverged when it moves by more than reltol times its value plus abstol
* (1 pA, taken as volts), so on the loaded clk pin near 0 V it could hold Newton unconverged;
* a run that lost its time step there recorded no cause, and with the sources it names the node
aseqin [clk_src en_src mode_src cnt3 cnt2 cnt1 cnt0] [seq_clk seq_en seq_mode seq_c3 seq_c2 seq_c1 seq_c0] seq_in
.model seq_in adc_bridge(in_low={0.45*vdd} in_high={0.55*vdd} rise_delay=10p fall_delay=10p)
aseq [seq_clk seq_en seq_mode seq_c3 seq_c2 seq_c1 seq_c0] [seq_rst seq_valid] seq_core
.model seq_core d_cosim simulation="$ROOT/build/cosim/sequencer.so" delay=150p
aseqout [seq_rst seq_valid] [rsti validi] seq_out
.model seq_out dac_bridge(out_low=0 out_high={vdd} t_rise=50p t_fall=50p)
