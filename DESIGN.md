# sendclock design

sendclock multiplies a 0.875 to 1.25 GHz reference by four for the half-rate serializer of a 7 to 10 Gb/s link. A line of eight current-starved inverter stages is locked to one reference period, which places its taps T/8 apart. A set-reset combiner sets the output on the rising edges of the even taps and clears it on the falling edges of the odd taps, giving four output cycles in each reference period. No oscillator carries jitter from one period into the next.

Mismatch between taps, trim lines and combiner paths appears as cycle jitter that repeats every four output cycles. Each tap passes through a trim line with a five-bit code, and a cycle-width detector at the output measures the four cycles in turn while the logic steps the closing edge of each cycle until they are equal. The static phase error e of the loop falls on the wrap cycle (cycle 3, which closes on tap 2 of the next period). With a line delay of T + e the first three cycles last T/4 + e/4 and the wrap cycle T/4 − 3e/4, and the trims correct this along with the mismatch.

The technique comes from "A 3–8 GHz Delay-Locked Loop With Cycle Jitter Calibration" (Chuang and Liu), a 90 nm CMOS design at 1.2 V. There the input is divided by four, four voltage-controlled delay lines carry the divided phases, and an edge combiner brings their outputs back to the input rate (Section II). sendclock keeps the two ideas, edge-combining multiplication from a DLL and a correction for each edge, and changes most of the circuits. Because the multiplication starts from the reference, the line, the pfd and the pump already run at a quarter of the output rate without dividers.

## Delay line at 0.7 V

Each delay line of the reference has six inverters tuned by PMOS varactors, one control voltage covering the whole range (Section II-B). At 0.7 V, and 0.665 V at the slow corner, there is too little room above threshold for one analog control to span 3.5 to 5.0 GHz over process and temperature. Nor can vctrl drive the starving gates directly, because over a 0.3 V window the starving current changes 14:1 at ss and 855:1 at ff (design review, DR-10).

The range is set instead by switched FinFET load bands under a four-bit band code, and vctrl tunes within a band. vctrl drives line_bias, a source-degenerated V-to-I whose current, I ≈ (vctrl − Vgs)/Rv, is mirrored into both starving devices of each stage. The degeneration keeps the current nearly linear in vctrl at all corners, which holds the span of each band and its overlap with its neighbours. Mismatch sets the stage size. A first stage with starving devices of 8 and 9 fins spread each stage delay by about ±13 ps around 100 ps, and the edge offsets before calibration reached ±21 ps, more than the trims hold (runs/mismatch.md). Every fin count and capacitor of the stage is now sixteen times larger at the same current density (128-fin pull devices, starving devices of 128 and 141 fins at 40 nm), so the delays and the band plan stay where they were and the threshold spread falls to a quarter. Local 16-fin buffers drive the band switches of each stage, and line_bias, eight times its first size, feeds the stages through a 2:1 mirror.

## Lock to one period

In the reference, harmonic locking is avoided through the detection range of the phase detector, which is ±T less the reset-path delay. At 8 GHz the period is 125 ps against a reset delay of about 100 ps, and the divide-by-four ahead of the detector widens the range to ±400 ps (Section II, Fig. 4).

In sendclock the pfd compares the reference with tap 8 at the reference rate, where the phase gives the line delay only modulo one period. The logic therefore chooses the band before the loop closes. vctrl is held at a test level, the launch gate is closed for a logic cycle to empty the line and then reopened, and race_detector, an arbiter, reports whether the first launched edge leaves tap 8 before the next reference edge. This gives the sign of T − D for any delay, and a binary search over the sixteen bands takes four tests.

A search at the middle of the window, as first planned, loses the slow part of every band (LR-01). The test level instead sits 3.5 to 4% in delay from the fast end of the window, and the search keeps the slowest band that is still early there. T then lies at least that far from the band's fast end, and, because the next band is late at the same level and adjacent bands overlap by 6.1% or more, well inside the band's slow end too. The chosen band holds a 3% drift of temperature and supply in both directions after lock. This needs the slowest band to reach 1177 ps and the fastest 777 ps at every corner and crossing, which the band loads of delay_stage give (runs/crossings-line.md). The test level comes from a threshold-referenced current (the difference between the rvt and slvt thresholds across a resistor) mirrored into a resistor, so it moves by only 4 to 8 mV over the supply range, where a divider of vdd moved 45 mV. When band 0 is late at the test level, the logic stops with no_band set. A band that does not lock within 256 logic cycles is followed once by the next slower band, and then no_band is set (DR-09).

