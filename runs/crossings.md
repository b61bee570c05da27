# Crossings

Every block's shortest bench is run once, outside CI, at the four crossings of process, supply and temperature that the specification's ranges allow. `bash benches/crossings.sh` (`make crossings`) runs `signoff sim` on a scratch copy of signoff/sendclock.toml for each crossing, with the options below, and writes this record. Every figure is from the schematic. Wall time is that of the whole `signoff sim` call, one ngspice thread a run, with two runs at a time on the machine's shared 8 cores. Each table gives the commit checked out for each run, "with uncommitted changes" where `git status --porcelain` listed any, and the first eight hex digits of the MD5 sum of the cell netlist that signoff assembled, so runs on different netlists can be told apart.

| Crossing | Models, temperature, supply, passives | Options |
|---|---|---|
| slow_cold | SS, -40 °C, 0.665 V, passives 1.2 | `--corner ss --at temp=-40` |
| fast_hot | FF, 125 °C, 0.665 V, passives 0.8 | `--corner ff --at temp=125 --at vdd=0.665` |
| slow_passives | SS, 125 °C, 0.665 V, passives 0.8 | `--corner ss --at rscale=0.8 --at cscale=0.8` |
| fast_passives | FF, -40 °C, 0.735 V, passives 1.2 | `--corner ff --at rscale=1.2 --at cscale=1.2` |

signoff refuses an rscale or cscale setting for a deck that never names the parameter, even where the deck's cells use it. Such a bench runs instead at a corner named for the crossing, which the scratch copy adds with the same models, temperature, supply and passives (cwire and vtsigma as at the corner in the options), and its table gives that corner.

| Bench | Rows missed | Crossings that did not run cleanly |
|---|---|---|
| divider | none | none |
| race | none | none |
| lockdet | none | none |
| refmon | none | none |
| detector | detector_short at slow_cold, detector_short at fast_passives | none |
| line | not run | |
| pfd | pfd_reset_pulse at slow_cold, pfd_lock_offset at slow_cold, pfd_reset_pulse at fast_hot | none |
| pump | not run | |
| trim | none | none |
| combiner | none | none |

## divider

