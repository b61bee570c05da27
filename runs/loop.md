# Closed-loop runs

Runs of the loop bench (benches/loop.sh) on transistors, with the figures printed by the measurement program. CPU time is the wall time of the single-threaded ngspice run; other runs shared the machine's 8 cores at the same time. Runs inside a whole `signoff run` are in check-1 and check-2.

| Run | Netlist | Corner | Preset | Simulated | CPU time | Start error | Static phase error | Lock error | Duty | Power |
|---|---|---|---|---|---|---|---|---|---|---|
| loop-1 | first cut of every block (commit 90f02b4), 0.5 pF pump capacitor | tt | band 3, vctrl 0.30 V | 36 ns | 40 min | 71.2 ps | 4.53 ps | 6.73 ps | 50.2 to 51.7% | 0.44 mW |
| loop-2 | slim blocks without kit cells (commit 6e46bcc with tt preset 0.31 V), 0.35 pF | tt | band 3, vctrl 0.31 V | 38 ns | 23 min | 52.1 ps | 3.50 ps | 0.94 ps | 49.4 to 50.9% | 0.43 mW |
| slice | as loop-2 | ss | band 1, vctrl 0.35 V | 5 ns | 197 s | | | | | |
| loop-3 | the band plan, hold levels, pfd reset delay and retimed enables of commit 958b91a, with the test level's resistor at 8.17 kΩ; codes from the model with a combiner skew measured on sharp edges | tt, ss, ff | band 4, 0.354 V; band 2, 0.345 V; band 8, 0.365 V | 38, 44, 32 ns | 1882, 2005, 1672 s (loop alone 1628, 1737, 1403 s) | 62.7, 66.0, 64.4 ps | 3.31, 0.86, 2.20 ps | 1.03, 2.75, 0.19 ps | 49.9 to 51.0, 44.9 to 46.5, 51.1 to 52.4% | 0.469, 0.378, 0.618 mW |

In loop-1 the phase error fell from 74 ps to 2.1 ps without overshoot, but at about 22 MHz of bandwidth it was still settling in the last 20 reference cycles, so the lock row was missed. The pump capacitor was cut to 0.35 pF. The first transistor loop deck before loop-1 ran at about 15 minutes of CPU per nanosecond; loop-2 ran at about 36 s per nanosecond after KLU, a looser absolute current tolerance and blocks without kit cells.

The 5 ns slice at ss (39 s per simulated nanosecond) put a 38 ns ss run at about 25 minutes, under the 30-minute mark, so the loop bench went into CI whole at every corner and the two-run split of the plan is not needed. In check-1 the ff run took 1440 s for 38 ns, just under 30 minutes of wall time, with the cores shared.

