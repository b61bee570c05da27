# Mismatch runs

Runs of the mismatch bench (benches/mismatch.sh): line, trim lines, combiner and output buffer on transistors, every FinFET of the project's cells with a threshold offset drawn for each of eight fixed seeds (sigma 15 mV over the root of its fin count), codes from the model's calibration at 1.25 GHz with the seed's own edge offsets. The kit's standard cells of the deck stay nominal. Each run went through `signoff sim` with a scratch configuration, with other benches sharing the machine's cores.

| Run | Circuits | Corner | Period error before | Period error after | Duty after | Code margin | CPU time |
|---|---|---|---|---|---|---|---|
| mismatch-1 | as committed at b5226ed (stages with 8- and 9-fin starving devices, trim lines of 1- to 3-fin devices) | tt, ss, ff | 36.1, 30.5, 39.5 ps | none: no seed calibrated | none | none | 581, 638, 654 s |
| mismatch-2 | b5226ed with every fin count and capacitor of delay_stage four times larger, a copy outside the repository | tt | 14.8 ps | none: no seed calibrated | none | none | 446 s |
| mismatch-3 | delay_stage sixteen times wider (starving devices of 128 and 141 fins) behind 16-fin band buffers in delay_line, line_bias eight times (a 2:1 mirror into the stages), trim lines with 8- and 12-fin inverters and five times the load weights, trim tables from tap-like ramps to the first combiner gate, in a copy of the tree with the model bench's detector decks as committed | tt, ss, ff | 7.33, 8.46, 7.61 ps | 1.58, 3.71, 1.67 ps | 49.41 to 50.47, 49.19 to 51.68, 49.30 to 50.44 % | 6, 7, 5 | 1007, 1051, 1010 s |
| mismatch-4 | the circuits of mismatch-3 in the repository itself, with the second detector design in the model bench (the model's calibration takes the detector's slope, offset and select thresholds from the transistors) and a pump mirror of 19 fins | tt, ss, ff | 7.34, 8.50, 7.61 ps | 1.74, 1.64, 2.16 ps | 49.12 to 50.89, 49.03 to 51.06, 49.30 to 50.57 % | 6, 6, 5 | 1629, 1360, 1657 s |

In mismatch-1 the model's calibration ended without codes for every seed at every corner, because the edge offsets before calibration reach ±21 ps against a trim range of about 17 ps. Split into its parts for seed 1 at tt, the line alone gives ±20 ps, the trim lines ±4.5 ps, and combiner and buffer ±1.4 ps: each stage delay spreads by about ±13 ps around 100 ps. In a first tt run, before the bench found each seed's own lock point, seed 4 did calibrate, and its codes gave 6.8 ps of period error on transistors where the model predicted 0.75 ps, with every offset reversed in sign. The trim step on the line's slow tap edges is 0.67 to 0.9 ps a code against 0.53 to 0.56 ps in the model's trim tables, which the model bench measures with a sharp test input.

mismatch-2 tried the usual remedy of area: a delay stage four times wider at the same current density keeps every delay and halves the threshold spread. The worst period error before calibration fell from 36.1 to 14.8 ps at tt (8.4 to 14.8 ps over the seeds), as expected for half the sigma, but still no seed calibrated. The model's calibration of seed 2, whose period error before calibration is 8.4 ps, ended with cal_fail and codes 31 17 21 5 15 15 9 31, a spread of 26 codes or about 14 ps. The band plan was not rerun with the wider stage, so it was not committed. The trim range of about 17 ps has to hold three sigma of the line's mismatch plus the wrap correction (DR-12), so the remedy needs both a wider stage, or a lighter starving, and a wider trim range.

In mismatch-3 every seed calibrated at every corner, and the period error after calibration was 1.58 ps at tt and 1.67 ps at ff, inside the 3 ps limit and just over the 1.5 ps stretch. At ss it was 3.71 ps, from seed 6 (2.82 ps before calibration) and seed 5 (3.20 ps). Codes stayed between 6 and 26. The model's own calibration ended those two seeds with 2.92 and 1.87 ps of period error, so at ss the residual is set by the model's calibration of the edges it was given and not by the trim range. The transistor edges moved by the model's trim step within about 10% for falling outputs and about 20% more for rising ones. The stage delay spread fell to about a quarter, and the worst period error before calibration from 36.1, 30.5 and 39.5 ps to 7.3, 8.5 and 7.6 ps.

