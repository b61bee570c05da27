# sendclock

sendclock is a 3.5 to 5.0 GHz transmit-clock multiplier for the half-rate serializer of a 7 to 10 Gb/s chip-to-chip link. It takes a 0.875 to 1.25 GHz reference and multiplies it by four with a delay-locked loop, so no oscillator accumulates jitter. An eight-stage current-starved line is locked to one reference period, and an edge combiner sets the output on the even taps and clears it on the odd taps. Per-edge five-bit trims, set by a cycle-width detector and the logic, remove the cycle jitter that mismatch leaves. The design is pre-layout on the ASAP7 predictive FinFET kit at 0.7 V, with circuits in SPICE for ngspice 45, logic in SystemVerilog and a loop model in C++. DESIGN.md tells how the technique moved to this node.

```
 ref ─► ref_buffer ─┬─ launch gate ─► delay_stage ×8 ─ tap 8 ─► sense_buffer ─► pfd, race, lock
                    └─ gate copy ────────────────────────────► sense_buffer ─► pfd, race, lock
                                          ▲ vbn, vbp                        │ up/dn
                                     line_bias ◄── vctrl ◄── charge_pump ◄──┘ (current = α × line current)
   taps 1..8 ─► trim_line ×8 (5-bit codes) ─► edge_combiner ─► output_buffer ─► clk_out
                                                                    │
   divider (ref/4) ─► logic ◄── cycle_detector ◄────────────────────┘
                       ▲  ◄── race_detector, lock_detector, ref_monitor
```

## Results

The figures below come from check-11, the whole `signoff run` of commit d8875b1 on a clean clone (runs/check-11.md), which ended SIGNOFF OPEN. The circuit rows are from the schematic (pre-layout, with 0.15 fF on every local net). The loop rows come from the closed loop on transistors at 1.25 GHz in and 5 GHz out, started from a preset band and vctrl about 60 ps from lock, with the trim codes of the model's calibration at the same corner. The model rows come from the event-driven model, whose parameters the model bench measures on the schematic at the same corner. Random jitter is an estimate from the impulse sensitivity and the device noise of the schematic, not a simulation of noise in time.

| Row | Limit | tt | ss | ff | Run |
|---|---|---|---|---|---|
| Lowest output of the slowest band (GHz) | at most 3.5 | 1.99 | 1.60 | 2.71 | check-11 |
| Highest output of the fastest band (GHz) | at least 5.0 | 8.32 | 6.63 | 11.12 | check-11 |
| Least overlap of adjacent bands (%) | at least 5 | 14.2 | 9.15 | 17.4 | check-11 |
| Least trim range, sharp input (ps) | at least 12 | 18.9 | 21.6 | 17.4 | check-11 |
| Start error of the loop run (ps) | at least 50 | 65.7 | 65.6 | 61.9 | check-11 |
| Lock error over the last 20 reference cycles (ps) | at most 5 | 1.95 | 3.81 | 1.58 | check-11 |
| Static phase error (ps) | at most 8 | 3.83 | 2.65 | 3.89 | check-11 |
| Duty cycle after calibration, loop run, ideal duty decisions in the model's calibration (%) | 46.5 to 53.5 | 49.2 to 49.9 | 49.7 to 50.6 | 49.6 to 50.4 | check-11 |
| Power in lock at 5 GHz, core without the logic (mW) | at most 20 at tt | 1.62 | | | check-11 |
| Model against transistors, settling of the start error (%) | at most 20 | 6.1 | 13.3 | 13.2 | check-11 |
| Loop bandwidth over rates and bands, model (MHz) | 10 to 80 | 21.2 to 27.6 | 12.4 to 16.3 | 37.1 to 56.5 | check-11 |
| Loop bandwidth on transistors, kicks of vctrl in lock, higher end rate (MHz) | 10 to 80 | | | 56.8 | check-11 |
| Lock time from reset, band search included, model (µs) | at most 1.5 | 0.38 | 0.39 | 0.37 | check-11 |
| Calibration time from lock, model (µs) | at most 8 | 1.56 | 2.36 | 1.88 | check-11 |
| Period error before calibration, eight mismatch seeds (ps) | printed | 7.73 | 8.33 | 7.53 | check-11 |
| Period error after calibration, eight mismatch seeds (ps) | at most 3 (1.5 stretch) | 0.97 | 1.18 | 1.13 | check-11 |
| Duty cycle after calibration, eight mismatch seeds, ideal duty decisions in the model's calibration (%) | 46.5 to 53.5 | 49.7 to 50.3 | 49.6 to 50.4 | 49.7 to 50.4 | check-11 |
| Least code distance from an end, eight mismatch seeds | at least 2 | 6 | 7 | 5 | check-11 |
| Random jitter, 1 to 100 MHz, estimate (ps rms) | at most 4 at ss | | 0.231 | | check-11 |
| Supply-induced jitter, 10 mV at 50 MHz (ps peak-to-peak) | 3, stretch | 9.81 | 10.35 | 7.81 | check-11 |

