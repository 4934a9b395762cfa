# Design notes

Each entry is a failure met while designing, with its cause and its fix. Figures come from schematic simulations unless an entry says otherwise.

## Sampler

**Overstress at turn-off.** The bootstrapped gate reached 1.52 V across a device at 1.32 V. The lower device of the gate pull-down discharged its middle node faster than the gate, which still held the bootstrap capacitor. M11 was narrowed to 0.5 um and M10 and M4 widened to 2 um, which brings the worst pair to 1.42 V.

**Bootstrap lost on alternate cycles at slow_cold.** On-resistance read 600 to 1090 Ohm. M6's gate was pulled up only by a PMOS driven from the boosted gate, which could not turn on at 0.2 V, so M6 stayed on through the hold phase and fought the recharge. M6's gate is now pulled to VDD by a PMOS driven from PH.

**Boosted gate against a grounded bulk.** The gate of the input device reached 2.27 V above its bulk. The boosted devices now sit in an isolated p-well tied to the bootstrap capacitor's bottom plate, which follows the input while tracking and also removes the body effect from the switch.

## Comparator

**NAND latch flipping 1 mV decisions.** Each NAND input drives a PMOS whose drain sits at the latch state, so the two StrongARM outputs saw unequal loads. Moving the input device to the foot of the stack cured typ, and minimum-size latch devices behind output inverters cured fast_hot. The margin was small, and the latch was later replaced (see the hysteresis entry below).

**Slow decisions at slow_cold.** A 1 mV decision took 4.3 ns because the tail and drain edges pulled the input gates down by about 45 mV behind a mux of about 100 kOhm. A wider mux (6 um and 12 um), a 12 um input pair and two small capacitors from CK to the gates behind the mux brought it to 1.105 ns at slow_cold and 1.133 ns at ss with bcs passives, 1.08 V and -40 C (signoff sim comparator at slow_cold, and with benches/crossings.toml at ss_1v08_cold_bcs; schematic), still over the 1 ns budget.

**Minimum-length devices near threshold.** The rest of the time went into the regeneration of XP and XN, which hang near mid-rail while every device of the StrongARM runs close to its threshold. In the kit's models the minimum length has a much higher threshold than a slightly longer device. At ss, -40 C, 0.55 V on the gate and 0.5 V on the drain, an NMOS of 0.13 um carries 1.9 uA per um of width and one of 0.3 um carries 10 uA (operating point of single devices in ngspice). The input pair is now 4 um by 0.3 um and the latch NMOS 0.8 um by 0.3 um, with 0.8 um latch PMOS and 2 um and 1 um output inverters for the 20 fF of DAC code latch. With the longer pair a larger lift gave no faster decision, so C1 and C2 shrank to 1.5 um by 1.5 um, the size tried with the smallest common-mode kick. A 1 mV decision now takes 0.829 ns at slow_cold and 0.822 ns at the bcs crossing above, and both outputs are past VDD/2 within 0.97 ns (signoff sim comparator at slow_cold, and make crossings; schematic). At slow_cold the common-mode kick fell from 17.5 mV to 8.1 mV and its residual at the next integration from 45 uV to 5 uV. The differential kick at fast_hot rose from 2.9 mV to 7.0 mV and is down to 0.25 uV by the next integration (signoff sim comparator at each corner, schematic). In the whole modulator the fast-mode tone error at typ reads 0.148 dB and the power 0.898 mW with the new comparator (signoff sim modulator_fast at typ, schematic, with its post script run by hand from a local environment with scipy).

**Latch hysteresis.** With the NAND latch on the X nodes, a copy of the comparator deck with its held inputs at +-0.2 mV gave five decision errors in seven firings at typ and at fast_hot, every decision coming out opposite to the one before (ngspice on the copied deck at each corner, first-cut schematic). The latch state loads XP and XN unequally, as in the NAND entry above, and with the faster core the same errors appeared at 1 mV at typ, fast_hot and ff with wcs passives, 1.08 V and 85 C (ngspice on copies of the comparator deck during sizing). XP and XN now drive only a small inverter each (M32 to M35), which starts every decision in the same state, and the inverters drive a NOR latch. The copied deck then decided +-0.2 mV and +-0.05 mV without error at typ, fast_hot and slow_cold. A NAND latch behind the inverters needs a second inverter on each side to keep its inputs high in reset, which cost about 0.06 ns at the bcs crossing in the best sizing tried, so the plan's NAND latch became a NOR latch.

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

**Non-overlap short at ff, 1.32 V, -40 C.** The crossed-corner run of the phase generator read 181.8 ps of non-overlap at ff with wcs passives, 1.32 V and -40 C, against at least 200 ps, while slow_cold read 443.5 ps against at most 500 ps (signoff sim of the phase_generator bench with a crossing configuration, schematic). Gate delay alone spans a factor of 2.4 over the corners, which leaves a window of only 10% for a gate-delay fix. A rppd of about 1.4 kOhm (0.5 um by 2.5 um) now sits between each feedback inverter and the gates of the non-overlap latch, so that its RC adds about 30 ps at every corner. The bench then reads 210.4 ps at fast_hot, 213.0 ps at ff, 1.32 V, -40 C and 477.1 ps at slow_cold, with a path skew of 1.0 to 2.2 ps.

**Path skew of the chopper latches.** The two chopper latches added for the first OTAs load the comparator clock and its complement, and the path skew rose from about 0.1 ps to 1.0 to 2.2 ps over the corners (phase_generator bench, schematic). This stays inside the 5 ps budget and folds an image near -78 dBc at 20 MHz, so it was left.

## Whole modulator

**Path asymmetry from the first OTA's chopper.** modulator_fast at typ read a mirror image only 22.4 dB below the tone, with the odd path 5.8% below the even one and 8.0 degrees apart from it, and modulator_narrow read 0.603 dB of tone error, because at fs/4 the image falls on the tone (signoff sim of both at typ, schematic, before the fix). A diagnostic copy of the fast deck with the clock, chop, DAC and summing nodes saved was fitted cycle by cycle: stage 2 of both paths matched within 0.2% (a2 = 0.364, c2 x 0.8 V = 0.098), but each first integrator took a charge that depended on its chop state, 0.097 or 0.138 of the input step where 1/6 was meant, with the unchopped part of opposite sign in the two paths. Each first OTA's chopper turned about 400 ps into its integration phase, while the charge of Cs1 was still being dumped and the summing nodes stood up to 0.4 V apart, so the swapped input gates carried signal charge from one summing node to the other. Turning the chopper at the start of the hold phase instead moved the loss there: the OTA was still recovering from the Cs2 charge share when it swapped, and 13% of the input step was lost (image 65.9 dB, tone error 1.16 dB in a trial run). The phase generator now latches each path's chop at the CLK falling edge in the middle of that path's hold phase (outputs CHOPA, CHOPAB, CHOPB and CHOPBB, 6 ns before the hold ends at typ), when the summing nodes are settled and Cs2 has 6 ns left to settle its sample. A trial run of the fast deck with these latches read a1 = 0.164 for the input and 0.165 for the DAC in both paths, 0.13% and 0.09 degrees between the paths, an image 60.0 dB below the tone and 0.032 dB of tone error. The figures of the committed circuit are in the results table of the README.

