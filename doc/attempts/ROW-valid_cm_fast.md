# valid_cm_fast

Row: each OTA output common mode at VALID within 10 mV of its final value, fast mode, every corner (signoff sim signoff/habra.toml modulator_fast, the mean over one path cycle from VALID against the mean over the last path cycle of the record). Every run below holds the extracted first resonator (capacitance only) and the schematic of every other block. The schematic meets the row: 2.14 mV at typ (signoff sim signoff/habra.toml modulator_fast --corner typ --schematic).

| # | Change | Run | typ | slow_cold | slow_hot | fast_hot |
|---|---|---|---|---|---|---|
| 0 | first drawing of the first resonator, no change | .ci/run on a fresh clone (sign-off of commit 7d2e23a) | 13.75 mV | 8.57 mV | 18.82 mV | 19.17 mV |
| 1 | a 2.4 pF cap_cmim on each of VBP1, VBN1, VBP2, VBN2, VBPC and VBNC in the bias block, to hold the bias lines against the coupled ripple | signoff sim signoff/habra.toml modulator_fast modulator_narrow at the four corners, on a copy of the project | 5.69 mV | 19.95 mV | lost the time step at 1.68 us | 6.70 mV |
| 2 | OTA spines and channel tracks of the drawing reordered so that the bias, cascode and common-mode lines no longer run beside one net of a pair or one chop phase only, the one-sided couplings of 7 to 18 fF falling to about 1 fF or less (design notes, Whole modulator) | the same signoff sim on a copy of the project with the reordered drawing | 1.74 mV | 4.44 mV | 2.41 mV | 0.71 mV |

Change 1 was not kept: it slowed the bias lines' start-up (each line's current charges 2.4 pF), so the narrow-mode output common mode read 28.2 mV at typ and 74.4 mV at slow_hot, and two runs lost the time step. Change 2 is the design. Analysis (copies of the typ decks of run 0 with the bias and common-mode lines saved): VBNC's mean over one path cycle moved by 36 mV peak to peak in fast mode but by 0.6 mV over one chop period (two path cycles), because the chop phases CHOPA and CHOPB coupled 18 fF each onto VBNC and their complements 0.4 fF; the windows at VALID and at the end of the record then sat in different chop states. The first integrators' common modes moved by 16 to 19 mV peak to peak over one-path-cycle windows and 13 to 14 mV over chop periods, where the output's spine ran beside VBP1 (10 fF from OTA1AN and OTA1BN, 0.1 fF from the P sides) and csp's track beside the common-mode loop's node cmfb (7.9 fF against 0.3 fF from csn).

The sign-off of `.ci/run` on a fresh clone of commit 45986b0 (change 2) reads 1.74, 4.44, 2.41 and 0.71 mV at typ, slow_cold, slow_hot and fast_hot: met at every corner.
