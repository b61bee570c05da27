# check-9

`bash .ci/run` on a clean clone of commit 03d2405, with an empty HOME, CI=true and the shared folder beside it, on this machine's 8 cores with nothing else running. It built the measurement program, the loop model and the Verilated logic, passed the unit tests, the RTL lint and synthesis, and ran `signoff run signoff/sendclock.toml`. The spec check passed 79 of 85 items in 4996 s, the six misses being the pending rows model_agreement (ss and ff), detector_long_slow with its two previous-decision twins (ss) and detector_duty_high and detector_duty_low. The faults check caught all five faults (pfd_reset_resistor, calibration_opening_rise, route_one_iteration, pump_mirror_fins, code_change_in_apply) in 757 s. The run ended SIGNOFF OPEN, and .ci/run exited 0 after 5869 s (98 minutes). The figures are from the schematic, and the model rows come from the model with its parameters measured at the same corner. A first start on commit 329b103 stopped after 126 s, because three pending reasons had fewer than three words.

## Loop bench

| Figure | tt | ss | ff |
|---|---|---|---|
| start_error_ps (at least 50) | 67.70 | 60.77 | 61.96 |
| lock_error_ps (at most 5) | 1.66 | 2.56 | 0.14 |
| static_phase_error_ps (at most 8) | 2.31 | 2.06 | 3.65 |
| duty_min_pct, duty_max_pct (46.5 to 53.5) | 49.67, 49.89 | 49.65, 50.48 | 49.71, 50.43 |
| power_mw (tt at most 20) | 1.53 | | |
| step_mismatch_pct (at most 20) | 9.72 | 24.00 | 23.34 |
| tau_transistor_ns, tau_model_ns | 4.36, 3.30 | 7.64, 7.78 | 1.99, 1.93 |
| loop seconds | 3509 | 3760 | 3240 |

Every loop ran on its preset codes, which were the model's, beside the model (1096 to 1177 s). The settling comparison now takes only edges inside both runs and fits after the pfd enable, and the model's delay tables are shifted to the whole line. model_agreement misses at ss and ff and stays on the pending list.

## Other benches

| Figure | tt | ss | ff |
|---|---|---|---|
| model: bandwidth_min_mhz, bandwidth_max_mhz | 29.93, 39.27 | 17.70, 23.41 | 52.24, 79.78 |
| model: lock_time_us, calibration_time_us | 0.376, 1.24 | 0.384, 2.04 | 0.371, 1.88 |
| model: codes at 1.25 GHz | 21 17 15 17 16 14 10 15 | 20 17 15 16 16 14 11 15 | 22 18 17 17 17 13 10 14 |
| model: CPU seconds | 950 | 933 | 1040 |
| mismatch: period_error_before_ps, period_error_ps | 7.78, 1.01 | 8.32, 1.13 | 7.65, 1.08 |
| mismatch: duty after calibration (%) | 49.68 to 50.25 | 49.62 to 50.39 | 49.71 to 50.36 |
| mismatch: code_margin_min, period_error_dither_ps (stretch, at most 3) | 6, 2.94 | 7, 3.30 | 5, 3.11 |
| mismatch: CPU seconds | 1685 | 1626 | 1729 |
| supply: jitter_pp_ps (stretch, at most 3), CPU seconds | 9.13, 732 | 10.18, 614 | 6.65, 530 |
| trim_step: move_max_steps at 1.25 GHz (at most 1) | | 0.962 | 0.981 |
| detector, 5 GHz: long and short after either decision, select spread (ps), trim step (ps), headroom (mV) | right, 0.043, 0.136, 153 | right, 0.234, 0.157, 97 | right, 0.029, 0.131, 178 |
| detector, 3.5 GHz: the same | right, 0.048, 0.206, 185 | long read short after either decision, 0.086, 0.219, 105 | right, 0.034, 0.203, 212 |
| detector: memory_shift_ps, 5 and 3.5 GHz | 0, 0 | 0.0007, 0 | 0, 0 |
| detector_trim: range_sigma | 5.21 | 4.28 | 5.56 |
| detector_mismatch: residual_worst_ps | | 0.151 | 0.154 |
| detector_duty: decisions at +1% and −1% (pending) | 1, 1 | 0, 0 | 1, 1 |

The noise bench gave rj_ps 0.2303 at ss (an estimate), with the line stages 43.1%, line bias 39.3%, pump 14.3%, combiner 2.0%, trim lines 0.9% and buffer 0.4% of it. The logic bench ran 78 cases with no failure, and its statistic of 200 draws a corner settled 197, 198 and 192, ended 1, 1 and 2 at the round limit and 2, 1 and 6 in cal_fail at tt, ss and ff, with at most 1.68 ps at cal_done. The reset test checked 80 output bits with none unknown. The flow bench gave setup slack 0.381 and 0.973 ns and hold slack 0.065 and 0.016 ns at the slow and fast corners, no routing violation, 393.9 µm² in 3536 cells and 266.1 µW at tt.

| Figure | tt | ss | ff |
|---|---|---|---|
| line: fout_min_ghz, fout_max_ghz, band_overlap_min_pct | 1.987, 8.321, 14.24 | 1.598, 6.632, 9.15 | 2.713, 11.124, 17.44 |
| trim: range_min_ps | 18.91 | 21.60 | 17.38 |
| combiner: skew_ps | 0.65 | 0.27 | 0.75 |
| pfd: reset_pulse_ps, lock_offset_ps | 44.48, −0.74 | 50.68, 0.59 | 41.69, −1.07 |
| pump: mismatch_max_pct | 0.19 | 0.93 | 0.05 |

The block benches print no CPU time of their own.

## Time

The spec check took 4996 s (83.3 minutes). The three loop runs set it (3240 to 3760 s each, beside the model benches, since every preset held the model's codes). The faults check took 757 s, the route_one_iteration fault's rerun of the flow being the last. .ci/run took 5869 s (98 minutes) of wall time on 8 cores, over the 90 minutes aimed at and under CI's 120. New in this run are the stepping-code bench at ss and ff, the model bench's whole-line deck, and the recovery cases of the logic bench.