**Time step lost at slow_hot on the extracted core.** The first sign-off with the extracted first resonator (signoff run signoff/habra.toml --only spec) lost the time step in both slow_hot runs, at 2.92 us in fast mode and at 1.37 us in narrow mode, under the trapezoidal rule with a charge tolerance of 1e-13 C, so eleven rows had no figure there. Copies of the two decks completed with `.options method=gear` at the same tolerance (fast: tone error 0.425 dB, image 51.4 dB; narrow: tone error 0.268 dB), and the fast one also completed under the trapezoidal rule at the default tolerance, in about twice the time. The decks now integrate with gear. A fast copy at typ read 0.261 dB of tone error with gear against 0.270 dB under the trapezoidal rule, and an image of 49.0 dB against 56.2 dB, which is the scatter of a fit near the record's noise floor. The next sign-off (.ci/run on a fresh clone of the design with gear) then lost the time step at slow_cold in fast mode, at 2.22 us, where the trapezoidal rule had completed. A copy of that deck stopped there again, every time, with no cause recorded. Two causes were found. The sequencer's input bridge read the loaded clk pin, and a code model's input counts as unconverged when it moves by more than reltol times its value plus abstol, the current tolerance of 1 pA taken as volts, so during the clock's low phase the bridge could hold Newton unconverged; a copy with the bridge on the ideal sources ahead of the 50 Ohm stopped at the same point but named its node (vrefp). The charge tolerance of 1e-13 C lies far above the few fC on the comparator's nodes, so the step control let steps of up to 1 ns into slow comparator decisions. In a shorter case of the same kind (the same deck with a junction gmin of 1e-9 S, stopped at 188 ns during reset, where the comparator's inputs are balanced) the last accepted steps grew from 0.18 to 0.89 ns while the comparator's latch nodes fell by 0.17 V in one step, and Newton then failed at every smaller step down to 1.25e-21 s. With the bridge on the sources and steps of at most 0.5 ns, the slow_cold copy went through its failure point (to 2.3 us in 810 s, against 697 s to 2.22 us before, so about 12% more CPU time). The next sign-off with both changes (.ci/run on a fresh clone) completed all four fast runs and three narrow ones under gear, but the narrow run at slow_cold lost the time step at 5.98 us, again at vrefp. Copies of the four narrow decks under the trapezoidal rule, with both changes, all completed (963 to 1041 s each), and a slow_cold copy under gear with steps of at most 0.25 ns completed in 1355 s. Fast mode therefore keeps gear and narrow mode the trapezoidal rule; with the bound of 0.5 ns the sign-off took 148.3 core-minutes with one run lost near its end, against 169.6 before with two runs lost, at 2.22 us of 3.24 and at 6.02 us of 6.06. The cause at vrefp is not found.

**Start-up rows on the first drawing.** On the extracted core of the first drawing the start-up rows failed although the schematic met them with margin (schematic at typ: 1.9 mV and 0.13% in fast mode). The same sign-off run read these fast-mode figures:

| Corner | valid_cm_fast (mV) | valid_bias_fast (%) | valid_bias_narrow (%) |
|---|---|---|---|
| typ | 11.41 | 3.23 | 1.28 |
| slow_cold | 10.12 | 3.93 | 2.90 |
| fast_hot | 18.84 | 2.48 | 1.71 |

A copy of the fast deck at typ with the common modes and bias monitors saved showed no settling error at VALID. The first integrators' output common mode wanders by about 5 mV, their input common mode by about 10 mV and the bias monitor currents by about 1.3% at the beat of the tone against fs/4 (357 kHz in fast mode), so the two-cycle averages at VALID and at the end of the run differ by that much. The extraction couples one side of several differential nets far more than the other onto bias and reference lines, which turns the differential signal into a common-mode and bias disturbance (fF, P side against N side):

| Line | Net pair | P side | N side |
|---|---|---|---|
| VBP1 | OTA1AP, OTA1AN (path B alike) | 0.1 | 10.1 |
| VCM | OTA1AP, OTA1AN (path B alike) | 15.8 | 0.1 |
| VCM | sumap, suman | 0.1 | 10.0 |
| VDD | sumap, suman | 10.1 | 0.6 |
| P1 | XA1P, XA1N | 0.1 | 10.9 |

Narrow mode, whose tone sits exactly at fs/4 and has no slow beat, read 3.5 to 4.8 mV. Not fixed on this drawing. The cure is a drawing in which each side of a path is the mirror image of the other, with every line that passes a differential pair passing both of its nets alike.

**Start-up rows: the chop clocks on the cascode lines.** Copies of the typ decks of the first drawing's sign-off (.ci/run of commit 7d2e23a, extracted core) with the bias, cascode and common-mode lines saved showed that most of the bias error is not a settling error. VBNC's mean over one path cycle moved by 36 mV peak to peak over the fast record but by 0.6 mV over one chop period (two path cycles), and the VBN2 monitor's by about 10% against 1.6%: CHOPA and CHOPB each coupled 18 fF onto VBNC (and 6.6 fF onto VBPC) where their complements coupled under 0.6 fF, so the cascode lines carried a ripple at the chop period, and the one-path-cycle windows at VALID and at the end of the record sat in different chop states. The first integrators' common modes moved by 16 to 19 mV over one-path-cycle windows and by 13 to 14 mV over chop periods. In the OTA cell the chop clocks' spines and tracks ran beside VBNC and VBPC, OUTN's spine beside VBP (10 fF to one output only), and the tracks of csp and csn, which carry the outputs in P2, beside cmfb and VBP on one side only. A first cure, a 2.4 pF cap_cmim on each bias and cascode line, met valid_bias_fast at typ and fast_hot but slowed the lines' start-up so far that the narrow common mode read 28 to 74 mV and two runs lost the time step; it was not kept. The OTA's spines and tracks are now placed in a fixed order (layout/resonator1.tcl, ota_orders and ota_inner): each net of one side has the mirror nets of the other side's neighbours, except that the outermost low-swing nets (d1, d2, t1, t2) may end beside a supply, VCM or a quiet line where their mirror ends at an edge or beside another quiet line; the shared lines VBP, cmfb and tail lie between the two nets of a pair or beside supplies and other shared lines, and csb's spine lies beside d2; the cascode lines lie between quiet lines and below the chop tracks, which cross them alike; and both outputs' spines keep 3 um from VCM and the bias spines. Smaller one-sided couplings remain inside the OTA (tail from t2 4.7 fF against 1.7 fF from t1, csb from OTA1AN 3.6 fF against 1.7 fF from OTA1AP, csb from d2 2.9 fF). The couplings of the extracted core (signoff extract signoff/habra.toml resonator1):