On a tap edge the trim step, measured to the first combiner gate, is 0.6 to 1.3 ps a code, for ranges of 24 to 31 ps over the corners, where the sharp input of the trim bench gives at most 0.77 ps a code (range_min_ps of 19.1, 21.7 and 17.5 ps at tt, ss and ff). The model bench now drives its trim deck with a linear ramp whose 20 to 80% time is that of a chain tap at the 1.25 GHz lock point (about 110 ps), and ends each delay at the set or clear gate of the combiner. An earlier pass that ended the delays at the trim output, with line_bias sixteen times wide, gave 1.95 and 2.81 ps after calibration at tt and ss, with rising edges moving about a quarter further than the table said.

The trim lines' hold nodes now start at their codes in every deck, because the 1-fin latch takes two to three 600 ps periods to charge the gates of the weight-16 devices from zero. With line_bias sixteen times wide the model bench's pump deck found no operating point at ff (-40 C), so the bias was halved to eight times. Each seed's deck then ran its line 10 to 13 ps from lock, against about 3 ps with the wider bias, which the bench removes by scaling. The CPU time of 1007 to 1051 s a corner, with the machine shared, is over the 15-minute budget, and 390 to 410 s of it is the model bench.

mismatch-4 ran the bench as it stands in the repository, with the model bench's detector section measuring the second detector design, at tt, ss and ff. Every seed calibrated, the period error after calibration is 1.74, 1.64 and 2.16 ps, inside the 3 ps limit at every corner and above the 1.5 ps of the stretch row, and every code is at least 5 steps from an end. The model bench takes about 1200 s of each run with the machine loaded by ten benches, which puts the bench at 23 to 28 minutes of CPU a corner, over its 15-minute budget.

## Codes with the detector as built

From mism-1 on, the model's calibration takes the detector bench's figures at the same corner as the model bench writes them: the slope, the comparator's offset after a low and after a high previous decision, the offset trim's step on the straight line through codes 0 and 63, and the four select thresholds. The bench recomputes each of them from the model bench's detector and comparator logs and stops if the parameter file differs. Before mism-1 the two offsets in the parameter file held the first two edge offsets, so the model's detector had no offset and no memory (doc/failures.md, Mismatch bench). The parameter file still carries no duty measurement, so the model decides each duty phase by the sign of the high phase less the low phase through the period path's slope, offsets and select thresholds, which is an ideal duty decision. The bench prints this in its output. The model runs the new calibration law of rtl/calibrator.sv through the Verilated logic, and the bench stops when the model binary is older than any file in rtl/ or model/.

The dithered codes move every rise code one step from its calibrated value, in the sign pattern that the model's rise trim table predicts to give the largest period error of the 16, and run once more on transistors. Calibration ends on the lower value of each dither, so these codes stay in place only after a round-limit end, and the row prints the figure without gating.

| Run | Commit | Corner | Period error before | After | Dithered | Duty after | Code margin | CPU time |
|---|---|---|---|---|---|---|---|---|
| mism-1 | c91ad42 | ss | 8.18 ps | 1.22 ps | 3.43 ps | 49.58 to 50.55 % | 6 | not recorded, stopped in the detector decks |
| mism-2 | 5a860b7 | ss | 8.18 ps | 1.22 ps | 3.43 ps | 49.58 to 50.55 % | 6 | 1505 s |

mism-1 ran the bench with the detector decks inside it and was stopped in them. Its figures above come from the bench's own summary (at 5a860b7) run by hand on that run's logs, and they match mism-2's to the last digit, as the decks are the same. mism-2 ran the line part alone through `signoff sim ... mismatch --corner ss -j 1 --out build/mism-ss`, 1104 s of wall time and 1505 s of CPU, 717 s of it in the model bench with the machine shared. mismatch-4 took 1360 s of CPU at ss. tt and ff were not run.

