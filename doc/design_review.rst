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
     - R1_RESULT
   * - R2
     - The planned CI took 235 to 320 core-minutes, over two hours on a 2-core machine.
     - Blocks landing.
     - Budgets of 10 core-minutes for a whole-modulator run and 200 for the whole sign-off. Benches save only the nodes their figures use, and planted faults aim at block benches.
     - R2_RESULT
   * - R3
     - With a2 = 1/2 the second integrator reaches 0.95 V differential at -1 dBFS, beyond the OTA's swing.
     - Minor.
     - Ci2 is 8 units, a2 = 3/8 and c2 = 1/8, which scales w2 by 3/4 with the same bit stream.
     - R3_RESULT
   * - R4
     - A bias budget of 1% in 300 ns does not fit inside the 16 reset cycles (200 ns in fast mode).
     - Minor.
     - The bias block must settle to 1% in 150 ns at slow_cold.
     - R4_RESULT
   * - R5
     - With IBIAS left open in power-down, the bench's 10 uA source drives the pin into a junction or into VDD and the VDD current reads 10 uA wrong.
     - Blocks the power-down row.
     - In power-down an NMOS sinks IBIAS to VSS. The figure counts the current from VDD, VREFP, VREFN and VCM with the bench source left on.
     - R5_RESULT
   * - R6
     - A rectangular window over 224 samples lets out-of-band noise leak into the tone bin. A perfect loop then reads -0.38 dB and two nearby circuits differ by 0.66 dB, against rows of 0.5 dB.
     - Can fail correct circuits on the function and agreement rows.
     - Periodic Hann window, tone power summed over bins k-1 to k+1 and normalised by the window's power, fast tone phase fixed.
     - R6_RESULT
   * - R7
     - In narrow mode the fast count (CNT = 3) raised VALID after 1.17 us.
     - Minor, fails the valid time after a mode change.
     - VALID follows 8 (CNT+1) cycles in fast mode and 4 (CNT+1) in narrow mode after reset, so CNT = 3 serves both.
     - R7_RESULT
   * - R8
     - With the tone at fs/4 + BW/5, third-order products of the sampler and of slewing land outside the band and distortion never reaches the SNDR rows.
     - Hides a budget item.
     - The tone sits at fs/4 + BW/10 (20.125 MHz and 10.72 MHz). The ideal fast figure there is 55.4 dB, which leaves 1.4 dB for circuit losses.
     - R8_RESULT
   * - C1
     - Both SNDR rows take nominal block parameters, so a part with 2 mV of residual offset per path (about -49 dBFS of fs/4 spur, fast SNDR near 45 dB) and a -60 dBc mirror image (narrow SNDR at most 60 dB) passes the SNDR and image rows.
     - Blocks both SNDR rows on silicon.
     - C1_FIX
     - C1_RESULT
   * - C2
     - A reset that shorts each integration capacitor leaves 0 V across it where 0.25 V belongs (VCM at the output, VCMI at the input). On release the OTA inputs sit near 0.55 V, which at 1.08 V leaves the PMOS pair and its tail 0.53 V instead of 0.78 V, and the error decays slowly through charge sharing with Cs1.
     - Can fail start-up at slow_cold.
     - C2_FIX
     - C2_RESULT
