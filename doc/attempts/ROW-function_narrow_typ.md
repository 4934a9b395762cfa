# function_narrow_typ

Row: tone error of the whole modulator in narrow mode at typ, at most 0.5 dB (signoff sim modulator_narrow at typ, schematic, 256 cycles from EN, CNT = 3, bin 56 at 45 degrees, first 32 cycles dropped). Each entry gives the change, the run and the figure. The first three changes were made for other rows or for convergence, and the row was measured after each; the fourth was aimed at this row and met it.

| # | Change | Run | Figure |
|---|---|---|---|
| 1 | CMFB switches made transmission gates (for valid_cm at slow_cold) | signoff sim modulator_narrow --corner typ | 0.2134 dB, met |
| 2 | cmfb node held at VBP during reset (for valid_cm and the OTA input common mode at fast_hot); whole-modulator decks at a node shunt of 1e9 Ohm | signoff sim modulator_narrow at all four corners | 0.6075 dB at typ, missed; 0.07 to 0.61 dB over the corners |
| 3 | whole-modulator decks back to the project's shunt of 1e10 Ohm with a junction gmin of 1e-10 S (convergence at slow_cold and fast_hot) | signoff sim modulator_narrow at all four corners | 0.6031 dB at typ, missed; 0.13 to 0.60 dB over the corners |
| 4 | each first OTA's chopper latched at the CLK falling edge in the middle of its path's hold phase instead of turning 400 ps into the integration phase (design notes, Path asymmetry from the first OTA's chopper) | signoff sim modulator_narrow --corner typ | 0.0374 dB at typ, met |

Analysis so far (numpy, the bit-true loop of the plan's equations with the bench's stimulus): the ideal loop reads under 0.03 dB at every tone phase from 0 to 180 degrees, with or without 1 mV of offset in either path, and started 18 cycles after EN as the circuit is. In run 3 the chop-demodulated bits give per-path Hann-weighted means of -0.131 and 0.451 against -0.131 and 0.488 in run 1, so the miss sits in the path carrying the larger share of the tone and amounts to about two bits in 112. Change 2 acts only while reset is high, yet moves the figure by 0.4 dB, so an error of the circuit that depends on its state at the start of the loop is suspected and not found yet.

Shorter coherent windows of the same bit records (numpy on the saved bits, same tone-power code): run 3 reads 0.16 dB over cycles 32 to 224 but 1.08, 1.51 and 1.42 dB over the windows that start at cycles 64, 96 and 128 and end at 256, where run 1 reads 0.26, 0.22 and 0.12 dB. The miss therefore builds up late in the run rather than at the start, which points at a slow drift after the loop has settled; the benches do not save the nodes that would show it, and a diagnostic run that saves the integrator and common-mode nodes of both paths over the whole record is the next step.

The cause was found with the path fit of the fast-mode bits (the odd path 5.8% low and 8.0 degrees off, an image 22.4 dB below the tone) and a cycle-by-cycle fit of each first integrator's step, which showed a step that depended on the chop state. At exactly fs/4 in narrow mode the image lands on the tone, so the same path asymmetry moved the tone power.