| Coupling (fF) | First drawing | Reordered |
|---|---|---|
| VBNC from CHOPA, CHOPAB (path B alike) | 18.13, 0.40 | 0.28, 0.13 |
| VBPC from CHOPA, CHOPAB | 6.59, 0.17 | 0.25, 0.17 |
| VBP1 from OTA1AP, OTA1AN (path B alike, W1 joined) | 0.10, 10.11 | 0.12, 1.10 |
| cmfb from csp, csn | 7.86, 0.30 | 10.90, 10.46 |
| VBP1 from csp, csn | 0.04, 7.15 | both under 0.3 |
| OTA1AP with W1AP, OTA1AN with W1AN, total | 207.5, 203.6 | 199.2, 196.8 |

The start-up rows then read, on a copy of the project with the reordered drawing (signoff sim signoff/habra.toml modulator_fast modulator_narrow at the four corners, extracted core): valid_cm_fast 1.74, 4.44, 2.41 and 0.71 mV, valid_bias_fast 0.41, 0.51, 0.43 and 0.35%, valid_bias_narrow 0.25, 0.41 and 0.45% at typ, slow_cold and fast_hot (typ, slow_cold, slow_hot, fast_hot), while the narrow run at slow_hot lost the time step at 1.77 us (next paragraph). With gear in both modes the sign-off of .ci/run on a fresh clone (commit 45986b0, extracted core) meets every start-up row at every corner, with the figures of the README. The same sign-off reads the fast image 44.7 dB below the tone at slow_hot, against 51.5 dB on the first drawing (and 54.5, 56.2 and 52.6 dB at the other corners, against 50.4, 45.8 and 45.4); the row holds 40 dB, and the change at slow_hot is not analysed. The record of each attempt is in doc/attempts. The drawing is otherwise unchanged: DRC clean, LVS matched, the same area.

**Narrow runs under the trapezoidal rule on the reordered drawing.** The narrow run at slow_hot lost the time step at 1.77 us, again at vrefp, under the trapezoidal rule that had carried the first drawing's four narrow runs. Copies of the four narrow decks with the rule damped (`.options xmu=0.4`) lost it at typ (5.58 us) and fast_hot (2.31 us), and copies under gear completed all four with the same start-up and tone figures as the sign-off that followed (narrow tone error 0.212, 0.219, 0.267 and 0.289 dB). Both modulator benches now integrate with gear (benches/modulator_run.inc). A suspect not checked: the kit's cap_cmim puts 55 mOhm in series with each capacitor, a time constant of about 0.1 ps on each reference decoupling capacitor, where the trapezoidal rule leaves the capacitor current ringing from step to step and gear damps it. The cause is not found.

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

**Extracted core, nominal devices.** On the extracted first resonator with the reordered OTA drawing (`signoff sim signoff/habra.toml offset path_mismatch --corner typ`, commit 45986b0) the nominal paths read gains of 0.16897 and 0.16860 in fast mode (B against A -0.22%) and 0.17032 and 0.16965 in narrow mode (-0.39%), instants of 64.6 and 67.1 ps (skew +2.46 ps) and 67.2 and 65.4 ps (-1.81 ps), residual offsets of +0.97 and +0.99 mV in fast mode and +0.67 and +0.91 mV in narrow mode, leaks of 0.56 and 0.99% (fast) and 0.92 and 1.08% (narrow), and image estimates of 59.0 and 54.1 dB. The fit leaves residuals of 267 to 301 uV in fast mode and 95 to 103 uV in narrow mode, against under 10 uV on the schematic, so the extracted figures carry that uncertainty; the cause of the larger residual (a chop-state or operating-point dependence brought by the wiring) is not analysed. The offset bench on the same core reads 0.990 and 0.553 mV and an fs/4 spur of -57.0 dBFS (the first drawing: 0.548 and 2.482 mV, -50.0 dBFS).

## Benches

**Operating point at fast_hot and in mismatch samples.** After the CMFB reset gate was added, the start-up bench's transient operating point at fast_hot failed gmin and source stepping, and a narrow-mode modulator run at fast_hot stopped with the timestep too small at 0.57 ns, ngspice naming a diode of a sampler's isolated well both times; two of five mismatch samples of the offset bench had stopped the same way before (one at the operating point, one at 222 ns, even with gear integration). A node shunt of 1e9 Ohm in place of the project's 1e10 let the start-up case and all five offset samples through, so those two benches set it in their decks; it leaks Ci1 with a time constant near 1 ms, which runs of a few microseconds do not see. In the modulator benches the same shunt cost the fast-mode operating point at slow_cold, so they keep 1e10 and set a junction gmin of 1e-10 S, which carried both the fast_hot and the slow_cold case past their failure points in test runs of their decks stopped after 100 s of computing; the full runs are the figures in the README. The power-down bench keeps the project's settings, because each shunt from a node near VDD adds to the measured current. The cause in the diode's model is not found.

## Crossed corners

The locked corners move process, supply, temperature and passives together. The shortest bench of each leaf block was also run once at seven crossings of them, against the block budgets of the plan. `make crossings` runs them with benches/crossings.toml, which is outside signoff/, so CI does not run it. Every figure below comes from that command (signoff sim benches/crossings.toml comparator sampler headroom phase_generator dac -j 2) on the schematics of this branch.

| Crossing | MOS | VDD | Temperature | Resistors, capacitors, HBT |
|---|---|---|---|---|
| ff_1v08_hot_wcs | ff | 1.08 V | 85 C | wcs |
| ff_1v32_cold_wcs | ff | 1.32 V | -40 C | wcs |
| ss_1v32_cold | ss | 1.32 V | -40 C | typical |
| ss_1v08_cold_bcs | ss | 1.08 V | -40 C | bcs |
| ss_1v08_hot_bcs | ss | 1.08 V | 85 C | bcs |
| sf_1v08_cold | sf | 1.08 V | -40 C | typical |
| fs_1v08_cold | fs | 1.08 V | -40 C | typical |