In mism-2 the model bench gave a comparator offset of −1.06 mV after either previous decision (0.59 ps of one cycle), 0.189 mV a code of offset trim and select thresholds of 0.034 to 0.203 ps. Every seed ended with cal_done in 0.87 to 1.32 µs, where the model itself predicted 0.36 to 0.97 ps of period error. On transistors the period error after calibration was 0.15 to 1.22 ps, so the 3 ps row is met and the 1.5 ps stretch row too, and every code is at least 6 steps from an end. With the dithered codes it was 2.32, 3.26, 2.32, 3.43, 3.06, 2.68, 3.39 and 3.05 ps for seeds 1 to 8: five seeds exceed 3 ps. The trim table predicted 2.13 to 3.20 ps, about 7% less than the transistors gave. Two steps on one cycle are about 1.4 to 2.6 ps at ss, so a calibration that ends at the round limit with its codes one step off the middle of the dither can leave more than 3 ps.

## Detector on the seeds' clocks

The detector part (`bash benches/mismatch.sh detector`, bench mismatch_detector, ss only) runs the line part's decks up to the model's calibration, then for each seed the output buffer and the whole detector (cycle_window, cycle_integrator, strongarm and bias, all with the seed's mismatch) on the seed's combined clock at mid-code. The clock is one reference period of the buffer input from the seed's first deck, every edge moved by n/8 of the line's distance from lock as the bench's figures are, and repeated. A first deck runs zero calibration with the logic's search into kit flops, and a second one takes the code that it found and decides the four cycles and the four duty phases in the logic's order, each slot starting as the strobe of the one before falls. Phase 0 of each slot is shortened from the logic's 16 cycles to 8 (3 with the strobe high before precharge, 5 of precharge) to save CPU. The decisions are held against the sign of each cycle's error (the cycle less a quarter period) and of each duty error (the high phase less half its cycle), both from the seed's first deck.

In mism-1 the detector decks started every seed from the nominal resting levels of bias and integrator, and the zero-calibration searches of seeds 1 to 4 ended at codes 0, 60, 36 and 57 before the run was stopped. A seed's own bias level sits several millivolts away (0.358 V for seed 1 against 0.352 V) and settles over tens of ns on the 2 pF bias capacitor, so the bench now finds each seed's resting levels with its own mismatch (doc/failures.md, Mismatch bench).

mism-3 ran the detector part's decks for seeds 1 and 2 by hand, at 5a860b7, in mism-2's folder at ss, built by the bench's own tool (`mismatch.py rest-deck` and `detector-deck`, vary, and the same assembly as the bench) on the header and netlist of mism-2, one ngspice thread for each seed. The whole detector bench (mismatch_detector) was not run, because its decks take about 1800 s of CPU a seed, 4 hours for eight seeds, and there was no time for that.

| Seed | Offset code | Period decisions (errors in ps) | Duty decisions (errors in ps) | Agree | Replayed clk_out | CPU: zero, decisions |
|---|---|---|---|---|---|---|
| 1 | 0 | 0, 0, 0, 1 (−6.33, +1.87, −3.72, +8.18) | 1, 1, 1, 1 (+1.95, +1.24, +2.32, +0.41) | 7 of 8 | within 0.18 ps | 461, 1299 s |
| 2 | 52 | 1, 0, 0, 1 (+4.48, −4.53, −4.34, +4.39) | 1, 1, 1, 1 (−2.08, −2.96, +4.50, −3.52) | 5 of 8 | within 0.25 ps | 493, 1333 s |

12 of the 16 decisions agree. The disagreements are the period decision on cycle 1 of seed 1 (+1.87 ps, decided short) and the duty decisions on cycles 0, 1 and 3 of seed 2 (−2.08, −2.96 and −3.52 ps, decided long). Every duty decision of both seeds is 1, with integrated differences of −28 to −53 mV against −11 to +13 mV in the period slots, so the duty decisions stick as RV-01 found on the detector bench, and seed 1's four agree only because its four duty errors are positive. Seed 1's search ended at code 0, an end of the offset trim, so its comparator is not trimmed to the zero-calibration difference, which is the likely cause of its one wrong period decision. The capacitors started an integration up to 16.5 mV below vdd (seed 1) and 7.1 mV (seed 2) after the shortened precharge, and the logic's lead on clk_out was 55 and 54 ps.
