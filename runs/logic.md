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

## logic-2

logic-2 runs the calibration law in which each rise code steps by the difference of the decisions of the two cycles it separates, with the settle test on net moves, the rise record kept through agreeing rounds, and the cal_limit status bit. A round still takes 35 logic cycles and the limit is still 42 rounds. The logic bench and the reset test ran through their own `signoff sim` commands on commit c474a85, one at a time, with a full CI run sharing the machine. Two earlier passes on commits c42d3bf and ead4fe5, before the statistic_protocol case, gave the same figures with 56 cases, in 9.0 and 9.6 CPU seconds for the logic bench and 2.0 and 2.1 for the reset test. CPU seconds are user and system time of the whole `signoff sim` command.

| Figure | Value |
|---|---|
| logic.cases | 57 |
| logic.failures | 0 |
| logic: CPU seconds | 9.2 |
| reset.outputs_checked | 80 |
| reset.unknown_outputs | 0 |
| reset: CPU seconds | 1.9 |

Every case of logic-1 passes. The three new cases are rotation_ss, round_limit_end_ss and statistic_protocol. rotation_ss places the cycle errors at +0.5, +6.2, +0.5 and −7.2 steps, with the ss trim tables rescaled to 0.70 ps a step and exact decisions (no noise, no comparator offset, an offset-trim step of 0.2 ps), and requires cal_done with the period error within two steps and the detector error (1.6 ps). It settles after 9 rounds with 0.609 ps at both end rates. round_limit_end_ss forces the duty decisions of falls 0 and 1 into move patterns that never net to zero together, and requires cal_done, cal_limit, no cal_fail, 42 rounds, the two fall codes where the last round left them, lock to cal_done within 1531 logic cycles (7 µs at 0.875 GHz) and cal_limit clear after a restart. It ends 1497 logic cycles (6.84 µs) after lock. statistic_protocol requires the code protocol to hold in every draw of the statistic below, and it held through 12099 applies.

With the new law the cold starts at 0.875 GHz calibrate in 6.68, 1.08 and 4.60 µs at tt, ss and ff with period errors of 0.70, 0.63 and 0.22 ps, where the logic of commit fd717fe took 5.08, 1.40 and 6.84 µs (the last at the round limit) with 0.47, 0.80 and 0.42 ps. The 200-extra-round cases now hold the mean rise code at exactly 16, because the rise moves of a round always add up to zero.

### Calibration statistic

200 fixed-seed draws at each parameter set of the logic bench, alternating 0.875 and 1.25 GHz and a comparator offset of +3 and −3 mV, with 0.3 ps of decision noise. Each stage delay of the line is drawn with a sigma of 2.64, 3.06 and 2.74 ps at tt, ss and ff, which puts the median over groups of eight draws of the worst period error before calibration at 7.55, 8.47 and 7.64 ps, against 7.34, 8.50 and 7.61 ps in the mismatch bench (mismatch-4). The model has no term for the comparator's memory of its previous decision, so the statistic has none. The statistic is printed and not gated.

| Figure | tt | ss | ff |
|---|---|---|---|
| settled | 179 | 189 | 162 |
| at the round limit (cal_done and cal_limit) | 11 | 0 | 20 |
| failed (cal_fail) | 10 | 11 | 18 |
| worst period error at cal_done, settled (ps) | 1.02 | 1.21 | 0.93 |
| worst period error at cal_done, round limit (ps) | 0.77 | none | 1.01 |
| draws over two steps and the detector error | 0 | 0 | 0 |
| worst time from lock to the end (logic cycles) | 1497 | 1322 | 1497 |
| worst time from lock to the end at 0.875 GHz (µs) | 6.84 | 6.04 | 6.84 |

The same bench was run once outside signoff on two other forms of the logic, built in copies of the tree. With the law and settle test of commit fd717fe no draw can be told apart at the round limit, because there is no cal_limit, and the worst period errors at cal_done were 1.58, 2.64 and 1.69 ps (5.4 CPU seconds for the whole bench). The new law with the old settle test failed rotation_ss with 3.82 and 3.72 ps at 0.875 and 1.25 GHz after two rounds, and ended one draw at ss and three at ff with cal_done over the limit, up to 4.73 ps.

