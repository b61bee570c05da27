# Line and hold level at the corners and crossings

These runs check the band plan of the line and the hold levels of the charge pump at the three corners and at the four crossings of process, supply, temperature and passives. The band plan has a fixed load of 1.9 fF and band capacitors of 0.31, 0.84, 1.78 and 3.66 fF behind switches of 1, 2, 4 and 8 fins, with a 29 kΩ current floor in line_bias. The hold levels come from the threshold-referenced source in charge_pump.sp, a mirror copy of a current set by the rvt and slvt threshold difference into a resistor.

The line bench (benches/line.sh) ran at tt, ss and ff through `signoff sim` on a copy of the project's configuration, and by hand at the crossings, with a header like signoff's (models, `.temp`, vdd, rscale, cscale, cwire and vtsigma) and the same SIGNOFF_* variables. The pump bench (benches/pump.sp) ran the same way. Every run used one ngspice thread. CPU time is the wall time of the run on a machine whose eight cores were shared with other runs.

| Case | Models | Temperature | Supply | Passives |
|---|---|---|---|---|
| tt | TT | 25 °C | 0.70 V | 1.0 |
| ss | SS | 125 °C | 0.665 V | 1.2 |
| ff | FF | −40 °C | 0.735 V | 0.8 |
| slow-cold | SS | −40 °C | 0.665 V | 1.2 |
| fast-hot | FF | 125 °C | 0.665 V | 0.8 |
| ss, passives 0.8 | SS | 125 °C | 0.665 V | 0.8 |
| ff, passives 1.2 | FF | −40 °C | 0.735 V | 1.2 |

## Line bench

The band search needs, in every case, a fastest band at 777 ps or less at the fast end of the window, a slowest band at 1177 ps or more at the slow end, adjacent bands overlapping by 6.1% or more, and band delays at the hold_fast level that rise with the band code. The hold distance is the line delay at the hold_fast level over its delay at the fast end of the window, less one, which must lie between 2 and 4.5% in every band. Each band must also span at most 1.4:1 over the window.

| Figure | tt | ss | ff | slow-cold | fast-hot | ss, passives 0.8 | ff, passives 1.2 |
|---|---|---|---|---|---|---|---|
| fastest band, fast end (ps) | 480.21 | 588.30 | 372.12 | 699.93 | 337.44 | 387.18 | 605.92 |
| slowest band, slow end (ps) | 1991.71 | 2438.36 | 1492 | 3213.41 | 1255.34 | 1442.84 | 2665.07 |
| fout max (GHz) | 8.3297 | 6.7993 | 10.749 | 5.7149 | 11.8539 | 10.3310 | 6.6016 |
| fout min (GHz) | 2.0083 | 1.6404 | 2.681 | 1.2448 | 3.1864 | 2.7723 | 1.5009 |
| least overlap (%) | 14.321 | 8.968 | 17.251 | 18.280 | 10.756 | 7.509 | 17.454 |
| least span | 1.2995 | 1.2475 | 1.3283 | 1.3584 | 1.2506 | 1.2181 | 1.3438 |
| largest span | 1.3061 | 1.2536 | 1.3344 | 1.3662 | 1.2568 | 1.2252 | 1.3481 |
| monotonic at test level | 1 | 1 | 1 | 1 | 1 | 1 | 1 |
| hold_fast (V) | 0.4222 | 0.4174 | 0.4275 | 0.4239 | 0.4163 | 0.4106 | 0.4311 |
| distance min (%) | 3.357 | 3.254 | 2.932 | 3.668 | 3.378 | 3.446 | 2.553 |
| distance max (%) | 3.433 | 3.336 | 2.996 | 3.747 | 3.464 | 3.557 | 2.588 |
| hold_slow (V) | 0.2605 | 0.2599 | 0.263 | 0.2615 | 0.2589 | 0.2562 | 0.2652 |
| chain error (%) | 0.812 | 0.563 | 0.821 | 0.929 | 0.615 | 0.748 | 0.749 |
| rise-fall offset (ps) | 0.661 | 10.600 | 4.679 | 1.793 | 0.456 | 2.741 | 5.845 |
| CPU time (s) | 570 | 635 | 715 | 696 | 431 | 571 | 759 |

Delays of the fastest and slowest band are those of the whole line with mid-code trims. Overlaps, spans and hold distances come from the chain of the band sweep, four times a pair of stages, which the chain error compares with the whole line. The line runs used the hold source before its start-up pull-down went from 2 to 8 fins and its switches from rvt to lvt. Neither moves a level in these cases, as the pump bench's hold_fast at the case supply shows. The rise-fall offset at ss grows with the delay of the slowest band and stands on the pending list as dr05_alternation.

The ff bench also sweeps the bands with FF models at 125 °C and 0.665 V, passives 0.8, and prints the fast-hot figures that the rows output_low_fast_hot and band_overlap_fast_hot in signoff/parts/line.toml judge.

