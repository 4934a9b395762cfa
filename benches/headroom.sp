sampler on-resistance across the input range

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

* nine input levels, 0.15 V to 0.95 V, each changed in the middle of a hold phase
vin in_source 0 pwl(0 0.15
+ 54n 0.15 55n 0.25 79n 0.25 80n 0.35 104n 0.35 105n 0.45 129n 0.45 130n 0.55
+ 154n 0.55 155n 0.65 179n 0.65 180n 0.75 204n 0.75 205n 0.85 229n 0.85 230n 0.95)
rin in_source in 50

* test current into the sampled node, +20 uA and then -20 uA late in each track phase once the
* bootstrap has settled, so Ron is the change of the voltage across the switch over 40 uA
itest 0 out pwl(0 0
+ 56n 0 56.1n 20u 59.5n 20u 59.6n -20u 63n -20u 63.1n 0
+ 81n 0 81.1n 20u 84.5n 20u 84.6n -20u 88n -20u 88.1n 0
+ 106n 0 106.1n 20u 109.5n 20u 109.6n -20u 113n -20u 113.1n 0
+ 131n 0 131.1n 20u 134.5n 20u 134.6n -20u 138n -20u 138.1n 0
+ 156n 0 156.1n 20u 159.5n 20u 159.6n -20u 163n -20u 163.1n 0
+ 181n 0 181.1n 20u 184.5n 20u 184.6n -20u 188n -20u 188.1n 0
+ 206n 0 206.1n 20u 209.5n 20u 209.6n -20u 213n -20u 213.1n 0
+ 231n 0 231.1n 20u 234.5n 20u 234.6n -20u 238n -20u 238.1n 0
+ 256n 0 256.1n 20u 259.5n 20u 259.6n -20u 263n -20u 263.1n 0)

* sampler loaded by Cs1 and its bottom-plate switch
xdut vdd vss in out ph phb sampler
xcs1a out bottom cap_cmim w=7e-6 l=7e-6 m=1
xcs1b out bottom cap_cmim w=7e-6 l=7e-6 m=1
xbottom bottom vcmi bottom_gate vss switch_n

.option method=gear reltol=1e-4
.control
save vdd in out xdut.g xdut.bt xdut.bb xdut.z xdut.k
tran 10p 266n 0 10p

* every terminal pair of the bootstrap devices, worst over the run
let stress = vector(14)
let stress[0] = vecmax(abs(v(xdut.g) - v(in)))
let stress[1] = vecmax(abs(v(xdut.g) - v(out)))
let stress[2] = vecmax(abs(v(xdut.g) - v(xdut.bb)))
let stress[3] = vecmax(abs(v(xdut.g) - v(vdd)))
let stress[4] = vecmax(abs(v(xdut.g) - v(xdut.z)))
let stress[5] = vecmax(abs(v(xdut.g) - v(xdut.k)))
let stress[6] = vecmax(abs(v(xdut.g) - v(xdut.bt)))
let stress[7] = vecmax(abs(v(xdut.bt) - v(vdd)))
let stress[8] = vecmax(abs(v(xdut.bt) - v(xdut.z)))
let stress[9] = vecmax(abs(v(xdut.k) - v(xdut.bb)))
let stress[10] = vecmax(abs(v(xdut.k)))
let stress[11] = vecmax(abs(v(xdut.z) - v(xdut.bb)))
let stress[12] = vecmax(abs(v(xdut.z)))
let stress[13] = vecmax(abs(v(xdut.bt) - v(xdut.bb)))
let stress_max = vecmax(stress)
echo "stress_max_v = $&stress_max"

* on a uniform 10 ps grid, so that a time is an index
let across = v(out) - v(in)
linearize across
let ron_max = 0
foreach level 150 250 350 450 550 650 750 850 950
  let k = ($level - 150) / 100
  let t_plus = 2n + 25n * (k + 2) + 7.4n
  let t_minus = t_plus + 3.5n
  let v_plus = across[floor(t_plus / 10p + 0.5)]
  let v_minus = across[floor(t_minus / 10p + 0.5)]
  let ron = (v_plus - v_minus) / 40u
  echo ron_{$level}mv_ohm = $&ron
  if ron > ron_max
    let ron_max = ron
  end
end
echo "ron_max_ohm = $&ron_max"
.endc
.end
