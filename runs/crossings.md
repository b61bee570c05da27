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
| line | none | slow_cold, slow_passives |
| pfd | pfd_lock_offset at slow_cold | none |
| pump | none | none |
| trim | none | none |
| combiner | none | none |

The line bench's exits at slow_cold and slow_passives come from its two fast-hot rows, which hold at the ff corner only and which `signoff sim` reports as not measured at a crossing built on ss; every other figure of the bench was printed and met. The pfd ran on the reset delay that now holds 44.8 to 57.2 ps at every crossing, and the pump and line on the test level of 8.07 kΩ.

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

| Figure | slow_cold | fast_hot | slow_passives | fast_passives |
|---|---|---|---|---|
| row output_low (GHz, at most 3.5) | 1.2448 met | 3.1864 met | 2.7723 met | 1.5009 met |
| row output_high (GHz, at least 5) | 5.7149 met | 11.854 met | 10.331 met | 6.6016 met |
| row band_overlap (%, at least 5) | 18.28 met | 10.756 met | 7.509 met | 17.454 met |
| row output_low_fast_hot (GHz, at most 3.5) | not measured | 3.1864 met | not measured | 1.8534 met |
| row band_overlap_fast_hot (%, at least 6.1) | not measured | 10.756 met | not measured | 11.639 met |
| row band_overlap_search (%, at least 6.1) | 18.28 met | 10.756 met | 7.509 met | 17.454 met |
| row band_slow_reach (ps, at least 1177) | 3213.4 met | 1255.3 met | 1442.8 met | 2665.1 met |
| row band_fast_reach (ps, at most 777) | 699.93 met | 337.44 met | 387.18 met | 605.92 met |
| row band_test_order (at least 0.5) | 1 met | 1 met | 1 met | 1 met |
| row hold_distance_low (%, at least 2) | 4.388 met | 3.867 met | 3.87 met | 3.266 met |
| row hold_distance_high (%, at most 4.5) | 4.482 met | 3.968 met | 3.995 met | 3.305 met |
| wall time (s) | 522 | 531 | 242 | 621 |
| commit | 958b91a with uncommitted changes | 958b91a with uncommitted changes | 958b91a with uncommitted changes | 958b91a with uncommitted changes |
| netlist | b1f70538 | b1f70538 | b1f70538 | b1f70538 |
| corner | ss | ff | ss | ff |
| fout_min_ghz | 1.2448 | 3.1864 | 2.7723 | 1.5009 |
| slow_band_delay_ps | 3213.4 | 1255.3 | 1442.8 | 2665.1 |
| fout_max_ghz | 5.7149 | 11.854 | 10.331 | 6.6016 |
| fast_band_delay_ps | 699.93 | 337.44 | 387.18 | 605.92 |
| band_overlap_min_pct | 18.28 | 10.756 | 7.509 | 17.454 |
| band_span_max_ratio | 1.3662 | 1.2568 | 1.2252 | 1.3481 |
| band_span_min_ratio | 1.3584 | 1.2506 | 1.2181 | 1.3438 |
| test_level_monotonic | 1 | 1 | 1 | 1 |
| hold_distance_min_pct | 4.388 | 3.867 | 3.87 | 3.266 |
| hold_distance_max_pct | 4.482 | 3.968 | 3.995 | 3.305 |
| hold_fast_v | 0.419 | 0.4116 | 0.4062 | 0.426 |
| hold_slow_v | 0.2615 | 0.2589 | 0.2562 | 0.2652 |
| tap_interval_spread_ps | 2.655 | 1.39 | 3.142 | 6.696 |
| like_edge_spread_ps | 0.965 | 1.39 | 0.842 | 1.567 |
| rise_fall_offset_ps | 1.793 | 0.456 | 2.741 | 5.845 |
| ref_skew_ps | 0.016 | 0.057 | 0.027 | 0.062 |
| chain_error_pct | 0.929 | 0.615 | 0.748 | 0.749 |
| icp_slow_ua | 33.12 | 67.46 | 56.98 | 43.56 |
| icp_fast_ua | 47.21 | 87.86 | 73.57 | 59.89 |
| delay_band0_fast_ps | 706.43 | 339.52 | 390.08 | 610.45 |
| delay_band0_slow_ps | 959.61 | 424.62 | 475.16 | 820.3 |
| delay_band0_test_ps | 737.43 | 352.65 | 405.17 | 630.39 |
| delay_band1_fast_ps | 806.81 | 383.38 | 441.98 | 695.07 |
| delay_band1_slow_ps | 1097.5 | 480.16 | 539.24 | 934.66 |
| delay_band1_test_ps | 842.42 | 398.32 | 459.23 | 717.8 |
| delay_band2_fast_ps | 927.86 | 430.09 | 497.69 | 795.77 |
| delay_band2_slow_ps | 1264.2 | 539.29 | 608.04 | 1071 |
| delay_band2_test_ps | 969.05 | 446.94 | 517.26 | 821.92 |
| delay_band3_fast_ps | 1029.1 | 474.35 | 550.32 | 880.54 |
| delay_band3_slow_ps | 1402.5 | 595.09 | 672.69 | 1185.2 |
| delay_band3_test_ps | 1074.8 | 492.99 | 572.02 | 909.48 |
| delay_band4_fast_ps | 1147.4 | 515.62 | 599.56 | 978.33 |
| delay_band4_slow_ps | 1565.7 | 647.33 | 733.49 | 1317.8 |
| delay_band4_test_ps | 1198.6 | 535.94 | 623.3 | 1010.6 |
| delay_band5_fast_ps | 1248.9 | 560.05 | 652.45 | 1063.1 |
| delay_band5_slow_ps | 1703.9 | 703.18 | 798.32 | 1431.8 |
| delay_band5_test_ps | 1304.6 | 582.15 | 678.32 | 1098.1 |
| delay_band6_fast_ps | 1371.4 | 607.31 | 709.11 | 1164.2 |
| delay_band6_slow_ps | 1871.9 | 762.74 | 867.96 | 1568.4 |
| delay_band6_test_ps | 1432.7 | 631.32 | 737.28 | 1202.6 |
| delay_band7_fast_ps | 1472.7 | 651.73 | 762.04 | 1248.8 |
| delay_band7_slow_ps | 2009.7 | 818.46 | 932.7 | 1682 |
| delay_band7_test_ps | 1538.5 | 677.49 | 792.32 | 1290 |
| delay_band8_fast_ps | 1588.8 | 687.18 | 804.47 | 1343.9 |
| delay_band8_slow_ps | 2170.7 | 863.64 | 985.43 | 1811.7 |
| delay_band8_test_ps | 1660.1 | 714.42 | 836.57 | 1388.3 |
| delay_band9_fast_ps | 1690.2 | 731.66 | 857.5 | 1428.4 |
| delay_band9_slow_ps | 2308.4 | 919.39 | 1050.2 | 1925.1 |
| delay_band9_test_ps | 1765.9 | 760.66 | 891.69 | 1475.6 |
| delay_band10_fast_ps | 1813.3 | 779.13 | 914.51 | 1529.8 |
| delay_band10_slow_ps | 2476.9 | 979.09 | 1120.2 | 2061.9 |
| delay_band10_test_ps | 1894.6 | 810.02 | 951.01 | 1580.3 |
| delay_band11_fast_ps | 1914.3 | 823.51 | 967.46 | 1614.1 |
| delay_band11_slow_ps | 2613.9 | 1034.6 | 1184.8 | 2174.9 |
| delay_band11_test_ps | 2000 | 856.14 | 1006 | 1667.4 |
| delay_band12_fast_ps | 2034.9 | 865.49 | 1017.8 | 1712.9 |
| delay_band12_slow_ps | 2780.1 | 1087.7 | 1247 | 2308.9 |
| delay_band12_test_ps | 2126.1 | 899.83 | 1058.5 | 1769.5 |
| delay_band13_fast_ps | 2135.7 | 909.82 | 1070.7 | 1797.1 |
| delay_band13_slow_ps | 2916.7 | 1143.1 | 1311.5 | 2421.6 |
| delay_band13_test_ps | 2231.4 | 945.87 | 1113.4 | 1856.4 |
| delay_band14_fast_ps | 2258.9 | 957.32 | 1127.8 | 1898.4 |
| delay_band14_slow_ps | 3085.1 | 1202.8 | 1381.6 | 2558.3 |
| delay_band14_test_ps | 2360.1 | 995.26 | 1172.9 | 1961.1 |
| delay_band15_fast_ps | 2359.4 | 1001.5 | 1180.6 | 1982.3 |
| delay_band15_slow_ps | 3221 | 1258 | 1445.9 | 2670.6 |
| delay_band15_test_ps | 2465 | 1041.2 | 1227.7 | 2047.7 |
| fast_hot_fout_min_ghz |  | 3.1864 |  | 1.8534 |
| fast_hot_slow_band_delay_ps |  | 1255.3 |  | 2158.2 |
| fast_hot_band_overlap_min_pct |  | 10.756 |  | 11.639 |
| fast_hot_band_span_max_ratio |  | 1.2568 |  | 1.2775 |
| fast_hot_band_span_min_ratio |  | 1.2506 |  | 1.2737 |