| Figure | slow_cold | fast_hot | slow_passives | fast_passives |
|---|---|---|---|---|
| row divider_ratio (at least 3.99, at most 4.01) | 3.9989 met | 3.9984 met | 3.9986 met | 3.9986 met |
| row divider_count (at least 0.5) | 1 met | 1 met | 1 met | 1 met |
| wall time (s) | 22 | 22 | 39 | 37 |
| commit | d6e0e39 with uncommitted changes | d6e0e39 with uncommitted changes | e7de62a with uncommitted changes | e7de62a with uncommitted changes |
| netlist | 855b472e | 855b472e | 855b472e | 855b472e |
| corner | ss | ff | slow_passives | fast_passives |
| fast_ref1 | 1.8186e-09 | 1.8163e-09 | 1.8182e-09 | 1.8159e-09 |
| fast_ref2 | 2.6189e-09 | 2.6166e-09 | 2.6185e-09 | 2.6162e-09 |
| fast_clk1 | 4.2971e-09 | 4.2821e-09 | 4.3105e-09 | 4.2651e-09 |
| fast_clk2 | 7.4971e-09 | 7.4822e-09 | 7.5105e-09 | 7.4651e-09 |
| ratio | 3.9989 | 3.9984 | 3.9986 | 3.9986 |
| slow_ref1 | 2.5044e-09 | 2.502e-09 | 2.5039e-09 | 2.5016e-09 |
| slow_ref2 | 3.6474e-09 | 3.6452e-09 | 3.6471e-09 | 3.6447e-09 |
| slow_clk1 | 6.0115e-09 | 5.9966e-09 | 6.025e-09 | 5.9794e-09 |
| slow_clk2 | 1.0583e-08 | 1.0568e-08 | 1.0596e-08 | 1.0551e-08 |
| ratio_slow | 3.9992 | 3.9989 | 3.999 | 3.999 |
| f0a | 1.4083e-07 | 3.9821e-06 | 3.6394e-06 | 1.2017e-07 |
| f1a | 2.6315e-08 | 1.0292e-05 | 8.7441e-06 | 1.8286e-08 |
| f0b | 0.665 | 0.665 | 0.665 | 0.735 |
| f1b | 4.0771e-09 | 6.081e-06 | 5.1718e-06 | 7.2747e-10 |
| f0c | -3.47e-07 | 5.1699e-06 | 4.2457e-06 | -2.6325e-07 |
| f1c | 0.665 | 0.66499 | 0.665 | 0.735 |
| f0d | 0.665 | 0.665 | 0.665 | 0.735 |
| f1d | 0.665 | 0.665 | 0.665 | 0.735 |
| f0e | -1.3506e-07 | 5.0155e-06 | 4.2902e-06 | -1.005e-07 |
| f1e | 6.0102e-08 | 1.0353e-05 | 8.8569e-06 | 3.3495e-08 |
| s0a | 9.3636e-08 | 4.1077e-06 | 3.6919e-06 | 7.8778e-08 |
| s1a | 1.594e-08 | 1.0278e-05 | 8.7227e-06 | 1.1758e-08 |
| s0b | 0.665 | 0.665 | 0.665 | 0.735 |
| s1b | 3.9673e-09 | 6.4138e-06 | 5.4363e-06 | 6.7731e-10 |
| s0c | -2.0511e-07 | 5.5876e-06 | 4.6889e-06 | -1.5951e-07 |
| s1c | 0.665 | 0.66499 | 0.665 | 0.735 |
| s0d | 0.665 | 0.665 | 0.665 | 0.735 |
| s1d | 0.665 | 0.665 | 0.665 | 0.735 |
| s0e | -7.3754e-08 | 5.3606e-06 | 4.6087e-06 | -5.6678e-08 |
| s1e | 2.7652e-08 | 1.0305e-05 | 8.7682e-06 | 1.709e-08 |
| fast_ok | 1 | 1 | 1 | 1 |
| slow_ok | 1 | 1 | 1 | 1 |
| count_ok | 1 | 1 | 1 | 1 |

## race

| Figure | slow_cold | fast_hot | slow_passives | fast_passives |
|---|---|---|---|---|
| row race_late (at least 0.5) | 1 met | 1 met | 1 met | 1 met |
| row race_early (at most 0.5) | 0 met | 0 met | 0 met | 0 met |
| wall time (s) | 53 | 55 | 120 | 117 |
| commit | d6e0e39 with uncommitted changes | d6e0e39 with uncommitted changes | e7de62a with uncommitted changes | e7de62a with uncommitted changes |
| netlist | 4ddb071b | 4ddb071b | 4ddb071b | 4ddb071b |
| corner | ss | ff | slow_passives | fast_passives |
| v_early30 | 7.7667e-06 | 9.7288e-06 | 6.1293e-05 | 6.4292e-08 |
| late_early30 | 0 | 0 | 0 | 0 |
| v_late30 | 0.66508 | 0.665 | 0.6652 | 0.735 |
| late_late30 | 1 | 1 | 1 | 1 |
| v_early10 | 7.7691e-06 | 9.733e-06 | 6.1337e-05 | 6.4459e-08 |
| late_early10 | 0 | 0 | 0 | 0 |
| v_late10 | 0.66508 | 0.66499 | 0.6652 | 0.735 |
| late_late10 | 1 | 1 | 1 | 1 |
| v_early2 | 7.7754e-06 | 9.7429e-06 | 6.1414e-05 | 6.4877e-08 |
| late_early2 | 0 | 0 | 0 | 0 |
| v_late2 | 0.66508 | 0.66499 | 0.6652 | 0.735 |
| late_late2 | 1 | 1 | 1 | 1 |
| off_early30 | 2.1128e-09 | 8.2817e-06 | 7.518e-06 | -1.2021e-08 |
| off_late30 | -2.1439e-09 | 8.3406e-06 | 7.5631e-06 | -8.2974e-09 |
| off_early10 | 2.0935e-09 | 8.2818e-06 | 7.5181e-06 | -1.2038e-08 |
| off_late10 | -2.1408e-09 | 8.3406e-06 | 7.563e-06 | -8.3519e-09 |
| off_early2 | 2.1673e-09 | 8.2818e-06 | 7.5181e-06 | -1.2119e-08 |
| off_late2 | -2.1489e-09 | 8.3406e-06 | 7.563e-06 | -8.3071e-09 |
| late_cleared | 1 | 1 | 1 | 1 |

