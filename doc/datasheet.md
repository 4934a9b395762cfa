# HABRA datasheet

HABRA is a fourth-order switched-capacitor bandpass sigma-delta modulator for a duty-cycled IF receiver on IHP SG13G2. It converts a differential IF of 0.8 V peak differential full scale into a 1-bit stream at fs with its noise notch at fs/4. The loop is a second-order lowpass loop mapped by z^-1 -> -z^-2 and built as two interleaved paths at fs/2, each a pair of chopped integrators, sharing the input, the references and one comparator. The first OTA of each path is chopper-stabilised so that its offset leaves the band.

Every figure below names the run that produced it and says whether it comes from the extracted layout of the first resonator (capacitance only, every other block from its schematic) or from the schematics alone. The real-number model that will give the SNDR and image figures is not built yet, but the drawn core's fs/4 spur already bounds the fast SNDR (Peak SNDR row below).

## Operating conditions

| Parameter | Value |
|---|---|
| Supply | 1.08 V to 1.32 V, sg13_lv devices only |
| Temperature | -40 C to 85 C |
| Full scale | 0.8 V peak differential, input common mode 0.55 V |
| References | VREFP 0.95 V, VREFN 0.15 V, VCM 0.55 V, each decoupled inside by about 10 pF |
| Bias | 10 uA into IBIAS |
| Fast mode (MODE high) | fs = 80 MHz, 1.25 MHz band at 20 MHz |
| Narrow mode (MODE low) | fs = 42.8 MHz, 200 kHz band at 10.7 MHz, half the OTA bias |

## Pins

| Pin | Direction | Function |
|---|---|---|
| VDD, VSS | supply | |
| INP, INN | analog in | differential IF input |
| VREFP, VREFN | reference in | DAC references |
| VCM | reference in | input and output common mode |
| IBIAS | current in | bias current; sunk to VSS while EN is low, so the source's 10 uA keeps flowing through the IP unless the source is turned off with EN |
| CLK | digital in | sampling clock at fs; every sampling instant is a rising edge |
| EN | digital in | high runs the modulator, low powers it down |
| MODE | digital in | high fast mode, low narrow mode |
| CNT[3:0] | digital in | valid delay setting |
| BS | digital out | output bit, changes after the CLK rising edge |
| VALID | digital out | the output is settled; after a MODE change it stays high until the third rising CLK edge (Power-up) |

## Power-up

EN passes a two-flop synchroniser. The sequencer then holds the resonators in reset for 16 cycles, with each integration capacitor's input plate at VCMI and its output plate at VCM, and raises VALID after 8 (CNT+1) further cycles in fast mode or 4 (CNT+1) in narrow mode. A change of MODE while EN is high restarts the sequence: VALID falls at the third rising CLK edge after the change (two synchroniser stages, then the restart; Icarus runs of the sequencer's RTL and of its Yosys netlist), while the bias follows MODE at once, so the bits of those cycles are flagged valid with the bias away from its final value. Change MODE with EN low. EN low turns every bias off, sinks IBIAS to VSS, resets the clock dividers and holds the sequencer.

## Measured figures

The specification rows come from the sign-off of `.ci/run` on a fresh clone of the design (commit 45986b0), with the first resonator's extracted layout. Corners: typ (tt, 1.2 V, 27 C), slow_cold (ss, 1.08 V, -40 C), slow_hot (ss, 1.08 V, 85 C), fast_hot (ff, 1.32 V, 85 C). The stability and headroom benches hold no first resonator, so their figures are schematic.

### Specification rows

