# check-6

`bash .ci/run` on a clean clone of commit f66baea, with an empty HOME and a copy of the shared folder beside it, on this machine's 8 cores, which up to four single-bench runs of design-6 shared for its first 90 minutes. It built the measurement program, the loop model and the Verilated logic, passed the unit tests and the RTL lint and synthesis, and ran `signoff run signoff/sendclock.toml`. Its spec check passed 65 of 75 items in 5149 s and failed. lock_start and model_agreement missed at ss (below). The mismatch bench stopped at every corner on a helper that a change of its shared helpers had cut after the bench's last run (exit 127), so period_error, dr12_code_margin and the two mismatch duty rows gave no value. The noise bench stopped at ss, because its kicks were sized for the narrower line (random_jitter gave no value). detector_duty_high, detector_duty_low and dr08_code_step failed as listed on the pending list. The faults check was still running when this record was written, about 90 minutes after the start, so its result and the run's last line are not recorded here. The figures are from the schematic, the model rows from the model with its parameters measured at the same corner.

## Loop bench

| Figure | tt | ss | ff |
|---|---|---|---|
| model_seconds (block measurements and model, beside the loop) | 1258 | 1185 | 1191 |
| loop_seconds (transistor loop, started on the preset codes, which the model's matched) | 2481 | 2760 | 2279 |
| cpu_seconds | 2681 | 2874 | 2545 |
| start_error_ps (at least 50) | 67.82 | 41.27 | 62.26 |
| lock_error_ps (at most 5) | 1.71 | 1.46 | 0.15 |
| static_phase_error_ps (at most 8) | 2.20 | 1.72 | 3.73 |
| duty_min_pct, duty_max_pct (46.5 to 53.5) | 49.43, 50.32 | 49.59, 50.92 | 49.93, 50.36 |
| power_mw | 1.511 | 1.166 | 1.996 |
| power by group: line, pump, trims, output, control, detector (mW) | 1.025, 0.247, 0.107, 0.076, 0.017, 0.040 | 0.754, 0.210, 0.088, 0.066, 0.013, 0.034 | 1.360, 0.343, 0.136, 0.087, 0.022, 0.049 |
| step_mismatch_pct (at most 20) | 18.58 | 71.69 | 13.00 |
| settling time constant, transistors and model (ns) | 5.10, 4.32 | 7.94, 8.36 | 3.30, 4.08 |

At ss the loop started 41.3 ps from lock, under the 50 ps of lock_start, and the model agreed with the transistors only within 71.7%, although the two time constants agree within 5%. The preset vctrl came from the model's delay tables, whose two-stage chain runs 10 to 13 ps faster than the whole line since the stages were widened, so the transistors started about 20 ps nearer their lock point than the model did (doc/failures.md, Loop and noise benches on the wider line).

## Other benches

| Figure | tt | ss | ff |
|---|---|---|---|
| line: fout_min_ghz, fout_max_ghz | 1.987, 8.321 | 1.598, 6.632 | 2.713, 11.124 |
| line: band_overlap_min_pct | 14.24 | 9.15 | 17.44 |
| model: bandwidth_min_mhz, bandwidth_max_mhz | 29.52, 39.79 | 17.70, 23.23 | 58.91, 75.44 |
| model: lock_time_us, calibration_time_us | 0.244, 7.59 | 0.255, 7.59 | 0.233, 1.37 |
| model: run_seconds | 1150 | 1054 | 996 |
| supply: jitter_pp_ps (stretch, at most 3) | 9.13 | 10.11 | 6.65 |
| supply: CPU seconds | 1736 | 1516 | 1495 |

The logic bench ran 51 cases with no failure. The flow bench gave setup slack 0.688 and 0.972 ns and hold slack 0.064 and 0.019 ns at the slow and fast corners, no routing violation, 318.5 µm² and 214.6 µW at tt, in 1368 s.

## After check-6

Three fixes followed, each checked short of a whole run. The noise kicks were resized for the wider line, and the noise bench then gave rj_ps 0.233 at ss (design-6). The ss preset of the loop moved to 0.399 V, about 65 ps fast by the model's tables, and a loop run at ss with it (design-6) started 59.9 ps from lock and met lock (2.55 ps), the static phase error (2.27 ps) and the duty rows (49.59 to 51.06%), with model_agreement at 46.4%. The mismatch bench has its hold-level helper back, and a deck built by its own functions passes its code and hold-level checks. model_agreement at ss went on the pending list.
