# Closed-loop runs

Runs of the loop bench (benches/loop.sh) on transistors, with the figures printed by the measurement program. CPU time is the wall time of the single-threaded ngspice run on this machine's cores (8 cores shared with other runs).

| Run | Netlist | Corner | Preset | Simulated | CPU time | Start error | Static phase error | Lock error | Duty | Power |
|---|---|---|---|---|---|---|---|---|---|---|
| loop-1 | first cut of every block, 0.5 pF pump capacitor | tt | band 3, vctrl 0.30 V | 36 ns | 40 min | 71.2 ps | 4.53 ps | 6.73 ps | 50.2 to 51.7% | 0.44 mW |

In loop-1 the phase error fell from 74 ps to 2.1 ps without overshoot, but at about 22 MHz of bandwidth it was still settling in the last 20 reference cycles, so the lock row was missed. The pump capacitor was cut to 0.35 pF and the start preset moved closer to 60 ps.
