# Control logic

The logic is the SystemVerilog in rtl/, with sendclock_logic as its top. It runs on clk_logic, the reference divided by four (219 to 313 MHz), is reset asynchronously by rst_n and released synchronously. Every input from the analog side passes a two-flop synchronizer, except lost, which also sets an asynchronous latch. The same RTL is Verilated into the loop model and goes through the ASAP7 flow.

## Ports

| Port | Direction | Width | Meaning |
|---|---|---|---|
| clk_logic | in | 1 | divider output, reference / 4 |
| rst_n | in | 1 | asynchronous reset, active low |
| late | in | 1 | race_detector: the first launched edge left tap 8 after the next reference edge |
| window | in | 1 | lock_detector: high while the phase error is inside ±25 ps |
| lost | in | 1 | ref_monitor: high while no reference edge has come for about 4 ns |
| decision | in | 1 | strongarm: high when the selected cycle (or high phase) is longer than its reference |
| reg_addr | in | 4 | register address |
| reg_wdata | in | 8 | register write data |
| reg_write | in | 1 | write strobe, one clk_logic cycle |
| reg_rdata | out | 8 | register read data, combinational from reg_addr |
| en | out | 1 | launch enable, retimed in ref_buffer |
| arm | out | 1 | race arm, retimed in race_detector |
| pfd_en | out | 1 | phase detector enable, retimed in pfd |
| hold_fast | out | 1 | holds vctrl at the test level of the band search |
| hold_slow | out | 1 | holds vctrl at the slow-end level |
| band | out | 4 | band code, 15 is the slowest band |
| codes | out | 40 | staged trim codes, tap n in bits 5n−1 to 5n−5 (tap 1 in bits 4:0) |
| apply | out | 1 | high for one logic cycle from the clk_logic rise after the staged codes change |
| align | out | 1 | clears the detector's cycle counter |
| select | out | 2 | cycle under test |
| mode | out | 2 | detector mode: 0 period, 1 duty, 2 zero calibration |
| detector_resetb | out | 1 | precharges both integrator capacitors while low |
| charge_selected | out | 1 | integrates the selected windows |
| charge_mean | out | 1 | integrates the reference windows |
| strobe | out | 1 | fires the comparator |
| range | out | 2 | integrator current setting |
| offset | out | 6 | comparator offset trim |
| locked | out | 1 | status pin |
| loss_of_lock | out | 1 | status pin, sticky |
| no_band | out | 1 | status pin |
| cal_done | out | 1 | status pin |
| cal_fail | out | 1 | status pin |

The trim taps carry these edges. Rise codes are taps 2, 4, 6 and 8 (rise 0 to 3), fall codes are taps 3, 5, 7 and 1 (fall 0 to 3). Cycle k runs from rise k to rise k+1 and closes on the rise code of rise k+1, so cycle 3 closes on tap 2. A larger code gives a longer trim delay.

## Band search and lock

Out of reset, and after every restart, the sequencer holds vctrl at the test level (hold_fast), waits 12 logic cycles for the hold to settle, and runs a binary search of four race tests with the launch gate emptied between tests. The search picks the slowest band that reads early at the test level. Before the loop closes on it, that band is tested once more at the slow level (hold_slow), where it must read late, so the race test brackets the period inside the band. Band 0 is first tested on its own at the test level when the search ends there. The loop then closes from the test level: the line is launched with the hold on, the hold is released, and pfd_en rises 12 cycles later. locked rises after 64 consecutive logic cycles with window high. In the logic bench's cold starts the loop settles 0.26 µs after reset at 1.25 GHz and 0.37 to 0.39 µs at 0.875 GHz (logic-3).

Four consecutive samples without window clear locked and set loss_of_lock. Without hold on loss of lock a new search starts at once. The codes that the calibrator has settled on a band are kept when the loop closes again on the same band, and calibration starts from them. A loop that closes on another band, or whose last calibration ended in cal_fail, starts from mid-code, which is staged while the loop is closing and never while locked is high.

With hold on loss of lock set, pfd_en falls on the first sample without window, so the pump neither moves vctrl nor pulls it to a hold level, and the line keeps its delay. If window returns within four samples the pfd is enabled again and locked never falls. Otherwise the sequencer stays in its hold with the pump frozen and the line launching. It returns to lock if window is high for 64 consecutive cycles, and it starts a band search 128 cycles after the hold began. The hold is twice the lock count so that a window that returns early in the hold can still be counted to lock, and the hold with the search after it stays within the 1.5 µs of the lock time (about 0.96 µs at 0.875 GHz with the lock time of logic-3).

### No band

no_band is set when band 0 reads late at the test level, when the chosen band reads early at the slow level, or when the loop has not locked 256 cycles after closing and the next slower band fails its two race tests, has already been tried or does not exist. A reference 1% beyond the slow end of band 15 therefore sets no_band after its first search (0.41 µs at tt in logic-3). The sequencer then retries the whole search three times, 256 logic cycles apart, and stops after the third. The retries span at least 2.45 µs (at 313 MHz), longer than the lock time, so that a start-up transient such as hold levels that are not yet up does not stop the sequencer. no_band stays set until locked rises. A restart also starts the retries afresh.

### Manual band

