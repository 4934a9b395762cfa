# Design notes

Each entry is a failure met while designing, with its cause and its fix. Figures come from schematic simulations unless an entry says otherwise.

## Sampler

**Overstress at turn-off.** The bootstrapped gate reached 1.52 V across a device at 1.32 V. The lower device of the gate pull-down discharged its middle node faster than the gate, which still held the bootstrap capacitor. M11 was narrowed to 0.5 um and M10 and M4 widened to 2 um, which brings the worst pair to 1.42 V.

**Bootstrap lost on alternate cycles at slow_cold.** On-resistance read 600 to 1090 Ohm. M6's gate was pulled up only by a PMOS driven from the boosted gate, which could not turn on at 0.2 V, so M6 stayed on through the hold phase and fought the recharge. M6's gate is now pulled to VDD by a PMOS driven from PH.

**Boosted gate against a grounded bulk.** The gate of the input device reached 2.27 V above its bulk. The boosted devices now sit in an isolated p-well tied to the bootstrap capacitor's bottom plate, which follows the input while tracking and also removes the body effect from the switch.

## Comparator

**NAND latch flipping 1 mV decisions.** Each NAND input drives a PMOS whose drain sits at the latch state, so the two StrongARM outputs saw unequal loads. Moving the input device to the foot of the stack cured typ, and minimum-size latch devices behind output inverters cured fast_hot.

**Slow decisions at slow_cold.** A 1 mV decision took 4.3 ns because the tail and drain edges pulled the input gates down by about 45 mV behind a mux of about 100 kOhm. A wider mux (6 um and 12 um), a 12 um input pair and two small capacitors from CK to the gates behind the mux bring it to 1.1 ns.

**Memory without the drain precharge.** Removing the precharge of the input pair's drains left a memory that turned a 1 mV decision wrong after a -600 mV input. All four precharge devices stay.

**Numerical floor.** At reltol = 1e-4 the simulator allows about 55 uV of error on 0.55 V nodes, so sub-millivolt decisions and harmonics below about -90 dBc were artefacts. The comparator and sampler benches run at reltol = 1e-5.

## OTA and bias

**Wide single-finger devices.** In the kit's PSP model the drain current of a single finger falls above about 10 um of width (a 64 um finger carried less than a 16 um one). Every wide device now uses ng with at most about 10 um per finger.

**Folding-node pole.** An NMOS cascode of L = 1 um put about 0.5 pF of gate capacitance on the folding node and left 55 degrees of phase margin. The cascode is now 0.5 um long and narrower.

**Common-mode offset from plain diode replicas.** Diode-connected bias replicas sat at other drain voltages than the OTA's devices, which left 45 mV of output common-mode offset in stage 2. Cascoded replicas at the OTA's current densities bring it under 6 mV.

**Common-mode loop probe.** The CMFB loop never leaves the OTA, so a probe at the outputs cannot break it. The stability bench breaks it at the cmfb node with the Norton form of a series probe and copies of the elements there, which matched a true internal break to 0.001 dB at three cases.

**Slewing.** At 30 uA per cascode branch a 0.27 V step took 14.5 ns to settle to 1e-3 at slow_cold. Every current was raised by half at the same densities.

**Input chopper pole.** The chopper's on-resistance against the input pair's gate capacitance cost about 8 degrees at slow_cold, so the chopper was widened to 6 um and the pair narrowed.

**Slow cascode bias.** VBNC took 193 ns to settle from EN at 5 uA, beyond the 150 ns budget, so its branch now runs at 10 uA.

**Stability bench convergence.** Behavioural servos and CMFB emulation in the bench made Newton fail away from typ, and gmin stepping took minutes per solve. Fixed 1 MH inductors with nodesets now give the floating nodes their dc paths, and every network node has one (a floating Cs2 top plate had stopped the operating point).

**Common-mode feedback switches at mid-rail.** At slow_cold (1.08 V, -40 C) the start-up bench read 47 mV of output common-mode error at VALID in fast mode, and the outputs sat 70 to 190 mV above VCM even while reset held them there (signoff sim startup at slow_cold, and a fast-mode copy of its deck with the common-mode nodes saved; schematic). An NMOS alone carried Cref's VCM charge and a PMOS alone its VBP charge; at 0.55 V each has only about 0.53 V of drive, so Cref was never pulled back to VCM from the output level and the CMFB recovered with a time constant of about 300 ns. Each of the three CMFB switches is now a transmission gate (2 um NMOS with 4 um PMOS). The copy of the deck then read the output common mode within about 5 mV of its final value from 250 ns after enable.

