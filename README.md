# HABRA

HABRA is a fourth-order switched-capacitor bandpass sigma-delta modulator IP on IHP SG13G2 for a duty-cycled IF receiver. It samples a differential IF of 0.8 V peak differential full scale and returns a 1-bit stream at fs whose noise notch lies at fs/4. Fast mode runs at 80 MHz for a 1.25 MHz band at 20 MHz, and narrow mode runs at 42.8 MHz with half the bias for a 200 kHz band at 10.7 MHz. Each fs/4 resonator is a two-path (N-path) stage: two interleaved paths at fs/2, each a chopped integrator, share the input, the references and one comparator. Mismatch between the paths folds a mirror image of the tone into the band, which is the design's central concern. A SystemVerilog sequencer handles power-up.

```
            +------------------- resonator1 -------------------+   +------------ resonator2 ------------+
 INP/INN -->| sampler A -> Cs1 -chop-> OTA1A (chopped) -> w1A  |-->| Cs2 -> OTA2A -> w2A                |--+
            | sampler B -> Cs1 -chop-> OTA1B (chopped) -> w1B  |-->| Cs2 -> OTA2B -> w2B                |--+
            +--------------^-----------------------------------+   +-------^----------------------------+  |
                           | dac nodes XA1 XB1                             | dac nodes XA2 XB2             |
            +--------------+-----------------------------------------------+------------+   +--------------+
 VREFP/N -->| dac: code latches per path, chop XOR, reference inverters, output register |<--| comparator:  |
            +-----------------------------------------------------------------------------+   | mux, StrongARM,
 CLK ------>| phase generator: fs/2 and fs/4 dividers, non-overlapping and early phases   |   | SR latch      |
 EN, MODE ->| bias: IBIAS mirror, mode ratio, power-down, VCMI and cascode voltages       |   +--------------+
 CNT[3:0] ->| sequencer (SystemVerilog): synchronisers, reset hold, VALID count          |--> BS, VALID
```

## Results

Figures from ngspice, each from the sign-off run of `.ci/run` on a fresh clone of this design (commit 45986b0), with the first resonator simulated from its extracted layout (capacitance only) and every other block from its schematic. Corners: typ (tt, 1.2 V, 27 C), slow_cold (ss, 1.08 V, -40 C), slow_hot (ss, 1.08 V, 85 C), fast_hot (ff, 1.32 V, 85 C); core_pm also runs at ss, 1.08 V, -40 C with bcs passives. The stability and headroom benches hold no first resonator, so ota_pm, ota_cm_pm and headroom are schematic figures. The margin is the distance of the worst corner from the limit, negative where the row is missed. A missed row stands in signoff/pending with its reason.