A manual band goes through the same two race tests before the loop closes on it, whether it is written before the search or while the loop is locked or held. A write that changes the manual band in lock or in a hold starts a new search on it. A band that reads late at the test level (as a harmonic does) or early at the slow level, or that does not lock within 256 cycles, is refused: band_refused is set and the sequencer searches the bands itself. band then reads the band in use. The refusal holds while the refused value stays written and manual band is set, and a restart or a new value tests the manual band again.

## Code updates

codes is a staging register, and each trim line holds its code in a static register of its own. A new code is staged on a clk_logic rise, and apply rises on the next rise and falls one logic cycle (four reference periods) later. The staged codes never change on the rise that raises apply or on the one that drops it, so they hold from the staging rise until the cycle after apply falls. Each trim register passes apply through one flop clocked by the fall of its own trim line's output and takes all five bits at the following fall while that flop is high. The new code is therefore in place within three output falls of apply's rise, inside the cycle in which apply is high. rst_n sets both the staged codes and every trim register to mid-code (16).

Every writer of codes goes through the one staging register: the calibrator's steps, re-centring and its start at mid-code, and the manual codes of the register port, including the switch between calibrated and manual codes. The staging register follows its source and takes a new value on the first rise that the protocol allows, so writes on consecutive cycles reach the lines as one or more complete updates, never a half-written code. The calibrator's next codes are staged on the same rise as its own register, with no added cycle.

A trim register is clocked only by its line's own edges, so it takes nothing while the launch gate is shut. A pulse counts only if en was high through the cycle before apply rose and through the cycle in which it was high. Otherwise apply is raised once more, with the codes unchanged, on the first rise that the protocol allows with en high. Codes written while the launch is disabled are therefore taken once the line runs again.

## Registers

The register map is in doc/datasheet.md. The status register (address 0x1) reads as follows.

| Bit | Name | Meaning |
|---|---|---|
| 0 | locked | loop in lock |
| 1 | loss_of_lock | sticky, cleared by writing 1 |
| 2 | no_band | no band reaches the reference period |
| 3 | cal_done | calibration ended, settled or at its round limit |
| 4 | cal_fail | a code reached 0 or 31 |
| 5 | searching | band search running |
| 6 | calibrating | calibration running |
| 7 | cal_limit | calibration ended at its round limit without settling |

cal_done, cal_fail and cal_limit clear when a calibration starts and when a band search starts. The status register has no free bit, so the sequencer's own status is read at address 0x6.

| Bit | Name | Meaning |
|---|---|---|
| 0 | band_refused | the written manual band failed its race tests or did not lock |
| 1 | held | pump frozen after a loss of lock with hold on loss set |
| 3:2 | retries | searches left after no_band, 3 after a lock or a restart |

## Calibration timing

Calibration starts on the first clk_logic cycle after locked rises, with one cycle of align. Every decision slot takes four logic cycles: precharge (detector_resetb low), charge_selected, charge_mean and strobe. strobe stays high through the following cycle while the decision synchronizer samples, and the synchronized decision is read on the third clk_logic rise after strobe rises. Zero calibration takes six slots and a tail of two cycles, 26 cycles in all. A round takes the four period slots (select 0 to 3, mode 0) and the four duty slots (mode 1), then a tail of three cycles, 35 cycles in all.

The round's steps, the offset step, re-centring and the settle test are all applied on the clk_logic rise that reads the last duty decision. This rise comes three cycles after the last strobe rose and one cycle after it fell, and it stages the new codes. A round's tail then keeps one more cycle, in which apply is high and the trim registers take the codes, before the precharge of the next round's first slot. The codes are thus in place a full logic cycle before the next charge_selected, and never change between a slot's first charge cycle and its strobe. The decisions of a round all come from the codes that held during its charge cycles. Zero calibration changes no code, so its tail keeps two cycles.

Each rise code is stepped by the period decisions of the two cycles it separates. Rise m closes cycle m − 1 and opens cycle m (rise 0 closes cycle 3), and it steps one code earlier when cycle m − 1 reads long and cycle m short, one code later in the opposite case, and not at all when the two agree. This is the sign of the gradient of the summed magnitudes of the cycle errors, so the rise moves of a round always add up to zero and the codes settle to a dither of one step. Each fall code steps every round by its own duty decision, one code earlier when the high phase reads long. A round whose four period decisions agree moves no rise code and steps the offset trim one code toward disagreement instead.

Each round records the move of every code and of the offset trim. A round whose period decisions agree keeps the rise codes' record of the round before it, so the next round is judged against the rise moves that came before the agreement. Re-centring is not recorded, because it moves all eight codes alike. The codes are settled when every code and the offset trim has a net move of zero over the last two rounds, which needs at least two rounds. Two agreeing rounds in a row count as no rise move. Calibration then ends with cal_done, and every code or offset that stepped down and then up is set one step down, to the lower value of its dither. In any round, a code that reaches 0 or 31, also through this step down, ends calibration with cal_fail instead. Without settling or failing, calibration ends after 42 rounds with cal_done and cal_limit, and the codes are left as the last round stepped them.

In the worst case cal_done rises 1497 logic cycles after locked (2 for start and align, 26 for zero calibration, 41 rounds of 35 and a last round of 34, whose codes are staged with cal_done), which is 6.84 µs at 0.875 GHz. The trim registers take these codes in the next cycle, 6.85 µs after locked. A 43rd round would end 7.00 µs after locked, so 42 rounds is the limit that keeps calibration under 7 µs.