The enables of the launch gate, the arbiter and the pfd are retimed by latches that change only while the raw reference is low, so all three take effect from the same reference edge and the delay of the logic stays out of the race decision (DR-01). The arbiter and the pfd first clocked their latches with the sensed copy of the reference, which lags by about 150 ps, so an enable that arrived in that interval acted one edge early. The pfd is enabled only after the search, with the line carrying edges, and it then pairs each reference edge with the edge launched one period before.

## Cycle calibration

The reference corrects each edge with a first-order loop in which one phase detector and pump compare a divided output phase with the next divided input phase and drive the control voltage of one line (Section II). Four such loops would each add their own offset and pump mismatch to the cycle that they correct.

sendclock has one cycle-width detector, shared in time between the four cycles. It is a gated charge-pump integrator followed by a StrongARM comparator. A period decision integrates the window of cycle k once in each of four periods onto one capacitor, and one window of each cycle onto the other, through the same current source and switch. Cycle k is thus compared with the four-cycle mean, with the offset and pedestal of the path common to both sides. A duty decision compares high phase k with low phase k in the same way. Zero calibration first removes the comparator offset with a six-bit trim, and a two-bit range setting keeps the integrator out of saturation at both end rates from ss to ff (SR-04). Each window is opened and closed by flops on rising edges, of clk_out for a period window and a high window and of clk_outb for a low window, through a window clock mux whose legs are the same for every select, so no decode arc of a binary counter lands on a window edge (DR-03, DR-13). The StrongARM has a 384-fin pmos input pair, whose offset sigma the six-bit charge-step trim covers over ±4.3 to ±5.5 sigma in steps of 0.13 to 0.22 ps of one cycle's excess (runs/detector.md). The logic's strobe stays high through the next precharge and falls as the next integration starts, so the StrongARM ends its own decision as soon as exactly one sense node is low, and its clear lands before the precharge rather than on the integrating capacitors. The decision held in its set-reset latch then leaves no trace on the next one (RV-04). The duty windows do not work yet. A half-cycle duty window integrates only about 70 ps of its 100 ps at 5 GHz, and at the period windows' current it leaves the integrating capacitors only 60 to 77 mV below vdd, where the input pair hardly conducts (RV-01). Duty legs of six times the current on their own switch and pass gates, with a pass-gate complement in output_buffer, decided every duty error of ±1% and ±0.5% right on the detector bench (duty-3 in runs/detector.md), but the complement's load on the combiner's node slowed clk_out's rise by 6 to 9 ps in the line and was taken out again. The complement needs its own drive from the combiner's complementary output.

The corrections are digital. Each trim line has two inverters (8 and 12 fins) with binary switched varactor loads, which give 24 to 31 ps of range on a tap edge at 0.6 to 1.3 ps a code. The logic writes new codes into a staging register and raises apply one logic cycle later, for exactly one logic cycle, and each trim line takes its code from a trim_register of its own (DR-08, RV-03, RR-02). The register synchronizes apply with a flop on the fall of its line's output, not its input, because an odd line's input fall is its trimmed edge and still in flight there. All five bits then take the staged code at the next fall, through latches that open only while the output is low and the synchronized apply is high, and inverters of 1 to 16 fins settle the switch gates within about 100 ps at ss. A code therefore reaches the loads only just after the line's output has fallen and holds through both edges that follow, and it is in place at most three falls after apply rises. Reset sets every register to mid-code 16. With every staged code stepping between 15 and 16 by this protocol, one output cycle moves by at most 0.962 steps at ss and 0.981 at ff at the four arrivals of apply a corner that the bench covers (trim_step-10), and by 1.0005 at ss at those of trim_step-5, on the cycle that spans the seam between the lines at the old and at the new code, where the output buffer's memory of the edge before adds about 0.035 ps (runs/trim_step.md). A latch that stayed open through the low phase moved one cycle by 15 to 20 steps, and a latch window after each fall by 11.5, because one of the eight windows always shut while the bits of a binary code changed (doc/failures.md). A sequencer in the logic, clocked by the reference divided by four, takes four period decisions and four duty decisions from one set of codes and applies their steps together. Each rise code moves by the difference of the decisions of the two cycles it separates, earlier when the cycle before it is long and the one after it short, later in the opposite case, and not at all when they agree (RV-02). Each fall code moves by its own duty decision. Calibration ends with cal_done once every code's net move over the last two rounds is zero, with cal_fail when a code reaches an end, and with cal_done and cal_limit at the round limit (RR-01). The codes do not droop, and the model produces them for the mismatch bench and the loop run. The cost is a dither of one trim step on each edge. Zero calibration sets the offset trim by successive approximation (LR-04), and a round whose four period decisions agree steps the offset trim one code toward disagreement instead of any trim code, because agreement means that a residual offset hides the cycles (LR-02). A round of eight decisions takes 35 logic cycles, one of them for the trim registers to take the new codes before the next integration. The calibration time is budgeted as 28 logic cycles for start, align and zero calibration and at most 42 rounds of 35 cycles, the last one cycle shorter, which is 1497 cycles or 6.84 µs from lock to cal_done at 0.875 GHz. A 43rd round would pass 7 µs, and 42 rounds leave 1.16 µs of the 8 µs row (RR-03). In the logic bench's statistic of 200 draws a corner with the mismatch bench's stage spread, 3 mV of comparator offset, the comparator memory that the model bench measures (none since RV-04) and 0.3 ps of decision noise, 192 to 197 draws settled, 1 or 2 ended at the round limit and 1 to 6 ended in cal_fail, every cal_done came with at most 1.84 ps of period error, and the worst time from lock to the end was the round limit's 6.84 µs (logic-5 in runs/logic.md). The cal_fail draws that were traced on earlier parameter sets ended with fall 3, the wrap cycle's fall, at code 31, because tap 1's own edge offset of about −4 ps adds to the stage spread there (doc/failures.md). The detector counter is realigned after each lock, before zero calibration, because it can slip while the line runs at a wrong delay during the band search (SR-03).