The logic bench alone took 5.3 to 6.2 CPU seconds, against 6.9 s before the protocol check stopped building its message text on every change of the outputs.

### Unit tests and planted faults

make model-test, make rtl-lint and make rtl-synth ran on commit c474a85 in 4.6 CPU seconds together. make model-test passed 84 checks, with new ones for the stage spread and the median of the worst of each group. make rtl-lint found nothing, and make rtl-synth gave 2485 generic cells with 284 flops, one of them the lost latch's set flop, against 2413 cells at commit fd717fe. The fault code_change_in_apply still applies and failed the three manual_codes cases. The fault calibration_opening_rise no longer applied, so it was made again against the new law: the decisions around rise m step rise m − 1 instead, and 27 of 57 cases failed, among them every cold start with codes at 1 and 31, rotation_ss and round_limit_end_ss. Each fault was applied to a copy of the tree at commit c474a85 and its logic bench run there outside signoff, in 4.6 and 5.8 CPU seconds.

The flow bench was not run. The round arithmetic grew by 72 generic cells, and the slow-corner setup slack of the flow was 0.250 ns in check-7.

## logic-3

logic-3 runs the recovery modes of the sequencer: the pump frozen on the first sample without window when hold on loss of lock is set, a band search 128 logic cycles into a hold, three retries of the search 256 cycles apart after no_band, and two race tests (early at the test level, late at the slow level) for every band the loop closes on, a manual band included. The calibrator keeps its settled codes when the loop closes again on the same band. The logic bench and the reset test ran through their own `signoff sim` commands on commit 2590c30, one at a time, with transistor benches of other work sharing the machine. CPU seconds are user and system time of the whole `signoff sim` command.

| Figure | Value |
|---|---|
| logic.cases | 78 |
| logic.failures | 0 |
| logic: CPU seconds | 7.2 |
| reset.outputs_checked | 80 |
| reset.unknown_outputs | 0 |
| reset: CPU seconds | 1.3 |

Every case of logic-2 passes, and the calibration statistic is unchanged (179, 189 and 162 draws settled at tt, ss and ff). The harmonic_preset cases now reach their 2T preset through a race detector forced to pass the harmonic band, because the logic refuses it. The stuck_vctrl cases relock through a retry, because the search after the loss runs while vctrl is still forced. The second race test of the chosen band adds 29 logic cycles to every search, and the cold starts settle 0.26 µs after reset at 1.25 GHz (0.17 µs in logic-2) and 0.37 to 0.39 µs at 0.875 GHz (0.24 to 0.26 µs).

The 21 new cases run at the tt, ss and ff parameter sets.

| Case | Pass condition | tt | ss | ff |
|---|---|---|---|---|
| beyond_slowest | reference 1% slower than band 15's slow end: no_band within 2 µs, never locked, four slow-level tests of band 15 and no retry left; a reference in the middle of band 15 locks there at D = T | no_band 0.41 µs | 0.50 µs | 0.31 µs |
| manual_band_start | band 7, written before the search with T in the middle of its test levels, is taken and locked at D = T | taken | taken | taken |
| manual_band_2, manual_band_8 | a band written two and eight bands from the searched one in lock is race-tested, taken or refused as the model's band tables predict, and the loop ends locked at D = T in a band that holds T; writing the band in use clears band_refused | 6 to 8 and 6 to 14, refused | 4 to 6 and 4 to 12, refused | 11 to 13 and 11 to 3, refused |
| gap_in_lock | two reference edges missing at 1.25 GHz after cal_done, without hold on loss: locked at D = T at the end, loss_of_lock set exactly when locked fell, a search after a loss, the calibrated codes kept on a relock in the same band, the held bit low after a loss, and cal_done within the calibration limits | window lost, lock kept | lock lost, relocked in band 2 with the calibrated codes | window lost, lock kept |
| gap_in_lock_held | as gap_in_lock with hold on loss: pfd_en low within 4 logic cycles of the window falling, no hold switch and vctrl within 1 mV while frozen, and a search at most 132 cycles after locked fell, and the held bit high in the hold | window lost, pump frozen and enabled again, lock kept | held 128 cycles, relocked in band 2 with the calibrated codes | as tt |
| hold_levels_zero | both hold levels at 0 V for the first 2 µs at 1 GHz: no_band before the levels come up, no lock before them, lock within 2 µs after them with no_band clear, and calibration within its limits | no_band 0.21 µs, lock 1.04 µs after the levels | 0.21 µs, 1.03 µs | 0.21 µs, 1.03 µs |

