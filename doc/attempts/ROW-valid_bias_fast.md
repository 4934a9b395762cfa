# valid_bias_fast

Row: each bias current at VALID within 1% of its final value, fast mode, every corner (signoff sim signoff/habra.toml modulator_fast, a kit device on each of VBP1, VBN1, VBP2 and VBN2 with its drain at mid-rail, mean over one path cycle from VALID against the last path cycle). Every run below holds the extracted first resonator (capacitance only) and the schematic of every other block. The schematic meets the row: 0.106% at typ (signoff sim signoff/habra.toml modulator_fast --corner typ --schematic).

| # | Change | Run | typ | slow_cold | slow_hot | fast_hot |
|---|---|---|---|---|---|---|
| 0 | first drawing of the first resonator, no change | .ci/run on a fresh clone (sign-off of commit 7d2e23a) | 2.95% | 3.87% | 3.08% | 2.27% |
| 1 | a 2.4 pF cap_cmim on each of VBP1, VBN1, VBP2, VBN2, VBPC and VBNC in the bias block | signoff sim signoff/habra.toml modulator_fast modulator_narrow at the four corners, on a copy of the project | 0.52% | 1.27% | lost the time step at 1.68 us | 0.50% |
| 2 | OTA spines and channel tracks of the drawing reordered so that the bias, cascode and common-mode lines no longer run beside one net of a pair or one chop phase only, the one-sided couplings of 7 to 18 fF falling to about 1 fF or less (design notes, Whole modulator) | the same signoff sim on a copy of the project with the reordered drawing | 0.41% | 0.51% | 0.43% | 0.35% |

Change 1 was not kept (as in the attempts at valid_cm_fast: slower bias start-up, lost time steps, a narrow-mode common mode of up to 74 mV). Change 2 is the design. Analysis (a copy of the typ deck of run 0 with the bias lines and monitor currents saved): the VBN2 monitor read 2.95% from its final value; its mean over one path cycle moved by about 10% of its value peak to peak over the record and over one chop period by 1.6%, because VBNC, the cascode gate of the VBN1 and VBN2 diodes, carried the chop clocks' ripple (18 fF from CHOPA and from CHOPB, under 0.6 fF from their complements).

The sign-off of `.ci/run` on a fresh clone of commit 45986b0 (change 2) reads 0.41, 0.51, 0.43 and 0.35% at typ, slow_cold, slow_hot and fast_hot: met at every corner.
