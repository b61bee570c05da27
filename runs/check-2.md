# check-2

`bash .ci/run` on a clean clone of commit 0cd8fd8, with an empty HOME and a copy of the shared folder beside it, on this machine's 8 cores. It built the measurement program, passed the unit tests (381 passed, 0 failed) and ran `signoff run signoff/sendclock.toml` in 1727 s (1748 s for the whole of .ci/run). Verdict: SIGNOFF FAIL on one item only, the pending row of duty_low, under which nothing failed (47.2% at ss once the loop had settled). That row was removed in the next commit, and every other failing item was on the pending list. All figures are from the schematic (no layout is extracted on ASAP7).

## Loop bench

| Figure | tt | ss | ff |
|---|---|---|---|
| preset band and vctrl | 3, 0.30 V | 1, 0.35 V | 7, 0.265 V |
| simulated | 38 ns | 44 ns | 32 ns |
| run_seconds | 1523 | 1726 | 1382 |
| start_error_ps (row lock_start, at least 50) | 61.57 | 59.86 | 59.70 |
| lock_error_ps (rows lock_typical and lock, at most 5) | 1.11 | 3.01 | 0.37 |
| static_phase_error_ps (at most 8) | 3.55 | 1.22 | 1.54 |
| duty_min_pct, duty_max_pct (46.5 to 53.5, mid-code trims) | 49.41, 50.85 | 47.17, 48.16 | 50.06, 50.82 |
| period_error_ps (mid-code trims, no mismatch) | 3.29 | 2.33 | 2.92 |
| power_mw (row power, tt) | 0.431 | 0.338 | 0.577 |

## Line and trim benches

Unchanged from check-1 (the same netlists give the same figures): fout 2.31 to 7.39 GHz at tt, 1.84 to 5.81 at ss and 3.19 to 9.96 at ff; least band overlap 11.7, 7.6 and 14.0%; least trim range 16.55, 17.14 and 14.95 ps.

## Block rows

| Row | Figure | tt | ss | ff |
|---|---|---|---|---|
| combiner_skew (-2 to 2 ps) | combiner.skew_ps | 0.12 | -0.26 | 0.29 |
| pfd_reset_pulse (40 to 60 ps) | pfd.reset_pulse_ps | 48.25 | 52.12 | 45.58 |
| pfd_lock_offset (-1.5 to 1.5 ps) | pfd.lock_offset_ps | -0.51 | 1.00 | -1.13 |
| pump_mismatch (at most 2.5%) | pump.mismatch_max_pct | 0.19 | 0.93 | 0.05 |
| divider_ratio (3.99 to 4.01) | divider.ratio | 3.9987 | 3.9986 | 3.9986 |
| divider_count (1) | divider.count_ok | 1 | 1 | 1 |
| race_late, race_early (1, 0) | race.late_late2, race.late_early2 | 1, 0 | 1, 0 | 1, 0 |
| lock_window_inside, lock_window_outside (1, 0) | lockdet.window_15, lockdet.window_40 | 1, 0 | 1, 0 | 1, 0 |
| ref_monitor_trip (2.5 to 6 ns) | refmon.trip_ns | 3.96 | 5.56 | 2.62 |
| ref_monitor_false (0) | refmon.false_trips | 0 | 0 | 0 |
| detector_long (1) | detector.decision_long | 1 | 1 | 1 |
| detector_short (0) | detector.decision_short | 0 | 1, missed and pending | 0 |

The plots in doc/plots/ were made from this run's line and loop outputs.