| Row | Limit | typ | slow_cold | slow_hot | fast_hot | Margin | Bench |
|---|---|---|---|---|---|---|---|
| function_fast_typ | 0.5 dB at typ | 0.246 |  |  |  | 0.254 dB | modulator_fast |
| function_fast | 1 dB | 0.246 | 0.359 | 0.402 | 0.295 | 0.599 dB | modulator_fast |
| function_narrow_typ | 0.5 dB at typ | 0.212 |  |  |  | 0.288 dB | modulator_narrow |
| function_narrow | 1 dB | 0.212 | 0.219 | 0.267 | 0.289 | 0.711 dB | modulator_narrow |
| image_transistors_fast (project row) | at least 40 dB | 54.5 | 56.2 | 44.7 | 52.6 | 4.7 dB | modulator_fast |
| power_fast | 7 mW at typ | 0.990 |  |  |  | 6.010 mW | modulator_fast |
| power_narrow | 3 mW at typ | 0.541 |  |  |  | 2.459 mW | modulator_narrow |
| ota_pm | at least 60 deg | 71.1 | 66.8 | 72.6 | 71.0 | 6.8 deg | stability |
| ota_cm_pm | at least 60 deg | 89.0 | 84.5 | 88.3 | 88.9 | 24.5 deg | stability |
| valid_time_fast | 1 us | 0.622 | 0.622 | 0.622 | 0.622 | 0.378 us | modulator_fast |
| valid_time_narrow | 1 us | 0.789 | 0.789 | 0.789 | 0.789 | 0.211 us | modulator_narrow |
| valid_cm_fast | 10 mV | 1.74 | 4.44 | 2.41 | 0.71 | 5.56 mV | modulator_fast |
| valid_cm_narrow | 10 mV | 0.57 | 2.10 | 0.93 | 1.71 | 7.90 mV | modulator_narrow |
| valid_bias_fast | 1 % | 0.407 | 0.513 | 0.433 | 0.352 | 0.487 % | modulator_fast |
| valid_bias_narrow | 1 % | 0.454 | 0.484 | 0.231 | 0.291 | 0.516 % | modulator_narrow |
| valid_input_cm_fast (project row) | 25 mV | 13.26 | 10.10 | 5.75 | 12.16 | 11.74 mV | modulator_fast |
| valid_input_cm_narrow (project row) | 25 mV | 13.85 | 4.33 | 10.77 | 17.76 | 7.24 mV | modulator_narrow |
| powerdown | 5 uA at fast_hot |  |  |  | 3.07 | 1.93 uA | powerdown |
| headroom | 400 Ohm at slow_cold |  | 109.7 |  |  | 290.3 Ohm | headroom |
| core_pm (first resonator, extracted) | at least 60 deg | 84.0 | 79.0 | 85.5 | 83.5 | 19.0 deg | core_stability |

Common-mode and bias errors are means over one path cycle (two CLK periods) from VALID against the same mean over the last path cycle of the run, with the tone of the function row; a tone off fs/4 moves both with its beat, and single end-of-phase samples of the common mode move with the bits. powerdown counts the current into VDD, VREFP, VREFN and VCM with the inputs at VCM; the bias source's 10 uA, which the power-down device passes to VSS, is not counted.

Every locked transistor row is met at every corner; core_pm also reads 79.1 degrees at ss, 1.08 V, -40 C with bcs passives. The start-up rows valid_cm_fast, valid_bias_fast and valid_bias_narrow were missed on the first drawing of the first resonator (up to 19.17 mV and 4.69%), whose OTA cell ran the chop clocks beside the cascode lines and one output beside the bias line; the OTA's spines and tracks are now ordered so that the bias, cascode and common-mode lines no longer run beside one side of a pair or one chop phase only, and the one-sided couplings of 7 to 18 fF onto VBP1, VBNC, VBPC and cmfb fell to about 1 fF or less (design notes, Whole modulator; the attempts are recorded in doc/attempts). The rows of the model, of the image and of the sequencer's own benches are not built yet and are listed in signoff/pending, with the two plan budgets that the first OTA misses (gain and chopped offset, design notes, Budgets not met).

### Schematic and extracted core

Each pair of figures comes from the same bench at typ, nominal devices. The extracted column comes from the sign-off above and from `signoff sim signoff/habra.toml offset path_mismatch --corner typ` on the same commit; the schematic column from `signoff sim signoff/habra.toml modulator_fast modulator_narrow offset --corner typ --schematic` and, for the path mismatch and core_pm, from the runs in the design notes (Path mismatch, Core stability).

| Figure | Schematic | Extracted | Run |
|---|---|---|---|
| core_pm, worst network and mode | 81.1 deg | 84.0 deg | core_stability |
| tone error, fast mode | 0.032 dB | 0.246 dB | modulator_fast |
| tone error, narrow mode | 0.041 dB | 0.212 dB | modulator_narrow |
| image below the tone, fast mode | 46.4 dB | 54.5 dB | modulator_fast |
| path gain, B against A, fast and narrow | +0.015%, +0.003% | -0.22%, -0.39% | path_mismatch, nominal |
| sampling skew, B against A, fast and narrow | +0.01 ps, +0.14 ps | +2.46 ps, -1.81 ps | path_mismatch, nominal |
| residual offset at the loop input, paths A and B, fast | +0.008 mV, +0.001 mV | +0.97 mV, +0.99 mV | path_mismatch, nominal |
| residual offset, paths A and B, and fs/4 spur | 0.000 mV, 0.000 mV, below -200 dBFS | 0.990 mV, 0.553 mV, -57.0 dBFS | offset, nominal |

