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

Every figure below comes from check-4, a whole `signoff run` of commit 5035ebe on a clean clone, recorded in runs/check-4.md. The circuit rows are from the schematic (pre-layout, with 0.15 fF on every local net). The loop rows come from the closed loop on transistors at 1.25 GHz in and 5 GHz out, started from a preset band and vctrl about 60 ps from lock, with the trim codes of the model's calibration at the same corner. The model rows come from the event-driven model, whose parameters the model bench measures on the schematic at the same corner.

| Row | Limit | tt | ss | ff |
|---|---|---|---|---|
| Lowest output of the slowest band (GHz) | at most 3.5 | 2.01 | 1.64 | 2.68 |
| Highest output of the fastest band (GHz) | at least 5.0 | 8.33 | 6.80 | 10.75 |
| Least overlap of adjacent bands (%) | at least 5 | 14.3 | 9.0 | 17.3 |
| Least trim range (ps) | at least 12 | 16.6 | 17.1 | 14.95 |
| Start error of the loop run (ps) | at least 50 | 62.7 | 65.6 | 64.2 |
| Lock error over the last 20 reference cycles (ps) | at most 5 | 1.03 | 2.75 | 0.19 |
| Static phase error (ps) | at most 8 | 3.31 | 0.87 | 2.20 |
| Duty cycle of the four output cycles, codes from the model (%) | 46.5 to 53.5 | 48.9 to 50.1 | 52.4 to 53.3 | 50.2 to 50.5 |
| Power in lock at 5 GHz, core without the logic (mW) | at most 20 at tt | 0.47 | | |
| Model against transistors, settling of the start error (%) | at most 20 | 11.3 | 14.6 | 14.1 |
| Loop bandwidth over rates and bands, model (MHz) | 10 to 80 | 31.2 to 40.9 | 19.6 to 23.3 | 59.9 to 78.1 |
| Lock time from reset, band search included, model (µs) | at most 1.5 | 0.24 | 0.26 | 0.24 |
| Calibration time from lock, model (µs) | at most 8 | 7.28 | 3.39 | 1.37 |

The logic bench runs 51 cases of the Verilated logic around the model, and 2 of them miss: calibration at ss with a static error of 0 or +8 ps leaves a code at 28 or 29, past the 4 to 27 the case asks, because the fall codes at ss sit 6 to 8 steps above mid-code to absorb the slow tap edges (DR-05). The reset test in Icarus checks 79 output bits and finds none unknown. The duty cycle at ss lies 0.18% inside its limit.

Rows not met, and every part not built yet (the mismatch, noise and supply benches, the logic's flow, the faults and the datasheet), are listed in signoff/pending with their reasons. `make check` prints that list. The crossings of process, supply, temperature and passives are in runs/crossings.md and runs/crossings-line.md. The lock transient at tt and the tuning curves are in doc/plots/. The loop bench takes 29 to 35 minutes of CPU a corner, the block measurements and the model included, and the whole of .ci/run 36 minutes on 8 cores (runs/check-4.md).

## Use

Two commands set up and run everything on a fresh machine, from the top of the repository:

| Command | What it does |
|---|---|
| `make loop` | builds the measurement program and the loop model and runs the main job at the typical corner: the block measurements, the model's calibration and the whole loop on transistors with the model's codes, printing its figures |
| `make check` | builds everything from source, runs the unit tests, runs `signoff run` on every configuration in signoff/ and prints signoff/pending |

`make behavioural` runs the loop on behavioural blocks (benches/loop_behavioural.sp), which is a design aid and not a signoff row. `make loop CORNER=ss` runs the loop at another corner. `make crossings` runs every block bench at the four crossings of process, supply, temperature and passives and writes runs/crossings.md, and `make plots` installs matplotlib into build/ and redraws the plots from the last whole signoff run.

The project also needs Verilator, Icarus Verilog, Yosys (with read_slang) and python3 3.11 or later, which the kit tools bring. .ci/run checks for every one of them.

The project needs `signoff`, the sign-off command installed with the kit tools, together with ngspice 45 and the ASAP7 kit under `$PDK_ROOT`. Only a last line of `SIGNOFF PASS` from `signoff run` means signed off. `SIGNOFF OPEN` means that every failing item is listed in signoff/pending, which `make check` prints.

## Layout

| Folder | Contents |
|---|---|
| circuits/ | one subcircuit a file; leaf blocks are the signoff cells, delay_line and sendclock_core are levels |
| benches/ | ngspice decks and bench scripts |
| signoff/ | the signoff configuration, its locked limits and the pending list |
| rtl/ | the control logic in SystemVerilog, one module a file (doc/logic.md) |
| model/ | the event-driven loop model in C++ around the Verilated logic (doc/model.md) |
| tools/measure/ | the measurement program that reads ngspice waveforms |
| tests/ | unit tests and their inputs |
| doc/ | design review table, design failures, the logic's ports and registers, the model's parameters |
| runs/ | recorded runs quoted in this file |