## Edge combiner and duty cycle

The edge-combined cell of the reference contains three NAND gates and two voltage-controlled delay cells (Section II-C). The combiner multiplies by four with three such cells. Because the output duty cycle of these cells is not necessarily 50%, a voltage-to-current converter integrates the output duty cycle onto a capacitor and tunes the delay cells of the combiner, one analog loop for the whole output (Section II-D).

In sendclock the two output edges come from different taps. The specification describes a pulse-triggered NAND set-reset combiner, and what is built is its set-reset function with the latch opened up. A pulse generator on the rising edge of each even trimmed tap (a NAND of the edge and its delayed inverse) turns on a pmos driver that pulls the combiner node high, and a pulse generator on the falling edge of each odd trimmed tap (a NOR) turns on an nmos driver that pulls it low. A weak long-channel keeper holds the node between pulses and is overdriven by either driver. In a plain NAND latch the output rises one NAND after set but falls two after clear, about 20 ps of skew at tt and 28 ps at ss (DR-04). Here each output edge passes one pulse gate and one driver, so set and clear see the same two stages, and the combiner bench holds the skew within ±2 ps. The duty cycle of each output cycle is set by its falling edge, and the fall codes correct it cycle by cycle from the duty decision of the shared detector. The detector takes its windows from the complementary pair of output_buffer, which puts the combiner and the buffer inside the calibration, and both duty windows are opened and closed by rising edges of clk_out and of its complement to keep the rise-to-fall skew of the window gate out of the duty decision (DR-13). The duty decisions of the circuit are not yet usable (signoff/pending), so the fall codes of the mismatch bench and the loop run come from the model's duty decisions.

The taps of a starved line ramp slowly, over about 110 ps at the ss lock point, so the threshold of whatever samples them sets when an edge is seen. With a mid-rail threshold in the trim lines, falling-output stages running 3.2 ps slower than rising ones and the trim lines' rising outputs passing 5.2 ps late made the even and odd output edges alternate by about 5 ps at ss, which the fall codes had to absorb 6 to 8 steps above mid-code. The first inverter of each trim line is now an lvt pair with a 22 nm nmos. Its threshold drifts over the corners against the stage's own fall-to-rise skew, and the even and odd edge offsets now agree within 0.4 ps at ss. The output buffer drives the 20 fF serializer load rail to rail within a half period at ss, because a buffer that stops short lets each edge start from where the last pulse stopped and ties the edge offsets to the duty cycle.

## Loop bandwidth

Each loop of the reference is first-order, as in a conventional DLL (Section II). The sendclock loop has one integrator too, but with a fixed pump current its gain would follow the rate, the band and the corner, a spread of 42:1 or more against the 10 to 80 MHz allowed by the specification (DR-11). The pump current is instead the line current from line_bias scaled by α. The loop gain per reference period becomes α (Ds/D) T/(Rv C), where Ds is the starved part of the line delay and C the integrating capacitor. At lock D = T, and the bandwidth α (Ds/D)/(2π Rv C) depends on neither the rate nor the band. Only the corner spread of Rv C, of Ds/D and of the curvature of the V-to-I remains. The pump is replica-biased to keep up and down currents matched across the control window. A compare's charge lands while the edge launched at the same reference is still in the first fifth of the line, and that edge takes most of it. The loop is therefore of second order, with a dominant pole faster than the 1 − g of a loop whose edges take a change only at launch (doc/model.md, Edges in flight). Over the corners the gain still spreads about 4:1, mostly through Rv C, which is smallest at ff, and it is set near the geometric middle of the window. The pump current is a 1:1 copy of the line bias diode divided 108:32 in the charge pump's reference, because a small copy's own offset would set the gain's spread, and the 500 fF integrating capacitor sets the gain, because a smaller pump current would raise the static phase error. The loop's part of the model bench gives 20.8 to 28.0 MHz at tt, 12.4 to 16.2 MHz at ss and 42.5 to 55.8 MHz at ff over both end rates and every band that holds lock (lag-3 in runs/bandwidth.md). The pump mirror's own offsets move the mean pump current by 4.7% rms at ss and 7.3% at ff, and with four sigma of them ss falls to 9.84 MHz and ff rises to 82.4 MHz, so the two ends are balanced at about 3.9 sigma (signoff/pending). On transistors at ff the kick bench gives 54.2 MHz at 1.25 GHz and 56.8 MHz at 0.875 GHz, 3 and 6% above the model (kick-2).