## lockdet

| Figure | slow_cold | fast_hot | slow_passives | fast_passives |
|---|---|---|---|---|
| row lock_window_inside (at least 0.5) | 1 met | 1 met | 1 met | 1 met |
| row lock_window_outside (at most 0.5) | 0 met | 0 met | 0 met | 0 met |
| wall time (s) | 134 | 134 | 167 | 168 |
| commit | d6e0e39 with uncommitted changes | d6e0e39 with uncommitted changes | e7de62a with uncommitted changes | e7de62a with uncommitted changes |
| netlist | f5b962fd | f5b962fd | f5b962fd | f5b962fd |
| corner | ss | ff | slow_passives | fast_passives |
| v_0 | 0.66501 | 0.665 | 0.66507 | 0.735 |
| window_0 | 1 | 1 | 1 | 1 |
| v_15 | 0.66501 | 0.665 | 0.66507 | 0.735 |
| window_15 | 1 | 1 | 1 | 1 |
| v_40 | 3.5171e-06 | 1.332e-05 | 2.3339e-05 | 7.3179e-07 |
| window_40 | 0 | 0 | 0 | 0 |
| v_m40 | 1.8694e-06 | 1.2545e-05 | 1.4295e-05 | 6.4319e-07 |
| window_m40 | 0 | 0 | 0 | 0 |
| drop_late | 7.0739e-09 | 5.4612e-09 | 7.8822e-09 | 3.0496e-09 |
| threshold_late_ps | 32.627 | 26.579 | 35.658 | 17.536 |
| drop_early | 5.4745e-09 | 3.8619e-09 | 6.283e-09 | 2.2503e-09 |
| threshold_early_ps | 28.279 | 22.232 | 31.311 | 16.189 |
| threshold_ps | 30.453 | 24.406 | 33.485 | 16.862 |

## refmon

| Figure | slow_cold | fast_hot | slow_passives | fast_passives |
|---|---|---|---|---|
| row ref_monitor_trip (ns, at least 2.5, at most 6) | 5.605 met | 2.6377 met | 2.6338 met | 5.5882 met |
| row ref_monitor_false (at most 0.5) | 0 met | 0 met | 0 met | 0 met |
| wall time (s) | 70 | 68 | 67 | 70 |
| commit | d6e0e39 with uncommitted changes | d6e0e39 with uncommitted changes | e7de62a with uncommitted changes | e7de62a with uncommitted changes |
| netlist | 6e036772 | 6e036772 | 6e036772 | 6e036772 |
| corner | ss | ff | slow_passives | fast_passives |
| last_low | 7.0862e-09 | 7.083e-09 | 7.0882e-09 | 7.0802e-09 |
| trip_low | 1.2691e-08 | 9.7207e-09 | 9.7219e-09 | 1.2668e-08 |
| trip_ns | 5.605 | 2.6377 | 2.6338 | 5.5882 |
| last_high | 7.0817e-09 | 7.0794e-09 | 7.0827e-09 | 7.078e-09 |
| trip_high | 1.2682e-08 | 9.714e-09 | 9.7116e-09 | 1.2665e-08 |
| trip_high_ns | 5.6005 | 2.6346 | 2.6289 | 5.5872 |
| false_trips | 0 | 0 | 0 | 0 |
| back_low | 8.7564e-06 | 2.2406e-05 | 2.7601e-05 | 5.5424e-06 |
| cleared | 1 | 1 | 1 | 1 |

