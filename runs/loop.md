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
