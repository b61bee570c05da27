# lag

Runs of the bandwidth bench through `signoff sim`, one corner at a time on a machine shared with other simulations. The bandwidth bench is the loop part of the model bench followed by the model's bandwidth.

## lag-0

The bandwidth bench on commit 7dd9549, before the lag deck, with the model's decay fit.

| Corner | bandwidth_min_mhz | bandwidth_max_mhz | gain_max | CPU seconds | Wall seconds |
|---|---|---|---|---|---|
| tt | 29.44 (1250 MHz, band 2) | 39.62 (1250 MHz, band 4) | 0.181 | 77 | 47 |
| ss | 17.71 (1250 MHz, band 2) | 23.22 (875 MHz, band 4) | 0.154 | 51 | 23 |
| ff | 59.68 (1250 MHz, band 5) | 78.80 (875 MHz, band 12) | 0.432 | 62 | 33 |

## lag-1

The bandwidth bench on commit 98a316b, whose lag deck writes line_lag_s and whose model takes the dominant pole of the loop response fit. Apart from line_lag_s the parameter files equal lag-0's line for line.

| Corner | line_lag_s (ps) | line_flight_share_max | bandwidth_min_mhz | bandwidth_max_mhz | bandwidth_3db_max_mhz | lag_pole_max | gain_max | CPU seconds | Wall seconds |
|---|---|---|---|---|---|---|---|---|---|
| tt | 6.90 | 0.891 | 35.13 (1250 MHz, band 2) | 65.60 (875 MHz, band 9) | 57.82 | 0.219 | 0.312 | 99 | 69 |
| ss | 7.90 | 0.888 | 19.04 (1250 MHz, band 2) | 27.34 (875 MHz, band 4) | 27.22 | 0.118 | 0.173 | 83 | 52 |
| ff | 7.58 | 0.882 | 63.02 (875 MHz, band 12) | 132.33 (1250 MHz, band 6) | 115.38 | 0.264 | 0.396 | 109 | 81 |

The row bandwidth_loop_high failed at ff. The same parameter files with line_lag_s set to 0, run through `build/bin/model PARAMETERS bandwidth` by hand, give the fit's figures without the lag.

| Corner | bandwidth_min_mhz | bandwidth_max_mhz | bandwidth_3db_max_mhz | lag_pole_max | gain_max |
|---|---|---|---|---|---|
| tt | 29.36 (1250 MHz, band 2) | 39.29 (1250 MHz, band 4) | 39.27 | 0.066 | 0.176 |
| ss | 17.71 (1250 MHz, band 2) | 23.19 (875 MHz, band 4) | 19.49 | 0.606 | 0.111 |
| ff | 58.90 (1250 MHz, band 5) | 75.09 (875 MHz, band 12) | 71.50 | 0.108 | 0.381 |

The lag deck costs 21 s of CPU at tt and ss and 40 s at ff, where its first run at a 5 ps largest step stops on a time step too small and the second runs at 2.5 ps. It lengthens the line lane of the bench, so the wall time rose by 22 to 48 s.

The line follows vctrl within 7 to 8 ps at every corner, far short of a period. An edge still in the line at a step takes the share of the stages ahead of it, 0.88 of a step that comes 70 ps after its launch and 0.10 of one 774 ps after it at ff, which the model cannot give. A compare's charge lands within a few ps of the next launch, so with any lag of this size that edge takes little of it and the model corrects a cycle late, which raises the fitted bandwidth (132 MHz at ff). A lag of 0.36 ns instead gives 53.9 to 107.0 MHz at ff on the same file.

Without the lag the fit differs from the decay fit where the static error is positive (0.79 ps at ff, 875 MHz, band 12). The up pulse of a late fb then starts at the launch, so the model also corrects a cycle late once the step has decayed through zero error, and the fit reads that tail as a lag pole of 0.108. At ss the response has one mode, and the fit splits it into a dominant pole of 0.847 and a second pole of 0.716, so gain_max (0.111 against 0.154) and lag_pole_max there carry no meaning.

## lag-2

The model bench at tt on commit 98a316b. Its lag deck gave the same line_lag_s as lag-1 (6.90 ps, line_flight_share_max 0.891). The line lane ended 60 s before the detector lane, so the whole bench's wall time stays with the detector. Its figures were bandwidth 35.84 to 67.45 MHz, lock time 0.375 µs and calibration time 1.24 µs, for 510 s of CPU and 272 s of wall time.