## detector

| Figure | slow_cold | fast_hot | slow_passives | fast_passives |
|---|---|---|---|---|
| row detector_long (at least 0.5) | 1 met | 1 met | 1 met | 1 met |
| row detector_short (at most 0.5) | 1 missed | 0 met | 0 met | 1 missed |
| wall time (s) | 73 | 69 | 135 | 136 |
| commit | d6e0e39 with uncommitted changes | d6e0e39 with uncommitted changes | e7de62a with uncommitted changes | e7de62a with uncommitted changes |
| netlist | 83a1310f | 83a1310f | 83a1310f | 83a1310f |
| corner | ss | ff | slow_passives | fast_passives |
| strobe_time | 9.7744e-09 | 9.7726e-09 | 9.7755e-09 | 9.7711e-09 |
| long_selected | 0.54203 | 0.35711 | 0.40658 | 0.56016 |
| long_mean | 0.54327 | 0.35956 | 0.40898 | 0.56183 |
| short_selected | 0.54378 | 0.36162 | 0.4106 | 0.56249 |
| short_mean | 0.54343 | 0.35995 | 0.40933 | 0.56202 |
| long_volts | 0.665 | 0.66499 | 0.66499 | 0.735 |
| short_volts | 0.665 | 4.0052e-05 | 3.4161e-05 | 0.735 |
| decision_long | 1 | 1 | 1 | 1 |
| decision_short | 1 | 0 | 0 | 1 |
| swing_mv | 121.73 | 305.44 | 256.02 | 173.17 |
| long_difference_mv | 1.2437 | 2.448 | 2.3991 | 1.6665 |
| short_difference_mv | -0.35635 | -1.6617 | -1.27 | -0.46976 |
| slope_mv_per_ps | 0.15 | 0.38529 | 0.34398 | 0.20027 |
| offset_ps | 0.29104 | -1.6462 | -1.0254 | 0.32106 |
| trim_code | 33 | 33 | 33 | 28 |
| strobe_ns | 9.7744 | 9.7726 | 9.7755 | 9.7711 |

## line

Not run.

## pfd

| Figure | slow_cold | fast_hot | slow_passives | fast_passives |
|---|---|---|---|---|
| row pfd_reset_pulse (ps, at least 40, at most 60) | 146.66 missed | 36.943 missed | 51.959 met | 46.647 met |
| row pfd_lock_offset (ps, at least -1.5, at most 1.5) | -1.5193 missed | 0.24423 met | 1.025 met | -1.2071 met |
| wall time (s) | 104 | 99 | 83 | 83 |
| commit | e7de62a with uncommitted changes | e7de62a with uncommitted changes | e7de62a with uncommitted changes | e7de62a with uncommitted changes |
| netlist | 946c829d | 946c829d | 946c829d | 946c829d |
| corner | ss | ff | slow_passives | fast_passives |
| up0_rise | 1.066e-08 | 1.0652e-08 | 1.0664e-08 | 1.0644e-08 |
| dn0_rise | 1.0656e-08 | 1.065e-08 | 1.0661e-08 | 1.0642e-08 |
| up0_fall | 1.0808e-08 | 1.069e-08 | 1.0717e-08 | 1.0691e-08 |
| dn0_fall | 1.0807e-08 | 1.0689e-08 | 1.0716e-08 | 1.0691e-08 |
| reset_pulse_ps | 146.66 | 36.943 | 51.959 | 46.647 |
| up_width_ps | 166.09 | 56.701 | 72.427 | 66.064 |
| dn_width_ps | 148.96 | 37.953 | 53.468 | 47.802 |
| lock_offset_ps | -1.5193 | 0.24423 | 1.025 | -1.2071 |

## pump

Not run.

## trim