| Figure | Row | ff bench |
|---|---|---|
| fast_hot_fout_min_ghz | output_low_fast_hot, at most 3.5 GHz | 3.1864 |
| fast_hot_band_overlap_min_pct | band_overlap_fast_hot, at least 6.1% | 10.756 |
| fast_hot_slow_band_delay_ps | | 1255.34 |
| fast_hot_band_span_max_ratio | | 1.2568 |

These agree with the separate run of the whole bench at the fast-hot crossing in the table above. The fast-hot probe, sweep and whole-line point took 293 s of the ff run's 715 s.

## Pump bench

The pump bench reads both hold levels with the pump idle and vctrl free, at the case's supply and, on copies fed from 0.665 and 0.735 V, at both ends of the supply range. A pump switched from hold_slow to hold_fast at 4 ns and back at 19 ns gives the settling time constant of each step from two samples, 2 and 8 ns after it.

| Figure | tt | ss | ff | slow-cold | fast-hot | ss, passives 0.8 | ff, passives 1.2, with .nodeset |
|---|---|---|---|---|---|---|---|
| hold_fast at the case supply (V) | 0.4222 | 0.4174 | 0.4275 | 0.4239 | 0.4162 | 0.4106 | 0.4311 |
| hold_fast at 0.665 V (V) | 0.4193 | 0.4174 | 0.4233 | 0.4239 | 0.4162 | 0.4106 | 0.4270 |
| hold_fast at 0.735 V (V) | 0.4245 | 0.4244 | 0.4275 | 0.4282 | 0.4230 | 0.4185 | 0.4311 |
| hold_fast change, 0.665 to 0.735 V (mV) | 5.19 | 7.05 | 4.26 | 4.38 | 6.75 | 7.83 | 4.05 |
| hold_slow at 0.665 V (V) | 0.2594 | 0.2599 | 0.2611 | 0.2615 | 0.2589 | 0.2562 | 0.2633 |
| hold_slow at 0.735 V (V) | 0.2616 | 0.2624 | 0.2630 | 0.2634 | 0.2614 | 0.2591 | 0.2652 |
| settling to hold_fast (ns) | 3.83 | 5.41 | 2.50 | 5.72 | 2.59 | 2.84 | 4.97 |
| settling to hold_slow (ns) | 3.48 | 5.12 | 2.23 | 5.24 | 2.33 | 2.56 | 4.58 |
| pump mismatch (%) | 0.187 | 0.929 | 0.052 | 0.280 | 0.678 | 0.929 | 0.052 |
| CPU time (s) | 77 | 74 | 75 | 116 | 81 | 82 | 88 |

At ff with passives 1.2 the deck's operating point does not converge (gmin and source stepping fail). A .nodeset of 0.3 V on every reference gate lets it converge there and gives the last column, but the same nodeset stops the operating point at slow-cold, so the deck carries none. The hold steps of the model bench (benches/model/hold.cir, started from zero with uic) converge in all seven cases and give a slower time constant of 3.4, 5.1, 2.1, 5.3, 2.2, 2.5 and 4.5 ns in the order of the table.

## Band chosen at 1.25 GHz

At 800 ps the search keeps the slowest band whose delay at the hold_fast level is below 800 ps. The lock level is where the line delay of that band is 800 ps, interpolated from chain points at the listed vctrl.

| Corner | Band | Its delay at hold_fast | Next band at hold_fast | vctrl at 800 ps | Chain delay of the band against vctrl |
|---|---|---|---|---|---|
| tt | 4 | 789.2 ps | 858.3 ps | 0.411 V | 854.9 ps at 0.36 V, 832.6 at 0.38, 811.4 at 0.40, 791.3 at 0.42, 772.3 at 0.44 |
| ss | 2 | 797.9 ps | 883.8 ps | 0.416 V | 831.0 ps at 0.38 V, 813.3 at 0.40, 796.5 at 0.42, 780.6 at 0.44 |
| ff | 8 | 791.7 ps | 843.3 ps | 0.420 V | 845.2 ps at 0.38 V, 821.9 at 0.40, 799.8 at 0.42, 778.8 at 0.44 |

At ss band 2 is early by only 2 ps at the hold level, less than the chain's error against the whole line, so the circuit may as well choose band 1, whose slow end (842 ps) also holds 800 ps.

## CPU time of the line bench

The bench probes each case before its sweep, with two slow-end points after a 2 ns wait, and sets the edge time and every stop time from what the probe measured. It also runs the hold levels and the band delays at hold_fast, and waits five pair delays more before each whole-line point so that all nine starved stages settle. Before these changes the bench took 205 s at ff (95 s of sweep and 110 s of whole line, read from the logs of the last run in build/signoff) and failed at slow-cold. It now takes 570 s at tt, 635 s at ss and 715 s at ff, of which 293 s are the fast-hot set, with the machine shared. The bench's `minutes` is 20.

The hold levels of the line bench are read from two decks, one pump each, because two pumps in one deck stop the operating point converging at ff with the final hold source. With that bench and the final circuits, tt and ff were run again through `signoff sim` and gave the same figures (the hold distance at ff 2.931% in place of 2.932%), in 434 s and 633 s.
