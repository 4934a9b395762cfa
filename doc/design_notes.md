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

## Phase generator and DAC

**Non-overlap too long.** With feedback taken from P1B and P2B through five loaded stages, the gap was 417 to 520 ps at typ. The non-overlap latch now takes its feedback from small inverters on P1 and P2, and the early buffer has a fast fall and a weak rise.

**Path skew of 1.3 ps.** One path's gate read the dynamic path-select node while the other read a static copy. Both now read static copies, and the skew is about 0.1 ps.

**Race at the CLK falling edge.** The path-select latch could flip while the other path's gate was still open, with 6.5 ps of margin at fast_hot. The latch's NMOS stack now needs both the inverted clock and CKC high, which gives 145 ps.

**Operating point lost at -40 C.** Internal nodes of stacked gates float, and gmin and source stepping fail. Every simulation now carries a shunt of 1e10 Ohm on each node (the rshunt option), which leaks a held integrator with a time constant of milliseconds. The same failure reappeared in the whole modulator at typ with a shunt of 1e12 Ohm, at the isolated well of a sampler.

**Integration drives overlapping the other path's early phase.** Driven from P2B, IA stayed on until 10 ps before the other path's early phase turned on. IA and IB now fall with the early phase.

## Sequencer

**Outputs unknown at time zero.** The asynchronous clear acts on a falling edge of EN, which never comes when EN starts low, so the outputs were unknown in Icarus and 0 in Verilator. The outputs are gated with EN, and the mode register follows the first synchroniser stage until the synchronised EN is high, so enabling is not taken for a mode change. The modulator benches also run the clock for three cycles before EN rises, as the receiver does.

**Build.** ngspice drops --top-module from the vlnggen call, and a backslash-newline in the quoted Yosys script broke it. The script is now built in a make variable.