| Bench | Crossing | Figures | Budget | Met |
|---|---|---|---|---|
| comparator | ff_1v08_hot_wcs | first output 0.431 ns, both 0.517 ns, 0 errors, kickback left 1.00 uV | 1 ns for 1 mV | yes |
| comparator | ff_1v32_cold_wcs | first output 0.281 ns, both 0.338 ns, 0 errors, kickback left 0.90 uV | 1 ns for 1 mV | yes |
| comparator | ss_1v32_cold | first output 0.473 ns, both 0.557 ns, 0 errors, kickback left 0.85 uV | 1 ns for 1 mV | yes |
| comparator | ss_1v08_cold_bcs | first output 0.822 ns, both 0.963 ns, 0 errors, kickback left 7.55 uV | 1 ns for 1 mV | yes |
| comparator | ss_1v08_hot_bcs | first output 0.727 ns, both 0.864 ns, 0 errors, kickback left 0.55 uV | 1 ns for 1 mV | yes |
| comparator | sf_1v08_cold | first output 0.576 ns, both 0.690 ns, 0 errors, kickback left 1.05 uV | 1 ns for 1 mV | yes |
| comparator | fs_1v08_cold | first output 0.559 ns, both 0.668 ns, 0 errors, kickback left 1.09 uV | 1 ns for 1 mV | yes |
| sampler | ff_1v08_hot_wcs | third harmonic -93.6 dBc | below -67 dBc | yes |
| sampler | ff_1v32_cold_wcs | third harmonic -97.0 dBc | below -67 dBc | yes |
| sampler | ss_1v32_cold | third harmonic -105.4 dBc | below -67 dBc | yes |
| sampler | ss_1v08_cold_bcs | third harmonic -90.1 dBc | below -67 dBc | yes |
| sampler | ss_1v08_hot_bcs | third harmonic -90.9 dBc | below -67 dBc | yes |
| sampler | sf_1v08_cold | third harmonic -89.1 dBc | below -67 dBc | yes |
| sampler | fs_1v08_cold | third harmonic -94.0 dBc | below -67 dBc | yes |
| headroom | ff_1v08_hot_wcs | Ron 109.9 Ohm, largest device voltage 1.26 V | 400 Ohm | yes |
| headroom | ff_1v32_cold_wcs | Ron 69.0 Ohm, largest device voltage 1.45 V | 400 Ohm | yes |
| headroom | ss_1v32_cold | Ron 73.0 Ohm, largest device voltage 1.48 V | 400 Ohm | yes |
| headroom | ss_1v08_cold_bcs | Ron 116.3 Ohm, largest device voltage 1.36 V | 400 Ohm | yes |
| headroom | ss_1v08_hot_bcs | Ron 131.2 Ohm, largest device voltage 1.30 V | 400 Ohm | yes |
| headroom | sf_1v08_cold | Ron 106.6 Ohm, largest device voltage 1.36 V | 400 Ohm | yes |
| headroom | fs_1v08_cold | Ron 98.4 Ohm, largest device voltage 1.31 V | 400 Ohm | yes |
| phase_generator | ff_1v08_hot_wcs | non-overlap 307.5 ps, early lead 171.4 ps, skew 1.3 ps, 161 uW, chopper edge 6.03 ns before the hold ends, 0 sequence errors | 200 to 500 ps, 100 ps, 5 ps, 0.4 mW | yes |
| phase_generator | ff_1v32_cold_wcs | non-overlap 213.0 ps, early lead 115.2 ps, skew 1.0 ps, 242 uW, chopper edge 6.10 ns before the hold ends, 0 sequence errors | 200 to 500 ps, 100 ps, 5 ps, 0.4 mW | yes |
| phase_generator | ss_1v32_cold | non-overlap 279.9 ps, early lead 161.7 ps, skew 1.2 ps, 223 uW, chopper edge 6.04 ns before the hold ends, 0 sequence errors | 200 to 500 ps, 100 ps, 5 ps, 0.4 mW | yes |
| phase_generator | ss_1v08_cold_bcs | non-overlap 450.9 ps, early lead 252.3 ps, skew 2.0 ps, 142 uW, chopper edge 5.92 ns before the hold ends, 0 sequence errors | 200 to 500 ps, 100 ps, 5 ps, 0.4 mW | yes |
| phase_generator | ss_1v08_hot_bcs | non-overlap 449.9 ps, early lead 257.5 ps, skew 2.1 ps, 142 uW, chopper edge 5.92 ns before the hold ends, 0 sequence errors | 200 to 500 ps, 100 ps, 5 ps, 0.4 mW | yes |
| phase_generator | sf_1v08_cold | non-overlap 358.6 ps, early lead 200.9 ps, skew 1.4 ps, 151 uW, chopper edge 5.99 ns before the hold ends, 0 sequence errors | 200 to 500 ps, 100 ps, 5 ps, 0.4 mW | yes |
| phase_generator | fs_1v08_cold | non-overlap 391.3 ps, early lead 214.1 ps, skew 1.9 ps, 151 uW, chopper edge 5.96 ns before the hold ends, 0 sequence errors | 200 to 500 ps, 100 ps, 5 ps, 0.4 mW | yes |
| dac | ff_1v08_hot_wcs | code valid 5.49 ns early, 0 code and 0 output errors | 1 ns | yes |
| dac | ff_1v32_cold_wcs | code valid 5.37 ns early, 0 code and 0 output errors | 1 ns | yes |
| dac | ss_1v32_cold | code valid 5.45 ns early, 0 code and 0 output errors | 1 ns | yes |
| dac | ss_1v08_cold_bcs | code valid 5.58 ns early, 0 code and 0 output errors | 1 ns | yes |
| dac | ss_1v08_hot_bcs | code valid 5.59 ns early, 0 code and 0 output errors | 1 ns | yes |
| dac | sf_1v08_cold | code valid 5.51 ns early, 0 code and 0 output errors | 1 ns | yes |
| dac | fs_1v08_cold | code valid 5.51 ns early, 0 code and 0 output errors | 1 ns | yes |

The comparator rows were run after the changes in the comparator entries above. Before them the first cut took 1.133 ns at ss_1v08_cold_bcs and 0.69 ns at sf_1v08_cold (signoff sim benches/crossings.toml comparator at each, schematic). The plan states the sampler budgets at slow_cold and they are held here at every crossing. The comparator's kickback left is what remains on the inputs of path A when its next integration starts. The DAC bench drives the code latches from a source that switches 1 ns after each falling CLK edge, so its margin stands for any comparator inside its budget.

**Non-overlap at ff, 1.32 V, -40 C.** The first run of this table read 181.6 ps of non-overlap at ff_1v32_cold_wcs against at least 200 ps. The phase generator entry on the non-overlap at this crossing gives the fix; the phase_generator and dac rows above come from a rerun after it and after the chopper latches were added (signoff sim benches/crossings.toml phase_generator -j 2, then dac -j 2, schematic).

**Sampler device voltage at 1.32 V and -40 C.** The headroom bench reads up to 1.48 V across a pair of bootstrap device terminals at ss_1v32_cold and 1.45 V at ff_1v32_cold_wcs, above the 1.42 V recorded in the sampler entry above. No budget of the plan covers it, and the sampler is changed in other work.

## Budgets not met

These block and run budgets of the plan are missed by the first cut. None of them is a row of the specification; the rows they feed are listed with their figures in the README.

**Run time.** A whole-modulator run took 19 to 24 core-minutes on the schematic (signoff sim of modulator_fast and modulator_narrow at each corner, one ngspice thread each), against 10. With the extracted core, KLU, the charge tolerance of 1e-13 C and the step bound of 0.5 ns, the four fast runs of the sign-off took 62.9 core-minutes and the four narrow runs 58.4, about 15 each, still over 10, and the whole sign-off 129.7 core-minutes against 200 (.ci/run on a fresh clone, commit 6714b83). A second .ci/run of the same design (commit 85b1b36) gave the same figures in 81.0, 75.5 and 166.5 core-minutes, so the CPU time of one run varies by about a quarter. Each clock cycle costs many Newton iterations over every PSP device of the modulator. With the reordered drawing and gear in both modes the four fast runs took 64.5 and the four narrow runs 71.2 core-minutes, 16 and 18 each, and the whole sign-off 145.4 (.ci/run on a fresh clone of commit 45986b0). A reltol of 2e-3 cut the run by a third; gear integration and looser trtol and vntol gave no useful gain in trials. The benches already save only the nodes that their figures use.