| Parameter | Limit | typ | slow_cold | slow_hot | fast_hot | Bench |
|---|---|---|---|---|---|---|
| Tone error, fast mode, -6 dBFS at 20.357 MHz (dB) | 0.5 at typ, 1 | 0.246 | 0.359 | 0.402 | 0.295 | modulator_fast, extracted |
| Tone error, narrow mode, -6 dBFS at 10.7 MHz (dB) | 0.5 at typ, 1 | 0.212 | 0.219 | 0.267 | 0.289 | modulator_narrow, extracted |
| Image below the tone, fast mode (dB, project row) | 40 min | 54.5 | 56.2 | 44.7 | 52.6 | modulator_fast, extracted |
| Power, fast mode, tone applied (mW) | 7 at typ | 0.990 | 0.775 | 0.843 | 1.225 | modulator_fast, extracted |
| Power, narrow mode, tone applied (mW) | 3 at typ | 0.541 | 0.423 | 0.463 | 0.676 | modulator_narrow, extracted |
| OTA phase margin, worst case (deg) | 60 min | 71.1 | 66.8 | 72.6 | 71.0 | stability, schematic |
| OTA common-mode phase margin, worst case (deg) | 60 min | 89.0 | 84.5 | 88.3 | 88.9 | stability, schematic |
| First OTAs' phase margin inside the first resonator (deg) | 60 min | 84.0 | 79.0 | 85.5 | 83.5 | core_stability, extracted; 79.1 at ss, 1.08 V, -40 C, bcs passives |
| VALID after EN, CNT = 3, fast / narrow (us) | 1 | 0.622 / 0.789 | 0.622 / 0.789 | 0.622 / 0.789 | 0.622 / 0.789 | modulator benches, extracted |
| Output common-mode error at VALID, fast / narrow (mV, read as below the table) | 10 | 1.74 / 0.57 | 4.44 / 2.10 | 2.41 / 0.93 | 0.71 / 1.71 | modulator benches, extracted |
| Bias error at VALID, fast / narrow (%, read as below the table) | 1 | 0.41 / 0.45 | 0.51 / 0.48 | 0.43 / 0.23 | 0.35 / 0.29 | modulator benches, extracted |
| Power-down current, EN low, clock stopped (uA, counted as below the table) | 5 at fast_hot | | | | 3.07 | powerdown, extracted |
| Sampler on-resistance over VCM +- 0.4 V (Ohm) | 400 at slow_cold | | 109.7 | | | headroom, schematic |
| Peak SNDR, fast / narrow; image rejection | 54 / 66 dB; 40 dB | not yet measured; fast mode is bounded by the drawn core's nominal fs/4 spur of -57.0 dBFS at typ (offset bench, extracted), which lies in the band and leaves at most 51 dB at -6 dBFS, so a tone must stand above -3 dBFS before the spur alone allows 54 dB | | | | the model and image benches are not built |

Common-mode and bias errors are means over one path cycle (two CLK periods) from VALID against the same mean over the last path cycle of the run, with the tone of the function row; a tone off fs/4 moves both with its beat, and single end-of-phase samples of the common mode move with the bits. The power-down figure counts the current into VDD, VREFP, VREFN and VCM (the inputs are held at VCM); the bias source keeps driving its 10 uA into IBIAS, which the power-down device passes to VSS, so about 13 uA flows through the IP while the source stays on.

### Design figures

| Parameter | Value | Bench |
|---|---|---|
| OTA input common-mode error at VALID, fast / narrow (project rows, 25 mV) | 13.26 / 13.85 mV typ, 10.10 / 4.33 slow_cold, 5.75 / 10.77 slow_hot, 12.16 / 17.76 fast_hot | modulator benches, extracted, sign-off above |
| Bias error at reset release, fast / narrow | 1.97 / 2.07% typ, 1.74 / 0.63% slow_cold, 1.84 / 1.96% slow_hot, 2.46 / 2.72% fast_hot | modulator benches, extracted, sign-off above |
| Peak integrator outputs at -6 dBFS, fast mode, typ | w1 0.376 V, w2 0.239 V differential | modulator_fast, extracted, sign-off above |
| OTA differential gain, centre / lowest at the swing edge | 43.7 / 39.6 dB typ, 41.3 / 33.9 dB slow_hot | stability, schematic, sign-off above |
| OTA supply current, stage 1 / stage 2 | 161 / 82 uA fast mode, 82 / 42 uA narrow mode, typ | stability, schematic, sign-off above |
| Residual offset per path after chopping, nominal devices | 0.990 mV (path A), 0.553 mV (path B), fs/4 spur -57.0 dBFS at typ | signoff sim offset --corner typ on commit 45986b0, extracted |
| Residual offset per path at the loop input, ten mismatch samples | 0.63 mV rms per path in fast mode, largest 1.33 mV; fs/4 spur estimates up to -54.8 dBFS | signoff sim path_mismatch --corner typ --samples 10, schematic (design notes, Path mismatch) |
| Comparator decision for 1 mV | 0.829 ns at slow_cold | signoff sim comparator at slow_cold, schematic |

## Plots

![Bit-stream spectra at typ](plots/spectrum_typ.png)

The spectra are those of the 224 samples that the function rows judge (sign-off above, typ, first resonator extracted), drawn by scripts/plot_datasheet.py. A 224-sample record resolves the band in only a few bins, so these plots show the tone and the noise shaping, not the SNDR.

![Sampler on-resistance at slow_cold](plots/headroom_slow_cold.png)

The sampler's on-resistance across VCM +- 0.4 V at slow_cold (schematic, the headroom run of the sign-off above).
