# sendclock datasheet

sendclock is a times-four clock multiplier for the transmit side of a 7 to 10 Gb/s chip-to-chip link with a half-rate serializer. It takes a 0.875 to 1.25 GHz reference and delivers a 3.5 to 5.0 GHz clock and its complement. A delay-locked line of eight current-starved stages is locked to one reference period, and an edge combiner builds four output cycles from its taps, so no oscillator accumulates jitter. Each tap has a five-bit trim, and a shared cycle-width detector with the control logic calibrates the four cycles after lock. The IP contains the analog core (sendclock_core, transistors on ASAP7 at 0.7 V) and the control logic (sendclock_logic, SystemVerilog, synthesised and routed with the kit's OpenROAD flow).

Every figure in this datasheet is from pre-layout simulation on the ASAP7 predictive models and names the recorded run in runs/ that made it. Nothing here is measured on silicon.

## Operation

After reset the logic closes the launch gate, holds vctrl at a test level and searches the sixteen load bands of the line with the race detector, four tests of a binary search. The chosen band is tested once more at the slow hold level, where it must read late, so that the race tests bracket the period inside the band. It then enables the phase detector and the loop settles to lock, with locked asserted once the lock detector has seen the phase error inside ±25 ps. The comparator offset of the cycle detector is zeroed and the cycle calibration runs in rounds of eight decisions (four period, four duty) until the trim codes settle or 42 rounds have passed. Each rise code steps by the difference of the period decisions of the two cycles it separates, and each fall code by its duty decision. The codes are settled when every code and the offset trim has a net move of zero over the last two rounds. cal_done rises when they settle, and also at the 42nd round, where cal_limit rises with it and the codes stay as the last round left them. cal_fail rises instead when a code reaches 0 or 31. With the cycle detector as built, calibration ends in cal_fail, because its duty decisions do not work. With no band that brackets the reference period, no_band is set and the whole search is retried three times, 256 logic cycles apart, before the sequencer stops. no_band stays set until the loop locks. Four logic cycles without the lock window clear locked and set loss_of_lock, and a new search starts. With hold on loss of lock set, the phase detector is disabled on the first sample without the window, so the pump is frozen and the line keeps its delay. The loop returns to lock if the window comes back, and a band search starts 128 logic cycles after the hold began if it does not. A loop that locks again on the band it calibrated keeps its calibrated codes. A manual band passes the same two race tests and must lock within 256 logic cycles, or it is refused with band_refused and the logic searches by itself. A stopped reference sets loss_of_lock through the reference monitor, holds vctrl and restarts the search when the reference returns. The sequences are given in doc/logic.md.

## Ports

| Port | Direction | Block | Meaning |
|---|---|---|---|
| ref | in | core | reference clock, 0.875 to 1.25 GHz, rail to rail |
| clk_out | out | core | output clock to the serializer, 3.5 to 5.0 GHz, at most 20 fF |
| clk_outb | out | core | complement of clk_out, drives the cycle detector |
| rst_n | in | logic | asynchronous reset, active low |
| reg_addr, reg_wdata, reg_write | in | logic | register port, 4-bit address, 8-bit data, one-cycle write strobe on clk_logic |
| reg_rdata | out | logic | register read data |
| locked, loss_of_lock, no_band, cal_done, cal_fail | out | logic | status pins, also in the status register |
| apply | internal, logic to core | both | high for one logic cycle from the clk_logic rise after the trim codes change, while every trim line takes its new code into its own register |
| vdd, vss | supply | both | 0.7 V ± 5% |

clk_logic, the reference divided by four, is made inside the core and clocks the logic. The signals between the logic and the core are listed in doc/logic.md.

## Registers

| Address | Name | Access | Bits |
|---|---|---|---|
| 0x0 | control | read/write | 0 enable (reset 1), 1 hold on loss of lock, 2 restart (reads 0, starts a new search), 3 manual band, 4 manual codes, 5 skip calibration |
| 0x1 | status | read, write 1 to clear bit 1 | 0 locked, 1 loss of lock, 2 no_band, 3 cal_done, 4 cal_fail, 5 searching, 6 calibrating, 7 cal_limit (calibration ended at its round limit) |
| 0x2 | band | read/write | 3:0 band in use; the written value is used while manual band is set |
| 0x3 | offset | read/write | 5:0 comparator offset trim; the written value is used while manual codes is set |
| 0x4 | range | read/write | 1:0 integrator range; the written value is used while manual codes is set |
| 0x5 | rounds | read | calibration rounds taken, saturating at 255 |
| 0x6 | sequencer | read | 0 band_refused (the written manual band failed its race tests or did not lock), 1 held (pump frozen after a loss of lock), 3:2 searches left after no_band |
| 0x8 to 0xF | code of tap 1 to 8 | read/write | 4:0 trim code; the written value is used while manual codes is set |

## Operating conditions

| Condition | Range |
|---|---|
| Supply | 0.665 to 0.735 V |
| Junction temperature | −40 to 125 °C |
| Reference | 0.875 to 1.25 GHz |
| Output load | 20 fF |
| Process | ASAP7 TT, SS and FF models, passives ±20% |

The three signoff corners are tt (TT, 0.7 V, 25 °C), ss (SS, 0.665 V, 125 °C) and ff (FF, 0.735 V, −40 °C), with 0.15 fF of wire load on every local net. runs/wires2x.md gives every row's margin with twice that load, in place of extraction, and the blocks that fail there (the lock detector's window at ss and the cycle detector's window sequence) are listed in signoff/pending. The block benches were also run at the four crossings listed in runs/crossings.md, on earlier circuits.

## Characteristics

Sources: schematic is a transistor simulation of the pre-layout netlist, model is the event-driven loop model with parameters that the model bench measures on the schematic at the same corner, estimate is a figure computed from simulated sensitivities and device noise.

| Row | Limit | tt | ss | ff | Source | Run |
|---|---|---|---|---|---|---|
| Lowest output of the slowest band (GHz) | at most 3.5 | 1.99 | 1.60 | 2.71 | schematic, line bench | check-11 |
| Highest output of the fastest band (GHz) | at least 5.0 | 8.32 | 6.63 | 11.12 | schematic, line bench | check-11 |
| Least overlap of adjacent bands (%) | at least 5 | 14.2 | 9.15 | 17.4 | schematic, line bench | check-11 |
| Least trim range, sharp input (ps) | at least 12 | 18.9 | 21.6 | 17.4 | schematic, trim bench | check-11 |
| Start error of the loop run (ps) | at least 50 | 65.7 | 65.6 | 61.9 | schematic, loop bench | check-11 |
| Lock error (ps) | at most 5 | 1.95 | 3.81 | 1.58 | schematic, loop bench | check-11 |
| Static phase error (ps) | at most 8 | 3.83 | 2.65 | 3.89 | schematic, loop bench | check-11 |
| Duty cycle at 5 GHz after calibration, ideal duty decisions in the model's calibration (%) | 46.5 to 53.5 | 49.2 to 49.9 | 49.7 to 50.6 | 49.6 to 50.4 | schematic, loop bench | check-11 |
| Power at 5 GHz, core (mW) | at most 20 at tt | 1.62 | | | schematic, loop bench | check-11 |
| Model against transistors (%) | at most 20 | 6.1 | 13.3 | 13.2 | schematic and model | check-11 |
| Loop bandwidth (MHz) | 10 to 80 | 21.2 to 27.6 | 12.4 to 16.3 | 37.1 to 56.5 | model | check-11 |
| Loop bandwidth, higher end rate (MHz) | 10 to 80 | | | 56.8 | schematic, kick bench | check-11 |
| Loop bandwidth, pump mirror four sigma low and high (MHz) | 10 to 80 | 15.4 to 36.0 | 9.84 to 19.5 | 28.5 to 82.4 | model | check-11 |
| Lock time (µs) | at most 1.5 | 0.38 | 0.39 | 0.37 | model | check-11 |
| Calibration time (µs) | at most 8 | 1.56 | 2.36 | 1.88 | model | check-11 |
| Period error before calibration (ps) | printed | 7.73 | 8.33 | 7.53 | schematic with mismatch | check-11 |
| Period error after calibration (ps) | at most 3 (1.5 stretch) | 0.97 | 1.18 | 1.13 | schematic with mismatch | check-11 |
| Duty cycle after calibration, ideal duty decisions in the model's calibration (%) | 46.5 to 53.5 | 49.7 to 50.3 | 49.6 to 50.4 | 49.7 to 50.4 | schematic with mismatch | check-11 |
| Least code distance from an end | at least 2 | 6 | 7 | 5 | schematic with mismatch | check-11 |
| Reset pulse of the pfd (ps) | 40 to 60 | 44.2 | 50.3 | 41.6 | schematic, pfd bench | check-11 |
| Random jitter, 1 to 100 MHz (ps rms) | at most 4 at ss | | 0.231 | | estimate | check-11 |
| Supply jitter, 10 mV at 50 MHz (ps peak-to-peak) | 3, stretch | 9.81 | 10.35 | 7.81 | schematic with a fitted pump | check-11 |

Both duty rows take their fall codes from the model's calibration with ideal duty decisions. On the circuits as built the duty decisions read the same for either sign (check-11), so calibration ends in cal_fail with a fall code at an end and the duty row is not met (signoff/pending).

The loop rows come from the whole loop on transistors at 1.25 GHz in and 5 GHz out, started from a preset band and vctrl with a phase error and with the trim codes of the model's calibration. Random jitter is an estimate, not a simulation of noise in time: ngspice has no periodic noise analysis and its devices are silent in transient. The supply jitter comes from the line, trims, combiner and buffer on transistors with the pfd, pump and capacitor replaced by one behavioural source fitted to the model bench. The loop's bandwidth on transistors comes from the kick bench at ff, where the gain is highest: the core without its cycle detector in lock at both end rates, with 1 fC of each sign on vctrl, fitted as a second-order loop whose dominant pole gives the figure (54.2 MHz at 1.25 GHz and 56.8 MHz at 0.875 GHz). The model lets vctrl act on edges in flight and follows these within 3 and 6%. The four-sigma row moves both pump currents by four sigma of the pump mirror's own offsets (4.7, 6.1 and 7.3% at ss, tt and ff) and misses at ss and ff (signoff/pending). The cycle detector's duty decisions do not work yet, and a code change through the trim registers moves one output cycle by at most 0.961 trim steps at ss and 0.978 at ff in the stepping-code bench and by 1.0005 at ss at other arrivals of apply, against one (runs/trim_step.md).

## Calibration

The logic bench runs the Verilated logic around the loop model 200 times at each corner's parameters, with fixed seeds. Each draw carries a stage spread whose worst period error of eight draws before calibration matches the mismatch bench's, a comparator offset of +3 or −3 mV, the comparator's memory of its previous decision as the model bench measures it, and 0.3 ps of decision noise. The figures are from the model, not from transistors, and the statistic gates nothing (logic-5 in runs/logic.md, check-11). Its draws take ideal duty decisions. With the cycle detector as built, calibration ends in cal_fail, because its duty decisions do not work.

| Figure | tt | ss | ff |
|---|---|---|---|
| draws settled (cal_done) | 197 | 197 | 192 |
| draws ended at the round limit (cal_done and cal_limit) | 1 | 2 | 2 |
| draws ended in cal_fail | 2 | 1 | 6 |
| worst period error at cal_done (ps) | 1.47 | 1.84 | 1.20 |
| worst time from lock to the end at 0.875 GHz (µs) | 6.84 | 6.84 | 6.84 |

The worst time is the round limit, 42 rounds of 35 logic cycles after 28 cycles of start, align and zero calibration. The cal_fail draws traced on earlier parameter sets ended with the wrap cycle's fall code (tap 1) at 31, and the wrap cycle's duty budget is listed in signoff/pending.

The cycle detector decides a 0.3 ps long and short cycle right after either previous decision, with the comparator's threshold the same after both, at 5 GHz at tt, ss and ff and at 3.5 GHz at tt and ff (detector-5, detector-6 and slow-5 in runs/detector.md). At 3.5 GHz and ss the long cycle reads short, because zero calibration leaves the threshold up to one trim step above its difference and select 1's own threshold adds 0.167 ps. Its duty decisions do not work on the circuits as built, so the model's calibration takes ideal duty decisions (signoff/pending).

## Logic

| Figure | Value | Run |
|---|---|---|
| Clock period of the flow | 3.2 ns with a 5% derate | check-11 |
| Setup slack, slow and fast corner | 0.381 and 0.973 ns | check-11 |
| Hold slack, slow and fast corner | 0.065 and 0.016 ns | check-11 |
| Routing violations | 0 | check-11 |
| Cell area | 393.9 µm², 3536 cells | check-11 |
| Power at tt | 0.266 mW | check-11 |
| Logic bench | 78 cases, no failure | check-11 |
| Reset test in Icarus | 80 output bits, none unknown | check-11 |

The flow's own `make lvs` fails as installed and is not run.

## Power

The loop bench meters the core's supply at 5 GHz in lock and the flow reports the logic's power at tt. The logic's figure comes from static timing of the routed logic with every net toggling once in ten clock cycles, so it is a separate estimate, not part of the loop bench's figure.

| Part | Power at tt (mW) | Run |
|---|---|---|
| Delay line and launch gate | 1.024 | check-11, loop bench |
| Pfd and charge pump | 0.352 | check-11, loop bench |
| Trim lines and their registers | 0.115 | check-11, loop bench |
| Combiner and output buffer | 0.076 | check-11, loop bench |
| Cycle detector, idle | 0.040 | check-11, loop bench |
| Divider, race and lock detectors, reference monitor | 0.017 | check-11, loop bench |
| Analog core, in lock at 5 GHz | 1.623 | check-11, loop bench |
| Logic, routed | 0.266 | check-11, flow bench |
| IP | 1.89 | sum of the two |

Each group of blocks takes its supply through its own 0 V meter in sendclock_core.

## Area

The logic's area is the flow's cell area. Nothing analog is drawn on this kit, so the core's area is an estimate from its devices (`make area`, tools/area/area.py). Each FinFET counts one gate pitch (54 nm) for every 20 nm of length by six fin pitches (27 nm) for every four fins, each capacitor counts as a metal finger capacitor of 2 fF/µm², each resistor up to 1 MΩ as a 40 nm strip of 500 Ω/square on a 100 nm pitch, and the block is taken at 50% utilisation. Resistors above 1 MΩ stand for leakage paths and bleeds and count none.

| Part | Area (µm²) |
|---|---|
| Cycle integrator (2 pF bias capacitor, two 100 fF integrating capacitors) | 1101 |
| Delay line, twelve stages | 941 |
| Charge pump (500 fF integrating capacitor) | 437 |
| Trim lines and their registers, eight | 21.3 |
| Reference monitor | 15.5 |
| Comparator | 6.0 |
| Other blocks | 11.1 |
| Core devices | 2533 |
| Core at 50% utilisation | 5066 |
| Logic cells (check-11) | 393.9 |

## Plots

doc/plots/ holds the tuning curves of every band (tuning_curves.png), the lock transient at tt (lock_transient.png), the phase noise by source at ss (phase_noise.png) and the routed logic (logic_layout.png). doc/plots/README.md names the run behind each.
