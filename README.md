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

RESULTS_TABLE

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
| IHP SG13G2 kit in $PDK_ROOT/ihp-sg13g2 | models, standard cells, xschem symbols |
| Python 3.11 with numpy, scipy and pytest (pinned in requirements.txt) | measurement scripts and their tests |

## Layout of the repository

| Folder | Contents |
|---|---|
| xschem/ | leaf cells, one .sch and one .sym each |
| spice/ | resonator1, resonator2 and modulator levels |
| rtl/ | the sequencer and its co-simulation wrapper |
| benches/ | ngspice decks |
| scripts/ | measurement code |
| tests/ | tests of the measurement code, with inputs in tests/cases |
| signoff/ | sign-off configuration, the specification's limits and the pending list |
| doc/ | datasheet, design review, design notes, plots |
