# Closed-loop runs

Runs of the loop bench (benches/loop.sh) on transistors, with the figures printed by the measurement program. CPU time is the wall time of the single-threaded ngspice run; other runs shared the machine's 8 cores at the same time. Runs inside a whole `signoff run` are in check-1 and check-2.

| Run | Netlist | Corner | Preset | Simulated | CPU time | Start error | Static phase error | Lock error | Duty | Power |
|---|---|---|---|---|---|---|---|---|---|---|
| loop-1 | first cut of every block (commit 90f02b4), 0.5 pF pump capacitor | tt | band 3, vctrl 0.30 V | 36 ns | 40 min | 71.2 ps | 4.53 ps | 6.73 ps | 50.2 to 51.7% | 0.44 mW |
| loop-2 | slim blocks without kit cells (commit 6e46bcc with tt preset 0.31 V), 0.35 pF | tt | band 3, vctrl 0.31 V | 38 ns | 23 min | 52.1 ps | 3.50 ps | 0.94 ps | 49.4 to 50.9% | 0.43 mW |
| slice | as loop-2 | ss | band 1, vctrl 0.35 V | 5 ns | 197 s | | | | | |

In loop-1 the phase error fell from 74 ps to 2.1 ps without overshoot, but at about 22 MHz of bandwidth it was still settling in the last 20 reference cycles, so the lock row was missed. The pump capacitor was cut to 0.35 pF. The first transistor loop deck before loop-1 ran at about 15 minutes of CPU per nanosecond; loop-2 ran at about 36 s per nanosecond after KLU, a looser absolute current tolerance and blocks without kit cells.

The 5 ns slice at ss (39 s per simulated nanosecond) put a 38 ns ss run at about 25 minutes, under the 30-minute mark, so the loop bench went into CI whole at every corner and the two-run split of the plan is not needed. In check-1 the ff run took 1440 s for 38 ns, just under 30 minutes of wall time, with the cores shared.
