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

Every figure below is from the schematic (pre-layout, with 0.15 fF on every local net) and comes from check-2, a whole `signoff run` of commit 0cd8fd8 on a clean clone, recorded in runs/check-2.md. The loop rows come from the closed loop on transistors at 1.25 GHz in and 5 GHz out, started from a preset band and vctrl with a phase error, with every trim at mid-code because the model that sets the codes is not built yet.

| Row | Limit | tt | ss | ff |
|---|---|---|---|---|
| Lowest output of the slowest band (GHz) | at most 3.5 | 2.31 | 1.84 | 3.19 |
| Highest output of the fastest band (GHz) | at least 5.0 | 7.39 | 5.81 | 9.96 |
| Least overlap of adjacent bands (%) | at least 5 | 11.7 | 7.6 | 14.0 |
| Least trim range (ps) | at least 12 | 16.55 | 17.14 | 14.95 |
| Start error of the loop run (ps) | at least 50 | 61.6 | 59.9 | 59.7 |
| Lock error over the last 20 reference cycles (ps) | at most 5 | 1.11 | 3.01 | 0.37 |
| Static phase error (ps) | at most 8 | 3.55 | 1.22 | 1.54 |
| Duty cycle of the four output cycles (%) | 46.5 to 53.5 | 49.4 to 50.8 | 47.2 to 48.2 | 50.1 to 50.8 |
| Power in lock at 5 GHz (mW) | at most 20 at tt | 0.43 | | |

Rows not met, and every part not built yet (the logic, the loop model, the mismatch, noise and supply benches, the faults), are listed in signoff/pending with their reasons. `make check` prints that list. The lock transient at tt and the tuning curves are in doc/plots/. The loop run takes 23 to 29 minutes of CPU a corner (runs/check-2.md).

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
