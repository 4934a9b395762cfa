HABRA design review
===================

The architecture was reviewed against the HABRA specification before any circuit was drawn, by readers who had only the specification and the plan and worked concrete failing cases through it. A second reading of the plan later added two cases (C1 and C2). The table keeps each fault that held, its severity, what the design does about it and the test or run that covers it. Figures in the last column name the run that made them and say whether they come from the schematic or the model.

Findings
--------

.. list-table::
   :header-rows: 1
   :widths: 5 30 12 28 25

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The chop sits ahead of the first OTA, so that OTA's offset is a DC input to each path's lowpass loop and returns at exactly fs/4. Offsets of 0.7 mV and -0.5 mV in the two paths take peak SNDR to 52.9 dB in fast mode and 57.8 dB in narrow mode, and corners without mismatch never show it.
     - Blocks both SNDR rows on silicon.
     - The stage 1 OTA is chopper-stabilised: its inputs and its folding-node connections swap at the start of each integration phase, so its offset reaches the output at DC and fs/2. The model takes each path's residual offset from a mismatch run.
     - Offset bench, ``signoff sim signoff/habra.toml offset --corner typ --samples 5`` (schematic, fast mode, 80 cycles, fixed seeds 1 to 5): residual offsets at the loop input of 0.10/-0.21, 0.35/-0.73, 0.23/0.83, -0.83/-0.97 and 0.01/0.83 mV (path A/path B), and fs/4 spurs of -70.8, -59.9, -59.3, -55.9 and -59.7 dBFS. The nominal run reads 0.000 mV in both paths. Chopping leaves about 0.5 to 0.9 mV of offset per path at one sigma, far over the OTA budget (spur under -70 dBFS at 3 sigma); the cause is not found yet and the miss is in the design notes. The SNDR rows will carry these offsets through the model (C1).
   * - R2
     - The planned CI took 235 to 320 core-minutes, over two hours on a 2-core machine.
     - Blocks landing.
     - Budgets of 10 core-minutes for a whole-modulator run and 200 for the whole sign-off. Benches save only the nodes their figures use, and planted faults aim at block benches.
     - .ci/run prints the sign-off's CPU time. On a fresh clone of the design as it stands it printed 192.3 core-minutes in 29.9 minutes, inside the budget of 200 (an earlier CI run, before the common-mode fixes, printed 227.4). A whole-modulator run takes 19 to 24 core-minutes (signoff sim runs, one thread each), over the budget of 10; that miss is in the design notes.
   * - R3
     - With a2 = 1/2 the second integrator reaches 0.95 V differential at -1 dBFS, beyond the OTA's swing.
     - Minor.
     - Ci2 is 8 units, a2 = 3/8 and c2 = 1/8, which scales w2 by 3/4 with the same bit stream.
     - The modulator benches print each path's peak integrator outputs over the measured window. signoff sim modulator_fast and modulator_narrow at each corner (schematic, -6 dBFS tone): w1 peaks from 0.375 to 0.422 V and w2 from 0.176 to 0.223 V differential (0.387 and 0.206 V in fast mode at typ), inside the OTA swing. Peaks at -1 dBFS are for the model bench.
   * - R4
     - A bias budget of 1% in 300 ns does not fit inside the 16 reset cycles (200 ns in fast mode).
     - Minor.
     - The bias block must settle to 1% in 150 ns at slow_cold.
     - Start-up bench, signoff sim startup at each corner (schematic), both modes: the worst bias monitor is 0.76% from its final value at reset release at slow_cold, which meets the block budget there, and 2.25%, 1.98% and 2.87% at typ, slow_hot and fast_hot. At VALID every corner reads 0.17% or less, inside the 1% of the valid_bias row.
   * - R5
     - With IBIAS left open in power-down, the bench's 10 uA source drives the pin into a junction or into VDD and the VDD current reads 10 uA wrong.
     - Blocks the power-down row.
     - In power-down an NMOS sinks IBIAS to VSS. The figure counts the current from VDD, VREFP, VREFN and VCM with the bench source left on.
     - Power-down bench, signoff sim powerdown at fast_hot (schematic), bias source left on: 2.99 uA, of which 1.82 uA from VDD and 1.18 uA from the references; IBIAS sits at 7 mV.
   * - R6
     - A rectangular window over 224 samples lets out-of-band noise leak into the tone bin. A perfect loop then reads -0.38 dB and two nearby circuits differ by 0.66 dB, against rows of 0.5 dB.
     - Can fail correct circuits on the function and agreement rows.
     - Periodic Hann window, tone power summed over bins k-1 to k+1 and normalised by the window's power, fast tone phase fixed.
     - tests/test_tone.py, run by ``make test``: coherent tones of known level read that level to 1e-3 dB at any phase, so a factor of 2 in the power normalisation (3 dB) fails them; a tone outside the main lobe is not counted; the error is checked as a magnitude with the levels in both orders, so a swapped sign fails; missing, short or garbled records and bit files fail.
   * - R7
     - In narrow mode the fast count (CNT = 3) raised VALID after 1.17 us.
     - Minor, fails the valid time after a mode change.
     - VALID follows 8 (CNT+1) cycles in fast mode and 4 (CNT+1) in narrow mode after reset, so CNT = 3 serves both.
     - Start-up bench with CNT = 3, signoff sim startup at each corner (schematic): VALID 0.622 us after EN in fast mode and 0.789 us in narrow mode at every corner, inside 1 us.
   * - R8
     - With the tone at fs/4 + BW/5, third-order products of the sampler and of slewing land outside the band and distortion never reaches the SNDR rows.
     - Hides a budget item.
     - The tone sits at fs/4 + BW/10 (20.125 MHz and 10.72 MHz). The ideal fast figure there is 55.4 dB, which leaves 1.4 dB for circuit losses.
     - Not run: the SNDR tone is the model bench's, and the model is not built (pending: model). The transistor benches keep their coherent tones (fast bin 57 of 224, narrow bin 56).
   * - C1
     - Both SNDR rows take nominal block parameters, so a part with 2 mV of residual offset per path (about -49 dBFS of fs/4 spur, fast SNDR near 45 dB) and a -60 dBc mirror image (narrow SNDR at most 60 dB) passes the SNDR and image rows.
     - Blocks both SNDR rows on silicon.
     - Both SNDR rows must take each path's residual offset, gain and timing from the fixed-seed mismatch run of the first stage and phase generator at each corner, and be computed with the worst sample. The model that will carry this rule is not built yet.
     - Not built: the rule stands in the pending list under sndr_mismatch and waits for the model. The offset bench (R1) already gives each path's residual offset at typ.
   * - C2
     - A reset that shorts each integration capacitor leaves 0 V across it where 0.25 V belongs (VCM at the output, VCMI at the input). On release the OTA inputs sit near 0.55 V, which at 1.08 V leaves the PMOS pair and its tail 0.53 V instead of 0.78 V, and the error decays slowly through charge sharing with Cs1.
     - Can fail start-up at slow_cold.
     - The reset switches hold each integration capacitor's input plate at VCMI and its output plate at VCM, so 0.25 V stands across it at release. The capacitor is never shorted.
     - Built as the fix says. The start-up bench prints the OTA input common mode at VALID against its final value; a project row holds it to 25 mV. signoff sim startup at each corner (schematic): 1.9, 8.1, 2.2 and 4.6 mV at typ, slow_cold, slow_hot and fast_hot. Reaching these took two CMFB fixes found by the same bench (see the design notes): before them slow_cold read 44.7 mV and fast_hot 31 mV.