### CPU time

The `.ci/run` on a fresh clone of commit 45986b0, which gave the figures above, took 145.4 core-minutes in 23.6 minutes on this machine's 8 cores, inside the plan's budget of 200 core-minutes. Earlier runs of the first drawing took 129.7 and 166.5 core-minutes with identical figures, so the CPU time of the same run varies by about a quarter. Since that drawing both modulator benches integrate with gear, under which all eight of their runs complete on the present drawing, where a narrow run under the trapezoidal rule lost the time step (design notes, Whole modulator). The final .ci/run of the same circuits and benches, after changes to the documents only, took 158.4 core-minutes in 23.4 minutes with identical figures (commit f48706c). By bench, in the run of 45986b0:

| Bench or step | Processes | Core-minutes |
|---|---|---|
| habra: modulator_narrow | 4 | 71.2 |
| habra: modulator_fast | 4 | 64.5 |
| habra: stability | 4 | 4.2 |
| resonator1: core_stability | 5 | 2.0 |
| habra: powerdown | 1 | 1.8 |
| python3 | 12 | 0.6 |
| klayout.bin | 3 | 0.5 |
| run: headroom | 1 | 0.2 |
| habra: headroom | 1 | 0.2 |
| magicdnull | 3 | 0.1 |
| faults, netgenexec, make, sh | 6 | 0.0 |
| whole command | | 145.4 |

## Set up and test

On a Debian machine with the tools listed below on PATH and the kit in $PDK_ROOT:

    .ci/run
    make test

`.ci/run` installs the pinned Python packages into build/venv and any missing system package, then runs `make test`, which builds the netlists, the co-simulation library and the sequencer's gate netlist, runs the Python tests and then `signoff run` on each configuration in signoff/ (habra.toml and resonator1.toml). It prints signoff/pending, the CPU time of the sign-off by bench and one verdict for each configuration.

## Required tools

| Tool | Use |
|---|---|
| signoff | the project's sign-off; only a last line of SIGNOFF PASS is signed off |
| ngspice 45 with OSDI and XSPICE d_cosim | every bench |
| xschem | leaf cell netlists |
| Verilator | the sequencer in co-simulation (through ngspice's vlnggen) |
| Yosys with read_slang | the sequencer's gate netlist |
| Magic with the kit's device generators | drawing the first resonator (layout/resonator1.tcl) and its extraction in the sign-off |
| netgen | LVS of the first resonator in the sign-off |
| KLayout | DRC of the first resonator in the sign-off |
| IHP SG13G2 kit in $PDK_ROOT/ihp-sg13g2 | models, standard cells, xschem symbols |
| Python 3.11 with numpy, scipy, pytest and the klayout module (pinned in requirements.txt) | measurement scripts and their tests, the layout plot and the isolation test of the drawn samplers |

## Layout of the repository

| Folder | Contents |
|---|---|
| xschem/ | leaf cells, one .sch and one .sym each |
| spice/ | resonator1, resonator2 and modulator levels |
| rtl/ | the sequencer and its co-simulation wrapper |
| layout/ | the Magic script that draws the first resonator |
| benches/ | ngspice decks |
| scripts/ | measurement code |
| tests/ | tests of the measurement code, with inputs in tests/cases |
| signoff/ | sign-off configuration, the specification's limits and the pending list |
| doc/ | datasheet, design review, design notes, attempt records of missed rows, plots (made by scripts/plot_datasheet.py from signoff run folders) |
