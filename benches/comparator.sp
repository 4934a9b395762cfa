comparator decision time and kickback with the path mux

.subckt clock_inverter a y vdd vss
xp y a vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 m=1
xn y a vss vss sg13_lv_nmos w=2u l=0.13u ng=1 m=1
.ends

* supplies
vdd vdd 0 {vdd}
vss vss 0 0

* comparator clock, the complement of an 80 MHz CLK that rises at 2 ns, so the comparator fires
* 6.25 ns after each CLK rising edge
vclock clock_source 0 pulse(0 {vdd} 2n 50p 50p 6.2n 12.5n)
rclock clock_source clock_in 50
xclock clock_in ck vdd vss clock_inverter

* path select, toggling on CLK rising edges, so firings 1, 3, 5 and 7 read path A
vselect select_source 0 pulse(0 {vdd} 2n 50p 50p 12.45n 25n)
rselect select_source select_in 50
xselect1 select_in selb vdd vss clock_inverter
xselect2 selb sel vdd vss clock_inverter

* second-integrator outputs, each an OTA output modelled as its held voltage behind 5 kOhm with
* 20 fF of wire. Path A holds +1 mV. Path B holds -1 mV and steps to -600 mV after firing 4, so
* firing 7 must resolve +1 mV right after the mux has carried the largest swing.
vinap inap_held 0 0.5505
vinan inan_held 0 0.5495
vinbp inbp_held 0 pwl(0 0.5495 54n 0.5495 56n 0.25)
vinbn inbn_held 0 pwl(0 0.5505 54n 0.5505 56n 0.85)
rinap inap_held inap 5k
rinan inan_held inan 5k
rinbp inbp_held inbp 5k
rinbn inbn_held inbn 5k
xwireap inap vss cparasitic c=20f
xwirean inan vss cparasitic c=20f
xwirebp inbp vss cparasitic c=20f
xwirebn inbn vss cparasitic c=20f

* comparator loaded by the code latches of the DAC
xdut vdd vss inap inan inbp inbn sel selb ck q qb comparator
xloadq q vss cparasitic c=20f
xloadqb qb vss cparasitic c=20f

.option method=gear reltol=1e-5
.control
save vdd ck q qb inap inan inap_held inan_held
tran 1p 90n 0 2p
linearize
let half = v(vdd)[0] / 2
let ck_low = v(ck) lt half
let q_low = v(q) lt half
let qb_low = v(qb) lt half

* decision time of the 1 mV firings, counted on the 1 ps grid from each CK rising edge to the
* first output past VDD/2 and to the second, and every firing checked against the sign of its
* input just before CLK next rises
let t_decide = 0
let t_outputs = 0
let decision_errors = 0
foreach firing 1 2 3 4 5 6 7
  let start = 2n + 12.5n * ($firing - 1) + 5n
  let window = (time ge start) * (time lt start + 7n)
  let t_ck = mean(ck_low * window) * length(window) * 1p
  let settled = floor((start + 7.3n) / 1p + 0.5)
  if $firing % 2 = 1
    let t_rise = mean(q_low * window) * length(window) * 1p
    let t_fall = mean((1 - qb_low) * window) * length(window) * 1p
    let decision_errors = decision_errors + q_low[settled]
  else
    let t_rise = mean(qb_low * window) * length(window) * 1p
    let t_fall = mean((1 - q_low) * window) * length(window) * 1p
    let decision_errors = decision_errors + qb_low[settled]
  end
  if ($firing >= 3) and ($firing ne 6)
    if t_rise < t_fall
      let first = t_rise - t_ck
      let second = t_fall - t_ck
    else
      let first = t_fall - t_ck
      let second = t_rise - t_ck
    end
    if first > t_decide
      let t_decide = first
    end
    if second > t_outputs
      let t_outputs = second
    end
  end
end
let t_decide_ns = t_decide / 1n
let t_outputs_ns = t_outputs / 1n
echo "t_decide_ns = $&t_decide_ns"
echo "t_outputs_ns = $&t_outputs_ns"
echo "decision_errors = $&decision_errors"

* kickback on path A from firing 7 up to the next CLK rising edge, when its integration starts
let window = (time ge 83n) * (time lt 89.4n)
let kick_p = v(inap) - v(inap_held)
let kick_n = v(inan) - v(inan_held)
let kick = kick_p - kick_n
let kickback_inap_mv = vecmax(abs(kick_p) * window) / 1m
let kickback_inan_mv = vecmax(abs(kick_n) * window) / 1m
let kickback_mv = max(kickback_inap_mv, kickback_inan_mv)
let kickback_diff_mv = vecmax(abs(kick) * window) / 1m
let kickback_residual_uv = max(abs(kick_p[89400]), abs(kick_n[89400])) / 1u
echo "kickback_inap_mv = $&kickback_inap_mv"
echo "kickback_inan_mv = $&kickback_inan_mv"
echo "kickback_mv = $&kickback_mv"
echo "kickback_diff_mv = $&kickback_diff_mv"
echo "kickback_residual_uv = $&kickback_residual_uv"
.endc
.end
