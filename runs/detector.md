# Detector runs

Runs of the detector benches (benches/detector.py) on the second detector design: windows on clk_out and clk_outb with a mode input in cycle_window, a 2 pF bias capacitor in cycle_integrator, and a StrongARM with a 384-fin pmos pair and a six-bit charge-step offset trim. Each run went through `signoff sim` with a scratch configuration while other benches shared the machine's cores. Zero calibration runs as a mode-2 slot in the same transient, with kit flops and gates as the logic's search. Every slot deck of a bench shares a largest step of 2.5 ps. These are the runs named detector-1 below.

## detector-1, period and trim benches

| Figure | tt | ss | ff |
|---|---|---|---|
| 5 GHz: decision on a 0.3 ps long cycle, on a 0.3 ps short cycle | 1, 0 | 1, 0 | 1, 0 |
| 5 GHz: spread of the four select thresholds (ps) | 0.103 | 0.243 | 0.062 |
| 5 GHz: offset-trim step (ps) | 0.135 | 0.157 | 0.130 |
| 5 GHz: headroom at the strobe (mV) | 153 | 97 | 178 |
| 5 GHz: slope (mV/ps of one cycle's excess) | 1.434 | 1.340 | 1.529 |
| 3.5 GHz: decision on a 0.3 ps long cycle, on a 0.3 ps short cycle | 1, 0 | 1, 0 | 1, 0 |
| 3.5 GHz: spread of the four select thresholds (ps) | 0.099 | 0.060 | 0.078 |
| 3.5 GHz: offset-trim step (ps) | 0.224 | 0.219 | 0.203 |
| 3.5 GHz: headroom at the strobe (mV) | 185 | 105 | 211 |
| Offset-trim half span over the comparator's offset sigma | 5.21 | 4.27 | 5.45 |
| CPU seconds: 5 GHz, 3.5 GHz, trim | 668, 831, 157 | 604, 839, 133 | 665, 734, 210 |

## detector-1, duty and mismatch benches

The duty bench with a 1% duty error each way decided 0 for both at tt (2.5 ps step, 425 s), and with an earlier 5 ps step 0, 0 at tt and ss and 1, 1 at ff (224, 215 and 311 s). The duty windows leave the integrating capacitors only 60 to 77 mV below vdd, where the comparator's pmos pair hardly conducts, so the duty rows are not met (doc/failures.md, Cycle detector, second design).

The detector's own mismatch bench (integrator and comparator, delvtrand on every FinFET for seeds 1 to 8) gave residual thresholds after zero calibration of 0.019 to 0.127 ps at tt, with trim codes 27 to 40, in 745 s. It was not run at ss or ff in detector-1.

## detector-2, duty current

The boost circuits, the duty bench of four cases at two rates and its rows were taken out of the tree again after these runs, because the duty decisions still stuck. The tree keeps the detector-1 circuits and duty bench, and the period figures below are of the same period path.

Runs at commits 6af50e6 to 553c51b, which share one set of circuits. cycle_integrator has duty legs (three more units for every unit of the range, each leg with its own enables) that join the sink through a 96-fin switch while boost is high, and cycle_window drives boost from the latched mode as it does its window controls. The window switch, dump switch, pass gates and window gate keep their detector-1 sizes (doc/failures.md, Cycle detector, second design). The duty bench runs each rate as one transient: the zero-calibration slot with its search, then four duty slots on the code that the search left, with every high phase 1% longer, 1% shorter, 0.5% longer and 0.5% shorter than half the cycle. Each duty slot realigns the counter and precharges for eight cycles (three in the run at tt, at 6af50e6, and eight from f8a1903 in the runs at ss and ff), and the transient runs at a largest step of 5 ps. Each run went through `signoff sim` with its own output folder while other benches shared the machine's cores.

### Period and trim benches

| Figure | tt | ss | ff |
|---|---|---|---|
| 5 GHz: decision on a 0.3 ps long cycle, on a 0.3 ps short cycle | 1, 0 | 1, 0 | 1, 0 |
| 5 GHz: spread of the four select thresholds (ps) | 0.112 | 0.235 | 0.063 |
| 5 GHz: offset-trim step (ps) | 0.147 | 0.158 | 0.138 |
| 5 GHz: headroom at the strobe (mV) | 155.5 | 99.4 | 180.0 |
| 5 GHz: slope (mV/ps of one cycle's excess) | 1.432 | 1.339 | 1.526 |
| 3.5 GHz: decision on a 0.3 ps long cycle, on a 0.3 ps short cycle | 1, 0 | 1, 0 | 1, 0 |
| 3.5 GHz: spread of the four select thresholds (ps) | 0.092 | 0.063 | 0.080 |
| 3.5 GHz: offset-trim step (ps) | 0.207 | 0.219 | 0.203 |
| 3.5 GHz: headroom at the strobe (mV) | 186.5 | 107.1 | 213.2 |
| Offset-trim half span over the comparator's offset sigma | 5.21 | 4.29 | 5.48 |
| CPU seconds: 5 GHz, 3.5 GHz, trim | 742, 897, 205 | 706, 780, 214 | 746, 793, 203 |

### Duty bench

| Figure | tt | ss | ff |
|---|---|---|---|
| 5 GHz: decisions at +1%, −1%, +0.5%, −0.5% (1, 0, 1, 0 expected) | 1, 1, 1, 1 | 1, 1, 1, 1 | 1, 1, 1, 1 |
| 5 GHz: high minus low at which the difference equals zero calibration's (ps) | 19.8 | 36.7 | 8.2 |
| 5 GHz: duty slots' common mode above zero calibration's (mV) | 144 | 203 | 108 |
| 5 GHz: headroom of the lowest duty level over the duty-mode floor (mV) | 21.1 | −39.0 | 170.2 |
| 3.5 GHz: decisions at +1%, −1%, +0.5%, −0.5% | 1, 0, 0, 0 | 0, 0, 0, 0 | 1, 1, 1, 1 |
| 3.5 GHz: high minus low at which the difference equals zero calibration's (ps) | 19.1 | 39.7 | 8.1 |
| 3.5 GHz: duty slots' common mode above zero calibration's (mV) | 93 | 156 | 71 |
| 3.5 GHz: headroom of the lowest duty level over the duty-mode floor (mV) | 131.4 | −38.5 | 219.1 |
| CPU seconds | 1240 | 1344 | 2201 |

No corner decides all eight cases right. The duty slots end 108 to 203 mV above zero calibration's common mode at 5 GHz and 71 to 156 mV above it at 3.5 GHz, where the comparator's offset is not the one that the search trimmed, and at ss the lowest duty level sits 39 mV below the floor of the four-times current, so the decisions stick at 1 or at 0. The integrated differences also equal zero calibration's only at 8.1 to 39.7 ps of high minus low (ff to ss), against ±4 ps at 5 GHz and ±5.7 ps at 3.5 GHz for 1% of duty, in line with the window clocks' short reading of the high phase (trials below). The slope of 3.26 and 2.40 mV per ps of high minus low at 5 GHz (tt, ss) puts half a percent of duty at 6.5 and 4.8 mV. The bench took 1240, 1344 and 2201 s at tt, ss and ff, against 425 s for the two cases of detector-1 and 600 to 850 s for the other detector benches.

### Trials

The first configurations of this pass, and the window clocks on their own. The bench runs went through `signoff sim` at ss. The other decks were built with the bench's own functions and a header like signoff's, at a 2.5 ps largest step unless stated, and their CPU time was not recorded.

| Trial | Result |
|---|---|
| 64-fin window switch and dump, 48-fin pass gates (nmos and pmos), detector bench at ss | zero calibration's difference −3.66 mV against −2.55 mV for select 0 with equal cycles; the 0.3 ps short cycle decided 1 (threshold of select 2 at −0.556 ps), 623 s |
| Off pass gates with 0.3 V across at ss, operating point | 12-fin pmos and nmos 9.7 nA, 48-fin pair 38.7 nA, 96-fin nmos alone 0.44 nA |
| Zero-calibration and select-0 slots at ss, code 32, difference of select 0 less that of zero calibration | detector-1 sizes −0.15 mV; 64-fin switch and 48-fin pass gates +1.15 mV; 12-fin pass gates with a 64-fin switch −0.18 mV; 96-fin nmos and 12-fin pmos pass gates −1.92 mV (16-fin switch) and −1.96 mV (64-fin switch); 32-fin switch, window gate of twice the drive and a 48-fin nmos beside each pass gate −0.30 mV |
| The last of these, detector bench at ss | the 0.3 ps long cycle decided 0 (threshold of select 0 at 0.226 ps, spread 0.279 ps), 635 s |
| The same with one +1% duty slot at tt | duty windows of 100 ps were 61 ps (high) and 77 ps (low) wide at half swing, and the first high window took 56 mV |
| Duty bench at ss with three cycles of precharge before each case, stopped after the 5 GHz transient | the sides started the cases up to 8.3 mV apart; every 5 GHz decision was 1 |
| Window clocks: a 50% clock at 5 GHz through the kit inverters, output_buffer with 20 fF on clk_out and cycle_window, 1 ps step | high phase seen by the window clocks less half the cycle −14.5, −25.8 and −7.8 ps at tt, ss and ff, against +2.3, +4.5 and +1.0 ps for clk_out itself; clk_outb rises 6.3, 13.4 and 2.2 ps before clk_out falls |

## detector-3, the previous decision before the fix

Runs at fd717fe at ff, one core. The bench run went through `signoff sim`. The other decks were built with the bench's own functions (benches/detector.py) from a scratch script, on a header like signoff's and the netlist of that bench run, and their CPU time is that of ngspice.

| Run | Result | CPU s |
|---|---|---|
| Detector bench at 5 GHz | decisions 1, 0 on the 0.3 ps long and short cycles; spread 0.0623 ps; slope 1.529 mV/ps; trim step 0.130 ps; offset code 32; search drift 0.0176 mV; headroom 177.8 mV | 691 |
| Model bench's comparator deck, common level 0.348 V | threshold at code 32 −0.10 mV after a low and after a high decision; codes 0 and 63 at +6.22 and −6.25 mV after either | 53, 96 |
| Comparator strobed once on a resting integrator, code 32, no input difference, both held decisions | both decide 1; the pair fires 50 ps after the strobe, the latch splits 200 ps later, and the plates fall after one sense node is low | 11 |
| Slot at 5 GHz, code 32, four equal cycles, after a strobe that decided 0 and one that decided 1 | difference at the strobe +6.92 mV (decision 1) after 0 and −7.63 mV (decision 0) after 1, against −0.32 mV for the bench's select 0; 9.5 ps of one cycle between the two | 126, 134 |

The comparator deck finds no memory and a straight trim in the built comparator. The memory is in the sequence. The slot decks after a previous decision hold the capacitors 60 mV apart around 0.35 V below vdd for a strobe at the second clock rise, precharge from the fifth rise, and drop the strobe as the integration starts, 12 cycles later than the bench's usual start, as the logic does in its phase 0. The clear of the comparator at that fall took both capacitors 60 to 71 mV down after the precharge had let go, with 8.1 mV more on one side, of the sign of the last decision.

## detector-4, the comparator clears itself

Runs after the comparator's change at ca6fc84 (scratch decks) and at 94fdebb (bench, the same circuits) at ff.

| Run | Result | CPU s |
|---|---|---|
| Comparator strobed once, as in detector-3 | decides 1 after either held decision; the pair clears 20 ps after the first sense node is low, and the held decision stays | 12 |
| Slot at 5 GHz, code 32, four equal cycles, after 0 and after 1 | −0.369 mV after either (decision 0); the capacitors start the integration at vdd | 275 |
| Detector bench at 5 GHz with the previous-decision cases | decisions on the long and short cycles 1, 0 after 0 and 1, 0 after 1; memory shift 0 ps (the integrated differences agree to the printed microvolt, the thresholds after either decision to the bisection's 23 µV); spread 0.0294 ps; slope 1.529 mV/ps; trim step 0.131 ps; offset code 32; search drift 0.0005 mV; headroom 177.8 mV | 998 |

The two slots after a high decision and the 12 more lead cycles on the long and short slots add 307 s of CPU to the 5 GHz bench at ff (691 s before).

## detector-5, corners after the fix

Detector bench at 5 GHz through `signoff sim` at 872b071 (tt) and e347333 (ss), and the model bench's comparator deck at ff with the trials that the model bench now runs, built by hand on the detector-3 header at e347333. The circuits are those of ca6fc84.

| Figure | tt | ss | ff (detector-4) |
|---|---|---|---|
| Decisions on the 0.3 ps long and short cycles after a low decision | 1, 0 | 1, 0 | 1, 0 |
| Decisions on the 0.3 ps long and short cycles after a high decision | 1, 0 | 1, 0 | 1, 0 |
| Memory shift (ps) | 0 | 0.0007 | 0 |
| Comparator threshold after a high less after a low decision (mV) | 0 | 0 | 0 |
| Spread of the four select thresholds (ps) | 0.0427 | 0.2336 | 0.0294 |
| Slope (mV/ps of one cycle's excess) | 1.434 | 1.340 | 1.529 |
| Offset-trim step (ps) | 0.136 | 0.157 | 0.131 |
| Offset code, search drift (mV) | 33, 0.0011 | 37, 0.0029 | 32, 0.0005 |
| Headroom at the strobe (mV) | 153.3 | 97.5 | 177.8 |
| CPU seconds | 816 | 797 | 998 |

The comparator deck at ff, common level 0.348 V, gave −0.103 mV at code 32 after either decision and +6.226, +1.479, −1.685 and −6.255 mV at codes 0, 24, 40 and 63, 0.198 mV a code and within 0.07 steps of the straight line through codes 0 and 63, in 167 s.

## detector-6, 3.5 GHz and the trim range after the fix

Runs through `signoff sim` at 9deca62, with the circuits of ca6fc84.

| Figure | 3.5 GHz at ff |
|---|---|
| Decisions on the 0.3 ps long and short cycles after a low decision | 1, 0 |
| Decisions on the 0.3 ps long and short cycles after a high decision | 1, 0 |
| Memory shift (ps) | 0 |
| Comparator threshold after a high less after a low decision (mV) | 0 |
| Spread of the four select thresholds (ps) | 0.0335 |
| Slope (mV/ps of one cycle's excess) | 0.984 |
| Offset-trim step (ps) | 0.203 |
| Offset code, search drift (mV) | 32, 0.0007 |
| Headroom at the strobe (mV) | 211.6 |
| CPU seconds | 934 |

The trim bench at ss gave a half span of 5.824 mV against an offset sigma of 1.360 mV, 4.281 sigma (row detector_trim_range, at least 4), and a step of 0.234 mV, in 177 s. The new devices that end the decision act only after a sense node has fallen and are not among the devices whose sensitivity the bench takes.


## detector-7, 3.5 GHz at ss after the fix

Run through `signoff sim` at 9deca62 (circuits of ca6fc84), 1146 s of CPU.

| Figure | 3.5 GHz at ss |
|---|---|
| Decisions on the 0.3 ps long and short cycles after a low decision | 0, 0 |
| Decisions on the 0.3 ps long and short cycles after a high decision | 0, 0 |
| Memory shift (ps) | 0 |
| Spread of the four select thresholds (ps) | 0.086 (select 1 at 0.167) |
| Slope (mV/ps of one cycle's excess) | 0.963 |
| Offset-trim step (ps) | 0.219 |
| Offset code, search drift (mV) | 37, 0.0026 |
| Headroom at the strobe (mV) | 105.3 |

The long cycle reads short after either previous decision, so rows detector_long_slow, detector_long_after0_slow and detector_long_after1_slow are missed at ss. The search ended at code 37 with a low decision there and a high one at code 38, so the comparator's threshold sits up to one step (0.21 mV) above zero calibration's difference, while the long slot's difference sits only 0.128 mV above it (select 1's threshold of 0.167 ps at 0.963 mV/ps). The select thresholds leave out this residual of the trim, and 0.167 ps plus up to 0.219 ps is more than the 0.3 ps of the case.

The same long slot built by hand without the previous strobe, on code 37 at 9deca62, read −1.051 mV against −1.076 mV after a previous decision and also decided 0, in 118 s, so the miss does not come from the new sequence. The 3.5 GHz bench at ss was not run at fd717fe, so whether the comparator's change moved select 1's threshold or the search's residual there is not known. The 3.5 GHz bench at tt, the mismatch bench and the duty bench were not run after the change.


## slow-1, the comparator's offset and trim at ss

Trim bench through `signoff sim` at 5633a56 (circuits of ca6fc84) at ss, 212 s of CPU. The thresholds of codes 0, 31, 32 and 63 were read back from the bench's bisection logs.

| Figure | ss |
|---|---|
| Threshold shift per volt of threshold: pair, latch pmos, latch nmos | 1.0031, 0.2508, −0.4008 |
| Offset sigma: pair, latch pmos, latch nmos, all (mV) | 1.086, 0.543, 0.613, 1.360 |
| Thresholds at codes 0, 31, 32 and 63 (mV) | +5.78, +0.06, −0.18, −5.87 |
| Mean step over codes 0 to 31 and 32 to 63, step from 31 to 32 (mV) | 0.185, 0.184, 0.234 |
| Half span over sigma | 4.281 |

The trim is straight on either side of mid-code, and its middle step is 27% above the mean. Zero calibration's search ends on the highest code that still decides low, so it leaves the comparator's threshold between zero and one step above the difference that it calibrates, never below it. At 3.5 GHz and ss the mean step is 0.192 ps (0.185 mV at 0.963 mV/ps), and with select 1's threshold of 0.167 ps (detector-7) the two can reach 0.36 ps. For both to fit in 0.3 ps in every case the step must stay under 0.133 ps, while the six-bit trim must span four sigma, which takes a step of at least 0.179 ps at that sigma. The sigma has to fall by about a quarter in ps of one cycle before the step can.

## slow-2 and slow-3, sizing trials on the trim bench

Trim bench through `signoff sim` at ss on the working tree of 5633a56 with the sizes below and the 31 aF trim unit, not committed.

| Run | Sizes | Shift per volt: pair, latch pmos, latch nmos | Sigma (mV) | Half span (mV) | Half span over sigma | CPU s |
|---|---|---|---|---|---|---|
| slow-2 | latch 192 and 384 fins, output clears 8 fins | 1.0031, 0.2297, −0.5320 | 1.279 | 5.836 | 4.564 | 231 |
| slow-3 | pair 768 fins, tail 256, latch 192 and 384, every clear 8, fire gate 32 and 16, delay stages 5 and 6 doubled | 1.0031, 0.2320, −0.4195 | 0.960 | 5.531 | 5.760 | 213 |

A wider latch alone raised the latch nmos's share, because it loads its own outputs. Doubling the pair as well took the sigma to 0.96 mV, and the pair's gates added about 7 fF to each input (the span fell 5% at one unit).

## slow-4, the doubled comparator with a 22 aF trim unit

Runs through `signoff sim` at 00a57bb, each with its own output folder, two at a time.

| Figure | 3.5 GHz at ss | 5 GHz at ss | 3.5 GHz at tt |
|---|---|---|---|
| Decisions on the 0.3 ps long and short cycles after a low decision | 1, 0 | 1, 0 | 1, 0 |
| Decisions on the 0.3 ps long and short cycles after a high decision | 1, 0 | 1, 0 | 1, 0 |
| Memory shift (ps) | 0 | 0.0016 | 2.4225 |
| Comparator threshold after a high less after a low decision (mV) | 0 | 0 | −2.133 |
| Select thresholds 0 to 3 (ps) | 0.077, 0.159, 0.115, 0.135 | 0.116, 0.081, 0.319, 0.262 | 0.134, 0.104, 0.116, 0.086 |
| Spread of the four select thresholds (ps) | 0.0822 | 0.2381 | 0.0477 |
| Slope (mV/ps of one cycle's excess) | 0.9135 | 1.2719 | 0.8804 |
| Offset-trim step (mV, ps) | 0.1406, 0.1539 | 0.1406, 0.1106 | 0.2359, 0.2679 |
| Offset code, search drift (mV) | 40, 0.0032 | 40, 0.0059 | 32, 0.0018 |
| Zero calibration's difference (mV) | −1.142 | −1.099 | −0.227 |
| Headroom at the strobe (mV) | 122.6 | 113.5 | 207.3 |
| CPU seconds | 1098 | 843 | 1191 |

The trim bench at ss gave a sigma of 0.9615 mV, a half span of 3.9375 mV (4.095 sigma), thresholds of +3.93, +0.06, −0.08 and −3.95 mV at codes 0, 31, 32 and 63 (a mean step of 0.125 mV, 0.1406 mV from 31 to 32) and 217 s of CPU. The mismatch bench at ss gave a worst residual of 0.0932 ps with codes 21 to 43, in 868 s.

At 3.5 GHz and ss the threshold at code 40 sat 0.076 mV above zero calibration's difference and the long slot 0.129 mV above it, so the long cycle read long after either decision. A full step (0.138 ps) on select 1's 0.159 ps would still leave 0.004 ps, but the mid-code step of 0.154 ps would not fit. At tt the comparator failed. In the bench's strobe decks at tt (inputs 0.382 V, 0.318 V below vdd) the tail's rise through the 768-fin pair lifted both floating inputs by about 90 mV, to 0.47 V, where the pair hardly conducts, and the outputs split so slowly that the decision was still between the rails 380 ps after the strobe (a hand run of the bench's last strobe deck of the tt run, about 7 s of CPU). The thresholds that the bisection found there, and with them the memory shift and the step at tt, are therefore not those of a settled decision. The 5 GHz bench at tt and the 3.5 GHz bench at ff were stopped once this was seen, and the design went back to the circuits of ca6fc84 at 20ff3d7.

## slow-5, the built comparator after the change

Runs through `signoff sim` at 20ff3d7 and 9dcd29e (the circuits of ca6fc84, with comments changed only), each with its own output folder, two at a time. With detector-4 to detector-7 every detector row except the duty rows now has a figure on this comparator.

| Figure | 3.5 GHz at tt | 3.5 GHz at ss |
|---|---|---|
| Decisions on the 0.3 ps long and short cycles after a low decision | 1, 0 | 0, 0 |
| Decisions on the 0.3 ps long and short cycles after a high decision | 1, 0 | 0, 0 |
| Memory shift (ps) | 0 | 0 |
| Comparator threshold after a high less after a low decision (mV) | 0 | 0 |
| Select thresholds 0 to 3 (ps) | 0.150, 0.120, 0.130, 0.102 | 0.081, 0.167, 0.118, 0.139 |
| Spread of the four select thresholds (ps) | 0.0478 | 0.0860 |
| Slope (mV/ps of one cycle's excess) | 0.942 | 0.963 |
| Offset-trim step (mV, ps) | 0.1943, 0.2063 | 0.2109, 0.2191 |
| Offset code, search drift (mV) | 32, 0.0018 | 37, 0.0026 |
| Zero calibration's difference (mV) | −0.227 | −1.204 |
| Headroom at the strobe (mV) | 185.0 | 105.3 |
| CPU seconds | 1174 | 1024 |

| Trim bench | tt | ss (slow-1) | ff |
|---|---|---|---|
| Threshold shift per volt: pair, latch pmos, latch nmos | 1.0031, 0.1336, −0.2180 | 1.0031, 0.2508, −0.4008 | 1.0031, 0.1148, −0.1500 |
| Thresholds at codes 0, 31, 32 and 63 (mV) | +6.08, +0.08, −0.13, −6.13 | +5.78, +0.06, −0.18, −5.87 | +6.36, +0.11, −0.11, −6.29 |
| Offset sigma (mV) | 1.172 | 1.360 | 1.138 |
| Half span (mV), over sigma | 6.106, 5.208 | 5.824, 4.281 | 6.328, 5.562 |
| Largest step (mV) | 0.2109 | 0.2344 | 0.2109 |
| CPU seconds | 216 | 212 | 193 |

| Mismatch bench, eight seeds | ss | ff |
|---|---|---|
| Worst residual after zero calibration (ps) | 0.1537 | 0.1509 |
| Lowest and highest code | 21, 42 | 21, 39 |
| CPU seconds | 790 | 792 |

The bisection resolves thresholds to 23 µV, so the steps from code 31 to 32 at tt and ff (0.211 mV against mean steps of 0.194 and 0.201 mV) lie within its resolution, while the 0.234 mV at ss does not. The last strobe deck of the 3.5 GHz bench at tt, run again by hand with the inputs saved (about 7 s of CPU), shows the tail's rise lifting the inputs from 0.361 to about 0.416 V, 55 mV against the 90 mV of the 768-fin pair in slow-4, and every decision settled by 300 ps after the strobe.

At ss the run repeats detector-7, so rows detector_long_slow, detector_long_after0_slow and detector_long_after1_slow stay missed. From the bench's bisection logs the threshold at code 37 is −1.043 mV, 0.161 mV (0.167 ps, 0.87 of a mean step) above zero calibration's difference of −1.204 mV, while select 1's long slot sits only 0.128 mV above it, so the comparator sees the long cycle 0.033 mV short of its threshold after either decision. The 5 GHz bench was not rerun here, since detector-4 and detector-5 ran it on the same circuits at tt, ss and ff.

## duty-1 to duty-3, duty decisions on clk_out's own high phase

Runs of the detector_duty bench (5 GHz) through `signoff sim`, each corner with its own output folder, one core each, while other benches shared the machine. The bench runs one zero calibration with its search, reads clk_out's high phase in that slot, and then runs four duty slots on the search's code, with the source's fall moved so that clk_out's own high phase is 1%, −1%, 0.5% and −0.5% of the cycle off half (select 2, mode 1). Each slot deck runs at the bench's shared largest step of 2.5 ps. The threshold is the error of clk_out's high phase, in ps, at which the integrated difference equals zero calibration's, from the line through the ±1% slots. In duty-1 the bench printed it as high minus low, twice the figures given here.

The circuits of the three attempts:

| Attempt | Commit | output_buffer | cycle_integrator in duty mode |
|---|---|---|---|
| duty-1 | c2fb8d9 | pass-gate complement, cross-coupled to the input stage, quarter-scale drive into 5 fF | three more units for every unit of the range on their own 48-fin switch and pass gates (36-fin nmos, stacked 72-fin pmos) |
| duty-2 | 5ef0410 | as duty-1 | as duty-1, with the duty common node restored to vdd between frames |
| duty-3 | 9049c81 | as duty-1 | five more units for every unit of the range, 80-fin switch, 60-fin nmos and stacked 120-fin pmos pass gates |

| Figure | duty-1 tt | duty-1 ff | duty-2 tt | duty-2 ss | duty-2 ff |
|---|---|---|---|---|---|
| Decisions at +1%, −1%, +0.5%, −0.5% (1, 0, 1, 0 expected) | 1, 0, 1, 0 | 1, 0, 1, 1 | 1, 1, 1, 1 | 1, 0, 0, 0 | 1, 1, 1, 1 |
| clk_out's high-phase error in the four slots (%) | 1.000, −1.000, 0.500, −0.500 | 1.000, −1.000, 0.500, −0.470 | 1.000, −1.000, 0.500, −0.500 | 0.985, −1.110, 0.465, −0.585 | 1.000, −1.000, 0.500, −0.470 |
| Threshold (ps of high-phase error) | +0.82 | +1.14 | −0.32 | +0.60 | −0.72 |
| Slope (mV/ps of high-phase error) | 7.07 | 6.63 | 7.22 | 7.22 | 7.00 |
| Duty slots' common mode above zero calibration's (mV) | 91 | 68 | 100 | 136 | 81 |
| clk_out's high phase less half the cycle at the zero-calibration slot (ps) | 1.32 | 0.33 | 1.32 | 2.64 | 0.33 |
| Offset code, zero calibration's difference (mV) | 33, −0.436 | 32, −0.225 | 33, −0.436 | 40, −1.756 | 32, −0.226 |
| CPU seconds | 609 | 628 | 587 | 552 | 603 |

duty-1 at ss ended in its first duty slot, because the bench looked for clk_out's fall a quarter cycle before the frame's rise and found the previous cycle's fall there (the buffer's delay at ss is more than a quarter cycle). The bench now looks a quarter cycle after the rise and fails on a high phase outside the cycle.

In duty-1 the integrated difference of an exact 50% clock sat 5 to 8 mV under zero calibration's, the sign of a mean frame that starts by sharing its capacitor with the duty common node, left at the selected side's level. Restoring that node (duty-2) moved the threshold from +0.82 to −0.32 ps at tt and from +1.14 to −0.72 ps at ff. The decisions then stuck at 1 at tt and ff and missed +0.5% at ss: with three more units the duty slots end 81 to 136 mV above zero calibration's level, where the comparator's offset is not the one that the search trimmed, by more than the 14 mV that 1% of duty gives there. A half-cycle window integrates only about 70 ps of its 100 (doc/failures.md, Cycle detector, second design), so four times the current gives 60 to 80% of the period windows' charge.

### Complement trials

Scratch decks of the clock path alone, built by hand on headers like signoff's at commit 5633a56 plus the trial buffer: a 50% clock at 5 GHz with 20 ps edges through the kit inverters into output_buffer, 20 fF on clk_out and cycle_window on both outputs, 1 ps largest step, figures of the last of four cycles. Each deck took about 10 to 20 s of CPU, not recorded one by one. The figure that matters is outb's rise less clk_out's fall at half supply: it adds to the high phase that the windows read.

| Complement | outb rise less clk_out fall (ps), tt, ss, ff | outb's delay from the input's fall less clk_out's from the input's rise (ps) | Buffer supply power at tt (µW) |
|---|---|---|---|
| detector-1 buffer (1-fin inverter after a 1-fin inverter) | −6.33, −9.65, −3.86 | not taken | 88.0 |
| pass gate 1 + 1 fin, quarter drive, 5 fF | −1.87, −4.12, −0.39 | −0.48, −0.75, −0.32 | 104.6 |
| pass gate 2 + 2 fins | −6.48, −9.44, −4.45 | not taken | 104.6 |
| pass gate 40 nm nmos + 1-fin pmos | +0.41, −1.35, +1.50 | not taken | not taken |
| pass gate 60 nm nmos + 1-fin pmos | +2.76, +1.48, +3.48 | not taken | not taken |
| pass gate 1 + 1 fin, 1-fin pairs cross-coupled to the input stage | −1.22, −3.31, +0.16 | −0.02, −0.20, +0.13 | not taken |
| as built: pass gate 1 + 1 fin, cross-coupled pair of 2 + 3 fins onto the input stage and 1 + 1 onto direct | +0.11, −1.79, +1.36 | +0.60, +0.46, +0.69 | 107.9 |

The complement tracks clk_out's rise from the input within 0.2 ps at every corner in the best trial, so the windows read the input's high phase well. What they do not follow is clk_out's own rise-to-fall skew, +0.49, +2.25 and −0.67 ps at tt, ss and ff as built, because outb's rise and clk_out's fall are edges of opposite sense through different devices.

### duty-3

Five more units of duty current for every unit of the range (commit 9049c81). The duty headroom of these runs is taken over the integrator's floor at the range current, because the bench's sweep still held boost low. It now sweeps in duty mode (commit bae885e).

| Figure | tt | ss | ff |
|---|---|---|---|
| Decisions at +1%, −1%, +0.5%, −0.5% (1, 0, 1, 0 expected) | 1, 0, 1, 0 | 1, 0, 1, 0 | 1, 0, 1, 0 |
| clk_out's high-phase error in the four slots (%) | 1.000, −1.000, 0.500, −0.500 | 0.985, −1.110, 0.465, −0.585 | 1.000, −1.000, 0.500, −0.470 |
| Threshold (ps of high-phase error) | −0.29 | +0.68 | −0.76 |
| Slope (mV/ps of high-phase error) | 10.24 | 13.75 | 10.06 |
| Duty slots' common mode above zero calibration's (mV) | −6.5 | 77.9 | −51.2 |
| Swing of the lowest duty level below vdd (mV) | 362.6 | 248.6 | 441.3 |
| Offset code, zero calibration's difference (mV) | 33, −0.454 | 43, −2.179 | 32, −0.231 |
| CPU seconds | 587 | 545 | 506 |

Every decision at tt, ss and ff is right. The threshold sits 0.14% of the cycle under half at tt, 0.34% over it at ss and 0.38% under it at ff, so the +0.5% case at ss (0.465% on clk_out) is decided with about 0.25 ps to spare and the −0.5% case at ff (−0.47%) with about 0.18 ps. The duty slots end 78 mV above zero calibration's level at ss and 51 mV below it at ff, because the half-cycle windows lose a share of their width that moves with the corner, and the thresholds also carry the complement's reading error (0.11 ps long, 1.79 ps short and 1.36 ps long at tt, ss and ff in the complement trials). The spread of 1.44 ps between the thresholds is not a small fraction of a fall-code step, and the half-percent rows hold on margins of a few tenths of a ps.

The detector bench at 5 GHz was run at ss on the duty-2 circuits (commit 5ef0410), in which the duty path has the same gates and is off outside duty mode, with 929 s of CPU: decisions on the 0.3 ps long and short cycles 1, 0 after a low and after a high decision, memory shift 0.003 ps, spread of the select thresholds 0.253 ps, slope 1.330 mV/ps, trim step 0.159 ps, offset code 40, headroom 104.6 mV, against 0.234 ps, 0.157 ps and 97.5 mV in detector-5. The period, slow, trim and mismatch benches were not run on the duty-3 circuits, and the detector bench not at tt or ff.

The detector_duty_slow bench (3.5 GHz) was run at commit bae885e, the duty-3 circuits with the headroom taken over the duty-mode floor.

| Figure at 3.5 GHz | tt | ss | ff |
|---|---|---|---|
| Decisions at +1%, −1%, +0.5%, −0.5% (1, 0, 1, 0 expected) | 1, 0, 1, 0 | 1, 0, 1, 0 | 1, 0, 1, 0 |
| clk_out's high-phase error in the four slots (%) | 0.999, −1.003, 0.498, −0.503 | 0.999, −1.007, 0.498, −0.503 | 1.002, −1.000, 0.502, −0.500 |
| Threshold (ps of high-phase error, % of the cycle) | −0.24, −0.08 | +0.59, +0.21 | −0.80, −0.28 |
| Slope (mV/ps of high-phase error) | 6.47 | 6.85 | 6.39 |
| Duty slots' common mode above zero calibration's (mV) | −56.0 | −13.8 | −69.5 |
| Lowest duty level above the duty-mode floor (mV) | 124.7 | 80.9 | 140.2 |
| Range code, offset code | 1, 32 | 2, 45 | 0, 32 |
| CPU seconds | 729 | 617 | 711 |

## regen2, duty-3 in the whole line

The model bench ran at tt, ss and ff on commit db2e3b6, which carried the duty-3 circuits (`signoff sim signoff/sendclock.toml model --corner tt,ss,ff -j 3`). Its edges deck, the line at the 1.25 GHz lock point with trims at mid-code, the combiner and the buffer, gave these delays from the combiner's set and clear edges to clk_out.

| Delay (ps) | tt before | tt duty-3 | ss before | ss duty-3 |
|---|---|---|---|---|
| set to clk_out's rise | 46.37 | 54.10 | 67.64 | 79.07 |
| clear to clk_out's fall | 45.39 | 48.32 | 66.95 | 70.14 |

The complement's pass gate hangs its own node, the cross-coupled pair and a quarter-scale drive stage on the combiner's node, which the combiner pulls up through its pulsed pmos drivers, so clk_out's rise slowed by 5 to 8 ps more than its fall. The model then calibrated the fall codes at 1.25 GHz to 27 21 22 16 at tt (21 15 16 10 before) and at ss ran them to 31 25 27 23, ending in cal_fail at both end rates. Driven by two kit inverters in place of the combiner, the same buffer showed a rise less fall delay of −0.5 ps at tt and −1.1 ps at ss, so the skew comes from the load on the combiner's node. The duty-3 circuits were taken out again (they are at commit d584024), and the duty rows stay pending with duty-3's decisions as their best figures.