Findings on the first whole circuit
-----------------------------------

The first circuit on transistors was read again from its bit streams, its block benches and its CPU record. The table gives each finding (L1 to L5), what was done about it and where it stands.

.. list-table::
   :header-rows: 1
   :widths: 5 30 12 28 25

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L1
     - Fast mode at typ, nominal devices, -6 dBFS at 20.357 MHz: one path's demodulated amplitude 6.0% below the other's and the paths 98 degrees apart, so the mirror image sat 22.3 dB below the tone. In narrow mode, where the image falls on the tone at fs/4, this was the 0.6 dB tone error of function_narrow_typ.
     - Blocks the image row by 18 dB before any mismatch.
     - Each first OTA's chopper turned about 400 ps into its integration phase and carried signal charge between the summing nodes, so each path took a charge that depended on its chop state. The phase generator now latches each path's chop at the CLK falling edge in the middle of that path's hold phase (design notes, Whole modulator).
     - Every modulator bench fits each path's amplitude and phase and the image from its own bits (tests/test_paths.py checks the fit on streams with a known image). The project row image_transistors_fast holds 40 dB at every corner. In the sign-off of the extracted core (.ci/run on a fresh clone of commit 45986b0) the image reads 54.5, 56.2, 44.7 and 52.6 dB at typ, slow_cold, slow_hot and fast_hot, and function_narrow_typ 0.212 dB.
   * - L2
     - The chopped first OTA left 0.5 to 0.9 mV of residual offset per path at one sigma, an fs/4 spur up to -55.9 dBFS over five samples at typ.
     - Blocks sndr_fast in mismatch samples.
     - Not fixed in this design. A two-stage OTA with its chopper between the stages, so that every device of stage 1 lies inside it, was drawn into a symmetric first resonator, but inside that extracted core its phase margin fell below 60 degrees at three corners, and with mismatch its fs/4 spur still reached -52.6 dBFS at typ and -37.7 dBFS at slow_cold at 3 sigma over ten samples (design notes, Budgets not met).
     - Offset bench, ``signoff sim signoff/habra.toml offset --corner typ --samples 5`` (schematic): the figures above. The miss stands in the design notes, and the model will carry the measured offsets (sndr_mismatch, pending).
   * - L3
     - OTA gain 39.6 to 45.5 dB at typ and down to 33.9 dB at the edge of the swing at slow_hot, against 50 dB over +-0.25 V a side.
     - Eats most of the function and agreement margins.
     - Not fixed in this design; the two-stage OTA of L2 reads 63.8 dB or more at the edge of the swing at every corner and crossing on the schematic but waits on its phase margin in the extracted core.
     - Stability bench in every sign-off. The lowest gain at the edge of the swing over both stages and modes reads 39.6, 43.1, 33.9 and 34.5 dB at typ, slow_cold, slow_hot and fast_hot (sign-off, schematic), so the miss stands; the function rows hold with it (README).
   * - L4
     - The sign-off took 192 core-minutes against 200 before the drawn core, and a CI machine may have two cores and 120 minutes.
     - Blocks landing on a two-core machine.
     - The start-up rows are read from the function runs, so the start-up bench is gone. The whole-modulator decks run on KLU with a charge tolerance of 1e-13 C, which halved a fast run at typ with the same figures within the scatter of the measurements, and with steps of at most 0.5 ns, which that tolerance needs to get through slow comparator decisions.
     - .ci/run prints the CPU time of each bench. The sign-off took 145.4 core-minutes in the .ci/run of commit 45986b0, with gear in both modulator benches, and 129.7 and 166.5 core-minutes in two runs of the first drawing (README, CPU time).
   * - L5
     - At the crossings the comparator needed 1.13 ns for 1 mV at ss with bcs passives and -40 C (budget 1 ns), and the lowest OTA phase margin (65.2 degrees) sat at a crossing rather than at a locked corner.
     - Minor.
     - The comparator got 0.3 um devices and a NOR latch after inverters on its X nodes (0.822 ns at that crossing). The phase generator's non-overlap, 181.6 ps at ff with wcs passives, 1.32 V and -40 C, got an rppd in its feedback (213.0 ps). The drawn core's configuration runs core_pm at ss with bcs passives and -40 C as its fifth corner.
     - Each block's shortest bench at seven crossings (make crossings, schematic), tabulated in the design notes. core_pm at the fifth corner in every sign-off of the drawn core: 79.1 degrees there on the extracted core (design notes, Core stability).
