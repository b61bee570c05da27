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

These runs check the whole-line correction of the model's delay tables and the corrected settling comparison without a transistor loop. The model's step and `measure compare` were run by hand as benches/loop.sh runs them, against the transistor waveforms of check-8, whose loop circuit differs from these commits' only in the detector, which is idle in that run. Every agreement figure below is therefore the new model against check-8's transistor run, not a loop bench result. CPU time is the bench's own cpu_seconds, or /usr/bin/time for the decks run by hand. The model's step and comparison took under 0.1 s each.

| Run | Commit, corner | What ran | Figures | CPU |
|---|---|---|---|---|
| agree-1 | 804944e's circuits with check-8's ss header | band 1 at 0.3045 V with one edge and at 1.25 GHz, bands 0, 1, 8 and 15 at 0.33 V and 1.25 GHz, band 8 tap by tap | band 1 at 0.3045 V 806.9 ps for one edge and 810.8 ps at 1.25 GHz with a 2 ps step (the edges deck gave 810.78 ps with 0.5 ps), chain 800 ps. At 0.33 V band 0 684.0 ps (chain 679.2), band 1 787.5 ps (chain 776.8), band 8 1267.1 ps (chain 1509.6) with stage delays from 172 ps (tap 0 to 1) down to 117 ps (tap 7 to 8). Band 15 gave no figure, its measure found no edge | 317 s |
| agree-2 | d382dc9's whole-line deck with check-8's ss header | one edge through the whole line in every band at 0.37 V, rising and falling in turn | ratios to the chain 1.0015 to 1.0081 | 114 s |
| agree-3 | d382dc9, ss, tt, ff | the model bench through `signoff sim signoff/sendclock.toml model --corner C -j 1` with MODEL_LANES=1, so that it used one core, with rows scaled by the whole-line ratios and the rate factor | ratios 1.0015 to 1.0081, 0.9999 to 1.0096, 1.0004 to 1.0102. Rate factors 1.0053, 1.0098, 1.0122. Bandwidth 17.91 to 23.75, 30.51 to 39.94, 53.43 to 81.55 MHz (bandwidth_high missed at ff). Lock time 0.384, 0.375, 0.371 µs, calibration time 1.083, 3.003, 1.883 µs | 896, 991, 904 s |
| agree-4 | d382dc9, ss, tt, ff | step and comparison with agree-3's parameter files, and with their delay rows replaced by the chain's | see below | |
| agree-5 | d926dab's whole-line and edges decks, ss, tt, ff | both decks by hand in copies of agree-3's folders, with agree-3's other logs, and the parameter files assembled from them | whole-line offsets 4.30 to 17.64, 3.86 to 11.57, 4.01 to 11.02 ps. fb less refs at the lock point 804.22, 807.94, 809.73 ps, equal to tap 8 less tap 0 within 0.1 ps. Rate offsets 2.52, 5.04, 5.30 ps. Bandwidth 17.70 to 23.41, 29.92 to 39.26, 52.21 to 79.75 MHz. Lock time 0.384, 0.376, 0.371 µs, calibration time 1.083, 3.003, 1.883 µs | whole 160, 134, 197 s (ff at the halved step after the kit cells stalled the first try), edges 81, 93, 78 s |
| agree-6 | d926dab, ss, tt, ff | step and comparison with agree-5's parameter files | see below | |

The model bench was then run once more at ss on commit 6ec3b85, which changes only documents after d926dab (agree-7), and its step and comparison repeated (agree-8).

| Run | Commit, corner | What ran | Figures | CPU |
|---|---|---|---|---|
| agree-7 | 6ec3b85, ss | the model bench as in agree-3 | whole-line offsets 4.30 to 17.64 ps, rate offset 2.50 ps (edges deck at band 1, 0.3135 V, fb less refs 802.47 ps), bandwidth 17.70 to 23.41 MHz, lock time 0.384 µs, calibration time 1.563 µs, band 1 at 0.3168 V at 1.25 GHz, codes 20 17 15 16 16 14 11 15 | 1026 s (1027 s wall) |
| agree-8 | 6ec3b85, ss | step and comparison with agree-7's parameter file | 23.98%, tau 7.64 ns on transistors and 7.78 ns in the model, start −69.8 ps. From the deck's 0.3777 V 8.24% | |

The ss bench took 1026 s of CPU against 896 s in agree-3 and 871 s in check-8, 15% over agree-3 and over the 10% aimed at. Its whole-line deck took 160 s by hand against 114 s for the first version, and the rest of the difference was not traced.

Agreement with check-8's transistor runs at the loop bench's preset (band 1 at 0.399 V at ss, band 4 at 0.350 V at tt, band 8 at 0.349 V at ff), as step_mismatch_pct, tau_transistor_ns and tau_model_ns. The first row is check-8's own model trajectory read by the new comparison, and the chain's table gives the same figures with this commit's model.

| Model | ss | tt | ff |
|---|---|---|---|
| check-8's trajectory, or the chain's table | 42.51%, 7.64, 7.71 ns | 18.29%, 4.36, 3.36 ns | 12.76%, 1.98, 1.97 ns |
| rows scaled by the ratios alone (agree-4) | 32.11%, 7.64, 7.69 ns | 13.81%, 4.36, 3.31 ns | 13.04%, 1.98, 1.94 ns |
| rows scaled by ratios and rate factor (agree-4) | 25.35%, 7.64, 7.68 ns | 10.40%, 4.36, 3.31 ns | 24.14%, 1.98, 1.86 ns |
| rows shifted by offsets (agree-6) | 23.94%, 7.64, 7.78 ns | 9.68%, 4.36, 3.31 ns | 22.76%, 1.98, 1.93 ns |

The flat start error before the enable was −53.9, 74.9 and 70.4 ps on transistors, −80.5, 59.9 and 60.0 ps with the chain's table and −69.8, 71.8 and 73.3 ps with the shifted rows. The step was also run from the vctrl that check-8's deck held at the pfd enable (0.3777, 0.3430 and 0.3483 V). From there the shifted rows start at −53.5, 79.3 and 74.1 ps and give 8.27, 15.17 and 23.89%, and the chain's table gives 13.16, 10.38 and 12.53%.

At ss the remaining gap from the preset is the deck's pull of vctrl before the enable. At tt and ff the shifted rows start 3 to 5 ps slow from the deck's vctrl, 60 mV from the lock point, and the transistors respond one reference cycle before the model (at ff 55.8 ps at 5.16 ns while the model holds 73.3 ps until 5.0 ns and reads 52.8 ps at 5.8 ns). The model holds each edge's delay from its launch, while on transistors an edge in flight already speeds up when the pump moves vctrl. At ff, where the loop settles in about three cycles, that cycle costs more than the start error, so the chain's too-fast start had hidden it. The time constants after the enable agree within 2% at ss and 3% at ff, and differ by 24% at tt.
