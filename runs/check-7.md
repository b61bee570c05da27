# check-7

`bash .ci/run` on a clean clone of commit 6e788b8, with an empty HOME, CI=true and a copy of the shared folder beside it, on this machine's 8 cores, started at 12:54 with nothing else running after its first ten minutes apart from two single benches (noise-fix-1 in runs/design-7.md and a line bench at ff). It built the measurement program, the loop model and the Verilated logic, passed the unit tests, the RTL lint and synthesis, and ran `signoff run signoff/sendclock.toml`. Its spec check passed 60 of 75 items in 5314 s and failed on two things, both mended after it (below). The figures are from the schematic, the model rows from the model with its parameters measured at the same corner.

## What failed and how it was mended

- random_jitter gave 8.7e9 ps at ss. The .noise deck of a trim line's output stage carried the new dummy register clock input, and one of its bias points gave a flat 7.08 in place of about 2.6e-12. Commit e7eda11 takes the dummy out of that deck, and the noise bench at ss then gave 0.2324 ps (noise-fix-1, runs/design-7.md). The rest of the configuration was not rerun with it.
- The line bench at ff passed its 20-minute time-out with the machine loaded by three loop runs and nine model benches in three lanes each, so every line row at ff gave no value. Commit 4e0601b gives the line bench 45 minutes, the loop bench 110 and the race sweep 30.

## Loop bench

| Figure | tt | ss | ff |
|---|---|---|---|
| start_error_ps (at least 50) | 67.65 | 60.46 | 61.95 |
| lock_error_ps (at most 5) | 1.71 | 2.56 | 0.15 |
| static_phase_error_ps (at most 8) | 2.20 | 2.27 | 3.73 |
| duty_min_pct, duty_max_pct (46.5 to 53.5) | 49.02, 50.71 | 49.04, 50.73 | 49.94, 50.36 |
| power_mw (tt at most 20) | 1.52 | | 2.01 |
| step_mismatch_pct (at most 20) | 18.46 | 45.63 | 12.89 |
| transistor loop seconds | 4135 | 4570 | 3817 |
| bench CPU seconds | 4068 | 4383 | 3839 |

Every corner ran on the preset codes, which were the model's. model_agreement at ss stays on the pending list.

## Other benches

| Figure | tt | ss | ff |
|---|---|---|---|
| model: bandwidth_min_mhz, bandwidth_max_mhz | 29.52, 39.79 | 17.70, 23.23 | 58.91, 75.44 |
| model: lock_time_us, calibration_time_us | 0.244, 6.84 | 0.255, 6.84 | 0.233, 1.24 |
| model: CPU seconds | 1018 | 952 | 982 |
| bandwidth: bandwidth_min_mhz, bandwidth_max_mhz, CPU seconds | 29.52, 39.79, 201 | 17.70, 23.23, 145 | 58.91, 75.44, 163 |
| mismatch: period_error_before_ps, period_error_ps | 7.34, 1.94 | 8.55, 2.38 | 7.59, 1.64 |
| mismatch: duty after calibration (%) | 49.33 to 50.73 | 48.88 to 51.20 | 49.27 to 50.51 |
| mismatch: code_margin_min, CPU seconds | 7, 1654 | 7, 1563 | 4, 1621 |
| supply: jitter_pp_ps (stretch, at most 3), CPU seconds | 9.14, 924 | 10.16, 750 | 6.66, 681 |
| line: fout_min_ghz, fout_max_ghz, band_overlap_min_pct | 1.987, 8.321, 14.24 | 1.598, 6.632, 9.15 | timed out |
| trim: range_min_ps | 18.91 | 21.60 | 17.38 |
| combiner: skew_ps | 0.65 | 0.27 | 0.75 |
| pfd: reset_pulse_ps, lock_offset_ps | 49.05, −0.52 | 57.15, 1.05 | 44.80, −0.86 |
| pump: mismatch_max_pct | 0.19 | 0.93 | 0.05 |
| race_sweep: flip_error_ps, launch_skew_ps | 2.90, −0.007 | 4.20, 0.005 | 3.19, −0.006 |
| detector, 5 GHz: long and short decisions, select spread (ps), trim step (ps), headroom (mV) | 1 0, 0.103, 0.135, 153 | 1 0, 0.243, 0.157, 97 | 1 0, 0.062, 0.130, 178 |
| detector, 3.5 GHz: the same | 1 0, 0.099, 0.224, 185 | 1 0, 0.060, 0.219, 105 | 1 0, 0.078, 0.203, 211 |
| detector_trim: range_sigma | 5.21 | 4.27 | 5.45 |
| detector_duty: decisions at +1% and −1% (pending) | 0, 0 | 0, 0 | 1, 1 |

The logic bench ran 54 cases with no failure, and the reset test checked 80 output bits with none unknown. The flow bench gave setup slack 0.250 and 0.972 ns and hold slack 0.064 and 0.018 ns at the slow and fast corners, no routing violation, 359.7 µm² and 248.9 µW at tt, in 1237 s. The noise bench's figure is the failed one above.

## Time

The spec check took 5314 s (88.6 minutes) of wall time. The three loop runs set it: they started first and took 63 to 76 minutes each with the machine loaded, while the other benches ran beside them. The faults check then caught all five faults (pfd_reset_resistor, calibration_opening_rise, route_one_iteration, pump_mirror_fins on the bandwidth bench, code_change_in_apply) in 825 s, where check-6's four took 1124 s with the pump-mirror fault rerunning the whole model bench. The run ended SIGNOFF FAIL, on the spec check alone, and .ci/run exited 2 after 6250 s (104 minutes) of wall time, over the 90 minutes aimed at and under CI's 120.