loop-3 was the first run of the loop bench as it now stands: the block measurements and the model at the corner, the model's calibration at 1.25 GHz, then the transistor loop with the model's codes and the model's settling from the same preset. It ran through `signoff sim` at the three corners side by side, with other benches sharing the cores. The model's settling agreed with the transistors' within 11.2, 14.8 and 14.1% at tt, ss and ff (time constants 4.71 against 4.30 ns, 7.71 against 6.95 ns and 3.20 against 3.39 ns, transistors first). At ss the duty cycle fell to 44.9 to 46.5%, under the 46.5% of the duty_low row, because the model's codes moved the fall edges the wrong way (doc/failures.md, Duty cycle with the model's codes). The model bench then took edge offsets from the line at its lock point in place of the combiner skew, and the test level moved to 3.6 to 4.1% from the fast end, before the run recorded in check-4.

## Model agreement

These runs check the whole-line scaling of the model's delay tables and the corrected settling comparison without a transistor loop. The model bench ran through `signoff sim signoff/sendclock.toml model --corner C -j 1` with MODEL_LANES=1, so that it used one core, on commit d382dc9. The model's step and `measure compare` were then run by hand as benches/loop.sh runs them, against the transistor waveforms of check-8, whose loop circuit differs from this commit's only in the detector, which is idle in that run. Every figure of agree-4 is therefore the new model against check-8's transistor run, not a loop bench result. CPU time is from the bench's own cpu_seconds, or from /usr/bin/time for the decks run by hand.

| Run | Commit, corner | What ran | Figures | CPU |
|---|---|---|---|---|
| agree-1 | 804944e's circuits with check-8's ss header | band 1 at 0.3045 V with one edge and at 1.25 GHz, bands 0, 1 and 8 at 0.33 V and 1.25 GHz (band 8 tap by tap), and band 15 at 0.33 V and 1.25 GHz | band 1 at 0.3045 V 806.9 ps for one edge and 810.8 ps at 1.25 GHz with a 2 ps step (the edges deck gave 810.78 ps with 0.5 ps), chain 800 ps. At 0.33 V band 0 684.0 ps (chain 679.2), band 1 787.5 ps (chain 776.8), band 8 1267.1 ps (chain 1509.6) with stage delays from 172 ps (tap 0 to 1) down to 117 ps (tap 7 to 8). Band 15 gave no figure, its measure found no edge | 317 s |
| agree-2 | d382dc9's whole-line deck with check-8's ss header | one edge through the whole line in every band at 0.37 V | ratios to the chain 1.0015 to 1.0081, band 1 1.0081 | 114 s |
| agree-3 | d382dc9, ss | model bench | line_whole_ratio 1.0015 to 1.0081, line_rate_factor 1.0053 (804.22 ps at band 1, 0.3116 V), bandwidth 17.91 to 23.75 MHz, lock time 0.384 µs, calibration time 1.083 µs, band 1 at 0.3167 V at 1.25 GHz, codes 20 17 15 16 16 14 11 15 | 896 s |
| agree-3 | d382dc9, tt | model bench | line_whole_ratio 0.9999 to 1.0096, line_rate_factor 1.0098 (807.84 ps at band 4, 0.4072 V), bandwidth 30.51 to 39.94 MHz, lock time 0.375 µs, calibration time 3.003 µs, band 4 at 0.4143 V at 1.25 GHz, codes 21 17 16 17 17 14 11 15 | 991 s |

agree-4 ran the model's step at the loop bench's preset (band 1 at 0.399 V at ss, band 4 at 0.350 V at tt, band 8 at 0.349 V at ff) with the parameter file of agree-3, and with the same file whose delay rows were replaced by the chain's table or by the chain's table scaled by the whole-line ratios alone. It also ran the step from the vctrl that check-8's transistor deck held at the pfd enable (0.3777, 0.3430 and 0.3483 V). Each step and comparison took under 0.1 s of CPU. The first row is check-8's own model trajectory read by the new comparison.

| Model | Start | ss: mismatch, tau transistor, tau model | tt: the same |
|---|---|---|---|
| check-8's trajectory | preset | 42.51%, 7.64 ns, 7.71 ns | 18.29%, 4.36 ns, 3.36 ns |
| chain's table | preset | 42.51%, 7.64 ns, 7.71 ns | 18.29%, 4.36 ns, 3.36 ns |
| chain with whole-line ratios | preset | 32.11%, 7.64 ns, 7.69 ns | 13.81%, 4.36 ns, 3.31 ns |
| whole-line table (agree-3) | preset | 25.35%, 7.64 ns, 7.68 ns | 10.40%, 4.36 ns, 3.31 ns |
| chain's table | deck's vctrl at the enable | 13.16% | 10.38% |
| whole-line table (agree-3) | deck's vctrl at the enable | 7.59% | 16.42% |

The model's flat start error before the enable was −80.5, −74.6 and −70.8 ps at ss and 59.9, 64.2 and 72.6 ps at tt for the chain, ratio and whole-line tables, against −53.9 ps and 74.9 ps on transistors at the enable. From the deck's vctrl at the enable the whole-line model starts at −54.3 ps at ss and 80.3 ps at tt. At ss the remaining gap from the preset is therefore the deck's pull of vctrl before the enable. At tt the whole-line table reads about 5 ps slow at 0.343 V, 70 mV from its lock point, and the time constants differ by 24% after the enable, which the old fits over the flat cycles hid (5.04 against 4.32 ns in check-8).