## Logic and loop model

The logic (rtl/, doc/logic.md) runs on the reference divided by four and holds the start-up sequencer, the band search, lock and loss-of-lock detection, the cycle calibration and an 8-bit register port. ref_monitor's lost sets an asynchronous latch that clears locked, holds vctrl and stops the pfd without the reference clock, and the latch is cleared only once the next search has started (SR-02, DR-07).

The loop model (model/, doc/model.md) is event-driven and keeps every launched edge in flight, so it can pair edges wrongly and lock at 2T, as the circuit would (LR-03). It steps the Verilated logic on the divided clock. Its parameters come from the model bench, which measures the line delay of every band against vctrl, the pump currents, the pfd, the trims, the race and lock thresholds, the hold levels and the detector at the same corner. The model gives the bandwidth, the lock and calibration times, and the trim codes that the transistor loop starts from, and the loop bench compares its settling with the transistors'.

## Reference results and sendclock rows

The reference figures are silicon measurements from Section III of the paper. The sendclock entries are limits of the specification. The sendclock results name the recorded run that made them (runs/), and the rows still open are on the pending list.

| Quantity | Reference, measured (Section III) | sendclock, specification | sendclock, result |
|---|---|---|---|
| Process and supply | 90 nm CMOS, 1.2 V | ASAP7 predictive FinFET, 0.7 V ± 5%, −40 to 125 °C | pre-layout simulation |
| Output | 3 to 8 GHz, figures given at 3 and 8 GHz | 3.5 to 5.0 GHz at all corners | covered at tt, ss, ff; the bands span 1.60 to 6.63 GHz at ss and 2.71 to 11.12 GHz at ff (line bench, design-6, schematic) |
| Jitter before calibration | 2.18 ps rms and 17.78 ps peak-to-peak at 3 GHz, 1.37 ps rms and 11.44 ps peak-to-peak at 8 GHz | peak period error of the four cycles, printed | 7.34, 8.50 and 7.61 ps at tt, ss and ff, worst of eight mismatch seeds (mismatch bench, mismatch-4, schematic) |
| Jitter after calibration | 1.56 ps rms and 12.89 ps peak-to-peak at 3 GHz, 0.87 ps rms and 6.67 ps peak-to-peak at 8 GHz | peak period error of the four cycles at most 3 ps | 1.74, 1.64 and 2.16 ps at tt, ss and ff, worst of eight mismatch seeds (mismatch bench, mismatch-4, schematic) |
| Random jitter | not given apart from the total | at most 4 ps rms over 1 to 100 MHz at ss, reference excluded | 0.233 ps at ss, an estimate, 42% of it from the line stages and 39% from the line bias (noise bench, design-6, schematic) |
| Duty cycle | around 50%, error under 3% | 50 ± 3.5% at 5 GHz after calibration | 49.4 to 50.9% over the corners with the codes of the model's calibration (loop bench, check-6, schematic), 49.0 to 51.1% over eight mismatch seeds (mismatch-4) |
| Power | 12 mW at 3 GHz and 18 mW at 8 GHz, buffers included | at most 20 mW at tt and 5 GHz | 1.51 mW at tt in lock, 1.03 mW of it in the line (loop bench, check-6, schematic), and 0.25 mW for the routed logic at a stated activity (flow bench, logic-1) |
| Area | core 320 × 300 µm² | reported, no limit | logic 359.7 µm² of cells (flow bench, logic-1); analog core about 5070 µm², an estimate from its devices at 50% utilisation (doc/datasheet.md) |

The columns do not compare directly. The reference measures total jitter on fabricated silicon. sendclock is simulated on predictive models whose devices are silent in transient, and its jitter is split into the deterministic period error of the four cycles, from a fixed-seed mismatch bench, and random jitter, estimated from the impulse sensitivity function and device noise.