Both duty rows take their fall codes from the model's calibration with ideal duty decisions. On the circuits as built the duty decisions read the same for either sign (check-11), so calibration ends in cal_fail with a fall code at an end and the duty row is not met (signoff/pending).

The loop's bandwidth on transistors comes from the kick bench at ff, where the gain is highest: the core without its cycle detector in lock at both end rates, with 1 fC of each sign put onto vctrl, fitted as a second-order loop whose dominant pole sets the figure. It gives 54.2 MHz at 1.25 GHz and 56.8 MHz at 0.875 GHz, 3 and 6% above the model, which lets vctrl act on edges in flight (check-11). With each device of the pump mirror one sigma off in turn, the mean pump current moves by 4.7, 6.1 and 7.3% rms at ss, tt and ff, and with both pump currents four sigma off the model's bandwidth spans 9.84 MHz at ss to 82.4 MHz at ff (check-11, pending).

The calibration steps each rise code by the difference of the period decisions of the two cycles it separates and ends with cal_done once every code's net move over the last two rounds is zero, or with cal_done and cal_limit at the 42nd round of 35 logic cycles (doc/logic.md). In the model at the three corners it settles in 1.56 to 2.36 µs (check-11). The logic bench's statistic of 200 fixed-seed draws a corner, with the mismatch bench's stage spread, ±3 mV of comparator offset, the comparator memory that the model bench measures and 0.3 ps of decision noise, settled 197, 197 and 192 draws at tt, ss and ff, ended 1, 2 and 2 at the round limit and 2, 1 and 6 in cal_fail, with at most 1.84 ps of period error at cal_done and at most 6.84 µs from lock to the end at 0.875 GHz (logic-5 in runs/logic.md, check-11). The cal_fail draws are the wrap cycle's fall code running out of range (pending). The cycle detector decides a 0.3 ps long and short cycle right after either previous decision at 5 GHz at tt, ss and ff and at 3.5 GHz at tt and ff, with the comparator's threshold moving by at most 0.0007 ps between the two (check-11), now that the comparator ends its own decision before the precharge. At 3.5 GHz and ss the long cycle reads short, because zero calibration leaves the threshold up to one trim step (0.19 ps) above its difference and select 1's threshold adds 0.167 ps (pending). Its duty decisions do not work on the circuits as built. Three designs were tried (runs/detector.md), and the last decided every duty error of ±1% and ±0.5% right on the detector bench but slowed clk_out's rise by 6 to 9 ps in the line through its complement's load on the combiner, so it was taken out again and the model's calibration keeps ideal duty decisions (pending). The mismatch bench's codes come from that model with the detector's measured offsets and memory, and the period error after calibration is 0.97, 1.18 and 1.13 ps at tt, ss and ff, with every rise code one step off in the worst sign pattern 2.92 to 3.35 ps (check-11). The whole detector on each seed's clock, which costs about 1800 s of CPU a seed, runs as make mismatch-detector outside CI, and only seeds 1 and 2 have been run, with 12 of their 16 decisions agreeing with the signs of the measured errors (mism-3 in runs/mismatch.md, pending). With every staged code stepping between 15 and 16 through the trim registers, one output cycle moves by at most 0.961 trim steps at ss and 0.978 at ff at the four arrivals of apply a corner that the stepping-code bench covers in CI (check-11), and by 1.0005 at ss at other arrivals (trim_step-5), because the output buffer keeps about 4% of the previous edge's move (runs/trim_step.md, pending). The logic now freezes the pump on loss of lock with hold set and searches again after 128 logic cycles without the lock window, keeps its calibrated codes when it locks again on the same band, retries the search three times after no_band, race-tests every band at both hold levels, and refuses a manual band that fails (logic-3). The logic bench runs 78 cases of the Verilated logic around the model and all pass, and the reset test in Icarus checks 80 output bits, with the reference stopped too, and finds none unknown. The logic meets its flow rows through the asap7 OpenROAD flow with the clock at 3.2 ns and a 5% derate: setup slack 0.381 and 0.973 ns and hold slack 0.065 and 0.016 ns at the slow and fast corners, no routing violation, 393.9 µm² of cells and 266 µW at tt with every net toggling once in ten cycles (check-11). The flow's `make lvs` fails as installed and is not run. The supply figure comes from the line, trims at mid-code, combiner and buffer on transistors with the pump, pfd and capacitor replaced by one behavioural source fitted to the loop part of the model bench at the same corner. doc/datasheet.md has every row with its source and the power and area by block.

