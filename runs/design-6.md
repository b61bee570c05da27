# design-6

Runs of single benches through `signoff sim`, each with a scratch configuration, on the circuits that check-6 then ran whole: delay stages sixteen times wider, line_bias eight times with a pump mirror of 19 fins, trim lines with five times the load weights, the second detector design, and supply meters in sendclock_core. Up to ten benches shared the machine's 8 cores, so the CPU times are high. The line and trim figures come from runs of the same circuit files in a copy of the tree (mismatch-3 in runs/mismatch.md). The model figures were computed by the model (`build/bin/model PARAMETERS bandwidth` and `start`) on the parameter file that each corner's loop run measured.

## Line and trims

| Figure | tt | ss | ff |
|---|---|---|---|
| line: fout_min_ghz, fout_max_ghz | 1.987, 8.32 | 1.598, 6.63 | 2.713, 11.12 |
| line: band_overlap_min_pct | 14.24 | 9.15 | 17.44 |
| line: CPU seconds | 418 | 395 | 582 |
| trim: range_min_ps (sharp input) | 19.09 | 21.71 | 17.50 |
| trim: CPU seconds | 162 | 157 | 172 |

## Model

| Figure | tt | ss | ff |
|---|---|---|---|
| bandwidth_min_mhz, bandwidth_max_mhz | 29.52, 39.79 | 17.70, 23.23 | 58.91, 75.44 |
| gain_max | 0.181 | 0.154 | 0.418 |
| lock_time_us | 0.244 | 0.255 | 0.233 |
| calibration_time_us | 7.59 | 7.59 | 1.37 |
| period error of the model's own calibration at 0.875 and 1.25 GHz (ps) | 1.14, 1.15 | 0.99, 0.93 | 0.98, 0.98 |

The calibration times of 7.59 µs at tt and ss are those of calibrations that ran to the 48-round end at 0.875 GHz. A separate model bench at ff stopped at its 20-minute time-out with ten benches on the machine, and the model bench's time-out is now 40 minutes. With the pump mirror of 9 fins (the fault pump_mirror_fins) the model bench gave a bandwidth_min of 8.85 MHz at ss, and at ff it too reached the 20-minute time-out.

## Mismatch and detector

mismatch-4 (runs/mismatch.md): period error 1.74, 1.64 and 2.16 ps after calibration at tt, ss and ff. The detector's mismatch bench gave a worst residual of 0.300 ps at ss and 0.139 ps at ff, in 694 and 928 s of CPU. The duty bench decided 0 and 0 at ss and 1 and 1 at ff for a duty error of +1% and −1%, in 437 and 454 s (runs/detector.md). The stepping-code bench is trim_step-2 (runs/trim_step.md).

## Loop at ss after check-6

With the ss preset at 0.399 V the loop bench at ss gave start_error_ps 59.94, lock_error_ps 2.55, static_phase_error_ps 2.27, duty 49.59 to 51.06%, power 1.166 mW and step_mismatch_pct 46.35 (time constants 8.27 ns on transistors and 8.46 ns in the model), in 3141 s of CPU. A first pair of loop runs at tt and ss in design-6 reached the bench's old 60-minute time-out with the machine loaded, and the ff run gave the same figures as check-6.
