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
