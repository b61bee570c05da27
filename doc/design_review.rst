Design review
=============

The plan went through three readings, each working concrete cases through it. Findings DR-01 to DR-15 come from the first reading, SR-01 to SR-04 from the second, and LR-01 to LR-05 from the reading of the logic and model plan. RV-01 to RV-06 and RV-08 come from the review of the built design, and RR-01 to RR-05 from the review of its repairs. Every finding below was fixed in the plan, and no requirement was eased.

.. list-table::
   :header-rows: 1
   :widths: 6 28 7 24 22 13

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Status
   * - DR-01
     - The enables (en, arm and the pfd enable) come from flops on clk_logic and change 65 to 230 ps after a reference rise, so the race test calls a band late once D exceeds T − t_d, up to 16% of T against a 5% band overlap. At ff and 1.25 GHz the search picks a band whose slow end is 760 ps and the loop never locks.
     - serious
     - The enables are retimed in ref_buffer, race_detector and pfd by latches that change only while ref is low.
     - Transistor bench of ref_buffer, divider, a standard-cell en path, delay_line and race_detector at tt, ss, ff and the crossings, with T swept ±10% around the line delay. The decision must flip within ±10 ps of D = T and the first launched edge must arrive within 2 ps of the reference edge plus the gate delay. Logic-bench case with the launch delayed by t_d in the model.
     - Fixed further: the race detector's arm latch and the pfd's enable latch first ran on refs, which lags the raw reference by about 150 ps, and an arm or enable arriving in that interval acted one edge early (flip about 95 ps from D = T). Both now run on the raw reference. The launch and race sweep (benches/race_sweep.sh, rows dr01_flip, dr01_early, dr01_late, dr01_launch) flips 3.0 to 4.6 ps from D = T at tt, ss and ff and at the slow-cold and fast-hot crossings, with the launch within 0.004 ps of a static enable. race and pfd benches carry a case with the enable 70 ps after the reference edge (rows race_prompt_late, race_prompt_early, pfd_enable_pairing). The logic bench's launch_delay case passes with the tt, ss and ff parameters. The sweep was not run at the two crossings that set the passives.
   * - DR-02
     - When each decision steps its closing rise code at once, all four rise codes drift down together once the residuals are below a step, and rise 3 pins at 0. None of 400 replayed cases on good parts reached cal_done, and 55% of them ended in cal_fail. A common detector offset has the same effect.
     - serious
     - A round takes all its decisions from one set of codes and applies them together. A round whose four period decisions agree steps nothing, the mean rise code is re-centred after each round, and calibration ends on settled codes at the middle of the dither or after 48 rounds.
     - Logic bench around the model at e = 0, ±4 and ±8 ps, with ss and ff trim steps, with and without 0.3 ps of decision noise and 3 mV of comparator offset, over mismatch seeds. cal_done must rise within 8 µs with every code within 4 to 27 and the peak period error within two steps plus the detector error. A case of 200 extra rounds must keep the mean rise code within ±2 of mid-code.
     - Built in the logic (rtl/calibrator.sv): one set of codes a round, steps applied together, offset step on agreement, re-centring, settle test, 42-round end. A round takes 35 logic cycles, one of them for the trim registers to take the new codes. The logic bench's calibration cases (static error 0, ±4 and ±8 ps, ss and ff steps, 0.3 ps noise, 3 mV offset, 1 ps tap mismatch) end with cal_done within 8 µs and every code within 4 to 27, and the 200-extra-round case keeps the mean rise code within two steps of mid-code. The round's rise law was replaced by RV-02, and the settle test by RR-01.
   * - DR-03
     - A window decoded from a binary counter opens and closes through different gate arcs for each cycle (ASAP7 XNOR2 arcs of 10 to 20 ps), giving window errors of about −2, −7, −7 and +3 ps. Zero calibration removes only their mean and leaves a peak period error of 6.4 ps.
     - serious
     - The integrator switch is driven by one flop clocked by clk_out with the decode on its D input.
     - cycle_detector bench with four equal cycles from a real-edge source at 3.5 and 5 GHz at tt, ss and ff, printing the decision threshold of each select. The thresholds must agree within 0.5 ps.
     - Fix built in cycle_window, with every window opened and closed by flops on rising edges through a window clock mux whose legs are the same for every select. The detector bench prints the threshold of each select with four equal cycles from a real-edge source: the spread is 0.103, 0.243 and 0.062 ps at 5 GHz and 0.099, 0.060 and 0.078 ps at 3.5 GHz at tt, ss and ff (rows detector_select_spread and detector_select_spread_slow, runs/detector.md, detector-1). The model takes the measured thresholds.
   * - DR-04
     - In a NAND set-reset latch the output rises one NAND after set but falls two after clear, and the falling-edge pulse generator needs one more inversion. The clear path is about 20 ps longer at tt and 28 ps at ss, which gives a 60% duty cycle at 5 GHz before trim, more than the fall trims can absorb.
     - serious
     - Both output edges pass the same number of stages, with a set-to-clear skew of at most 2 ps counted in the trim range.
     - Combiner bench at tt, ss and ff with evenly spaced edges, printing the skew (at most 2 ps). In the loop run every fall code must be at least 4 steps from an end.
     - Met on the combiner bench: skew 0.12, -0.26 and 0.29 ps at tt, ss and ff. In the loop run with the model's codes (check-4) every fall code is at least 7 steps from an end (fall codes 10 to 15 at tt, 22 to 24 at ss, 11 to 17 at ff).
   * - DR-05
     - The pfd, race and lock inputs add about 1.3 fF to tap 8 and to the gate copy. Stage 8 runs up to 16 ps slow and the reference reaches the pfd about 5 ps late, an error that the static phase error row cannot see and the trims must absorb.
     - serious
     - One sense_buffer on tap 8 and an identical one on the gate copy feed pfd, race_detector and lock_detector. Dummies load taps 1 to 7 and the launch gate alike.
     - Line bench at lock in the fastest and slowest bands at tt, ss and ff, printing the eight tap intervals (stage 8 within 1 ps of the others) and the skew from the line input to the reference input of the pfd (at most 1 ps).
     - Line bench: ref skew within 0.05 ps. The stage alternation found later (falling-output stages 3.2 ps slower than rising ones at the ss lock point, and the trim lines' rising outputs 5.2 ps later on the slow tap edges) is cancelled in the trim line, whose first inverter is an lvt pair with a 22 nm nmos so that its threshold sits on the centre of the tap edges. The model bench's edge offsets at the lock point now differ between even and odd taps by 0.4 ps at ss, and every calibration case of the logic bench ends with its codes inside 4 to 27.
   * - DR-06
     - The integrated difference is at most 1.2 to 1.75 mV/ps at ss, while an 8-fin StrongARM has 7.5 mV sigma of offset. A 4-bit trim over ±3 sigma leaves up to 2.5 ps, and swapping the capacitors between decisions only turns the offset into a dead zone.
     - serious
     - A 6-bit offset trim with a range of ±4 sigma and a step of at most 0.3 ps of difference at every corner, set by zero calibration.
     - cycle_detector mismatch bench with fixed seeds at ss, ff and the crossings, printing the residual threshold after zero calibration. Every seed must be within 1 ps.
     - Six-bit charge-step trim on a StrongARM with a 384-fin pmos pair, set by a zero-calibration slot that runs in the bench's own transient. The step is 0.135, 0.157 and 0.130 ps of one cycle's excess at 5 GHz and 0.20 to 0.22 ps at 3.5 GHz, the half span 5.21, 4.27 and 5.45 sigma at tt, ss and ff (rows detector_trim_step, detector_trim_step_slow, detector_trim_range). The detector's mismatch bench (eight fixed seeds) leaves residual thresholds of at most 0.127 ps at tt and 0.30 ps at ss (row detector_mismatch_residual, run at ss and ff in CI). The plan's slope of 1.2 to 1.75 mV/ps counted the whole swing as one window. The slope measured per ps of one cycle's excess is 1.34 to 1.53 mV/ps at 5 GHz, and the rows are set in ps of cycle difference. The crossings are not run on this design (pending crossing_detector).
   * - DR-07
     - With the reference stopped, clk_logic stops too and locked stays at 1 and the status cannot be read, while the pump runs vctrl to a rail within a few nanoseconds. When the reference returns, the loop can settle at D = 2T without a band search.
     - serious
     - ref_monitor, an RC timer reset by every reference edge, raises hold, clears the pfd and locked and sets loss of lock without the reference clock. The band search reruns when the reference returns, and locked and loss of lock are pins.
     - Logic-bench case in which the reference stops for 200 ns in lock and returns with a phase jump of 0.3T. locked must fall within 10 ns, the loop must relock at D = T and no output may be unknown. Transistor bench of pfd, charge_pump and ref_monitor with the reference stopped, at ss and ff.
     - Built: lost sets an asynchronous latch in the logic. The logic bench's reference_stop case (200 ns stop, 0.3T jump) clears locked 4.2, 5.8 and 2.8 ns after the last edge with the tt, ss and ff parameters and relocks at D = T. That case runs on two-state Verilated logic, so it cannot show an unknown output. The Icarus reset test stops the reference in lock, raises lost and reads every output at all sixteen register addresses for 200 ns, and finds none unknown (logic-3 in runs/logic.md). The transistor bench of pfd, pump and ref_monitor with the reference stopped is not built.
   * - DR-08
     - Codes, select and mode change 65 to 255 ps after a reference edge, inside the edges of the trim lines and inside the wrap-cycle window. A carry such as 15 to 16 through skewed flops can put any code on an edge and move one cycle by up to the whole trim range.
     - minor
     - Each trim line latches its code while it is idle. select, mode and offset are latched at rise 1.
     - Trim and combiner bench with codes from divider-clocked cells stepping from 15 to 16 every logic cycle, at ss and ff and 1.25 GHz. No output cycle may move by more than one step.
     - The latch first built in trim_line moved one cycle by 19.9 steps at ss and 1.63 at ff (trim_step-1) and, on the wider line, by 15.3 and 16.1 (trim_step-2). A latch window after each fall moved 11.5 steps and was not adopted. The codes now pass a staging register, apply and a register in each line (RV-03, RR-02). The stepping-code bench runs in CI at ss and ff (rows dr08_code_step and dr08_logic_cycles). With one change each way at each of 1.25 and 0.875 GHz and four arrivals of apply a corner it moves one output cycle by at most 0.962 steps at ss and 0.981 at ff (runs/trim_step.md, trim_step-10). Eight arrivals at 1.25 GHz gave 0.995 at ss and 0.982 at ff (trim_step-11), and the arrivals of trim_step-5 gave 1.0005 at ss. The cycle that spans the seam of a change moves by one edge's step, and the output buffer, which moves each edge by about 4% of any move of the edge before it, adds about 0.035 ps where a rise of the new code follows a fall of the old. Where that rise has the largest step the cycle moves by about 1.03 steps (trim_step-6). The upstream lines' loads move a tap by at most 0.009 ps. The fix is an output buffer that settles within a half cycle at ss, which is not made, and the bench's four arrivals do not reach that seam (pending). select, mode and offset are latched at rise 1 in cycle_window.
   * - DR-09
     - With one hold level at the slow end and no lock timeout, a reference faster than band 0 leaves the sequencer waiting indefinitely, and the no-band case cannot be reached.
     - minor
     - hold_fast tests band 0 at its fast end, and a lock timeout of 256 logic cycles tries the next band once and then sets no_band.
     - Logic-bench case with the reference 10% faster than the fastest delay of band 0. no_band must be set within 2 µs.
     - Built: band 0 is tested, and a lock timeout of 256 logic cycles tries the next band once and then sets no_band. The logic bench's no_band_fast case ends with no_band within 0.1 µs with each parameter set. Since RV-08 the next band tried after the lock timeout must also pass both race tests (RR-04).
   * - DR-10
     - With vctrl on the starving gates, the current changes 14:1 at ss and 855:1 at ff over a 0.3 V window. A band of 1.4:1 at tt becomes 1.06:1 at ss and 5.3:1 at ff, and bands that overlap at tt leave 20% gaps at ss.
     - serious
     - line_bias is a degenerated V-to-I whose current both starving devices mirror. The band code has four bits, and each band spans at most 1.4:1 and overlaps its neighbours by at least 5% at every corner and crossing.
     - Line bench at tt, ss, ff and the crossings, printing the span of each band and each adjacent overlap, and the output_low, output_high and band_overlap rows.
     - Met on the line bench at tt, ss and ff: largest span 1.27, 1.22 and 1.29, least overlap 11.7, 7.6 and 14.0%. The crossings are not run yet.
   * - DR-11
     - With a fixed pump current the relative line gain varies 3:1 to 9:1 inside one band and the pump current over the capacitor 2.75:1 over corners, 42:1 or more in all. Capped at 80 MHz the slowest point settles in up to 15 µs, and held at 10 MHz the gain per period exceeds 2 at ff.
     - serious
     - The pump current is α times the line current, which makes the bandwidth α (Ds/D)/(2π Rv C) independent of rate and band.
     - Model bench printing the bandwidth and the gain per period at the fast end, middle and slow end of every band, at three corners and two rates. All must be within 10 to 80 MHz and under 0.5.
     - Met in the model bench (check-4): bandwidth 31.2 to 40.9 MHz at tt, 19.6 to 23.3 at ss and 59.9 to 78.1 at ff over both end rates and every band that holds lock, gain per period at most 0.19, 0.15 and 0.43.
   * - DR-12
     - Three sigma of eight-stage mismatch plus the 6 ps wrap correction needs a rise-code span of 18.9, 14.9 and 12.0 ps for stages of 4, 8 and 16 fins, while the trim step grows about 2:1 from ff to ss.
     - serious
     - Lightly starved stages of at least 16 fins. The trim range is at least 15 ps at ff and the step at most 1 ps at ss.
     - Mismatch bench at ss and ff and 3.5 GHz with eight seeds, printing the span of the rise and fall codes and the least distance of any code from an end (at least 2).
     - Stages sixteen times wider (starving devices of 128 and 141 fins) and trim lines with five times the load weights, 24 to 31 ps of range on a tap edge. In check-8 (runs/check-8.md), with the detector as built in the model, every seed calibrated at tt, ss and ff at 1.25 GHz, with every code at least 5 steps from an end, and the period error fell from 7.2 to 8.2 ps before calibration to 1.61 to 2.27 ps after it. The duty cycle after calibration stayed within 48.95 to 51.19%, so the fall codes absorb the slower falling-output stages at ss (DR-05) with mismatch on top. The code margin is a row (dr12_code_margin, at least 2). The 3.5 GHz point is not run.
   * - DR-13
     - The high window opens on a rise and closes on a fall and the low window the reverse, so a rise-to-fall skew a of the window gate settles the duty cycle a/T off. One kit inverter at ss gives 5.1 ps, or 2.5% at 5 GHz before dither and offset.
     - serious
     - Both windows open and close on rising edges, of clk_out and of its matched complement from output_buffer. Fall dither is budgeted at one step per edge.
     - Detector bench at ss and ff with an exactly 50% clock at 5 GHz through a real buffer, where the duty decisions must alternate, and the duty rows at every corner.
     - Both windows are built in cycle_window, opened and closed by rising edges of clk_out and clk_outb, with a mode input for period, duty and zero calibration. The duty decisions are not usable yet: the duty windows leave the capacitors only 60 to 77 mV below vdd, where the comparator's input pair hardly conducts (runs/detector.md). Four times the duty current (detector-2) did not free them, because with an exact 50% clock the windows read clk_out's high phase 16.8, 30.3 and 8.7 ps short at tt, ss and ff: clk_outb rises ahead of clk_out's fall and clk_out's slower edge reaches the window flops later. The complement from output_buffer is not matched closely enough for the fix as planned, and it needs matching within about 1 ps (doc/failures.md). Rows detector_duty_high and detector_duty_low are pending, and the fall codes come from the model's duty decisions. A matched complement of the duty-3 design (RV-01) was built and taken out again.
   * - DR-14
     - About 80 edges per reference period hold the step near 0.3 to 0.5 ps, or 240,000 to 360,000 points for 120 ns. At 6 to 9 µs per device and point, 700 devices take 17 to 38 minutes, past the default run limit of 30 minutes.
     - minor
     - Loop runs of 100 ns with a 60-minute limit on the loop bench, a 5 ns slice timed at ss first, and the two-run split planned for any corner that would pass 30 minutes.
     - CI log with the wall time of each bench and corner.
     - The loop bench prints its wall time as run_seconds. A 5 ns slice at ss was timed before the bench went into CI. The loop settles well inside the run, so runs are 38, 44 and 32 ns long at tt, ss and ff and took 1523, 1726 and 1382 s in check-2, under 30 minutes each, so the two-run split is not needed. Runs are recorded in runs/.
   * - DR-15
     - The pump-mismatch line of the static phase error budget did not close, since 3% of an 80 ps reset pulse is 2.4 ps against the 2 ps booked.
     - minor
     - A reset pulse of 40 to 60 ps, with up and down currents within 2.5%.
     - pfd bench printing the reset pulse, pump bench printing the mismatch at both ends of the control window, and the static_phase_error row at ss and ff.
     - Met on the pfd and pump benches: reset pulse 44.5, 50.7 and 41.7 ps at tt, ss and ff, and 49.9, 58.5 and 45.4 ps with twice the wire loads (pfd-2x-1, runs/design-8.md); up and down within 0.93% for icp 20 to 120 uA at both window ends.
   * - SR-01
     - The band search can choose a band whose slow end is barely past T, and the loop then locks at the very end of the control window. A 3% drift of temperature or supply after lock drives vctrl out of the window, where the pump currents no longer match, or forces a new search.
     - serious
     - The search is made with vctrl at the middle of the window, and the bands are spaced so that the chosen band covers the full drift in both directions.
     - Model run with a drift of temperature and supply after lock.
     - Superseded by LR-01: the search tests each band 3.5 to 4% in delay from the fast end of the window. The logic bench's drift cases (±3% after lock) hold lock without a new search with the tt, ss and ff parameters.
   * - SR-02
     - With the reference stopped, clk_logic stops as well and the logic never sees lost from ref_monitor. When the reference returns, lost clears before the next logic clock edge.
     - serious
     - lost sets an asynchronous latch that clears locked and sets loss of lock directly. The logic clears the synchronized output of the latch only after the new band search has started.
     - Logic-bench case with the reference stopped for 1 µs.
     - Built in the logic: the lost latch clears locked and holds the pump without the reference clock and is cleared once the next search has started. Covered by the logic bench's reference_stop case (see DR-07).
   * - SR-03
     - The 2-bit cycle counter of the detector is aligned once and can slip while the line runs at a wrong delay during the band search (D = 4T/3 gives three output rises per period). Select k then measures cycle k+1 and the codes run to their ends.
     - serious
     - An align input on cycle_detector, pulsed by the logic after every lock and before zero calibration.
     - Model with the counter and its slips.
     - Built: the logic pulses align after every rise of locked, before zero calibration. The logic bench's slip_in_search case, in which the model's counter slips during the search, calibrates correctly with each parameter set.
   * - SR-04
     - The integrator slope follows 1/(RC) and rises about 2.25 times from ss to ff. At 3.5 GHz a 286 ps window gives 0.77 V at ff on a 0.735 V supply and both capacitors saturate, while a slope scaled down for ff leaves ss with only 0.54 mV/ps. The offset trim, whose step must stay at 0.3 ps, then covers ±4 sigma of an offset of only 1.3 mV.
     - serious
     - A two-bit integrator range setting, chosen by the logic before zero calibration.
     - Detector bench at both end rates (3.5 and 5 GHz) at every corner.
     - The integrator has a two-bit range input set by the logic. The detector benches at 5 and 3.5 GHz hold the lowest capacitor level at least 97 and 105 mV above the level where the integration current falls 10% at tt, ss and ff (rows detector_headroom and detector_headroom_slow, runs/detector.md, detector-1).
   * - LR-01
     - Bands span 1.22 to 1.30 and overlap by 7.6 to 14%. At ff the slowest band ends at 1255 ps, so its mid-window delay is about 1090 to 1140 ps and every band tests early for a 1143 ps period, which gives no_band at 3.5 GHz. Elsewhere a period 2 to 3% below a band's fast end goes to that band and vctrl leaves the window.
     - serious
     - Each band is tested 3% in from its fast end, at a level that does not follow the supply, and the slowest band that is early there is kept. Adjacent bands overlap by at least 6.1%, the slowest band reaches 1177 ps and the fastest 777 ps at every corner and crossing.
     - Logic-bench sweep of T in 1% steps over 3.5 to 5 GHz at each corner's parameters with ±3% drift after lock.
     - Built: new band loads and a threshold-referenced test level (0.417 V at tt, 4 to 8 mV over the supply range). Line bench (check-4, rows band_overlap_search, band_slow_reach, band_fast_reach, band_test_order, hold_distance_low and hold_distance_high) and runs/crossings-line.md: every corner and crossing meets the three band figures. The test level sat 2.9 to 3.4% from the fast end at first, and the sweep missed one point at ss (vctrl at the window's end with +3% drift), so it was moved to 3.6 to 4.1%. The sweep case then passes at every point with the tt, ss and ff parameters.
   * - LR-02
     - With a residual comparator offset r, four cycles within r of their mean give four agreeing decisions, the round steps nothing and cal_done rises with one cycle up to 3r off (8 ps at ss with the trim as built).
     - serious
     - A round whose period decisions agree steps the offset trim one code toward disagreement, and the model carries the trim's measured step.
     - Calibration cases that check the peak period error after cal_done, with the ss and ff offset-trim steps.
     - Built in the logic. The offset step in the model comes from the model bench (the straight line from code 0 to code 63). The logic bench's calibration cases check the peak period error in the model after cal_done and pass.
   * - LR-03
     - A model that charges the capacitor from D − T always pairs a reference edge with the edge launched one period before, so a harmonic start at 2T − 20 ps, a skipped search or a stopped reference all recover in the model while the circuit locks at 2T or pumps to a rail.
     - serious
     - The model keeps edges in flight and drives an edge-ordered pfd with its reset pulse and retimed enable.
     - A model unit test that locks at 2T when the search is skipped, and logic cases for a harmonic start and a stopped reference.
     - Built (model/). The unit test locks at 2T from 2T − 20 ps with the search skipped. The logic bench's harmonic_preset case ends at D = T with the tt and ss parameters. With the ff parameters no band reaches 2T, so that case runs as a plain start there and says so. The reference_stop case passes with every set.
   * - LR-04
     - Zero calibration by single steps costs a decision and a synchronizer for each step, about 23 ns at 0.875 GHz, so a fine trim of 200 steps takes 4.7 µs.
     - minor
     - Successive approximation.
     - calibration_time row.
     - Built: six decisions of 4 logic cycles. calibration_time (model bench, check-4) is 1.84, 1.06 and 7.59 µs at tt, ss and ff; the ff figure is the 48-round end at 0.875 GHz.
   * - LR-05
     - The hold taps of about 11 kΩ on 0.35 pF give 3.9 to 5.5 ns, so four periods at 1.25 GHz leave half of a hold step and the next race test runs about 6% fast.
     - minor
     - Wait at least 30 ns after a hold change.
     - Model case with the hold's time constant.
     - Built: the logic waits 12 logic cycles (38 ns at 313 MHz) after every hold change. The hold settles with a time constant of 2.2 to 5.7 ns over the corners and crossings (pump bench, runs/crossings-line.md), which the model carries as hold_tau_s in every case of the logic bench.
   * - RV-03
     - The code latch of each trim line is open through the whole low phase, and its 1-fin transmission gates charge up to 160 fins of switch gates, so a binary code that changes near an edge is partly latched. The stepping-code bench moved one output cycle by 15.3 steps (16.1 ps) at ss and 16.1 steps at ff (trim_step-2), against one.
     - serious
     - The logic writes new codes into a staging register and raises a one-bit apply a logic cycle later. Each trim line takes its code into a static register of its own, clocked just after its output falls, with drivers that settle the switches within a quarter period.
     - Stepping-code bench, every staged code stepping between 15 and 16, at ss and ff. No output cycle may move by more than one step.
     - Built: trim_register (circuits/trim_register.sp, 88 devices) in front of each trim line, which lost its latch, enable logic and leak resistors. The last bit of a change crosses mid-supply at most 101 ps after the line's output fell at ss and 55 ps at ff, and no line holds a code other than 15 or 16 at any of its input edges (trim_step-10, as in trim_step-5). The largest move is 0.962 steps at ss and 0.981 at ff in CI, and 1.0005 at ss at the arrivals of trim_step-5 (see DR-08). trim_range holds 18.9, 21.6 and 17.4 ps at tt, ss and ff, and the combiner skew 0.27 ps at ss (trim_step-3).
   * - RR-02
     - apply leaves a clk_logic flop 65 to 255 ps after a reference rise, while the eight line registers are clocked T/8 apart and fill the period. At some rate and corner apply changes inside one line's setup and hold window, and each of that line's five bits may take its old or its new value for a whole period (01111 to 10000 can land anywhere from 0 to 31).
     - serious
     - Each line synchronizes apply with one flop clocked by its own trim output's fall (not its input, because an odd line's input fall is its trimmed edge, still in flight), and all five bits take the staged code at the next fall. apply is held for one logic cycle, long enough for every line to take the code, and reset sets the registers to mid-code 16.
     - Stepping-code bench with apply's arrival swept over one tap spacing in eight steps, at ss and ff.
     - Built in the core: each register synchronizes apply with a master-slave flop on its output's fall and passes it through an enable latch that is open while the output is high, so the bits open only at the following fall. The stepping-code bench, in CI at ss and ff, drives apply and the staged codes from sources at the protocol's shortest cadence, with apply arriving 65 ps after its logic edge and half a tap spacing later at 1.25 GHz, and a quarter and three quarters of a tap spacing after 65 ps at 0.875 GHz, with one change each way on every line at each rate. That is four arrivals a corner, not the eight with two changes each way, because each change takes twelve reference periods and the eight would take about 2.7 hours of CPU at ss and 5 at ff. No line held a code other than 15 or 16 at any of its edges (trim_step-10). The logic's side of the protocol is outside these runs: the bench drives apply from sources and the loop bench ties apply high.
   * - RV-01
     - The duty windows leave the integrating capacitors only 60 to 77 mV below vdd, where the comparator's 384-fin pmos pair hardly conducts, so the duty decisions stick (0, 0 at tt and ss and 1, 1 at ff for ±1%). Every round steps every fall code by its duty decision, so stuck decisions walk the fall codes to an end and calibration ends in cal_fail.
     - serious
     - The duty windows integrate about the charge of the period and zero-calibration windows, with duty current on a switch and pass gates of its own that are off outside duty mode, and the windows take a complement from output_buffer matched to clk_out. The model takes its duty decisions from the detector's measured duty slope and threshold.
     - Detector bench deciding clk_out duty errors of ±1% and ±0.5% at 3.5 and 5 GHz at tt, ss and ff, printing the threshold, the slope and the duty slots' common mode against zero calibration's (rows detector_duty_high, detector_duty_low and their half and slow cases).
     - Not built. Three designs were tried and taken out (runs/detector.md). Four times the current (detector-2) still stuck. Duty legs of five more units for every unit of the range on their own switch, pass gates and restore, with a pass-gate complement in output_buffer (duty-3, commit d584024), decided every duty error of ±1% and ±0.5% right at 3.5 and 5 GHz at tt, ss and ff, an exact 50% clock reading −0.38% to +0.34% of the cycle. In the whole line, though, the pass gate loads the combiner's node and slowed clk_out's rise by 5.8 ps at tt and 8.9 ps at ss against its fall, so the model's calibration at ss ran the fall codes to 31 (regen2). The complement needs a drive of its own from the combiner's complementary output. The duty rows stay pending, and the model keeps its ideal duty decisions. With the decisions as built calibration ends in cal_fail, so the duty rows after calibration are not met either (signoff/pending).
   * - RV-02
     - Stepping the closing rise of cycle k by cycle k's sign hands each error to cycle k + 1, and in a replay of 400 noise-free cases 360 ran to the 48-round end. A round whose four period decisions agree records no rise move, so the next round can pass the settle test falsely, and cal_done also rose at the round limit.
     - serious
     - Each rise code steps by the difference of the decisions of the two cycles it separates. The rise codes' move record is kept through rounds whose period decisions agree. A round-limit end raises its own status bit, cal_limit.
     - Logic-bench statistic of at least 200 fixed-seed draws at each corner's parameters, with the mismatch bench's stage spread, 3 mV of comparator offset and 0.3 ps of decision noise, printing the settled, round-limit and failed counts, the worst period error at cal_done and the worst time.
     - Built (rtl/calibrator.sv). The statistic on parameter sets from the current circuits (logic-5) settled 197, 197 and 192 draws at tt, ss and ff, ended 1, 2 and 2 at the round limit and 2, 1 and 6 in cal_fail, with at most 1.84 ps of period error at cal_done. It carries the comparator memory that the model bench measures, which is zero since RV-04. Case round_limit_end_ss checks cal_limit. The cal_fail draws are the wrap cycle's fall running out of range (pending wrap_cycle_duty_budget).
   * - RR-01
     - Under the new rise law different codes move in successive rounds, so a settle test that rejects only a code moved the same way twice ends the case of cycle errors +0.5, +6.2, +0.5 and −7.2 steps at 0.70 ps a step after two rounds, about 4 ps off.
     - serious
     - A code is settled only when its net move over the last two rounds is zero, and only a code that moved both ways is set to the lower of its two values.
     - This case in the logic bench.
     - Built. Case rotation_ss ends after 9 rounds with 0.61 ps of period error against a limit of 1.6 ps, where the old settle test left 3.72 and 3.82 ps (logic-2). Two agreeing rounds in a row count as no rise move, because the kept record would otherwise hold a calibration whose offset trim dithers off its settle test (doc/failures.md).
   * - RR-03
     - A round is 34 logic cycles and the limit 48 rounds, so the calibration-time row is held by the round limit at 7.58 µs, and a longer round would pass 8 µs.
     - serious
     - A round limit sized so that the worst case is under 7 µs, and the budget corrected.
     - The calibration statistic's worst time at 0.875 GHz.
     - Built: rounds of 35 logic cycles and a limit of 42 rounds, 1497 logic cycles or 6.84 µs from lock to cal_done at 0.875 GHz, which is the statistic's worst time at tt, ss and ff and the time of case round_limit_end_ss (logic-5). A 43rd round would pass 7 µs.
   * - RV-04
     - The comparator's threshold moves with its previous decision, and the detector bench's 0.3 ps decisions follow one history only.
     - serious
     - Find the cause in the logic's sequence and remove it in the circuits; the model carries both thresholds.
     - Detector benches deciding a 0.3 ps long and short cycle after each previous decision, at both end rates and every corner, with the threshold's move printed.
     - Built: the comparator clears itself once exactly one sense node is low, so the clear no longer lands on the capacitors when the strobe falls at the start of the next integration, after the precharge. Before the change four equal cycles read +6.92 and −7.63 mV after a low and a high decision at ff, and after it −0.369 mV after either (detector-3, detector-4 in runs/detector.md). The detector benches decide the long and short cycles after each previous decision (rows detector_long_after0 to detector_short_after1 and detector_memory, with their 3.5 GHz twins). Every one of these rows has a figure on the built comparator at tt, ss and ff. The memory shift is at most 0.0007 ps, and the comparator's threshold is the same after either decision. All are met except detector_long_slow and its after0 and after1 twins at ss, where the 0.3 ps long cycle reads short after either decision (detector-7 and slow-5 in the detector runs): zero calibration leaves the threshold up to one trim step (0.19 ps) above its difference and select 1's threshold adds 0.167 ps. These three stay pending. A comparator of twice the width met them at ss but stalled its decisions at tt (slow-4). The model keeps an offset for each held decision.
   * - RV-05
     - With hold on loss of lock set, the sequencer sets hold_fast on a loss and drives vctrl to the search's test level instead of freezing it, and only a restart leaves the hold. no_band stops the sequencer for good, also when it came from a start-up transient such as hold levels not yet up.
     - moderate
     - The hold freezes the pump (pfd off, no hold switch). After no_band the search is retried a bounded number of times. The hold levels start from a supply ramp.
     - Logic-bench cases of a loss with hold on loss and of a start with the hold levels at 0 V. A ramp run of the pump at every corner and crossing.
     - Built in the logic (rtl/sequencer.sv): pfd_en falls on the first sample without window and no hold switch closes (see RR-05). After no_band the whole search is retried three times, 256 logic cycles apart, which spans at least 2.45 µs, longer than the lock time, and no_band stays set until locked rises. The cases hold_levels_zero_tt, _ss and _ff hold both levels at 0 V for 2 µs, set no_band 0.21 µs after reset and lock about 1.03 µs after the levels come up (logic-3). The ramp run of the pump is not built.
   * - RV-06
     - Loop bandwidth 87 to 111 MHz at ff on transistors, over 80.
     - serious
     - Model edges in flight; pump mirror 1:1; 500 fF capacitor.
     - Kick bench at ff; bandwidth at ±4σ of the mirror.
     - Built: 56.8 MHz (kick-2); 3.9σ both ends (pending).
   * - RV-08
     - With the reference 1% slower than band 15's slow end the loop locks in band 15 with vctrl at 0.242 V, under the 0.25 to 0.45 V window, and no_band rises only beyond 17% and after 2.86 µs. A manual band write can lock at 2T, or with vctrl at a rail and 19 to 28 ps of error, with locked high.
     - minor
     - The race test is rerun on a manual band, and a reference beyond the slowest band is caught by the race test at the slow level (RR-04), with no window-end detector.
     - Logic-bench cases of the reference 1% beyond band 15 and of a manual band written two and eight bands away.
     - Built: every band the loop closes on, a manual band included, must read early at the test level and late at the slow level. A manual band that fails, or does not lock within 256 cycles, is refused with band_refused (bit 0 of the search register at 0x6) and the sequencer searches itself. beyond_slowest sets no_band after 0.41, 0.50 and 0.31 µs at tt, ss and ff and never locks, and the manual_band_2 and manual_band_8 cases refuse every band they write and end locked at D = T, as the band tables predict, while manual_band_start takes band 7 written before the search (logic-3). The harmonic_preset cases now need a forced race detector to reach 2T.
   * - RR-04
     - The test level sits 2.55% (ff, passives 1.2) to 2.93% (ff) in delay from the fast end, under the 3% of drift room that the search promises, so a window-end detector would count a loop that drifts by 3% out of lock. At the slow end the RV-08 case sits only 8 mV outside the window, about 1.5 sigma of a 16-fin comparator.
     - serious
     - No window-end detector. A reference beyond the slowest band is caught by a race test of band 15 at the slow hold level, where still early means that no band reaches the period. The test level moves so that every corner and crossing keeps at least 3% in delay from the fast end.
     - The logic case of RV-08, and the ±3% drift sweep at the crossings' parameters.
     - Built in the logic for every chosen band, not only band 15, because a search with the hold levels still at 0 V otherwise closed on a band that cannot reach the period (doc/failures.md, Recovery modes). The slow level of each band lies at least 3.7% in delay above the test level of the next band in the model's tables (ss, bands 1 and 2). The sweep cases pass at tt, ss and ff. The test level is not moved and the sweep was not run at the crossings' parameters, for which the logic bench has no parameter sets.
   * - RR-05
     - The pump runs through the four out-of-window cycles and the synchronizer, so a freeze keeps the error of the disturbance. Two missing reference edges (3.4 ns, under ref_monitor's trip) move the delay by about 164 ps, and 27 ns later about 38 ps is frozen, outside the lock window, so the hold never ends by itself. On resuming, the calibrator would also reset the codes to mid-code while locked is high.
     - serious
     - Freeze on the first out-of-window sample, leave the hold for a band search after a bounded time without the window, and keep the calibrated codes when the loop resumes in the same band.
     - Logic-bench cases of a two-edge gap in lock with and without hold on loss.
     - Built: pfd_en falls on the first sample without window, and the pfd is enabled again if window returns within four samples. After four samples the sequencer holds with the pump frozen, returns to lock after 64 cycles with window, and starts a band search 128 cycles after the hold began. The calibrator keeps the codes it settled on a band when the loop closes on that band again and stages mid-code only while the loop is closing on another. In gap_in_lock_held_ss 38.7 ps was frozen, the search came 128 cycles into the hold and the loop relocked in band 2 with the calibrated codes. At tt and ff the window returned within four samples (logic-3).
