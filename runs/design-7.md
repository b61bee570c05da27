# design-7

Runs of single benches through `signoff sim` on commit 1b17afd and its working tree before it, on the circuits of check-6, while up to seven other simulations shared the machine's 8 cores. They check the model bench split into its loop part and the rest, with its decks in three lanes, and the benches that now start from the loop part.

| Bench | Corner | Figures | Run seconds | CPU seconds |
|---|---|---|---|---|
| bandwidth (loop part of the model bench) | tt | bandwidth_min_mhz 29.52, bandwidth_max_mhz 39.79 | 111 | 178 |
| bandwidth | ss | bandwidth_min_mhz 17.70, bandwidth_max_mhz 23.23 | 87 | 155 |
| model (whole, three lanes) | tt | bandwidth 29.52 to 39.79 MHz, lock_time_us 0.244, calibration_time_us 7.59, codes at 1.25 GHz 22 18 16 18 16 14 10 14 | 947 | 1036 |
| supply (loop part, trims at mid-code) | tt | jitter_pp_ps 9.14 (9.13 with the model's codes in check-6) | 1030 | 1008 |
| noise (loop part) | ss | rj_ps 0.233, largest share the line stages (42.3%) | 865 | 847 |
| flow | none | setup slack 0.688 and 0.972 ns, hold slack 0.064 and 0.019 ns, 0 route violations, 318.5 µm², 214.6 µW | 1385 | 1586 |

The bandwidth figures agree with those of the whole model bench in design-6 to the printed digit. Its first run at tt ran the model binary of the commit before the split, which asked for the trim table that the loop part does not measure, so its figures above come from the same parameter file run again by the rebuilt binary. The supply bench's CPU time fell from 1736 s (check-6) to 1008 s and the noise bench's to 847 s, because neither runs the detector, trim and edge decks any more. The flow bench spent 950 s of its 1385 s in detailed routing.

With the pump-mirror fault (9 fins for 19) planted in a copy of the tree, the bandwidth bench gave bandwidth_min_mhz 8.85 at ss, under the 10 MHz of its row, and 26.7 MHz at ff, in about 120 s a corner.

The model bench's decks took, in seconds of wall time under that load: edges 244, sweep 218 (its first attempt at a 10 ps largest step stops at tt, and it runs again at 5 ps), detector slots 196, 190, 168, 139 and 130, trim 141, comparator 121, race 63, lockdet 41, refmon 27, the others under 20.

## integ-1

Runs through `signoff sim` in a scratch tree: commit 1b17afd merged with the trim registers (commits 3f3a467 to ead0fe2) and the first form of the logic's code update protocol (commits up to 5c588b8), the circuits and the round of 35 logic cycles with 42 rounds that check-7 then ran. Up to eight other simulations shared the machine.

| Bench | Corner | Figures | Run seconds | CPU seconds |
|---|---|---|---|---|
| loop | tt | start_error_ps 67.65, lock_error_ps 1.71, static_phase_error_ps 2.20, duty 49.02 to 50.71%, power_mw 1.52, step_mismatch_pct 18.46 (time constants 5.10 ns on transistors, 4.32 ns in the model) | 4205 | 4447 |
| mismatch | tt | period_error_before_ps 7.34, period_error_ps 1.94, duty 49.33 to 50.73%, code_margin_min 7 | 1061 | 1421 |
| mismatch | ss | period_error_before_ps 8.55, period_error_ps 2.38, duty 48.88 to 51.20%, code_margin_min 7 | 1159 | 1376 |
| mismatch | ff | period_error_before_ps 7.59, period_error_ps 1.64, duty 49.27 to 50.51%, code_margin_min 4 | 1112 | 1471 |

The model's codes at tt (20 18 16 16 18 14 12 16) were not the loop's preset, so the transistor loop ran again after the model bench (816 s), and its own run took 3385 s against 2481 s in check-6. The eight trim registers, 88 devices each, add about a third to the loop deck's devices. The loop presets now hold the codes of this calibration at tt and ss (ff's are unchanged). The period error after calibration rose at ss from 1.64 ps (mismatch-4) to 2.38 ps, because the calibrations there run to the round limit in a limit cycle of period four and now stop at round 42, not 48.

## noise-fix-1

The noise bench at ss on commit 9b9bb32 with the .noise deck of the trim output stage as it was before the trim registers (no dummy clock input on the output), through `signoff sim` while check-7 ran: rj_ps 0.2324, shares line stages 42.3%, line bias 38.6%, pump 15.8%, trims 0.92%, combiner 1.97%, buffer 0.36%, in 824 s of wall time and 762 s of CPU.

## line-ff-1

The line bench at ff on commit 4e0601b through `signoff sim`, while check-7 ran its faults: fout_min_ghz 2.713, fout_max_ghz 11.124, band_overlap_min_pct 17.44, fast-hot lowest output 3.234 GHz and overlap 10.79%, slowest band 1474.2 ps, fastest band 359.6 ps, hold distances 3.64 and 3.73%, every line row met, in about 9.5 minutes of wall time. The figures equal design-6's on the circuits before the trim registers.
