# check-4

`bash .ci/run` on a clean clone of commit 5035ebe, with an empty HOME and a copy of the shared folder beside it, on this machine's 8 cores with one crossing run of the line bench still sharing them at the start. It built the measurement program, the loop model and the Verilated logic, passed the unit tests (measurement 412 passed, model 62 passed, parameter assembly 37 passed, race sweep and crossings scripts passed, RTL lint and synthesis clean) and ran `signoff run signoff/sendclock.toml`, which ended SIGNOFF OPEN with 47 of 58 spec items passed and every failing item on signoff/pending. The whole of .ci/run took 36 minutes of wall time and 196 minutes of CPU. The figures are from the schematic, and the model rows from the model with its parameters measured at the same corner.

## Loop bench

The loop at 1.25 GHz in and 5 GHz out, from a preset about 60 ps slow of lock, with the trim codes of the model's calibration at the same corner.

| Figure | tt | ss | ff |
|---|---|---|---|
| preset band and vctrl | 4, 0.354 V | 2, 0.345 V | 8, 0.365 V |
| codes of taps 1 to 8 | 14 16 15 17 13 12 10 15 | 23 14 24 17 24 14 22 16 | 17 17 17 18 15 13 11 15 |
| run_seconds (block measurements, model and loop) | 1927 | 2083 | 1737 |
| loop_seconds (transistor loop alone) | 1596 | 1740 | 1431 |
| start_error_ps (row lock_start, at least 50) | 62.74 | 65.64 | 64.19 |
| lock_error_ps (rows lock_typical and lock, at most 5) | 1.03 | 2.75 | 0.19 |
| static_phase_error_ps (at most 8) | 3.31 | 0.87 | 2.20 |
| duty_min_pct, duty_max_pct (46.5 to 53.5) | 48.89, 50.05 | 52.42, 53.32 | 50.16, 50.51 |
| period_error_ps (no mismatch) | 2.67 | 2.68 | 0.82 |
| power_mw (row power, tt) | 0.469 | 0.380 | 0.618 |
| step_mismatch_pct (row model_agreement, at most 20) | 11.26 | 14.63 | 14.12 |
| settling time constant, transistors and model (ns) | 4.71, 4.30 | 7.72, 6.95 | 3.20, 3.39 |

The duty cycle at ss is 0.18% inside the 53.5% limit. The model's calibration moved the fall codes 6 to 8 steps up at ss, and the transistors answer a little more than the model expects.

## Model bench

| Figure | tt | ss | ff |
|---|---|---|---|
| bandwidth_min_mhz (row bandwidth_low, at least 10) | 31.16 | 19.61 | 59.86 |
| bandwidth_max_mhz (row bandwidth_high, at most 80) | 40.94 | 23.29 | 78.13 |
| gain_max (DR-11, under 0.5) | 0.186 | 0.154 | 0.429 |
| lock_time_us (row lock_time, at most 1.5) | 0.244 | 0.255 | 0.238 |
| calibration_time_us (row calibration_time, at most 8) | 7.28 | 3.39 | 1.37 |
| estimated_parameters | 4 | 4 | 4 |
| run_seconds | 275 | 286 | 287 |

The calibration time at tt is that of a calibration that ran close to its 48-round end (doc/failures.md).

## Logic and reset

The logic bench (no corners) ran 51 cases on the committed tt, ss and ff parameter sets: 49 passed and 2 missed (calibration_ss_0ps and calibration_ss_8ps, a code at 28 or 29 where the case asks 4 to 27), so logic_bench is on the pending list and logic_cases (51, at least 8) is met. harmonic_preset_ff is not run and says so, because no band of the ff set reaches 2T. The reset test in Icarus checked 79 output bits with none unknown.

## Line bench

| Figure | tt | ss | ff |
|---|---|---|---|
| fout_min_ghz (row output_low, at most 3.5) | 2.008 | 1.640 | 2.681 |
| fout_max_ghz (row output_high, at least 5.0) | 8.330 | 6.799 | 10.749 |
| band_overlap_min_pct (rows band_overlap, at least 5, and band_overlap_search, at least 6.1) | 14.32 | 8.97 | 17.25 |
| slow_band_delay_ps (row band_slow_reach, at least 1177) | 1991.7 | 2438.4 | 1492.0 |
| fast_band_delay_ps (row band_fast_reach, at most 777) | 480.2 | 588.3 | 372.1 |
| hold_distance_min_pct, hold_distance_max_pct (2 to 4.5) | 3.97, 4.06 | 3.74, 3.83 | 3.62, 3.69 |
| fast_hot_fout_min_ghz (row output_low_fast_hot, at most 3.5) | | | 3.186 |
| fast_hot_band_overlap_min_pct (row band_overlap_fast_hot, at least 6.1) | | | 10.76 |

## Launch and race sweep

| Figure | tt | ss | ff |
|---|---|---|---|
| flip_error_ps (row dr01_flip, ±10) | 2.99 | 4.61 | 3.05 |
| late at T = 1.1 D and 0.9 D (rows dr01_early, dr01_late) | 0, 1 | 0, 1 | 0, 1 |
| launch_skew_ps (row dr01_launch, ±2) | −0.003 | −0.002 | −0.004 |
| run_seconds | 380 | 484 | 393 |

## Block rows

| Row | tt to ss to ff |
|---|---|
| trim_range (at least 12 ps) | least 14.95 ps at ff |
| combiner_skew (±2 ps) | −0.26 to 0.29 ps |
| pfd_reset_pulse (40 to 60 ps) | 44.8 to 57.2 ps |
| pfd_lock_offset (±1.5 ps) | −0.86 to 1.05 ps |
| pfd_enable_pairing (42 to 70 ps) | 57.6 to 58.0 ps |
| pump_mismatch (at most 2.5%) | 0.05 to 0.93% |
| race_prompt_late, race_prompt_early | 1 and 0 at every corner |
| ref_monitor_trip (2.5 to 6 ns) | 2.62 to 5.56 ns |
| detector_short | 1 at ss, missed and pending |

Every other block row of signoff/parts/blocks.toml was met at every corner.

## Time of each bench

Wall time of each bench at each corner in this run, one ngspice thread a run, with the benches sharing the 8 cores. Command benches are timed from the header that signoff writes to the end of their output, deck benches by the elapsed time that ngspice reports. The logic bench's Verilator build is part of `make check`'s build step, before signoff.

| Bench | tt | ss | ff |
|---|---|---|---|
| loop (block measurements, model, transistor loop) | 1927 s | 2083 s | 1737 s |
| model | 275 s | 286 s | 287 s |
| race_sweep | 380 s | 485 s | 393 s |
| line | 350 s | 398 s | 492 s |
| trim | 183 s | 193 s | 175 s |
| race | 155 s | 165 s | 153 s |
| lockdet | 137 s | 152 s | 149 s |
| detector | 130 s | 134 s | 127 s |
| pfd | 111 s | 112 s | 127 s |
| refmon | 69 s | 73 s | 66 s |
| pump | 66 s | 65 s | 63 s |
| combiner | 37 s | 37 s | 43 s |
| divider | 27 s | 30 s | 22 s |
| logic (no corners) | 2 s | | |
| reset (no corners) | under 1 s | | |
