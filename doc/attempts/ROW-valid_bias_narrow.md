# valid_bias_narrow

Row: each bias current at VALID within 1% of its final value, narrow mode, every corner (signoff sim signoff/habra.toml modulator_narrow, as valid_bias_fast). Every run below holds the extracted first resonator (capacitance only) and the schematic of every other block. The schematic meets the row: 0.019% at typ (signoff sim signoff/habra.toml modulator_narrow --corner typ --schematic).

| # | Change | Run | typ | slow_cold | slow_hot | fast_hot |
|---|---|---|---|---|---|---|
| 0 | first drawing of the first resonator, no change | .ci/run on a fresh clone (sign-off of commit 7d2e23a) | 2.87% | 4.69% | 1.31% | 1.80% |
| 1 | a 2.4 pF cap_cmim on each of VBP1, VBN1, VBP2, VBN2, VBPC and VBNC in the bias block | signoff sim signoff/habra.toml modulator_fast modulator_narrow at the four corners, on a copy of the project | 1.08% | lost the time step at 3.36 us | 5.98% | 0.52% |
| 2 | OTA spines and channel tracks of the drawing reordered so that the bias, cascode and common-mode lines no longer run beside one net of a pair or one chop phase only, the one-sided couplings of 7 to 18 fF falling to about 1 fF or less (design notes, Whole modulator) | the same signoff sim on a copy of the project with the reordered drawing | 0.25% | 0.41% | lost the time step at 1.77 us | 0.45% |
| 3 | change 2, with the narrow bench integrating with gear as the fast one does (the lost step is a numerical failure, design notes, Whole modulator) | .ci/run on a fresh clone of commit 45986b0 | 0.45% | 0.48% | 0.23% | 0.29% |

Change 1 was not kept (as in the attempts at valid_cm_fast). Change 2 is the design. Analysis (a copy of the typ deck of run 0 with the bias lines saved): the VBN1 monitor read 2.87%; VBNC's mean over one path cycle moved by 12 mV peak to peak and over one chop period by 0.4 mV, the chop clocks' ripple as in fast mode.

Change 3 meets the row at every corner.
