# check-11

`bash .ci/run` on a clean clone of commit d8875b1, with an empty HOME, CI=true and the shared folder beside it, on this machine's 8 cores with nothing else running. It built the measurement program, the loop model and the Verilated logic, passed the unit tests, the RTL lint and synthesis, and ran `signoff run signoff/sendclock.toml`. The spec check passed 81 of 86 items in 3601 s, the five misses being the pending rows detector_long_slow with its two previous-decision twins (ss) and detector_duty_high and detector_duty_low. The faults check caught all five faults in 389 s. The run ended SIGNOFF OPEN, and .ci/run exited 0 after 4039 s (67 minutes). The figures are from the schematic, and the model rows come from the model with its parameters measured at the same corner.

## Loop bench

| Figure | tt | ss | ff |
|---|---|---|---|
| start_error_ps (at least 50) | 65.68 | 65.62 | 61.86 |
| lock_error_ps (at most 5) | 1.95 | 3.81 | 1.58 |
| static_phase_error_ps (at most 8) | 3.83 | 2.65 | 3.89 |
| duty_min_pct, duty_max_pct (46.5 to 53.5) | 49.24, 49.91 | 49.72, 50.63 | 49.64, 50.42 |
| power_mw (tt at most 20) | 1.62 | | |
| step_mismatch_pct (at most 20) | 6.09 | 13.31 | 13.17 |
| tau_transistor_ns, tau_model_ns | 6.38, 5.73 | 10.53, 10.70 | 3.00, 3.15 |
| wall and CPU seconds | 2575, 2294 | 2886, 2571 | 2038, 1954 |

Every loop ran on its preset codes, which were the model's, beside the model. The runs last 44, 50 and 32 ns. model_agreement is met at every corner.

## Bandwidth

| Figure | tt | ss | ff |
|---|---|---|---|
| model: bandwidth_min_mhz, bandwidth_max_mhz (10 to 80) | 21.17, 27.64 | 12.44, 16.32 | 37.11, 56.52 |
| bandwidth bench: bandwidth_min_mhz, bandwidth_max_mhz (10 to 80) | 20.82, 28.04 | 12.44, 16.18 | 42.47, 55.85 |
| bandwidth bench: pump_mirror_sigma_pct | 6.12 | 4.70 | 7.33 |
| bandwidth bench: pump four sigma low, high (MHz) | 15.41, 35.96 | 9.84, 19.55 | 28.52, 82.37 |
| bandwidth bench: line_lag_ps, launch_lead_ps | 52.8, 160.9 | 63.6, 179.3 | 50.4, 148.2 |
| kick bench: bandwidth_max_mhz (10 to 80) | | | 56.77 |

The kick bench gave 54.16 MHz at 1.25 GHz (band 8) and 56.77 MHz at 0.875 GHz (band 15) from the dominant pole, 52.91 and 54.44 MHz at −3 dB, against 52.54 and 53.31 MHz in the model at the same bands, as kick-2.

## Other benches

| Figure | tt | ss | ff |
|---|---|---|---|
| model: lock_time_us, calibration_time_us | 0.380, 1.56 | 0.392, 2.36 | 0.373, 1.88 |
| mismatch: period_error_before_ps, period_error_ps | 7.73, 0.97 | 8.33, 1.18 | 7.53, 1.13 |
| mismatch: duty after calibration (%) | 49.72 to 50.26 | 49.62 to 50.39 | 49.71 to 50.36 |
| mismatch: code_margin_min, period_error_dither_ps (stretch, at most 3) | 6, 2.92 | 7, 3.35 | 5, 3.16 |
| supply: jitter_pp_ps (stretch, at most 3) | 9.81 | 10.35 | 7.81 |
| trim_step: move_max_steps (at most 1) | | 0.961 | 0.978 |
| pfd: reset_pulse_ps, lock_offset_ps | 44.25, −0.31 | 50.34, 0.29 | 41.57, −0.40 |
| pump: mismatch_max_pct | 0.19 | 0.93 | 0.05 |
| detector_duty: decisions at +1% and −1% (pending) | 1, 1 | 0, 0 | 1, 1 |

The line, trim, combiner and detector figures equal check-9's to the digits recorded there. The noise bench gave rj_ps 0.2306 at ss (an estimate), with the line bias 43.6%, line stages 42.6%, pump 10.5%, combiner 2.0%, trim lines 0.9% and buffer 0.4% of it. The core's power at tt is 1.024 mW in the line, 0.352 mW in the pfd and pump, 0.115 mW in the trims, 0.076 mW in the combiner and buffer, 0.040 mW in the idle detector and 0.017 mW in the control blocks. The logic bench ran 78 cases with no failure, and its statistic on the parameter sets of commit f83a44f settled 197, 197 and 192 draws, ended 1, 2 and 2 at the round limit and 2, 1 and 6 in cal_fail at tt, ss and ff, with at most 1.84 ps at cal_done (logic-5 in runs/logic.md). The reset test checked 80 output bits with none unknown. The flow bench gave setup slack 0.381 and 0.973 ns and hold slack 0.065 and 0.016 ns, no routing violation, 393.9 µm² in 3536 cells and 266.1 µW at tt.

## Time

| Bench | Wall seconds | CPU seconds |
|---|---|---|
| loop, tt, ss, ff | 2575, 2886, 2038 | 2294, 2571, 1954 |
| kick, ff | 1469 | 3614 |
| mismatch, tt, ss, ff | 880, 866, 826 | 900, 876, 968 |
| model, tt, ss, ff | 463, 437, 449 | 498, 491, 681 |
| supply, tt, ss, ff | 453, 394, 365 | 428, 367, 340 |
| noise, ss | 448 | 423 |
| bandwidth, tt, ss, ff | 125, 104, 125 | 160, 132, 174 |
| race_sweep, tt, ss, ff | 170, 224, 180 | not printed |
| trim_step, ss, ff | not printed | 374, 698 (ngspice decks) |

The detector, line, logic, reset, flow and deck benches print no time of their own. The spec check took 3601 s (60 minutes), set by the loop at ss, and .ci/run 4039 s (67 minutes) on 8 cores.