At slow_cold, line did not run cleanly (signoff exit 1):

- row output_low_fast_hot, not measured: 1 of 1 runs gave no value: at ss temp=-40.0, no line 'fast_hot_fout_min_ghz = number' was printed (only: fout_min_ghz, slow_band_delay_ps, fout_max_ghz, fast_band_delay_ps, band_overlap_min_pct, band_span_max_ratio, band_span_min_ratio, test_level_monotonic and 59 more); see build/signoff/crossing_slow_cold.sim.line/spec/line/ss_temp_-40.0/command.log
- row band_overlap_fast_hot, not measured: 1 of 1 runs gave no value: at ss temp=-40.0, no line 'fast_hot_band_overlap_min_pct = number' was printed (only: fout_min_ghz, slow_band_delay_ps, fout_max_ghz, fast_band_delay_ps, band_overlap_min_pct, band_span_max_ratio, band_span_min_ratio, test_level_monotonic and 59 more); see build/signoff/crossing_slow_cold.sim.line/spec/line/ss_temp_-40.0/command.log

At slow_passives, line did not run cleanly (signoff exit 1):

- row output_low_fast_hot, not measured: 1 of 1 runs gave no value: at ss cscale=0.8 rscale=0.8, no line 'fast_hot_fout_min_ghz = number' was printed (only: fout_min_ghz, slow_band_delay_ps, fout_max_ghz, fast_band_delay_ps, band_overlap_min_pct, band_span_max_ratio, band_span_min_ratio, test_level_monotonic and 59 more); see build/signoff/crossing_slow_passives.sim.line/spec/line/ss_cscale_0.8_rscale_0.8/command.log
- row band_overlap_fast_hot, not measured: 1 of 1 runs gave no value: at ss cscale=0.8 rscale=0.8, no line 'fast_hot_band_overlap_min_pct = number' was printed (only: fout_min_ghz, slow_band_delay_ps, fout_max_ghz, fast_band_delay_ps, band_overlap_min_pct, band_span_max_ratio, band_span_min_ratio, test_level_monotonic and 59 more); see build/signoff/crossing_slow_passives.sim.line/spec/line/ss_cscale_0.8_rscale_0.8/command.log