**OTA gain.** The stability bench reads 43.7 dB of differential gain at the centre and 39.6 dB at the edge of the swing at typ, and down to 41.3 dB and 33.9 dB at slow_hot (signoff sim stability at each corner, schematic), against 50 dB over +-0.25 V a side. The cascodes were kept short (0.3 um PMOS, 0.5 um NMOS) for the folding-node pole above, which limits the output resistance. The plan asks for about 40 dB for the narrow mode's oversampling ratio, so the function rows still pass; the model will carry the measured gain.

**Chopped residual offset.** The offset bench reads 0.5 to 0.9 mV of residual offset per path at one sigma and fs/4 spurs from -70.8 to -55.9 dBFS over five mismatch samples at typ (signoff sim offset --samples 5, schematic), against a spur under -70 dBFS at 3 sigma. The cause is not found yet; candidates are charge injection of the input chopper switches into the input pair's gates and mismatch of the chopper at the folding nodes.

**Two-stage OTA, not yet in the design.** For the gain and the residual offset above, a two-stage first OTA was designed: the folded cascode as stage 1, its chopper moved between the folding cascode's outputs (a1, a2) and the gates of a Miller-compensated PMOS stage 2 (b1, b2), so that every device of stage 1 lies inside the chopper. On its schematic the stability bench reads a differential margin of 68.3 degrees and a common-mode margin of 72.5 degrees at slow_cold (signoff sim signoff/habra.toml stability --corner slow_cold), at least 63.8 and 67.8 degrees at the seven crossings, the lower differential margin at ss with bcs passives, 1.08 V and 85 C, and at least 63.8 dB of gain at the edge of the swing there (signoff sim benches/crossings.toml stability, with the stability bench added to that file). In a first resonator redrawn around it, each side the mirror image of the other, the sign-off of the drawn core read core_pm of 61.7 degrees at typ, 49.8 at slow_cold, 66.1 at slow_hot, 54.7 at fast_hot and 46.6 at ss with bcs passives and -40 C (signoff run signoff/resonator1.toml on that drawing, extracted), so three corners miss 60 degrees. The same bench on that core's schematic read 76.5, 65.6, 81.3, 67.8 and 67.6 degrees (copies of the --schematic runs with the inner node names changed), so the drawing costs 13 to 21 degrees. In copies of the worst deck, removing all extracted wiring gave 71.1 degrees, removing only the wiring of path A's OTA 61.6 degrees, removing only the 70.6 fF on a1, a2, b1 and b2 57.2 degrees, and doubling the width of the stage 1 chopper's devices gave 51.5 degrees. The drawing puts 143.6 fF on each summing node, 185 fF on each output and 27 fF on each stage 2 gate, where the stability bench assumes 12 fF and 25 fF, and the chopper's on-resistance between stage 1 and the Miller node adds a pole near the unity-gain frequency with the folding-cascode outputs' capacitance. No redraw in that floorplan reaches 60 degrees at the fifth corner, so the compensation must be sized for the drawn loads. The same drawing read 0.006 and 0.007 mV of nominal offset at typ and 0.022 and 0.019 mV at slow_cold, with every mirrored pair of couplings within 0.08 fF (signoff sim signoff/habra.toml offset, extracted), but with mismatch the fs/4 spur over ten samples reached -57.6 dBFS at typ and -43.8 dBFS at slow_cold (-52.6 and -37.7 dBFS at 3 sigma; offset --samples 10), so the residual offset of the two-stage cell misses the budget as well and comes from device mismatch in the OTA and its choppers, not from the drawing. Not fixed: the design keeps the folded cascode.

**OTA noise.** No bench measures the OTA's input noise yet; the model bench will take its .noise density.

## Sequencer

**Outputs unknown at time zero.** The asynchronous clear acts on a falling edge of EN, which never comes when EN starts low, so the outputs were unknown in Icarus and 0 in Verilator. The outputs are gated with EN, and the mode register follows the first synchroniser stage until the synchronised EN is high, so enabling is not taken for a mode change. The modulator benches also run the clock for three cycles before EN rises, as the receiver does.

**Build.** ngspice drops --top-module from the vlnggen call, and a backslash-newline in the quoted Yosys script broke it. The script is now built in a make variable.

## Layout

The first resonator is drawn by layout/resonator1.tcl, a Magic script that places the kit's device generators (ihp-sg13g2-fet.tcl, ihp-sg13g2-cap.tcl) by hand and wires them in one fixed pattern. Metal2 runs vertically from every source, drain and gate to a metal3 track in the channel beside its row, metal4 spines at the side of each cell join the tracks of a net and carry it to the cell's pins, and metal5 and TopMetal1 carry the capacitor plates. The script draws the capacitor array first, then the switches and samplers, then the OTA, and last the top cell with its two routing channels and the port labels. `make layout` writes build/layout/resonator1.gds; nothing it builds is committed.

The Cs1 and Ci1 units of both paths (56 of 7 um x 7 um) form one common-centroid array of 4 x 14 units inside a ring of 40 dummy units, whose plates are joined and tied to VSS. Every group's centroid is the centre of the array, and each row is its own mirror image with paths A and B exchanged. In the channel under a row the two plates of each capacitor group run on neighbouring tracks, 0.9 um apart, so that their coupling only adds to that capacitor, and a VSS track 1.2 um away separates one group from the next. The spines of path A run, from the outside in, topap and botap (the Cs1 plates of the p side), sumap, W1AN, W1AP, suman, and botan and topan, and path B's mirror them, so that no summing-node spine lies beside an input or the other side's output. Summing nodes and integrator outputs keep 0.9 um to their neighbours in every spine and channel of the core, where other nets keep 0.25 to 0.3 um. The switches and samplers of one path form one cell and the OTA another. Path A's copies are mirror images of path B's about the centre line, so both paths see the same wiring and clock lines. Each sampler's isolated devices sit in an isolation box of 8 um x 12 um, the size of the schematic's isolbox. The OTA is drawn from the device table at the top of its part of the script, and a change of W, L or fingers is an edit of that table, because rows, tracks and spines are placed from the measured devices.

The OTA output (OTA1AP and the others) and the network side (W1AP and the others) leave as separate pins, which the level above joins.

A size change was tried on a scratch copy of the project: the input pair at 36 um / 0.25 um in 6 fingers, the sinks at 80 um / 1.2 um in 16 fingers and the PMOS cascodes at 48 um / 0.35 um in 8 fingers, in the table and in the OTA's netlist alike. The layout rebuilt with no DRC error and matched in LVS (signoff run signoff/resonator1.toml --only drc,lvs in that copy), the OTA growing from 52.4 um to 69.8 um in width.

