# design-8

Runs of single benches through `signoff sim` on commit 4964e5a, whose pfd has its reset path on four fins or more a device, with up to seven other simulations sharing the machine's 8 cores.

## pfd-2x-1

The pfd bench at tt, ss and ff, each with the estimated wire loads (cwire 0.15 fF) and with twice them (`--at cwire=0.3e-15`).

| Corner | Wire load | reset_pulse_ps (40 to 60) | lock_offset_ps (±1.5) | enable_error_ps (42 to 70) | CPU seconds |
|---|---|---|---|---|---|
| tt | estimated | 44.48 | −0.74 | 58.87 | 137 |
| tt | doubled | 49.88 | −0.23 | 58.79 | 142 |
| ss | estimated | 50.68 | 0.59 | 58.78 | 141 |
| ss | doubled | 58.52 | 1.34 | 58.51 | 142 |
| ff | estimated | 41.69 | −1.07 | 58.70 | 136 |
| ff | doubled | 45.40 | −0.71 | 58.63 | 143 |

Before the change (commit 8bd39e9) the same bench gave 58.77, 71.01 and 51.44 ps of reset pulse with twice the wire loads at tt, ss and ff, and a lock offset of 2.18 ps at ss, so two pfd rows failed there. With the fault pfd_reset_resistor planted in a copy (2.9 kohm for 29 kohm) the bench gave 30.64 ps at tt, under the row's 40 ps.

## bandwidth-pfd-1

The bandwidth bench (loop part of the model bench) on the same commit at tt, ss and ff, because the model takes the pfd's reset pulse and offset from its own pfd deck.

| Corner | bandwidth_min_mhz | bandwidth_max_mhz | gain_max | CPU seconds |
|---|---|---|---|---|
| tt | 29.44 | 39.62 | 0.181 | 202 |
| ss | 17.71 | 23.22 | 0.154 | 145 |
| ff | 59.68 | 78.80 | 0.432 | 170 |

Only pfd_reset_s and pfd_offset_s differ from check-7's parameter file at ff (41.8 against 44.8 ps, −0.78 against −1.17 ps), and the highest bandwidth at ff rose from 75.44 to 78.80 MHz against the row's 80. The rise therefore comes from those two parameters alone. How the model's settling fit at ff and 0.875 GHz, where the gain per period is 0.43, depends on them was not traced.

## deck-length-1

With twice the wire loads at ss, two decks of the model bench stopped short of their edges, so every bench that runs the model bench failed there: the lock-window deck, whose drifting copies reached 41 ps while the window at ss had grown to about 48 ps, and the trim deck, whose slowest fall codes (27 to 31) reached the combiner's clear input after the 1.3 ns run ended. Commits 4bd87f1 and 82fb710 run the lock-window deck out to 65 ps and the trim deck to 1.5 ns. The decks of check-8's model bench at ss, run again by hand with only those lengths changed, gave every window sample and all 32 trim delays as in check-8, to the printed digit, in about 100 s of CPU together. The decks at tt and ff were not run again this way. At ss with twice the wire loads the longer lock-window deck gave the late copy leaving the window between 50 and 53 ps and the early copy between 44 and 47 ps.

## post-8

The model bench at tt and ss on commit 82fb710's decks (the working tree of commit 0293739 and later, which change only documents after it), through `signoff sim` with the machine shared by one other bench. Both wrote parameter files equal line for line to check-8's, so the longer lock-window and trim decks change no figure with the estimated wire loads: bandwidth 29.44 to 39.62 MHz at tt and 17.71 to 23.22 MHz at ss, lock time 0.244 and 0.254 µs, calibration time 6.84 µs at both. CPU time 942 and 885 s, wall time 588 and 585 s.

The loop bench at ff on the same tree, with the ff preset now holding the model's codes of check-8 (21 17 15 15 17 13 11 15), used its preset (preset_codes_used 1) and ran beside the model, so it took 2230 s of wall time against 4477 s in check-8, for 3143 s of CPU. Its figures equal check-8's: lock error 0.136 ps, start error 61.96 ps, static phase error 3.65 ps, duty 49.31 to 50.91%, power 2.016 mW, model agreement 12.76%.