**CMFB not precharged by reset.** With the gates above, narrow mode at fast_hot still read 7.5 mV of output and 31 mV of OTA input common-mode error at VALID (signoff sim startup at fast_hot, schematic). During reset the outputs sat at VCM while the tail gate was still settling from above VDD through Cref alone (about 0.83 of its error left per path cycle against the tail gate's capacitance), so Csense held the wrong charge at release and every output common mode fell by about 110 mV. A transmission gate now holds each OTA's cmfb node at VBP while RST is high, so Csense starts at VCM - VBP, the charge it settles to.

## Phase generator and DAC

**Non-overlap too long.** With feedback taken from P1B and P2B through five loaded stages, the gap was 417 to 520 ps at typ. The non-overlap latch now takes its feedback from small inverters on P1 and P2, and the early buffer has a fast fall and a weak rise.

**Path skew of 1.3 ps.** One path's gate read the dynamic path-select node while the other read a static copy. Both now read static copies, and the skew is about 0.1 ps.

**Race at the CLK falling edge.** The path-select latch could flip while the other path's gate was still open, with 6.5 ps of margin at fast_hot. The latch's NMOS stack now needs both the inverted clock and CKC high, which gives 145 ps.

**Operating point lost at -40 C.** Internal nodes of stacked gates float, and gmin and source stepping fail. Every simulation now carries a shunt of 1e10 Ohm on each node (the rshunt option), which leaks a held integrator with a time constant of milliseconds. The same failure reappeared in the whole modulator at typ with a shunt of 1e12 Ohm, at the isolated well of a sampler.

**Integration drives overlapping the other path's early phase.** Driven from P2B, IA stayed on until 10 ps before the other path's early phase turned on. IA and IB now fall with the early phase.

## Whole modulator

**Path asymmetry from the first OTA's chopper.** modulator_fast at typ read a mirror image only 22.4 dB below the tone, with the odd path 5.8% below the even one and 8.0 degrees apart from it, and modulator_narrow read 0.603 dB of tone error, because at fs/4 the image falls on the tone (signoff sim of both at typ, schematic, before the fix). A diagnostic copy of the fast deck with the clock, chop, DAC and summing nodes saved was fitted cycle by cycle: stage 2 of both paths matched within 0.2% (a2 = 0.364, c2 x 0.8 V = 0.098), but each first integrator took a charge that depended on its chop state, 0.097 or 0.138 of the input step where 1/6 was meant, with the unchopped part of opposite sign in the two paths. Each first OTA's chopper turned about 400 ps into its integration phase, while the charge of Cs1 was still being dumped and the summing nodes stood up to 0.4 V apart, so the swapped input gates carried signal charge from one summing node to the other. Turning the chopper at the start of the hold phase instead moved the loss there: the OTA was still recovering from the Cs2 charge share when it swapped, and 13% of the input step was lost (image 65.9 dB, tone error 1.16 dB in a trial run). The phase generator now latches each path's chop at the CLK falling edge in the middle of that path's hold phase (outputs CHOPA, CHOPAB, CHOPB and CHOPBB, 6 ns before the hold ends at typ), when the summing nodes are settled and Cs2 has 6 ns left to settle its sample. A trial run of the fast deck with these latches read a1 = 0.164 for the input and 0.165 for the DAC in both paths, 0.13% and 0.09 degrees between the paths, an image 60.0 dB below the tone and 0.032 dB of tone error. The figures of the committed circuit are in the results table of the README.

## Path mismatch

The path_mismatch bench measures what the two paths of the first resonator do differently, as the model needs it for the image row and the worst-sample SNDR rows. It holds the first resonator, the phase generator and the bias block, with the second resonator and the comparator as loads, connected as in the offset bench. The DAC nodes sit at VCM, so the first integrators see only the input, and reset is released after eight clock cycles. Each run simulates fast mode and then narrow mode with the same mismatch draw (alterparam and reset in one deck), 62 clock cycles each.

The differential input, 50 Ohm a side about VCM, passes through four segments of 12 clock edges: +0.4 V dc, -0.4 V dc, and a sine at fs/2 with an envelope of +0.4 V and then -0.4 V. The sine crosses zero at every clock edge (the clock source's 50% point), so a path that samples late by a time t takes 0.4 sin(pi fs t). Each level is held for two edges, one sample of each path. Each segment opens and closes with half its level, so the held outputs swing about zero and a leak of the held output cannot pose as an offset.

Each integration step of a path, read from its held output 0.9 of a period into the hold phases on either side, is fitted by least squares as chop sign x gain x input + offset - leak x held output before the step, with its own gain and offset for each chop state. The chop state is read from the drives IA0, IA1, IB0 and IB1. The dc segments give the gains, the sine segments give gain x sin(pi fs t), and the half-level steps separate the leak from the gain because they start from other held values than the full steps. Without the leak term the fit left about 50 uV at the half-level steps of the nominal circuit. Each figure below is printed for both modes, with the mode's name before the unit (for example instant_a_fast_ps and gain_a_narrow).

| Figure | Meaning |
|---|---|
| gain_straight_a, gain_crossed_a (and _b) | integrator step over input step in each chop state, ideally a1 = 1/6 |
| gain_a, gain_b | mean of the two chop states |
| instant_a_ps, instant_b_ps | effective sampling instant after the clock source's 50% point |
| offset_a_mv, offset_b_mv | residual offset referred to the input: mean offset step of the two chop states over the gain |
| leak_a_pct, leak_b_pct | part of the held output lost in each path cycle |
| residual_a_uv, residual_b_uv | rms residual of the fit |
| gain_mismatch_pct, skew_ps | path B against path A |
| image_estimate_db | mirror image below the tone, estimated as abs(Ga - Gb) / abs(Ga + Gb) with G = gain x exp(j 2 pi f t), at 20.357 MHz (fast) and 10.72 MHz (narrow) |
| spur_estimate_dbfs | fs/4 spur, estimated as the root sum of squares of the two offsets against 0.8 V |

The image and spur figures are first-order estimates from the block figures, not measurements on a modulator. They leave out the leak, the chop-state differences and everything after the first integrators. The image and SNDR rows of the specification are judged on the model.

**Numerical scatter.** A first version of the deck (fast mode only, 16-edge segments) was run on the nominal circuit at typ with several tolerances. At the project's reltol of 2e-3 one path's held steps scattered by up to 1 mV and the skew read 11.6 ps. At 1e-3, 3e-4, 1e-4 and 1e-5 the skew read 1.04, 0.02, 0.11 and 0.14 ps, the gain mismatch 0.023, 0.010, -0.001 and -0.010%, and the instants agreed within 2.5 ps. The deck therefore sets reltol to 3e-4, and its figures resolve about 0.15 ps of skew and 0.02% of gain. A run of both modes takes 12.3 core-minutes at typ.

**Results.** The tables come from the schematic with fixed-seed mismatch of devices and capacitors: `signoff sim signoff/habra.toml path_mismatch --corner typ --samples 10 -j 2 --out build/signoff/path_mismatch_samples`, where sample N uses seed N. The nominal row comes from the schematic without mismatch: `signoff sim signoff/habra.toml path_mismatch --corner typ`.

Fast mode (80 MHz), gains and leak:

| Sample | A straight | A crossed | A | B straight | B crossed | B | B against A (%) | Leak A (%) | Leak B (%) |
|---|---|---|---|---|---|---|---|---|---|
| nominal | 0.16503 | 0.16479 | 0.16491 | 0.16503 | 0.16483 | 0.16493 | +0.015 | 0.268 | 0.255 |
| 1 | 0.16513 | 0.16493 | 0.16503 | 0.16501 | 0.16488 | 0.16494 | -0.054 | 0.315 | 0.211 |
| 2 | 0.16495 | 0.16467 | 0.16481 | 0.16520 | 0.16497 | 0.16508 | +0.164 | 0.296 | 0.202 |
| 3 | 0.16482 | 0.16471 | 0.16477 | 0.16514 | 0.16494 | 0.16504 | +0.167 | 0.288 | 0.309 |
| 4 | 0.16495 | 0.16473 | 0.16484 | 0.16526 | 0.16507 | 0.16516 | +0.193 | 0.318 | 0.170 |
| 5 | 0.16527 | 0.16503 | 0.16515 | 0.16464 | 0.16448 | 0.16456 | -0.358 | 0.248 | 0.349 |
| 6 | 0.16517 | 0.16496 | 0.16506 | 0.16502 | 0.16482 | 0.16492 | -0.089 | 0.238 | 0.234 |
| 7 | 0.16468 | 0.16458 | 0.16463 | 0.16474 | 0.16460 | 0.16467 | +0.026 | 0.328 | 0.304 |
| 8 | 0.16490 | 0.16472 | 0.16481 | 0.16488 | 0.16467 | 0.16478 | -0.018 | 0.330 | 0.266 |
| 9 | 0.16498 | 0.16476 | 0.16487 | 0.16471 | 0.16456 | 0.16463 | -0.144 | 0.242 | 0.277 |
| 10 | 0.16488 | 0.16465 | 0.16476 | 0.16525 | 0.16506 | 0.16515 | +0.237 | 0.311 | 0.225 |

Fast mode, sampling instants, offsets and estimates at 20.357 MHz:

| Sample | Instant A (ps) | Instant B (ps) | Skew B-A (ps) | Offset A (mV) | Offset B (mV) | Image estimate (dB) | Spur estimate (dBFS) |
|---|---|---|---|---|---|---|---|
| nominal | 141.5 | 141.5 | +0.01 | +0.008 | +0.001 | 82.7 | -99.4 |
| 1 | 144.8 | 137.4 | -7.39 | -0.592 | -0.271 | 65.3 | -61.8 |
| 2 | 147.0 | 145.0 | -2.06 | +1.189 | -0.829 | 61.6 | -54.8 |
| 3 | 138.2 | 137.1 | -1.12 | +0.313 | +0.248 | 61.5 | -66.0 |
| 4 | 139.0 | 138.6 | -0.45 | +0.966 | -0.019 | 60.3 | -58.4 |
| 5 | 144.6 | 144.6 | -0.03 | +0.053 | -0.308 | 54.9 | -68.2 |
| 6 | 139.9 | 134.4 | -5.49 | -1.334 | -0.245 | 64.9 | -55.4 |
| 7 | 146.1 | 147.1 | +1.00 | -0.645 | -0.837 | 76.8 | -57.6 |
| 8 | 139.6 | 148.5 | +8.90 | +0.374 | +0.122 | 64.8 | -66.2 |
| 9 | 147.1 | 148.3 | +1.23 | -0.872 | -0.190 | 62.8 | -59.0 |
| 10 | 143.7 | 141.6 | -2.09 | +0.175 | +0.444 | 58.5 | -64.5 |

Narrow mode (42.8 MHz), gains and leak:

| Sample | A straight | A crossed | A | B straight | B crossed | B | B against A (%) | Leak A (%) | Leak B (%) |
|---|---|---|---|---|---|---|---|---|---|
| nominal | 0.16527 | 0.16508 | 0.16517 | 0.16527 | 0.16508 | 0.16518 | +0.003 | 0.205 | 0.202 |
| 1 | 0.16539 | 0.16522 | 0.16531 | 0.16523 | 0.16507 | 0.16515 | -0.092 | 0.209 | 0.207 |
| 2 | 0.16517 | 0.16498 | 0.16508 | 0.16536 | 0.16516 | 0.16526 | +0.110 | 0.226 | 0.192 |
| 3 | 0.16515 | 0.16500 | 0.16507 | 0.16543 | 0.16525 | 0.16534 | +0.160 | 0.221 | 0.206 |
| 4 | 0.16531 | 0.16511 | 0.16521 | 0.16539 | 0.16520 | 0.16529 | +0.052 | 0.213 | 0.174 |
| 5 | 0.16543 | 0.16524 | 0.16533 | 0.16510 | 0.16491 | 0.16500 | -0.200 | 0.165 | 0.216 |
| 6 | 0.16545 | 0.16523 | 0.16534 | 0.16526 | 0.16506 | 0.16516 | -0.110 | 0.189 | 0.197 |
| 7 | 0.16516 | 0.16501 | 0.16509 | 0.16509 | 0.16493 | 0.16501 | -0.044 | 0.191 | 0.213 |
| 8 | 0.16524 | 0.16506 | 0.16515 | 0.16518 | 0.16497 | 0.16508 | -0.048 | 0.210 | 0.195 |
| 9 | 0.16530 | 0.16511 | 0.16520 | 0.16513 | 0.16494 | 0.16504 | -0.099 | 0.196 | 0.182 |
| 10 | 0.16519 | 0.16501 | 0.16510 | 0.16547 | 0.16529 | 0.16538 | +0.170 | 0.214 | 0.194 |

Narrow mode, sampling instants, offsets and estimates at 10.72 MHz:

| Sample | Instant A (ps) | Instant B (ps) | Skew B-A (ps) | Offset A (mV) | Offset B (mV) | Image estimate (dB) | Spur estimate (dBFS) |
|---|---|---|---|---|---|---|---|
| nominal | 141.3 | 141.5 | +0.14 | +0.002 | +0.001 | 97.2 | -112.7 |
| 1 | 144.5 | 137.4 | -7.08 | -0.612 | -0.164 | 65.7 | -62.0 |
| 2 | 146.9 | 144.9 | -1.96 | +0.953 | -0.949 | 65.1 | -55.5 |
| 3 | 138.0 | 136.9 | -1.11 | +0.221 | +0.131 | 62.0 | -69.9 |
| 4 | 139.0 | 138.9 | -0.13 | +0.851 | -0.078 | 71.7 | -59.4 |
| 5 | 144.0 | 144.6 | +0.61 | -0.135 | -0.200 | 60.0 | -70.4 |
| 6 | 140.0 | 134.3 | -5.70 | -1.313 | -0.207 | 64.7 | -55.6 |
| 7 | 145.7 | 147.1 | +1.34 | -0.622 | -0.745 | 73.0 | -58.3 |
| 8 | 139.4 | 148.3 | +8.96 | +0.228 | +0.107 | 68.3 | -70.0 |
| 9 | 146.4 | 148.0 | +1.55 | -0.752 | -0.223 | 66.0 | -60.2 |
| 10 | 143.6 | 141.5 | -2.08 | +0.153 | +0.422 | 61.4 | -65.0 |

The nominal rows show a systematic part of at most 0.015% of gain and 0.14 ps, both near the numerical scatter, and offsets of 8 uV or less. Both paths read a gain of 0.1649 in fast mode and 0.1652 in narrow mode, 1.1% and 0.9% under 1/6, and the crossed chop state is 0.12 to 0.15% under the straight one in both paths. A difference between the chop states of one path moves the tone by fs/4, out of the band, so it sets no image.

Over the ten samples the path gain mismatch has a standard deviation of 0.18% in fast mode and 0.13% in narrow mode, against the plan's 0.15% from capacitor mismatch. The fast-mode figure differs from the narrow-mode one by up to 0.16% in the same sample, and in both modes the path with the larger leak tends to have the lower gain (correlation -0.72), as the first OTAs' finite gain would give (that gain is under its budget, see Budgets not met). A fit of the full dc steps alone, without the leak term, gives gain mismatches within 0.09% of those in the tables, which is the uncertainty of the definition. The worst image estimates are 54.9 dB in fast mode (sample 5, set by its gain mismatch) and 60.0 dB in narrow mode, above the specification's 40 dB and its 50 dB stretch.

The skew has a standard deviation of 4.4 ps and reaches -7.4 ps (sample 1) and +8.9 ps (sample 8), equal in both modes within 0.7 ps. Three of the ten samples exceed the phase generator's budget of 5 ps of path skew. In copies of the decks of samples 1 and 6 run in fast mode with the early phases saved, P2E fell 5.7 ps and 2.2 ps before P1E at the 50% point, against effective skews of -7.4 ps and -5.5 ps, so most of sample 1's skew comes from the phase generator and the rest from the samplers and bottom-plate switches. The same copies show P2E's falling edge alternating by about 3 ps (up to 4.8 ps) from one path B sample to the next, the period of path B's chop. Such an alternation moves the tone by fs/4 and sets no image. The skew is not fixed. The largest one (8.9 ps) alone puts the image 64.9 dB below the tone at 20.357 MHz.

The residual offsets are 0.63 mV rms per path in fast mode (largest 1.33 mV) and the spur estimates reach -54.8 dBFS, against the budget of -70 dBFS at 3 sigma. This is the chopped residual offset already listed under Budgets not met, and these figures are of the same size as the offset bench's. In the mismatch samples the fast-mode fits leave residuals of 7 to 52 uV, against 5 to 9 uV in narrow mode. In sample 5 they alternate with the chop state and change sign between the dc and the sine segments, so the chopped offset that the first OTA leaves on its held output depends on its operating point. That part largely cancels in the gain, instant and residual offset, which are each a difference of two segments or a mean of the two chop states, but it may pull the fast-mode leak figures.

## Benches

**Operating point at fast_hot and in mismatch samples.** After the CMFB reset gate was added, the start-up bench's transient operating point at fast_hot failed gmin and source stepping, and a narrow-mode modulator run at fast_hot stopped with the timestep too small at 0.57 ns, ngspice naming a diode of a sampler's isolated well both times; two of five mismatch samples of the offset bench had stopped the same way before (one at the operating point, one at 222 ns, even with gear integration). A node shunt of 1e9 Ohm in place of the project's 1e10 let the start-up case and all five offset samples through, so those two benches set it in their decks; it leaks Ci1 with a time constant near 1 ms, which runs of a few microseconds do not see. In the modulator benches the same shunt cost the fast-mode operating point at slow_cold, so they keep 1e10 and set a junction gmin of 1e-10 S, which carried both the fast_hot and the slow_cold case past their failure points in test runs of their decks stopped after 100 s of computing; the full runs are the figures in the README. The power-down bench keeps the project's settings, because each shunt from a node near VDD adds to the measured current. The cause in the diode's model is not found.

## Budgets not met

These block and run budgets of the plan are missed by the first cut. None of them is a row of the specification; the rows they feed are listed with their figures in the README.

**Run time.** A whole-modulator run takes 19 to 24 core-minutes (signoff sim of modulator_fast and modulator_narrow at each corner, one ngspice thread each, schematic), against 10. The whole sign-off came to 227.4 core-minutes in the CI run before the common-mode fixes and to 192.3 in .ci/run on a fresh clone afterwards, against 200, so it now fits with little margin. Each clock cycle costs many Newton iterations over every PSP device of the modulator. A reltol of 2e-3 cut the run by a third; gear integration and looser trtol and vntol gave no useful gain in trials. The benches already save only the nodes that their figures use.

**OTA gain.** The stability bench reads 43.7 dB of differential gain at the centre and 39.6 dB at the edge of the swing at typ, and down to 41.3 dB and 33.9 dB at slow_hot (signoff sim stability at each corner, schematic), against 50 dB over +-0.25 V a side. The cascodes were kept short (0.3 um PMOS, 0.5 um NMOS) for the folding-node pole above, which limits the output resistance. The plan asks for about 40 dB for the narrow mode's oversampling ratio, so the function rows still pass; the model will carry the measured gain.

**Chopped residual offset.** The offset bench reads 0.5 to 0.9 mV of residual offset per path at one sigma and fs/4 spurs from -70.8 to -55.9 dBFS over five mismatch samples at typ (signoff sim offset --samples 5, schematic), against a spur under -70 dBFS at 3 sigma. The cause is not found yet; candidates are charge injection of the input chopper switches into the input pair's gates and mismatch of the chopper at the folding nodes.

**Comparator decision time.** A 1 mV decision takes 1.105 ns at slow_cold (signoff sim comparator at slow_cold, schematic), against 1 ns; the loop has the rest of the hold phase, so the function rows do not see it.

**OTA noise.** No bench measures the OTA's input noise yet; the model bench will take its .noise density.

## Sequencer

**Outputs unknown at time zero.** The asynchronous clear acts on a falling edge of EN, which never comes when EN starts low, so the outputs were unknown in Icarus and 0 in Verilator. The outputs are gated with EN, and the mode register follows the first synchroniser stage until the synchronised EN is high, so enabling is not taken for a mode change. The modulator benches also run the clock for three cycles before EN rises, as the receiver does.

**Build.** ngspice drops --top-module from the vlnggen call, and a backslash-newline in the quoted Yosys script broke it. The script is now built in a make variable.