| Figure | slow_cold | fast_hot | slow_passives | fast_passives |
|---|---|---|---|---|
| row trim_range (ps, at least 12) | 16.666 met | 17.746 met | 17.169 met | 14.952 met |
| wall time (s) | 161 | 155 | 227 | 229 |
| commit | d6e0e39 with uncommitted changes | d6e0e39 with uncommitted changes | e7de62a with uncommitted changes | e7de62a with uncommitted changes |
| netlist | ac7b5837 | ac7b5837 | ac7b5837 | ac7b5837 |
| corner | ss | ff | slow_passives | fast_passives |
| rise_range_ps | 16.666 | 18.851 | 17.169 | 16.693 |
| rise_step_max | 5.5183e-13 | 6.1783e-13 | 5.777e-13 | 5.4953e-13 |
| rise_step_min | 5.0088e-13 | 5.7714e-13 | 2.7646e-13 | 5.2052e-13 |
| fall_range_ps | 17.572 | 17.746 | 18.835 | 14.952 |
| fall_step_max | 5.7888e-13 | 5.8458e-13 | 6.4715e-13 | 4.9103e-13 |
| fall_step_min | 5.5688e-13 | 5.556e-13 | 5.0834e-13 | 4.7476e-13 |
| range_min_ps | 16.666 | 17.746 | 17.169 | 14.952 |
| step_max_ps | 0.57888 | 0.61783 | 0.64715 | 0.54953 |
| monotonic | 1 | 1 | 1 | 1 |
| rise_code0_ps | 43.14 | 34.76 | 45.165 | 29.296 |
| fall_code0_ps | 42.305 | 33.446 | 44.781 | 28.187 |
| rise_code16_ps | 51.696 | 44.454 | 53.979 | 37.913 |
| fall_code16_ps | 51.329 | 42.555 | 54.278 | 35.901 |

## combiner

| Figure | slow_cold | fast_hot | slow_passives | fast_passives |
|---|---|---|---|---|
| row combiner_skew (ps, at least -2, at most 2) | 0.79573 met | -0.0011275 met | -0.25699 met | 0.2877 met |
| wall time (s) | 40 | 54 | 76 | 76 |
| commit | d6e0e39 with uncommitted changes | d6e0e39 with uncommitted changes | e7de62a with uncommitted changes | e7de62a with uncommitted changes |
| netlist | 0208c7af | 0208c7af | 0208c7af | 0208c7af |
| corner | ss | ff | slow_passives | fast_passives |
| skew_ps | 0.79573 | -0.0011275 | -0.25699 | 0.2877 |
| pulse_ps | 48.752 | 42.69 | 59.695 | 30.033 |
| rising1 | 2.5327e-09 | 2.511e-09 | 2.5445e-09 | 2.4911e-09 |
| rising2 | 2.7327e-09 | 2.711e-09 | 2.7445e-09 | 2.6911e-09 |
| rising3 | 2.9327e-09 | 2.911e-09 | 2.9445e-09 | 2.8911e-09 |
| rising4 | 3.1327e-09 | 3.111e-09 | 3.1445e-09 | 3.0911e-09 |
| rising5 | 3.3327e-09 | 3.311e-09 | 3.3445e-09 | 3.2911e-09 |
| falling1 | 2.4342e-09 | 2.4106e-09 | 2.4453e-09 | 2.5905e-09 |
| falling2 | 2.6342e-09 | 2.6106e-09 | 2.6453e-09 | 2.7905e-09 |
| falling3 | 2.8342e-09 | 2.8106e-09 | 2.8453e-09 | 2.9905e-09 |
| falling4 | 3.0342e-09 | 3.0106e-09 | 3.0453e-09 | 3.1905e-09 |
| falling5 | 3.2342e-09 | 3.2106e-09 | 3.2453e-09 | 3.3905e-09 |
| high_early | 1.0937e-08 | 1.0842e-08 | 1.0981e-08 | 1.1562e-08 |
| high_late | 1.1737e-08 | 1.1642e-08 | 1.1781e-08 | 1.2362e-08 |
| high_total | 4.0608e-10 | 3.985e-10 | 4.0325e-10 | 3.9756e-10 |
| duty_pct | 50.76 | 49.813 | 50.406 | 49.696 |
| period_ps | 200 | 200 | 200 | 200 |