`make wires2x` ran every bench of the configuration except the flow, logic and reset benches, on which the wire load does not bear, at tt, ss and ff with twice the estimated wire loads (runs/wires2x.md, commit 82fb710, whose model bench decks run longer than check-8's and, run by hand at ss, give its figures with the estimated loads). Set against check-8, every row at tt and ff holds apart from the cycle detector's below and the duty rows already pending, and model agreement at tt, which rises from 18.3 to 22.5% against its 20%. The next largest margins lost are the lowest duty cycle after calibration at ff (49.60 to 49.01%), the highest bandwidth at ff (78.8 to 79.3 MHz against 80), the static phase error at ff (3.65 to 4.10 ps) and the combiner skew at ss (0.27 to −1.15 ps). Two blocks fail with twice the wire loads. The lock detector's window at ss grows from about 33.5 to 48.5 ps, past its 40 ps test. The cycle detector's window sequence misfires at ss and 5 GHz, so the detector, model, mismatch and loop benches at ss give no figure, and at 3.5 GHz it decides a 0.3 ps long cycle short at ss and its zero calibration ends on an inconsistent code at ff. None of these is mended yet (signoff/pending, wires2x_rows). The runs took 67 minutes of wall time and 26131 s of CPU on 8 cores. They were not run again on the present pump and capacitor.

Rows not met, and every part not built yet, are listed in signoff/pending with their reasons, and `make check` prints that list. The crossings of process, supply, temperature and passives in runs/crossings.md and runs/crossings-line.md are from the circuits before the line was widened. The lock transient at tt and the tuning curves in doc/plots/ are from check-11, the logic's layout from the flow run of logic-4, and the phase noise by source from an earlier run (doc/plots/README.md). The spec check of check-11 took 60 minutes on 8 cores, set by the loop run at ss (48 minutes), and the whole of .ci/run 67 minutes with the faults (runs/check-11.md).

## Use

Two commands set up and run everything on a fresh machine, from the top of the repository:

| Command | What it does |
|---|---|
| `make loop` | builds the measurement program and the loop model and runs the main job at the typical corner: the block measurements, the model's calibration and the whole loop on transistors with the model's codes, printing its figures |
| `make check` | builds everything from source, runs the unit tests, runs `signoff run` on every configuration in signoff/ and prints signoff/pending |

`make behavioural` runs the loop on behavioural blocks (benches/loop_behavioural.sp), which is a design aid and not a signoff row. `make flow` runs the logic through the OpenROAD flow alone, and `make logic-layout FLOW_RUN=FOLDER` draws its routed layout. `make loop CORNER=ss` runs the loop at another corner. `make wires2x` runs every bench of the configuration with twice the estimated wire loads and writes runs/wires2x.md with each row's margin at both loads, and `make area` prints the device-area estimate of the analog core. `make trim-step` runs the stepping-code bench (every staged trim code stepping between 15 and 16 through the code registers), which is also a bench of the signoff configuration, at ss and ff. `make mismatch-detector` runs the whole detector on each mismatch seed's clock at ss, outside the signoff configuration because it takes about 1800 s of CPU a seed. `make crossings` runs every block bench at the four crossings of process, supply, temperature and passives and writes runs/crossings.md, and `make plots` installs matplotlib into build/ and redraws the plots from the last whole signoff run.

The project also needs Verilator, Icarus Verilog, Yosys (with read_slang), OpenROAD with OpenROAD-flow-scripts under `$FLOW_HOME`, and python3 3.11 or later, which the kit tools bring. .ci/run checks for every one of them.

The project needs `signoff`, the sign-off command installed with the kit tools, together with ngspice 45 and the ASAP7 kit under `$PDK_ROOT`. Only a last line of `SIGNOFF PASS` from `signoff run` means signed off. `SIGNOFF OPEN` means that every failing item is listed in signoff/pending, which `make check` prints.

## Layout

| Folder | Contents |
|---|---|
| circuits/ | one subcircuit a file; leaf blocks are the signoff cells, delay_line and sendclock_core are levels |
| benches/ | ngspice decks and bench scripts |
| signoff/ | the signoff configuration, its locked limits and the pending list |
| rtl/ | the control logic in SystemVerilog, one module a file (doc/logic.md) |
| flow/ | the logic's configuration and constraints for the asap7 OpenROAD flow |
| model/ | the event-driven loop model in C++ around the Verilated logic (doc/model.md) |
| tools/measure/ | the measurement program that reads ngspice waveforms |
| tests/ | unit tests and their inputs |
| doc/ | design review table, design failures, the logic's ports and registers, the model's parameters |
| runs/ | recorded runs quoted in this file |
