# valid_bias_narrow

Row: each bias current at VALID within 1% of its final value, narrow mode, every corner (signoff sim signoff/habra.toml modulator_narrow, as valid_bias_fast). Every run below holds the extracted first resonator (capacitance only) and the schematic of every other block. The schematic meets the row: 0.019% at typ (signoff sim signoff/habra.toml modulator_narrow --corner typ --schematic).

| # | Change | Run | typ | slow_cold | slow_hot | fast_hot |
|---|---|---|---|---|---|---|
| 0 | first drawing of the first resonator, no change | .ci/run on a fresh clone (sign-off of commit 7d2e23a) | 2.87% | 4.69% | 1.31% | 1.80% |
| 1 | a 2.4 pF cap_cmim on each of VBP1, VBN1, VBP2, VBN2, VBPC and VBNC in the bias block | signoff sim signoff/habra.toml modulator_fast modulator_narrow at the four corners, on a copy of the project | 1.08% | lost the time step at 3.36 us | 5.98% | 0.52% |
| 2 | OTA spines and channel tracks of the drawing reordered so that no bias, common-mode or cascode line runs beside one net of a differential pair or one phase of a chop clock only (design notes, Layout) | the same signoff sim on a copy of the project with the reordered drawing | 0.25% | 0.41% | lost the time step at 1.77 us | 0.45% |

Change 1 was not kept (as in the attempts at valid_cm_fast). Change 2 is the design. Analysis (a copy of the typ deck of run 0 with the bias lines saved): the VBN1 monitor read 2.87%; VBNC's mean over one path cycle moved by 12 mV peak to peak and over one chop period by 0.4 mV, the chop clocks' ripple as in fast mode.