The estimated wire loads are gone from the resonator1 netlist. The modulator benches still include that netlist, so until the modulator's configuration lists resonator1 with its layout they simulate the first resonator with no wiring capacitance at all.

| Item | Result |
|---|---|
| Size | 154.4 um x 336.8 um, 51997 um2 |
| Capacitor array | 154.0 um x 138.6 um |
| Switches and samplers, each path | 57.1 um x 70.7 um |
| OTA, each path | 54.8 um x 75.4 um |
| DRC, kit's KLayout deck | no errors; density and antenna rules not run |
| LVS, Magic and netgen | match |
| Extraction, capacitance only | 3675 fF of wiring capacitance |
| Layout fault resonator1_ci1_open | caught by LVS |
| core_pm | 79.0 deg worst (slow_cold), see Core stability |

The figures come from `signoff run signoff/resonator1.toml`, which read SIGNOFF PASS, on the extracted layout; no corner applies to the layout rows.

Extracted wiring capacitance of the main nodes, each the sum of every wiring capacitor on the node (net to all other nets), in the first drawing and in the present one, against the estimated wire loads that the schematic carried before. Both columns come from `signoff run signoff/resonator1.toml --only drc,lvs,pex` on the extracted layout, the first after the chopper pins were renamed and before any change of the wiring.

| Node or coupling | First drawing (fF) | Present (fF) | Schematic estimate (fF) |
|---|---|---|---|
| sumap, suman, sumbp, sumbn | 231.2, 223.8, 222.5, 220.7 | 151.5, 149.6, 149.4, 146.7 | 12 |
| of which to VSS | 119.6, 102.8, 106.0, 100.3 | 63.0, 57.7, 58.2, 55.0 | |
| of which to the own Ci1 bottom plate (sumap to W1AN, suman to W1AP, and so on) | 24.8, 25.4, 25.1, 24.7 | 36.8, 36.2, 36.7, 35.6 | |
| W1AP, W1AN, W1BP, W1BN | 189.1, 203.7, 192.5, 207.8 | 145.7, 147.5, 145.9, 150.0 | 25 |
| topap, topan, topbp, topbn | 119.6, 120.6, 120.8, 124.6 | 100.0, 105.8, 101.7, 110.2 | 8 |
| botap, botan, botbp, botbn | 102.9, 80.0, 103.0, 81.1 | 97.2, 81.1, 96.0, 81.0 | 6 |
| OTA1AP, OTA1AN, OTA1BP, OTA1BN | 63.3, 57.6, 63.3, 57.6 | 61.8, 56.1, 62.5, 56.8 | none |
| P1, P2, P1B, P2B | 165.3, 165.8, 155.9, 155.7 | 183.7, 184.6, 174.4, 173.8 | none |
| sumap to topap, sumbp to topbp | 21.1, 20.7 | 0.4, 0.5 | none |
| suman to topap, sumbn to topbp | 0.4, 0.4 | 1.8, 1.8 | none |
| W1AN to topap | 20.5 | 2.3 | none |
| W1AN to W1BP, W1AP to W1BN | 11.7, 11.4 | 11.6, 11.3 | none |
| sumap to suman, sumbp to sumbn | 12.6, 12.4 | 5.3, 5.4 | none |
| sumap to sumbn, suman to sumbp | 6.5, 6.5 | 8.3, 8.2 | none |

The present column is the drawing before the OTA's spines and tracks were reordered (Whole modulator, start-up rows). The reordering moved the summing nodes by at most 1.0 fF and the clock lines by up to 3.6 fF (P1, P2, P1B, P2B now 185.3, 186.3, 177.8 and 177.4 fF), lowered OTA1AP, OTA1AN, OTA1BP and OTA1BN to 53.5, 49.3, 53.8 and 49.5 fF, and left the array's nets as they were (signoff extract signoff/habra.toml resonator1 before and after).

The two paths' clock lines agree within 0.5% (P1 to P2) and 0.4% (P1B to P2B), because each run of a path's tracks in the top cell's channels reads the same backwards with A and B exchanged; an earlier order left P1B 7% above P2B. The wider cells lengthened every clock track, so each clock line carries about 18 fF more than in the first drawing. Path A's summing node sumap carries 1.4% more than path B's sumbp, which changes the settling time constant and not the charge that is transferred. With Ci1 of 880 fF and Cs1 of 150 fF the summing-node load lowers the feedback factor of the integration phase from about 0.84 to about 0.75 (the OTA's input capacitance aside), where the first drawing gave about 0.70. The coupling of each summing node to its own Ci1 bottom plate, about 36 fF, adds to Ci1 and lowers a1 by about 4% in both paths alike. Each OTA drives about 120 fF more on its network side than the estimate. The extracted core's phase margin is in Core stability below.

Times of each step on the shared 8-core machine at a load average near 3.5; the same steps under heavier load from other jobs took up to four times as long:

| Step | Command | Wall (s) | CPU (s) |
|---|---|---|---|
| Layout build, from an empty build/layout | make layout | 2.5 | 2.5 |
| Quick loop | signoff extract signoff/resonator1.toml resonator1 | 2.7 | 3.3 |
| DRC | signoff run signoff/resonator1.toml --only drc | 9.2 | 21.5 |
| LVS | signoff run signoff/resonator1.toml --only lvs | 2.9 | 3.5 |
| Extraction | signoff run signoff/resonator1.toml --only pex | 2.7 | 3.4 |
| Fault | signoff run signoff/resonator1.toml --only faults | 8.9 | 10.8 |
| Whole configuration | signoff run signoff/resonator1.toml | 16.3 | 33.7 |

These times are from the first drawing, before the core_stability bench existed. With the present drawing and the bench at its five corners the whole configuration took 160 s of wall time and 225 s of CPU time (3.7 core-minutes) on the same machine, of which the DRC took 70 s of wall time.

The picture doc/plots/resonator1_layout.png is made from the built GDS by `$PYTHON_EXE scripts/plot_layout.py build/layout/resonator1.gds doc/plots/resonator1_layout.png`.

**The sign-off and the isolbox.** The sign-off's LVS refuses the sampler's schematic ("XD1 uses isolbox, which is neither a defined subcircuit nor a device of the kit"), and its extraction asks for a netlist of the project's own for a cell with an isolbox. LVS therefore reads build/layout/sampler.spice, the sampler's netlist without its isolbox line, which `make layout` writes. The drawn isolation is still checked: with the deep n-well left out (a trial on a scratch copy, signoff run signoff/resonator1.toml --only lvs) each sampler's isolated p-well joins VSS and LVS fails. The extracted netlist has no isolbox, so a bench on the extraction leaves out the two well junctions that the schematic simulates. Not fixed; the sign-off is not the project's.

**Generator vias too close.** With its own vias the kit's generator put the metal2 of the gate bar of long devices (the sinks, L = 1 um) 0.15 um from the metal2 of the source and drain strips, 54 M2.b errors in the OTA. The generator now draws no vias, and the script cuts one at the top of each contact strip and one on a short metal1 tail below each gate bar.

