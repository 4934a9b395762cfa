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

Figures from ngspice, each from the sign-off run of `.ci/run` on a fresh clone of this design, with the first resonator simulated from its extracted layout (capacitance only) and every other block from its schematic. Corners: typ (tt, 1.2 V, 27 C), slow_cold (ss, 1.08 V, -40 C), slow_hot (ss, 1.08 V, 85 C), fast_hot (ff, 1.32 V, 85 C); core_pm also runs at ss, 1.08 V, -40 C with bcs passives. The stability and headroom benches hold no first resonator, so ota_pm, ota_cm_pm and headroom are schematic figures. The margin is the distance of the worst corner from the limit, negative where the row is missed. A missed row stands in signoff/pending with its reason.

| Row | Limit | typ | slow_cold | slow_hot | fast_hot | Margin | Bench |
|---|---|---|---|---|---|---|---|
| function_fast_typ | 0.5 dB at typ | 0.279 |  |  |  | 0.221 dB | modulator_fast |
| function_fast | 1 dB | 0.279 | 0.391 | 0.425 | 0.305 | 0.575 dB | modulator_fast |
| function_narrow_typ | 0.5 dB at typ | 0.234 |  |  |  | 0.266 dB | modulator_narrow |
| function_narrow | 1 dB | 0.234 | 0.259 | 0.291 | 0.297 | 0.703 dB | modulator_narrow |
| image_transistors_fast (project row) | at least 40 dB | 50.4 | 45.8 | 51.5 | 45.4 | 5.4 dB | modulator_fast |
| power_fast | 7 mW at typ | 0.991 |  |  |  | 6.009 mW | modulator_fast |
| power_narrow | 3 mW at typ | 0.541 |  |  |  | 2.459 mW | modulator_narrow |
| ota_pm | at least 60 deg | 71.1 | 66.8 | 72.6 | 71.0 | 6.8 deg | stability |
| ota_cm_pm | at least 60 deg | 89.0 | 84.5 | 88.3 | 88.9 | 24.5 deg | stability |
| valid_time_fast | 1 us | 0.622 | 0.622 | 0.622 | 0.622 | 0.378 us | modulator_fast |
| valid_time_narrow | 1 us | 0.789 | 0.789 | 0.789 | 0.789 | 0.211 us | modulator_narrow |
| valid_cm_fast | 10 mV | 13.75 (missed) | 8.57 | 18.82 (missed) | 19.17 (missed) | -9.17 mV | modulator_fast |
| valid_cm_narrow | 10 mV | 1.92 | 4.59 | 5.35 | 1.79 | 4.65 mV | modulator_narrow |
| valid_bias_fast | 1 % | 2.95 (missed) | 3.87 (missed) | 3.08 (missed) | 2.27 (missed) | -2.87 % | modulator_fast |
| valid_bias_narrow | 1 % | 2.87 (missed) | 4.69 (missed) | 1.31 (missed) | 1.80 (missed) | -3.69 % | modulator_narrow |
| valid_input_cm_fast (project row) | 25 mV | 5.93 | 14.41 | 20.18 | 9.36 | 4.82 mV | modulator_fast |
| valid_input_cm_narrow (project row) | 25 mV | 14.41 | 9.02 | 3.41 | 7.15 | 10.59 mV | modulator_narrow |
| powerdown | 5 uA at fast_hot |  |  |  | 3.08 | 1.92 uA | powerdown |
| headroom | 400 Ohm at slow_cold |  | 109.7 |  |  | 290.3 Ohm | headroom |
| core_pm (first resonator, extracted) | at least 60 deg | 83.3 | 78.4 | 84.7 | 82.9 | 18.4 deg | core_stability |

The start-up rows valid_cm_fast, valid_bias_fast and valid_bias_narrow are missed on the extracted core, although the schematic meets them (2.14 mV, 0.106% and 0.019% at typ, signoff sim modulator_fast modulator_narrow --corner typ --schematic). The first drawing couples one side of several differential nets onto the bias and reference lines far more than the other, so the tone's beat against fs/4 moves the common mode and the bias at VALID (design notes, Whole modulator). The rows of the model, of the image and of the sequencer's own benches are not built yet and are listed in signoff/pending.

### Schematic and extracted core

Each pair of figures comes from the same bench at typ, nominal devices. The extracted column comes from the sign-off above and from `signoff sim signoff/habra.toml offset path_mismatch --corner typ`; the schematic column from `signoff sim signoff/habra.toml modulator_fast modulator_narrow offset --corner typ --schematic` and, for the path mismatch and core_pm, from the runs in the design notes (Path mismatch, Core stability).

| Figure | Schematic | Extracted | Run |
|---|---|---|---|
| core_pm, worst network and mode | 81.1 deg | 83.3 deg | core_stability |
| tone error, fast mode | 0.032 dB | 0.279 dB | modulator_fast |
| tone error, narrow mode | 0.041 dB | 0.234 dB | modulator_narrow |
| image below the tone, fast mode | 46.4 dB | 50.4 dB | modulator_fast |
| path gain, B against A, fast and narrow | +0.015%, +0.003% | -0.18%, -0.37% | path_mismatch, nominal |
| sampling skew, B against A, fast and narrow | +0.01 ps, +0.14 ps | +0.97 ps, -0.91 ps | path_mismatch, nominal |
| residual offset at the loop input, paths A and B, fast | +0.008 mV, +0.001 mV | 0.31 mV, 2.98 mV | path_mismatch, nominal |
| residual offset, paths A and B, and fs/4 spur | 0.000 mV, 0.000 mV, below -200 dBFS | 0.548 mV, 2.482 mV, -50.0 dBFS | offset, nominal |

### CPU time

Two runs of `.ci/run` on fresh clones of this design, with the same circuits and benches and identical figures, took 129.7 core-minutes in 19.5 minutes (commit 6714b83) and 166.5 core-minutes in 24.1 minutes (commit 85b1b36) on this machine's 8 cores, both inside the plan's budget of 200 core-minutes; the CPU time of the same runs varies by about a quarter from one run to the next. By bench, in the second run:

| Bench or step | Processes | Core-minutes |
|---|---|---|
| habra: modulator_fast | 4 | 81.0 |
| habra: modulator_narrow | 4 | 75.5 |
| habra: stability | 4 | 4.1 |
| resonator1: core_stability | 5 | 2.2 |
| habra: powerdown | 1 | 1.8 |
| python3 | 12 | 0.7 |
| klayout.bin | 3 | 0.5 |
| run: headroom | 1 | 0.2 |
| habra: headroom | 1 | 0.2 |
| magicdnull | 3 | 0.1 |
| faults, xschem, make, sh | 8 | 0.0 |
| whole command | | 166.5 |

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