## pfd

| Figure | slow_cold | fast_hot | slow_passives | fast_passives |
|---|---|---|---|---|
| row pfd_reset_pulse (ps, at least 40, at most 60) | 53.928 met | 49.548 met | 56.925 met | 46.336 met |
| row pfd_lock_offset (ps, at least -1.5, at most 1.5) | -1.6676 missed | 0.50303 met | 1.0656 met | -1.2701 met |
| row pfd_enable_pairing (ps, at least 42, at most 70) | 59.316 met | 57.821 met | 57.755 met | 57.969 met |
| wall time (s) | 105 | 100 | 118 | 136 |
| commit | 958b91a | 958b91a | 958b91a with uncommitted changes | 958b91a with uncommitted changes |
| netlist | 1126f7e2 | 1126f7e2 | 1126f7e2 | 1126f7e2 |
| corner | ss | ff | slow_passives | fast_passives |
| up0_rise | 1.0659e-08 | 1.0651e-08 | 1.0663e-08 | 1.0643e-08 |
| dn0_rise | 1.0655e-08 | 1.0649e-08 | 1.066e-08 | 1.0641e-08 |
| up0_fall | 1.0714e-08 | 1.0702e-08 | 1.0722e-08 | 1.069e-08 |
| dn0_fall | 1.0713e-08 | 1.0701e-08 | 1.072e-08 | 1.069e-08 |
| reset_pulse_ps | 53.928 | 49.548 | 56.925 | 46.336 |
| up_width_ps | 73.433 | 69.326 | 77.398 | 65.738 |
| dn_width_ps | 56.511 | 50.545 | 58.438 | 47.477 |
| clock_rise | 1.0475e-08 | 1.0472e-08 | 1.0476e-08 | 1.047e-08 |
| lead_ref_rise | 1.0625e-08 | 1.0622e-08 | 1.0625e-08 | 1.062e-08 |
| enable_rise | 1.0544e-08 | 1.0542e-08 | 1.0544e-08 | 1.0541e-08 |
| ref_lag_ps | 149.32 | 149.34 | 149.17 | 149.52 |
| enable_delay_ps | 69.011 | 69.676 | 68.174 | 70.977 |
| enable_up_ps | 53.69 | 48.704 | 55.883 | 45.721 |
| enable_dn_ps | 113.01 | 106.53 | 113.64 | 103.69 |
| enable_error_ps | 59.316 | 57.821 | 57.755 | 57.969 |
| lock_offset_ps | -1.6676 | 0.50303 | 1.0656 | -1.2701 |

