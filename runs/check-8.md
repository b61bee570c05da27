# check-8

`bash .ci/run` on a clean clone of commit fd717fe, with an empty HOME, CI=true and the shared folder beside it, on this machine's 8 cores, started at 16:53 with nothing else running apart from two helpers' single benches on one core each (the logic bench, and detector benches one corner at a time). It built the measurement program, the loop model and the Verilated logic, passed the unit tests, the RTL lint and synthesis, and ran `signoff run signoff/sendclock.toml`. The spec check passed 72 of 75 items in 5238 s, the three misses being the pending rows model_agreement, detector_duty_high and detector_duty_low. The faults check caught all five faults in 758 s. The run ended SIGNOFF OPEN, and .ci/run exited 0 after 6085 s (101 minutes). The figures are from the schematic, and the model rows come from the model with its parameters measured at the same corner.

## Loop bench

| Figure | tt | ss | ff |
|---|---|---|---|
| start_error_ps (at least 50) | 67.70 | 60.77 | 61.96 |
| lock_error_ps (at most 5) | 1.66 | 2.56 | 0.14 |
| static_phase_error_ps (at most 8) | 2.32 | 2.06 | 3.65 |
| duty_min_pct, duty_max_pct (46.5 to 53.5) | 48.99, 50.71 | 49.05, 50.73 | 49.31, 50.91 |
| power_mw (tt at most 20) | 1.53 | | |
| step_mismatch_pct (at most 20) | 18.28 | 45.17 | 12.76 |
| tau_transistor_ns, tau_model_ns | 5.04, 4.32 | 8.25, 8.46 | 3.30, 4.08 |
| run seconds | 3925 | 4393 | 4477 |
| bench CPU seconds | 3726 | 4072 | 4209 |

tt and ss ran on their preset codes, which were the model's. At ff the model's codes (21 17 15 15 17 13 11 15) differed from the preset (22 17 16 16 16 13 10 14), because the calibration at ff now ends at the round limit with the new pfd, so the loop ran after the model (1032 s) on the model's codes, for 3442 s. model_agreement at ss stays on the pending list.

Power by group at tt: line 1.025 mW, pfd and pump 0.254, trim lines 0.116, combiner and buffer 0.076, detector 0.040, divider and monitors 0.017.

## Other benches

| Figure | tt | ss | ff |
|---|---|---|---|
| model: bandwidth_min_mhz, bandwidth_max_mhz | 29.44, 39.62 | 17.71, 23.22 | 59.68, 78.80 |
| model: lock_time_us, calibration_time_us | 0.244, 6.84 | 0.254, 6.84 | 0.233, 6.84 |
| model: codes at 1.25 GHz | 20 18 16 16 18 14 12 16 | 20 18 14 16 16 14 14 16 | 21 17 15 15 17 13 11 15 |
| model: CPU seconds | 922 | 871 | 886 |
| bandwidth: CPU seconds | 221 | 159 | 196 |
| mismatch: period_error_before_ps, period_error_ps | 7.22, 2.10 | 8.18, 2.27 | 7.68, 1.61 |
| mismatch: duty after calibration (%) | 49.23 to 50.73 | 48.95 to 51.19 | 49.60 to 50.53 |
| mismatch: code_margin_min, CPU seconds | 7, 1471 | 5, 1369 | 5, 1424 |
| supply: jitter_pp_ps (stretch, at most 3), CPU seconds | 9.13, 821 | 10.18, 627 | 6.65, 612 |
| line: fout_min_ghz, fout_max_ghz, band_overlap_min_pct | 1.987, 8.321, 14.24 | 1.598, 6.632, 9.15 | 2.713, 11.124, 17.44 |
| trim: range_min_ps | 18.91 | 21.60 | 17.38 |
| combiner: skew_ps | 0.65 | 0.27 | 0.75 |
| pfd: reset_pulse_ps, lock_offset_ps | 44.48, −0.74 | 50.68, 0.59 | 41.69, −1.07 |
| pump: mismatch_max_pct | 0.19 | 0.93 | 0.05 |
| race_sweep: flip_error_ps, launch_skew_ps | 2.90, −0.007 | 4.20, 0.005 | 3.19, −0.006 |
| detector, 5 GHz: long and short decisions, select spread (ps), trim step (ps), headroom (mV) | 1 0, 0.103, 0.135, 153 | 1 0, 0.243, 0.157, 97 | 1 0, 0.062, 0.130, 178 |
| detector, 3.5 GHz: the same | 1 0, 0.099, 0.224, 185 | 1 0, 0.060, 0.219, 105 | 1 0, 0.078, 0.203, 211 |
| detector_trim: range_sigma | 5.21 | 4.27 | 5.45 |
| detector_mismatch: residual (ps) | | 0.300 | 0.139 |
| detector_duty: decisions at +1% and −1% (pending) | 0, 0 | 0, 0 | 1, 1 |

The noise bench gave rj_ps 0.2303 at ss (an estimate), with the line stages 43.1%, line bias 39.3%, pump 14.3%, combiner 2.0%, trim lines 0.9% and buffer 0.4% of it, in 693 s of CPU. The logic bench ran 54 cases with no failure, and the reset test checked 80 output bits with none unknown. The flow bench gave setup slack 0.250 and 0.972 ns and hold slack 0.064 and 0.018 ns at the slow and fast corners, no routing violation, 359.7 µm² and 248.9 µW at tt.

The block benches that print no CPU time (line, trim, combiner, pfd, pump, divider, race, lockdet, refmon, race_sweep and the detector benches) have theirs at twice the wire load in runs/wires2x.md, from the same commit.

## Time

The spec check took 5238 s (87.3 minutes). The loop runs set it, the longest being the ff loop (4477 s), which waited for the model's codes. The faults check then caught pfd_reset_resistor, calibration_opening_rise, route_one_iteration, pump_mirror_fins and code_change_in_apply in 758 s. .ci/run took 6085 s (101 minutes) of wall time, over the 90 minutes aimed at and under CI's 120. The loop preset at ff now holds the model's codes of this run, so the next run can start the ff loop beside the model.
