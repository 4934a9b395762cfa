sampler linearity with a -3 dBFS tone near 20 MHz

.subckt clock_inverter a y vdd vss
xp y a vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 m=1
xn y a vss vss sg13_lv_nmos w=2u l=0.13u ng=1 m=1
.ends

* supplies
vdd vdd 0 {vdd}
vss vss 0 0
vcmi_source vcmi_source 0 0.3
rcmi vcmi_source vcmi 10

* sampler phase, 40 MHz with one 12.5 ns track period
vtrack track_source 0 pulse(0 {vdd} 2n 50p 50p 12.45n 25n)
rtrack track_source track_in 50
xtrack1 track_in phb vdd vss clock_inverter
xtrack2 phb ph vdd vss clock_inverter

* bottom-plate phase, opening 250 ps before the sampler
vbottom bottom_source 0 pulse(0 {vdd} 2n 50p 50p 12.2n 25n)
rbottom bottom_source bottom_in 50
xbottom1 bottom_in bottom_bar vdd vss clock_inverter
xbottom2 bottom_bar bottom_gate vdd vss clock_inverter

* 0.283 V a side around 0.55 V, 50 Ohm each side. The tone makes 33 cycles in 64 samples of
* one path (40 MHz), so it aliases to bin 31 and its third harmonic to bin 29.
vinp inp_source 0 sin(0.55 0.283 20.625meg)
vinn inn_source 0 sin(0.55 -0.283 20.625meg)
rinp inp_source inp 50
rinn inn_source inn 50

* both sides on their own Cs1 and bottom-plate switch
xsamplep vdd vss inp outp ph phb sampler
xcs1pa outp bottomp cap_cmim w=7e-6 l=7e-6 m=1
xcs1pb outp bottomp cap_cmim w=7e-6 l=7e-6 m=1
xbottomp bottomp vcmi bottom_gate vss switch_n
xsamplen vdd vss inn outn ph phb sampler
xcs1na outn bottomn cap_cmim w=7e-6 l=7e-6 m=1
xcs1nb outn bottomn cap_cmim w=7e-6 l=7e-6 m=1
xbottomn bottomn vcmi bottom_gate vss switch_n

.option method=gear reltol=1e-5
.control
save outp outn bottomp bottomn
tran 10p 1.654u 0 10p

* held Cs1 voltage, read 100 ps after the bottom plates open and before PH falls
let held = v(outp) - v(bottomp) - v(outn) + v(bottomn)
linearize held
let samples = vector(64)
let k = 0
while k < 64
  let t_hold = 2n + 25n * (k + 2) + 12.4n
  let samples[k] = held[floor(t_hold / 10p + 0.5)]
  let k = k + 1
end

* two bins of the 64-point transform
let index = vector(64)
let fund_re = mean(samples * cos(2 * pi * 31 * index / 64))
let fund_im = mean(samples * sin(2 * pi * 31 * index / 64))
let hd3_re = mean(samples * cos(2 * pi * 29 * index / 64))
let hd3_im = mean(samples * sin(2 * pi * 29 * index / 64))
let fund = sqrt(fund_re^2 + fund_im^2)
let hd3 = sqrt(hd3_re^2 + hd3_im^2)
let hd3_dbc = 20 * log10(hd3 / fund)
let held_peak_v = 2 * fund
echo "held_peak_v = $&held_peak_v"
echo "hd3_dbc = $&hd3_dbc"
.endc
.end