**Input pair well.** The first OTA drawing put the input pair in the VDD well, and LVS found VDD on two bodies and no match for tail. In the schematic the pair's bulk is its common source, so the pair now has a well of its own tied to tail, 2 um from the VDD well.

**Isolation box rules.** Active in the isolated p-well must keep 1.24 um inside the n-buried layer (nmosi.b) and 0.39 um from the well ring (nmosi.c); the first box gave 1.0 um and 0.35 um. Active now keeps 0.6 um inside the ring, with 0.28 um between the devices, so the box stays 8 um x 12 um.

**Spacing and area errors.** A tap strap lay 0.1 um from the gate strap of the first device of a row, and tracks of the top cell with a single pin were under the 0.144 um2 of metal3. The first device of a row now starts 0.4 um past the tap strap, and every track is at least 0.8 um long.

**Coupling between the paths.** The first full extraction read 53 fF between sumap and sumbn and 62 fF between W1AP and W1BN, from neighbouring tracks under the array, and 279 fF on sumap. A VSS track between every two tracks at a pitch of 0.45 um cut the coupling between the summing nodes to under 7 fF but raised sumap to 327 fF. At a pitch of 0.85 um, with each summing node's spine and tracks between quiet neighbours elsewhere, sumap reads 231 fF and the summing nodes of the two paths 6.5 fF, for 5.5 thousand um2 more area. The two paths' integrator outputs still couple by 11.4 fF (W1AP to W1BN), mostly through the edges of neighbouring bottom plates.

**Chopper pins renamed in the schematic.** After the first OTAs' choppers moved to CHOPA, CHOPAB, CHOPB and CHOPBB, with path A's OTA on CHOPA and CHOPAB where it had taken CB and CBB, LVS no longer matched the drawing. The script now maps the OTA pins CH and CHB to the new nets and carries the new ports and channel tracks.

**Load and coupling of the summing nodes.** The first drawing put 231 fF on sumap, 120 fF of it to VSS, and 21 fF from each summing node to its own path's Cs1 bottom plate (topap), an unchopped path from the input and the DAC straight into the integrator (signoff run --only pex, extracted layout). A breakdown by partial extractions showed the capacitor array carrying about 140 fF of sumap, the switches about 47 fF and the OTA about 29 fF. In the array each signal track had a VSS shield 0.65 um away on both sides, and the spines sat 0.3 um apart in the order Ci1 bottom plate, summing node, Ci1 bottom plate of the other side, summing node, Cs1 bottom plate, so the summing node's spine ran 125 um beside topap. The channels now pair the two plates of each capacitor group with a shield only between groups, the spines are reordered as described above, and summing nodes and outputs keep 0.9 um to their neighbours everywhere. In the switches cell the chopper and reset switches are reordered so that the terminals of SP and SN no longer alternate. sumap fell to 151.5 fF (63.0 fF to VSS) and the coupling to topap to 0.4 fF, for 16.6% more area (44612 um2 to 51997 um2). The couplings between the paths (W1AN to W1BP 11.6 fF, sumap to sumbn 8.3 fF) come from the 28 places where a unit of one path sits beside a unit of the other in the interleaved array. Their metal5 bottom plates are 0.4 um apart, which the kit's 0.6 um enclosure of the MIM by metal5 leaves at the 8.6 um pitch, so no shield fits between them, and a wider pitch would take the area past 20%. An order that gives each half-row to one path (computed from the unit positions, not drawn) cuts these places to 4 but puts the two sides of a path beside each other 16 times instead of 6 and raises each group's xy moment, the term that a saddle-shaped gradient turns into a path mismatch, from at most 1.2 to 1.75 unit pitches times rows. The interleaved order was kept.

**Shorted shield.** The first VSS spines of the array's shields lay 0.4 um from the outermost signal spine, and the 0.6 um supply strap below the array touched W1AP's spine, so LVS found VSS and W1AP shorted. The shield spines now sit 1.1 um outside.

## Core stability

The core_pm row is the differential phase margin of both path OTAs inside the extracted first resonator. benches/core_stability.sp holds one extracted core, the netlist that the sign-off extracts for kind analog, with a bias block, the pins fed through the plan's source impedances (VCM and the references through 10 Ohm, INP and INN through 50 Ohm to VCM, each Cs1 top plate's DAC pin on a reference) and, on each path's network side, the Cs2 and Cd2 sampling network of the second resonator with its switches, whose summing-node switch goes to VCMI. Each path's loop is broken at its two output pins with the Middlebrook probes of the schematic stability bench: a voltage source from the OTA side (OTA1AP and the others) to the network side (W1AP and the others) and a current into the network side, one path at a time. The loop gain is T = (Tv Ti - 1)/(Tv + Ti + 2), and the margin is read at its first unity crossing, against the phase at 100 kHz.

The phase pins are held at dc levels. With P2 high path A integrates and path B holds, with P1 high the reverse, and each state is run in both chop states (IA0 or IB0 for the integrating path with CHOPA and CHOPB low, then IA1 or IB1 with CHOPA and CHOPB high) and in both modes, which the bias block's MODE pin sets. The eight cases run one after another on the one core, each with its own operating point, and every case prints its margin (pm_a_p2_c0_fast_deg and so on), unity-gain frequency and loop gain at 100 kHz; pm_deg is the worst of the sixteen.

### Operating point

In a static phase state the summing nodes, the OTA outputs and each OTA's cmfb node have only capacitive paths, and no bench element can reach the summing and cmfb nodes inside the extracted netlist. The bench holds RST and RSTB where the core's own reset switches just conduct. RST is the gate of a diode-connected copy of the summing-node reset device (2 um by 0.13 um NMOS) on 30 nA from a buffered copy of VCMI, and RSTB the gate of a copy of the cmfb reset PMOS (4 um by 0.13 um) on 300 nA from a buffered copy of VBP1, so the switches' conductance follows the corner: about 5e-7 S on each summing node and 6e-6 S on each cmfb node at typ (copies of the devices at 1 to 3 mV in a copy of the typ deck run with ngspice). These pull the summing nodes to VCMI and the cmfb nodes to VBP1 against the 1e10 Ohm node shunts, and, scaled from the 300 nA run below, add less than 0.1 degree at the unity-gain frequency, where each summing node sees about 1.3 pF. The same levels leave each output reset gate at 5e-8 to 7e-8 S, which cannot hold the outputs, because with the tail gate at VBP1 each OTA's outputs carry a common-mode current imbalance of 1.7 to 7.6 uA. The outputs are pins, so they get 1 MH inductors to VCM as in the schematic stability bench, and the imbalance flows there. The buffered copies matter: a first version took the diode currents from VCMI and VBP1 themselves, and with 300 nA on both copies the load on VBP1 raised the core's supply current by 6 uA at typ (a copy of the deck with one case, run with ngspice).

