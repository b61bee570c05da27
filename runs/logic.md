# Logic runs

logic-1 is the first set of runs with the staged codes and apply: a round of 35 logic cycles, a limit of 42 rounds, and a loop model whose trim registers take each code at the second fall of their line's output after apply rises. Each bench ran through its own `signoff sim` command from the worktree's root. The logic bench, the reset test, the flow bench and the model bench at tt ran on the logic and model of commit b46c384, and the model bench at ss and ff on commit 5c588b8, which changes only documents and the layout of two source lines. The logic bench and the reset test were run once more on commit 0bb3394 with the same figures, in 4.6 and 1.8 CPU seconds. CPU seconds are user and system time of the whole `signoff sim` command. The flow bench runs its tools on two threads, and it overlapped the model bench at tt.

## Logic bench and reset test

| Figure | Value |
|---|---|
| logic.cases | 54 |
| logic.failures | 0 |
| logic: CPU seconds | 4.3 |
| reset.outputs_checked | 80 |
| reset.unknown_outputs | 0 |
| reset: CPU seconds | 1.7 |

The three new cases, manual_codes_tt, _ss and _ff, write eight codes on consecutive clocks in lock and then write eight more with the launch disabled. Every case now checks the code protocol on every change of the logic's outputs. The staged codes must not change on the rise that raises apply or on the one that drops it, apply must rise on the clock after each change and stay high for exactly one cycle, and lines that launched through a pulse must hold the staged codes when it falls. No code may be taken by a trim register while charge_selected or charge_mean is high. The reset test also requires apply low and every staged code at 16 in reset and 20 cycles after it, and its self-test counts one error for a forced apply.

Planted errors, each built and run once outside signoff and then removed: the staging register taking a code while apply is high (the fault code_change_in_apply) failed 3 cases, a round without its added tail cycle failed 46 cases with up to 268 codes taken during an integration, removing the repeated apply failed the three manual_codes cases, and the fault calibration_opening_rise still failed 25 cases. A staged reset code of 15 made the reset test fail.

## Model bench

| Figure | tt | ss | ff |
|---|---|---|---|
| calibration_time_us | 6.843 | 6.843 | 1.403 |
| calibration_time_875_us, calibration_time_1250_us | 6.843, 4.790 | 6.843, 4.790 | 1.403, 0.982 |
| lock_time_us | 0.244 | 0.255 | 0.233 |
| bandwidth_min_mhz, bandwidth_max_mhz | 29.52, 39.79 | 17.70, 23.23 | 58.91, 75.44 |
| period_error_875_ps, period_error_1250_ps | 1.281, 1.284 | 1.252, 1.306 | 0.979, 0.980 |
| CPU seconds | 1005 | 896 | 872 |

Both rates ran to the 42-round limit at tt and ss, so 6.843 µs is the worst case of the logic (1497 logic cycles at 0.875 GHz). At ff the codes settled after 8 rounds, one cycle a round later than with the logic of commit 4e4ff76 (1.371 µs) and with the same codes. On the same parameter files the logic of commit 4e4ff76 ran to its 48-round limit in 7.589 µs with period errors of 1.141 and 1.148 ps at tt and 0.988 and 0.934 ps at ss, so the codes that the model hands to the mismatch bench and the loop run have changed (tt at 0.875 GHz: 20 18 16 16 18 14 12 16 for taps 1 to 8, against 22 18 16 18 16 14 10 14). Neither of those benches was run again.

## Flow bench

| Figure | Value |
|---|---|
| flow.period_ns | 3.2 |
| flow.derate_pct | 5 |
| flow.setup_slack_slow_ns, flow.setup_slack_fast_ns | 0.250, 0.972 |
| flow.hold_slack_slow_ns, flow.hold_slack_fast_ns | 0.064, 0.018 |
| flow.route_violations | 0 |
| flow.area_um2, flow.cells | 359.75, 3200 |
| flow.power_uw | 248.9 |
| CPU seconds | 1765 |

All seven flow rows hold. The slow-corner setup slack fell from 0.688 ns (check-5) to 0.250 ns, because the staging register takes the calibrator's next codes. The round arithmetic now also passes the manual-codes multiplexer and the 40-bit comparison that starts apply, and the worst path runs from the calibrator's period decisions to the staging register's repeat flag. The staging register adds 44 flops to the 238 of commit 4e4ff76 in the generic synthesis (make rtl-synth).
