# HABRA datasheet

HABRA is a fourth-order switched-capacitor bandpass sigma-delta modulator for a duty-cycled IF receiver on IHP SG13G2. It converts a differential IF of 0.8 V peak differential full scale into a 1-bit stream at fs with its noise notch at fs/4. The loop is a second-order lowpass loop mapped by z^-1 -> -z^-2 and built as two interleaved paths at fs/2, each a pair of chopped integrators, sharing the input, the references and one comparator. The first OTA of each path is chopper-stabilised so that its offset leaves the band.

Every figure below names the run that produced it. Figures marked schematic come from ngspice on the leaf-cell schematics with estimated wire loads; nothing here comes from an extracted layout, and the real-number model that will give the SNDR and image figures is not built yet.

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
| IBIAS | current in | bias current, sunk to VSS in power-down |
| CLK | digital in | sampling clock at fs; every sampling instant is a rising edge |
| EN | digital in | high runs the modulator, low powers it down |
| MODE | digital in | high fast mode, low narrow mode |
| CNT[3:0] | digital in | valid delay setting |
| BS | digital out | output bit, changes after the CLK rising edge |
| VALID | digital out | the output is settled |

## Power-up

EN passes a two-flop synchroniser. The sequencer then holds the resonators in reset for 16 cycles, with each integration capacitor's input plate at VCMI and its output plate at VCM, and raises VALID after 8 (CNT+1) further cycles in fast mode or 4 (CNT+1) in narrow mode. A change of MODE while EN is high restarts the sequence. EN low turns every bias off, sinks IBIAS to VSS, resets the clock dividers and holds the sequencer.

## Measured figures

Each figure comes from a `signoff sim` run of the named bench at the named corner, on the schematics (no extracted layout). Corners: typ (tt, 1.2 V, 27 C), slow_cold (ss, 1.08 V, -40 C), slow_hot (ss, 1.08 V, 85 C), fast_hot (ff, 1.32 V, 85 C).

### Specification rows

| Parameter | Limit | typ | slow_cold | slow_hot | fast_hot | Bench |
|---|---|---|---|---|---|---|
| Tone error, fast mode, -6 dBFS at 20.357 MHz | 0.5 dB at typ, 1 dB | 0.237 | 0.049 | 0.074 | 0.406 | modulator_fast |
| Tone error, narrow mode, -6 dBFS at 10.7 MHz | 0.5 dB at typ, 1 dB | 0.603, missed (pending) | 0.145 | 0.131 | 0.176 | modulator_narrow |
| Power, fast mode, tone applied (mW) | 7 at typ | 0.898 | 0.699 | 0.765 | 1.114 | modulator_fast |
| Power, narrow mode, tone applied (mW) | 3 at typ | 0.491 | 0.382 | 0.422 | 0.617 | modulator_narrow |
| OTA phase margin, worst case (deg) | 60 min | 71.1 | 66.8 | 72.6 | 71.0 | stability |
| OTA common-mode phase margin, worst case (deg) | 60 min | 89.0 | 84.5 | 88.3 | 88.9 | stability |
| VALID after EN, CNT = 3, fast / narrow (us) | 1 | 0.622 / 0.789 | 0.622 / 0.789 | 0.622 / 0.789 | 0.622 / 0.789 | startup |
| Output common-mode error at VALID (mV) | 10 | 2.71 | 4.01 | 2.80 | 1.54 | startup |
| Bias error at VALID (%) | 1 | 0.074 | 0.168 | 0.114 | 0.047 | startup |
| Power-down current, bias source on (uA) | 5 at fast_hot | | | | 2.99 | powerdown |
| Sampler on-resistance over VCM +- 0.4 V (Ohm) | 400 at slow_cold | | 109.7 | | | headroom |
| Peak SNDR, fast / narrow; image rejection | 54 / 66 dB; 40 dB | not yet measured | | | | the model and image benches are not built |

### Design figures

| Parameter | Value | Bench |
|---|---|---|
| OTA input common mode error at VALID (project row, 25 mV) | 1.9 mV typ, 8.1 mV slow_cold, 2.2 mV slow_hot, 4.6 mV fast_hot | startup |
| Bias error at reset release | 2.25% typ, 0.76% slow_cold, 1.98% slow_hot, 2.87% fast_hot | startup |
| Peak integrator outputs at -6 dBFS, fast mode, typ | w1 0.387 V, w2 0.206 V differential | modulator_fast |
| OTA differential gain, centre / swing edge | 43.7 / 39.6 dB typ, down to 41.3 / 33.9 dB at slow_hot | stability |
| OTA supply current, stage 1 / stage 2 | 161 / 82 uA fast mode, 82 / 42 uA narrow mode, typ | stability |
| Residual offset per path after chopping, five mismatch samples | 0.47 mV (path A) and 0.85 mV (path B) standard deviation; fs/4 spur -70.8 to -55.9 dBFS | offset, typ |
| Comparator decision for 1 mV | 1.105 ns at slow_cold | comparator |

## Plots

![Bit-stream spectra at typ](plots/spectrum_typ.png)

The spectra are those of the 224 samples that the function rows judge (schematic, signoff sim modulator_fast and modulator_narrow at typ, the runs of the table above). A 224-sample record resolves the band in only a few bins, so these plots show the tone and the noise shaping, not the SNDR.

![Sampler on-resistance at slow_cold](plots/headroom_slow_cold.png)

The sampler's on-resistance across VCM +- 0.4 V at slow_cold (schematic, signoff sim headroom at slow_cold, the run of the table above).