## pump

| Figure | slow_cold | fast_hot | slow_passives | fast_passives |
|---|---|---|---|---|
| row pump_mismatch (%, at most 2.5) | 0.27951 met | 0.67778 met | 0.92865 met | 0.051624 met |
| wall time (s) | 75 | 69 | 71 | 74 |
| commit | 958b91a with uncommitted changes | 958b91a with uncommitted changes | 958b91a with uncommitted changes | 958b91a with uncommitted changes |
| netlist | 5646c69b | 5646c69b | 5646c69b | 5646c69b |
| corner | ss | ff | slow_passives | fast_passives |
| up_ua_slow_20 | 20.309 | 21.299 | 20.987 | 20.982 |
| dn_ua_slow_20 | 20.311 | 21.313 | 21.003 | 20.984 |
| up_ua_fast_20 | 19.288 | 19.945 | 19.571 | 19.871 |
| dn_ua_fast_20 | 19.283 | 19.825 | 19.439 | 19.872 |
| up_ua_slow_60 | 59.223 | 61.694 | 60.087 | 61.188 |
| dn_ua_slow_60 | 59.23 | 61.754 | 60.13 | 61.198 |
| up_ua_fast_60 | 55.325 | 56.23 | 52.794 | 58.491 |
| dn_ua_fast_60 | 55.272 | 55.894 | 52.467 | 58.483 |
| up_ua_slow_120 | 113.28 | 118.16 | 110.19 | 119.79 |
| dn_ua_slow_120 | 113.22 | 118.2 | 109.75 | 119.82 |
| up_ua_fast_120 | 100.25 | 101.41 | 87.295 | 113.86 |
| dn_ua_fast_120 | 99.968 | 100.73 | 86.488 | 113.8 |
| mismatch_slow_20 | 0.011754 | 0.063791 | 0.075639 | 0.011162 |
| mismatch_fast_20 | 0.026309 | 0.60222 | 0.67929 | 0.0071933 |
| mismatch_slow_60 | 0.012961 | 0.098083 | 0.071239 | 0.016464 |
| mismatch_fast_60 | 0.097614 | 0.60109 | 0.62082 | 0.014123 |
| mismatch_slow_120 | 0.051298 | 0.038304 | 0.40546 | 0.026176 |
| mismatch_fast_120 | 0.27951 | 0.67778 | 0.92865 | 0.051624 |
| mismatch_max_pct | 0.27951 | 0.67778 | 0.92865 | 0.051624 |
| error_slow_20 | 0.015552 | 0.065629 | 0.050127 | 0.049197 |
| error_fast_20 | 0.035847 | 0.008747 | 0.028071 | 0.0064724 |
| error_slow_60 | 0.012955 | 0.029241 | 0.0021686 | 0.019972 |
| error_fast_60 | 0.078807 | 0.068441 | 0.12555 | 0.025286 |
| error_slow_120 | 0.05651 | 0.015369 | 0.085458 | 0.0017378 |
| error_fast_120 | 0.16694 | 0.16062 | 0.27926 | 0.051693 |
| icp_error_max_pct | 16.694 | 16.062 | 27.926 | 5.1693 |
| hold_fast_supply_mv | 4.2459 | 6.4909 | 7.5318 | 3.9345 |
| hold_slow_supply_mv | 1.9296 | 2.5176 | 2.9038 | 1.897 |
| step_fast_early | 0.31589 | 0.35329 | 0.34136 | 0.32852 |
| step_fast_late | 0.38321 | 0.40599 | 0.39843 | 0.3972 |
| step_slow_early | 0.36134 | 0.3202 | 0.324 | 0.36121 |
| step_slow_late | 0.29326 | 0.26357 | 0.26272 | 0.29112 |
| hold_fast_tau_ns | 5.6655 | 2.5695 | 2.8222 | 4.9218 |
| hold_slow_tau_ns | 5.2368 | 2.3307 | 2.559 | 4.5785 |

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

## Benches not in the list

The configuration also holds these benches, which were not run at the crossings: model logic reset race_sweep.