| Corner | Summing nodes from VCMI (mV) | cmfb nodes from VBP1 (mV) | Output imbalance, largest (uA) | Supply current of both OTAs, fast and narrow (uA) |
|---|---|---|---|---|
| typ | 1.13 | 0.18 | 1.7 | 322.0, 164.4 |
| slow_cold | 1.62 | 0.15 | 2.8 | 273.7, 142.2 |
| slow_hot | 1.32 | 0.16 | 2.2 | 300.8, 154.6 |
| fast_hot | 0.75 | 0.22 | 3.2 | 356.0, 179.5 |
| slow_cold_bcs | 1.62 | 0.15 | 3.2 | 275.9, 143.2 |

At typ the schematic stability bench reads 160.75 uA for one stage 1 OTA in fast mode and 82.0 uA in narrow mode (signoff sim signoff/habra.toml stability --corner typ, schematic), against 161.0 uA and 82.2 uA for half the core's supply current here, so the OTAs carry their operating currents. The tail device's own current cannot be read in the extracted netlist, whose devices are renumbered.

The choice of levels moves the margin little. At typ, 3 nA on the RST copy (about 5e-8 S, summing nodes 9.2 mV below VCMI) gives a worst margin of 83.199 degrees against 83.327 at 30 nA, and at slow_cold 78.482 against 78.397 (summing nodes 14.7 mV off). At typ, 30 nA on the RSTB copy gives 83.127 degrees (cmfb nodes 1.56 mV off) against 83.327 at 300 nA. 300 nA on the RST copy (about 4e-6 S) gives 84.131 degrees and cuts the loop gain at 100 kHz from about 37 dB to 26 dB, so the summing-node conductance must stay below about 1e-6 S. These come from signoff sim signoff/resonator1.toml core_stability --corner typ --at ireset=3n,300n, --at iresetb=30n, and --corner slow_cold --at ireset=3n,30n, on the extracted layout.

### Results

Every figure below comes from `signoff run signoff/resonator1.toml` (SIGNOFF PASS, on the tree of commit 45986b0 and in its .ci/run) on the extracted layout. The limit is 60 degrees at every corner.

| Corner | pm_deg | Integrating, fast | Holding, fast | Integrating, narrow | Holding, narrow |
|---|---|---|---|---|---|
| typ | 84.0 | 84.4 deg at 103 MHz | 88.9 deg at 100 MHz | 84.0 deg at 64 MHz | 87.3 deg at 61 MHz |
| slow_cold | 79.0 | 90.2 deg at 115 MHz | 79.0 deg at 169 MHz | 88.1 deg at 71 MHz | 82.2 deg at 108 MHz |
| slow_hot | 85.5 | 86.5 deg at 85 MHz | 94.1 deg at 97 MHz | 85.5 deg at 52 MHz | 93.9 deg at 55 MHz |
| fast_hot | 83.5 | 83.5 deg at 99 MHz | 84.9 deg at 94 MHz | 83.8 deg at 61 MHz | 84.9 deg at 57 MHz |
| slow_cold_bcs | 79.1 | 88.9 deg at 117 MHz | 79.1 deg at 170 MHz | 86.9 deg at 74 MHz | 82.3 deg at 109 MHz |

These figures are of the drawing with the OTA's reordered spines and tracks (Whole modulator, start-up rows), run on the tree of commit 45986b0; the first drawing read 83.3, 78.4, 84.7, 82.9 and 78.6 degrees at the same corners. Each entry is the worse path and chop state of that network and mode. The two paths agree within 0.03 degrees in mirrored cases, and the chop state moves the margin by up to 1.4 degrees. The worst case is a holding path at slow_cold in fast mode, where the hold network's unity-gain frequency rises from 100 MHz at typ to 169 MHz while the integration network's moves little. The Cs2 sampling switch has its highest on-resistance there, which would hide part of Cs2 from the OTA near 150 MHz; no separate run checked this explanation. Against the schematic stability bench at typ (82.8 to 83.7 degrees at 196 to 220 MHz integrating and 94.8 to 95.6 degrees at 192 to 217 MHz holding in fast mode; signoff sim signoff/habra.toml stability --corner typ, schematic), the extracted core halves the unity-gain frequency, because the summing-node and output wiring lowers the feedback factor and loads the outputs. The integration margin stays about the same and the hold margin drops by about 8 degrees. The same deck on the core's schematic, which carries no wire loads (a copy of the typ run of `signoff sim signoff/resonator1.toml core_stability --corner typ --schematic` with the inner node names changed, run with ngspice), reads 82.1 degrees at 253 MHz integrating and 96.0 degrees at 218 MHz holding in fast mode, and 81.1 and 92.9 degrees in narrow mode, close to the schematic stability bench, so the change comes from the extracted wiring and not from the bench. The schematic bench's lowest margin, 65.2 degrees in the hold network at ss with bcs passives, 1.08 V and -40 C, is 79.1 degrees on the extracted core.

The bench was also run once at the other crossings of benches/crossings.toml, with benches/core_crossings.toml (signoff sim benches/core_crossings.toml core_stability -j 6, extracted layout of the reordered drawing, commit 45986b0; 73 s of CPU time for the six, extraction included):

| Crossing | pm_deg | Worst case | Largest unity-gain frequency |
|---|---|---|---|
| ff_1v08_hot_wcs | 84.9 | path B integrating, chop 1, fast | 90 MHz |
| ff_1v32_cold_wcs | 83.4 | path B integrating, chop 1, narrow | 125 MHz |
| ss_1v32_cold | 83.4 | path B integrating, chop 1, narrow | 121 MHz |
| ss_1v08_hot_bcs | 84.8 | path B integrating, chop 1, narrow | 94 MHz |
| sf_1v08_cold | 85.9 | path B integrating, chop 1, narrow | 136 MHz |
| fs_1v08_cold | 84.7 | path B integrating, chop 1, narrow | 150 MHz |

The first drawing read 84.2, 82.8, 82.7, 84.1, 84.9 and 83.9 degrees at the same crossings.

One corner costs about 17 s of CPU time (signoff sim signoff/resonator1.toml core_stability --corner typ took 16.8 s), so the five corners take about 1.5 core-minutes. Not covered: the common-mode loop, whose break lies inside the extracted core; mismatch; and the two well junctions of each sampler's isolbox, which the extracted netlist does not carry (see the isolbox entry under Layout).

**Eight cores in one deck.** The first version instantiated one core for each case and ran all eight together, which took 136 s of CPU time at typ, while one core alone took 3.4 s (copies of the deck run with ngspice). The cost grew far faster than the size of the deck. The deck now holds one core and sets the phase, chop and mode sources for each case in turn.

**Blocks around the core.** The sign-off drops every .include of a deck in a configuration of kind analog, and a listed cell without a layout makes a row count as met on the schematic, which fails it. The bias block and the two switch cells are therefore copied into the deck from their xschem netlists by scripts/bench_cells.py (`python3 scripts/bench_cells.py benches/core_stability.sp build/xschem/bias.spice build/xschem/switch_n.spice build/xschem/switch_tg.spice --write`), between two marker lines, and tests/test_bench_cells.py fails when the copies differ from the netlists that make xschem writes. The sign-off notes them as kit devices in no layout. They are schematic, as in every other bench.
