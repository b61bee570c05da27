# check-1

`bash .ci/run` on a clean clone of commit 6e46bcc, with an empty HOME and a copy of the shared folder beside it, on this machine's 8 cores. It built the measurement program, passed the unit tests (381 passed, 0 failed) and ran `signoff run signoff/sendclock.toml` in 1669 s. Verdict: SIGNOFF FAIL, because lock_start missed at ff and duty_low at ss were not listed as pending. All figures are from the schematic (no layout is extracted on ASAP7).

## Line bench

| Figure | tt | ss | ff |
|---|---|---|---|
| fout_min_ghz (row output_low, at most 3.5) | 2.314 | 1.841 | 3.187 |
| fout_max_ghz (row output_high, at least 5.0) | 7.387 | 5.807 | 9.962 |
| band_overlap_min_pct (row band_overlap, at least 5) | 11.72 | 7.61 | 14.02 |
| band_span_max_ratio | 1.270 | 1.223 | 1.294 |
| tap_interval_spread_ps | 1.66 | 9.29 | 4.71 |
| ref_skew_ps | 0.032 | 0.051 | 0.038 |
| icp at the slow and fast window ends (uA) | 53.6, 70.6 | 46.1, 59.7 | 67.7, 90.1 |

## Trim bench

| Figure | tt | ss | ff |
|---|---|---|---|
| rise range (ps) | 17.32 | 17.14 | 16.70 |
| fall range (ps) | 16.55 | 18.82 | 14.95 |
| largest step, rise and fall (ps) | 0.57, 0.54 | 0.58, 0.65 | 0.55, 0.49 |

## Loop bench

| Figure | tt | ss | ff |
|---|---|---|---|
| preset band and vctrl | 3, 0.30 V | 1, 0.35 V | 7, 0.275 V |
| simulated | 38 ns | 38 ns | 38 ns |
| run_seconds | 1411 | 1348 | 1440 |
| start_error_ps (row lock_start, at least 50) | 61.57 | 59.86 | 49.06 |
| lock_error_ps (rows lock_typical and lock, at most 5) | 1.11 | 6.44 | 0.014 |
| static_phase_error_ps (at most 8) | 3.55 | 3.14 | 1.48 |
| duty_min_pct, duty_max_pct (46.5 to 53.5, mid-code trims) | 49.41, 50.85 | 46.30, 48.14 | 50.08, 50.82 |
| period_error_ps (mid-code trims, no mismatch) | 3.29 | 2.80 | 2.90 |
| power_mw (row power, tt) | 0.431 | 0.338 | 0.577 |

At ss the phase error was still falling (0.6 ps at the last pair, from 2.8 ps at the start of the window), so the lock row missed there; the phase error decayed by about 10% a reference cycle at ss against about 16% at tt and 30% at ff, which puts the bandwidth near 21, 33 and 68 MHz (estimated from the decay, not from the model). The ff preset gave a start error just under 50 ps. Both were mended for check-2: ss runs 44 ns, and the ff preset moved to 0.265 V with a 32 ns run.
