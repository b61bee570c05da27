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

Every figure below comes from check-5, a whole `signoff run` of commit d703b36 on a clean clone, recorded in runs/check-5.md. The circuit rows are from the schematic (pre-layout, with 0.15 fF on every local net). The loop rows come from the closed loop on transistors at 1.25 GHz in and 5 GHz out, started from a preset band and vctrl about 60 ps from lock, with the trim codes of the model's calibration at the same corner. The model rows come from the event-driven model, whose parameters the model bench measures on the schematic at the same corner. Random jitter is an estimate from the impulse sensitivity and the device noise of the schematic, not a simulation of noise in time.

| Row | Limit | tt | ss | ff |
|---|---|---|---|---|
| Lowest output of the slowest band (GHz) | at most 3.5 | 2.00 | 1.64 | 2.67 |
| Highest output of the fastest band (GHz) | at least 5.0 | 8.28 | 6.77 | 10.66 |
| Least overlap of adjacent bands (%) | at least 5 | 14.3 | 8.97 | 17.3 |
| Least trim range (ps) | at least 12 | 14.9 | 14.4 | 13.9 |
| Start error of the loop run (ps) | at least 50 | 66.7 | 69.4 | 67.8 |
| Lock error over the last 20 reference cycles (ps) | at most 5 | 1.11 | 2.91 | 0.23 |
| Static phase error (ps) | at most 8 | 3.25 | 0.89 | 2.23 |
| Duty cycle of the four output cycles, codes from the model (%) | 46.5 to 53.5 | 49.8 to 50.3 | 49.0 to 50.0 | 49.7 to 50.4 |
| Power in lock at 5 GHz, core without the logic (mW) | at most 20 at tt | 0.48 | | |
| Model against transistors, settling of the start error (%) | at most 20 | 15.3 | 18.8 | 16.1 |
| Loop bandwidth over rates and bands, model (MHz) | 10 to 80 | 31.2 to 40.9 | 19.6 to 23.3 | 59.9 to 78.1 |
| Lock time from reset, band search included, model (µs) | at most 1.5 | 0.24 | 0.26 | 0.24 |
| Calibration time from lock, model (µs) | at most 8 | 4.95 | 1.37 | 7.59 |
| Period error before calibration, eight mismatch seeds (ps) | printed (3, stretch) | 34.3 | 30.2 | 37.9 |
| Period error after calibration, eight mismatch seeds (ps) | at most 3 | none | none | none |
| Random jitter, 1 to 100 MHz, estimate (ps rms) | at most 4 at ss | | 0.57 | |
| Supply-induced jitter, 10 mV at 50 MHz (ps peak-to-peak) | 3, stretch | 9.46 | 10.6 | 6.79 |

No seed of the mismatch bench calibrates: the line's stage mismatch gives edge offsets of up to ±21 ps before calibration, more than the trim range holds, so every calibration of the model ends with a code at an end (runs/mismatch.md). The supply figure comes from the line, trims, combiner and buffer on transistors with the pump, pfd and capacitor replaced by one behavioural source fitted to the model bench at the same corner. The logic bench runs 51 cases of the Verilated logic around the model and all pass. The reset test in Icarus checks 79 output bits and finds none unknown. The logic meets its flow rows through the asap7 OpenROAD flow with the clock at 3.2 ns and a 5% derate: setup slack 0.69 and 0.97 ns and hold slack 0.064 and 0.019 ns at the slow and fast corners, no routing violation, 318.5 µm² of cells (2903 cells) and 215 µW at tt with a stated activity (flow bench, check-5). The flow's `make lvs` fails as installed and is not run.

check-5 ended `SIGNOFF FAIL` on its faults check alone: one planted fault (a pump mirror of 2 fins) stopped the model bench at ff instead of failing its row. That fault has since left the configuration for the pending list, and the configuration as it now stands has not been run whole. Rows not met, and every part not built yet, are listed in signoff/pending with their reasons. `make check` prints that list. The crossings of process, supply, temperature and passives are in runs/crossings.md and runs/crossings-line.md, from the circuits before check-5. The lock transient at tt, the tuning curves, the phase noise by source and the logic's layout are in doc/plots/. The loop bench takes 40 to 50 minutes of CPU a corner, the block measurements and the model included.

## Use

Two commands set up and run everything on a fresh machine, from the top of the repository:

| Command | What it does |
|---|---|
| `make loop` | builds the measurement program and the loop model and runs the main job at the typical corner: the block measurements, the model's calibration and the whole loop on transistors with the model's codes, printing its figures |
| `make check` | builds everything from source, runs the unit tests, runs `signoff run` on every configuration in signoff/ and prints signoff/pending |

`make behavioural` runs the loop on behavioural blocks (benches/loop_behavioural.sp), which is a design aid and not a signoff row. `make flow` runs the logic through the OpenROAD flow alone, and `make logic-layout FLOW_RUN=FOLDER` draws its routed layout. `make loop CORNER=ss` runs the loop at another corner. `make crossings` runs every block bench at the four crossings of process, supply, temperature and passives and writes runs/crossings.md, and `make plots` installs matplotlib into build/ and redraws the plots from the last whole signoff run.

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