The reset test now also locks the logic (bands 8 to 15 and the slow level read late, window high), stops clk_logic low, raises lost 4 ns later and checks every output bit at all 16 read addresses every 20 ns for 200 ns, with locked low, loss_of_lock high, pfd_en low and hold_fast high. It then drops lost, restarts the clock and requires the logic to lock again after its search. Every output stays known, and reset.sh fails unless those checks ran without an error.

At ss the recalibration after the relock in the gap cases ran to the round limit (4.79 µs), as the second calibration of registers_ss did in logic-2 from mid-code. With the codes set to mid-code on the relock (below) it ran to the limit too.

### Unit tests, synthesis and planted faults

make all -j1 rebuilt the model, the Verilated logic and the benches on commit d5827e4, whose RTL and loop model are those of 2590c30 (only the logic bench's gap cases differ), in 41.9 CPU seconds, and make model-test, make rtl-lint and make rtl-synth ran there in 4.8 CPU seconds together. make model-test passed 95 checks, with new ones for the hold levels at 0 V and for two missing reference edges. make rtl-lint found nothing. make rtl-synth gave 2649 generic cells with 299 flops, against 2485 cells and 284 flops in logic-2 (164 cells or 6.6% more). The flow bench was not run.

Both logic faults still apply on commit d5827e4 (calibration_opening_rise with an offset of 7 lines, so its patch was not made again) and were caught by the logic bench run in a copy of the tree outside signoff: calibration_opening_rise failed 36 of 78 cases, among them every cold start, rotation_ss, round_limit_end_ss and the gap and hold-level cases, in 5.7 CPU seconds, and code_change_in_apply failed the three manual_codes cases in 6.2 CPU seconds.

Planted errors, each built and run once outside signoff in a copy of the tree and then dropped:

| Planted error | Commit | Cases failed |
|---|---|---|
| hold switch on in the hold | ab19d83 | gap_in_lock_held_ss (hold switch on, vctrl moved 50.6 mV) |
| no search out of the hold | 616ecf5 | gap_in_lock_held_ss |
| codes back to mid-code on every closing | 616ecf5 | gap_in_lock_ss, gap_in_lock_held_ss |
| no retry after no_band | 616ecf5 | beyond_slowest at every corner, hold_levels_zero at every corner, stuck_vctrl_tt and _ff |
| slow-level test always passed | ab19d83 | beyond_slowest at every corner, hold_levels_zero_ss |
| manual band closed on without its tests | ab19d83 | manual_band_2 at every corner, manual_band_8 at tt and ss |
| every manual band refused | 579f41b | manual_band_start at every corner, harmonic_preset_ss |
| locked not cleared by the lost latch (reset test) | 616ecf5 | reset.sh failed with 10 stop errors |

Each planted run of the logic bench took 5.5 to 8.1 CPU seconds.

## logic-4, parameter sets from the current circuits

The logic bench's parameter sets (tests/cases/model) were generated again by the model bench on commit 6f245a9, which carries the new calibration law, the comparator that ends its own decision, the pfd's wider reset path, the recovery modes and the model's delay tables shifted to the whole line (run regen3: `signoff sim signoff/sendclock.toml model --corner tt,ss,ff -j 3`, 1164, 1129 and 1216 CPU seconds). A first generation on commit a2a6784 (run regen, 953, 900 and 821 CPU seconds) wrote the first two edge offsets in place of the comparator's two offsets, a slip of the parameter writer found and fixed since (doc/failures.md), so its sets carried a comparator with no offset and are not used. The trim tables now give 0.95 to 1.3 ps a code on a tap edge, where the sets of commit b5226ed gave 0.45 to 0.54. The comparator's offset after a high decision equals that after a low one to the printed digit at every corner (−0.301, −1.060 and −0.074 mV at tt, ss and ff), so the statistic's comparator memory is 0. The same model runs calibrated the two cold starts in 1.24, 2.04 and 1.88 µs at tt, ss and ff, and their codes at 1.25 GHz are the loop bench's presets.

The logic bench then ran on commit 6f245a9 with these sets. The statistic keeps each corner's measured memory when it sets the ±3 mV comparator offset (before, an odd draw carried −3 mV after a low decision and +3 mV after a high one).

| Figure | tt | ss | ff |
|---|---|---|---|
| draws | 200 | 200 | 200 |
| comparator memory (mV) | 0.000 | 0.000 | 0.000 |
| settled | 197 | 198 | 192 |
| at the round limit (cal_limit) | 1 | 1 | 2 |
| failed (cal_fail) | 2 | 1 | 6 |
| period error before calibration, median of the worst of eight (ps) | 7.52 | 8.71 | 8.76 |
| worst period error at cal_done (ps) | 1.43 | 1.34 | 1.68 |
| worst time from lock to the end at 0.875 GHz (µs) | 6.84 | 6.84 | 6.84 |

All 78 cases pass (logic.failures 0), and the reset test checks 80 output bits and finds none unknown. On the sets of run regen every cal_fail draw ended with fall 3 (tap 1) at code 31 (doc/failures.md, Calibration law); the draws of these sets were not traced. The worst time is the round limit's 1497 logic cycles.

The flow bench ran through `signoff sim signoff/sendclock.toml flow -j 1` on commit 411141e, whose RTL is that of 804944e, in 1437 s of wall time beside five other workers' benches; its CPU time was not recorded. It meets every flow row.

| Figure | Value |
|---|---|
| flow.period_ns, flow.derate_pct | 3.2, 5 |
| flow.setup_slack_slow_ns, flow.setup_slack_fast_ns | 0.381, 0.973 |
| flow.hold_slack_slow_ns, flow.hold_slack_fast_ns | 0.065, 0.016 |
| flow.route_violations | 0 |
| flow.area_um2, cells | 393.9, 3536 |
| flow.power_uw at tt | 266.1 |

The routed logic grew from 359.7 to 393.9 µm² and its power from 248.9 to 266.1 µW against check-8. doc/plots/logic_layout.png was drawn from this run's routed GDS.

## logic-5, parameter sets from the mended pump and capacitor

The logic bench's parameter sets (tests/cases/model) were generated again by the model bench on commit f83a44f, which carries the pump mirror copied 1:1 and divided 108:32, the 500 fF integrating capacitor, and the model's edges in flight with the line's lag and the lead of refs from the lag deck (`signoff sim signoff/sendclock.toml model --corner tt`, and ss and ff, in separate runs whose CPU time was not recorded; the same bench took 498, 491 and 681 CPU seconds in check-11). The same runs calibrated the two cold starts in 1.56, 2.36 and 1.88 µs at tt, ss and ff, and their codes at 1.25 GHz are the loop bench's presets. The logic bench ran in check-11 with these sets.

| Figure | tt | ss | ff |
|---|---|---|---|
| draws | 200 | 200 | 200 |
| comparator memory (mV) | 0.000 | 0.000 | 0.000 |
| settled | 197 | 197 | 192 |
| at the round limit (cal_limit) | 1 | 2 | 2 |
| failed (cal_fail) | 2 | 1 | 6 |
| period error before calibration, median of the worst of eight (ps) | 7.57 | 8.75 | 8.77 |
| worst period error at cal_done, settled and at the limit (ps) | 1.47, 0.70 | 1.35, 1.84 | 1.20, 1.20 |
| worst time from lock to the end at 0.875 GHz (µs) | 6.84 | 6.84 | 6.84 |

All 78 cases pass, and the draws that ended in cal_fail were not traced.
