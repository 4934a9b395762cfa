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

**Narrow-mode tone error at typ.** modulator_narrow at typ reads 0.603 dB of tone error against the row's 0.5 dB (signoff sim at typ, schematic), after the CMFB reset gate; it read 0.213 dB before that change, which acts only while reset is high. The bit-true loop of the plan's equations reads under 0.03 dB with the same stimulus at any tone phase, so the error is the circuit's. It sits in the path that carries most of the tone (about two bits in 112 of its Hann-weighted mean). Not fixed: the cause is not found, and the row stands in the pending list with its attempt record. The same sensitivity shows in fast mode at fast_hot, which read 1.34 dB before the reset gate and 0.41 dB after it.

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

## Layout

The first resonator is drawn by layout/resonator1.tcl, a Magic script that places the kit's device generators (ihp-sg13g2-fet.tcl, ihp-sg13g2-cap.tcl) by hand and wires them in one fixed pattern. Metal2 runs vertically from every source, drain and gate to a metal3 track in the channel beside its row, metal4 spines at the side of each cell join the tracks of a net and carry it to the cell's pins, and metal5 and TopMetal1 carry the capacitor plates. The script draws the capacitor array first, then the switches and samplers, then the OTA, and last the top cell with its two routing channels and the port labels. `make layout` writes build/layout/resonator1.gds; nothing it builds is committed.

The Cs1 and Ci1 units of both paths (56 of 7 um x 7 um) form one common-centroid array of 4 x 14 units inside a ring of 40 dummy units, whose plates are joined and tied to VSS. Every group's centroid is the centre of the array, and each row is its own mirror image with paths A and B exchanged. In the channels under the rows a VSS track lies between every two signal tracks. The switches and samplers of one path form one cell and the OTA another. Path A's copies are mirror images of path B's about the centre line, so both paths see the same wiring and clock lines. Each sampler's isolated devices sit in an isolation box of 8 um x 12 um, the size of the schematic's isolbox. The OTA is drawn from the device table at the top of its part of the script, and a change of W, L or fingers is an edit of that table, because rows, tracks and spines are placed from the measured devices.

The OTA output (OTA1AP and the others) and the network side (W1AP and the others) leave as separate pins, which the level above joins.

A size change was tried on a scratch copy of the project: the input pair at 36 um / 0.25 um in 6 fingers, the sinks at 80 um / 1.2 um in 16 fingers and the PMOS cascodes at 48 um / 0.35 um in 8 fingers, in the table and in the OTA's netlist alike. The layout rebuilt with no DRC error and matched in LVS (signoff run signoff/resonator1.toml --only drc,lvs in that copy), the OTA growing from 52.4 um to 69.8 um in width.

The estimated wire loads are gone from the resonator1 netlist. The modulator benches still include that netlist, so until the modulator's configuration lists resonator1 with its layout they simulate the first resonator with no wiring capacitance at all.

| Item | Result |
|---|---|
| Size | 148.4 um x 300.6 um, 44612 um2 |
| Capacitor array | 148.0 um x 131.6 um |
| Switches and samplers, each path | 50.5 um x 61.9 um |
| OTA, each path | 52.4 um x 72.8 um |
| DRC, kit's KLayout deck | no errors; density and antenna rules not run |
| LVS, Magic and netgen | match |
| Extraction, capacitance only | 4246 fF of wiring capacitance |
| Layout fault resonator1_ci1_open | caught by LVS |

The figures come from `signoff run signoff/resonator1.toml --only drc,lvs,pex` and, for the fault, `--only lvs,faults`, on the extracted layout; no corner applies. The whole configuration reads SIGNOFF OPEN, because its one row, core_pm, waits for the core_stability bench, which is not written. No simulation of the extracted netlist has been run.

Extracted wiring capacitance of the main nodes, the sum of every wiring capacitor on the node (same run), against the estimated wire loads that the schematic carried before:

| Node | Extracted (fF) | Schematic estimate (fF) |
|---|---|---|
| sumap, suman, sumbp, sumbn | 231.2, 223.8, 222.5, 220.7 | 12 |
| W1AP, W1AN, W1BP, W1BN | 189.1, 203.7, 192.5, 207.8 | 25 |
| topap, topan, topbp, topbn | 119.6, 120.6, 120.8, 124.6 | 8 |
| botap, botan, botbp, botbn | 102.9, 80.0, 103.0, 81.1 | 6 |
| OTA1AP, OTA1AN, OTA1BP, OTA1BN | 63.3, 57.6, 63.3, 57.6 | none |
| P1, P2, P1B, P2B | 165.3, 165.8, 155.9, 155.7 | none |
| summing node to the other path's (sumap to sumbn, suman to sumbp) | 6.5 | none |

The two paths' clock lines agree within 0.3%, because each run of a path's tracks in the top cell's channels reads the same backwards with A and B exchanged; an earlier order left P1B 7% above P2B. Path A's summing node sumap carries 3.9% more than path B's sumbp, almost all of it to the supplies, which changes the settling time constant and not the charge that is transferred. With Ci1 of 880 fF and Cs1 of 150 fF the summing-node load lowers the feedback factor of the integration phase from about 0.84 to about 0.70 (the OTA's input capacitance aside), so the plan's estimate of about 11 time constants of settling falls to about 9 on this ratio alone. Each OTA also drives about 175 fF more on its network side than the estimate. The core_stability bench will show what this does to the phase margin.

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

The picture doc/plots/resonator1_layout.png is made from the built GDS by `$PYTHON_EXE scripts/plot_layout.py build/layout/resonator1.gds doc/plots/resonator1_layout.png`.

**The sign-off and the isolbox.** The sign-off's LVS refuses the sampler's schematic ("XD1 uses isolbox, which is neither a defined subcircuit nor a device of the kit"), and its extraction asks for a netlist of the project's own for a cell with an isolbox. LVS therefore reads build/layout/sampler.spice, the sampler's netlist without its isolbox line, which `make layout` writes. The drawn isolation is still checked: with the deep n-well left out (a trial on a scratch copy, signoff run signoff/resonator1.toml --only lvs) each sampler's isolated p-well joins VSS and LVS fails. The extracted netlist has no isolbox, so a bench on the extraction leaves out the two well junctions that the schematic simulates. Not fixed; the sign-off is not the project's.

**Generator vias too close.** With its own vias the kit's generator put the metal2 of the gate bar of long devices (the sinks, L = 1 um) 0.15 um from the metal2 of the source and drain strips, 54 M2.b errors in the OTA. The generator now draws no vias, and the script cuts one at the top of each contact strip and one on a short metal1 tail below each gate bar.

**Input pair well.** The first OTA drawing put the input pair in the VDD well, and LVS found VDD on two bodies and no match for tail. In the schematic the pair's bulk is its common source, so the pair now has a well of its own tied to tail, 2 um from the VDD well.

**Isolation box rules.** Active in the isolated p-well must keep 1.24 um inside the n-buried layer (nmosi.b) and 0.39 um from the well ring (nmosi.c); the first box gave 1.0 um and 0.35 um. Active now keeps 0.6 um inside the ring, with 0.28 um between the devices, so the box stays 8 um x 12 um.

**Spacing and area errors.** A tap strap lay 0.1 um from the gate strap of the first device of a row, and tracks of the top cell with a single pin were under the 0.144 um2 of metal3. The first device of a row now starts 0.4 um past the tap strap, and every track is at least 0.8 um long.

**Coupling between the paths.** The first full extraction read 53 fF between sumap and sumbn and 62 fF between W1AP and W1BN, from neighbouring tracks under the array, and 279 fF on sumap. A VSS track between every two tracks at a pitch of 0.45 um cut the coupling between the summing nodes to under 7 fF but raised sumap to 327 fF. At a pitch of 0.85 um, with each summing node's spine and tracks between quiet neighbours elsewhere, sumap reads 231 fF and the summing nodes of the two paths 6.5 fF, for 5.5 thousand um2 more area. The two paths' integrator outputs still couple by 11.4 fF (W1AP to W1BN), mostly through the edges of neighbouring bottom plates.

**Shorted shield.** The first VSS spines of the array's shields lay 0.4 um from the outermost signal spine, and the 0.6 um supply strap below the array touched W1AP's spine, so LVS found VSS and W1AP shorted. The shield spines now sit 1.1 um outside.
