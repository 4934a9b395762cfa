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

Figures from ngspice on the leaf-cell schematics with estimated wire loads (no extracted layout yet), each from a `signoff sim` run of its bench at the corner named, on the design as committed. The sign-off in CI runs every row again and prints its own figures. Corners: typ (tt, 1.2 V, 27 C), slow_cold (ss, 1.08 V, -40 C), slow_hot (ss, 1.08 V, 85 C), fast_hot (ff, 1.32 V, 85 C).

| Row | Limit | typ | slow_cold | slow_hot | fast_hot | Run |
|---|---|---|---|---|---|---|
| function_fast_typ, function_fast: tone error, fast mode | 0.5 dB at typ, 1 dB | 0.237 | 0.049 | 0.074 | 0.406 | modulator_fast |
| function_narrow_typ, function_narrow: tone error, narrow mode | 0.5 dB at typ, 1 dB | 0.603, missed (pending) | 0.145 | 0.131 | 0.176 | modulator_narrow |
| power_fast | 7 mW at typ | 0.898 | 0.699 | 0.765 | 1.114 | modulator_fast |
| power_narrow | 3 mW at typ | 0.491 | 0.382 | 0.422 | 0.617 | modulator_narrow |
| ota_pm | 60 deg min | 71.1 | 66.8 | 72.6 | 71.0 | stability |
| ota_cm_pm | 60 deg min | 89.0 | 84.5 | 88.3 | 88.9 | stability |
| valid_time | 1 us | 0.789 | 0.789 | 0.789 | 0.789 | startup |
| valid_cm | 10 mV | 2.71 | 4.01 | 2.80 | 1.54 | startup |
| valid_bias | 1 % | 0.074 | 0.168 | 0.114 | 0.047 | startup |
| valid_input_cm (project row) | 25 mV | 1.92 | 8.10 | 2.24 | 4.62 | startup |
| powerdown | 5 uA at fast_hot | | | | 2.99 | powerdown |
| headroom | 400 Ohm at slow_cold | | 109.7 | | | headroom |
| sndr_fast, sndr_narrow, image, agreement_fast, agreement_narrow | | pending | | | | the model and the image bench are not built |
| logic_bench, logic_reset, logic_setup, logic_hold, logic_route | | pending | | | | the sequencer's own benches and flow are not built |

Rows not yet met or not yet built are listed with their reasons in signoff/pending, which CI prints. The CPU time of the sign-off is printed by `.ci/run`: `.ci/run` on a fresh clone of this design's commit (before this paragraph was updated) took 192.3 core-minutes in 29.9 minutes on 8 cores, inside the plan's budget of 200, and gave the same figures as the table. A single whole-modulator run is still over its budget of 10 core-minutes (design notes, Budgets not met).

## Set up and test

On a Debian machine with the tools listed below on PATH and the kit in $PDK_ROOT:

    .ci/run
    make test

`.ci/run` installs the pinned Python packages into build/venv and any missing system package, then runs `make test`, which builds the netlists, the co-simulation library and the sequencer's gate netlist, runs the Python tests and then `signoff run signoff/habra.toml`. It prints signoff/pending and the CPU time of the sign-off run.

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
