# Stepping-code runs

Runs of the stepping-code bench (benches/trim_step.sh, DR-08). trim_step-1 and trim_step-2 ran the bench of the code latch: line, eight trim lines, combiner and output buffer on transistors at the 1.25 GHz lock point, with every trim code toggling between 15 and 16 each logic cycle from divider-clocked kit flops. The figure is the largest move of any output cycle or high phase beyond its values with the codes held at 15 and at 16, in steps of the largest 15 to 16 step. Each run went through `signoff sim` with a scratch configuration. trim_step-1 ran on the circuits of commit 88ede3b (line stages of 8 and 9 starving fins), trim_step-2 on the wider line and trim loads of mismatch-3 (runs/mismatch.md), with the vctrl presets moved to each corner's lock point of the full line.

| Run | Trim line | Corner | move_max_steps | move_max_ps | CPU seconds |
|---|---|---|---|---|---|
| trim_step-1 | as committed (latch open through the low phase) | ss | 19.86 | 17.20 | 377 |
| trim_step-1 | as committed | ff | 1.63 | 1.35 | 512 |
| trim_step-1 | as committed | tt | 1.57 | 1.27 | 458 |
| trim_step-1 | latch window of 80 to 160 ps after the output falls | ss | 11.46 | 9.99 | 492 |
| trim_step-1 | latch window | ff | 11.53 | 9.57 | 437 |
| trim_step-1 | latch window | tt | 11.55 | 9.38 | 520 |
| trim_step-2 | as committed with the line of mismatch-3 (stages sixteen times wider, five times the trim loads) | ss | 15.28 | 16.12 | 617 |
| trim_step-2 | as committed with the line of mismatch-3 | ff | 16.13 | 16.03 | 648 |

The bench reproduces the figures of the first, longer stepping bench (20.2 and 1.65 steps at ss and ff in 31 and 45 minutes of CPU) in 14.6 ns of simulated time. The latch window keeps every static delay within 0.19 ps, but one line's window always shuts while the code bits change, so it was not adopted (doc/failures.md, Code latch window).

In trim_step-2 the move grew to 15.3 and 16.1 steps at ss and ff. The 1-fin latch gates now charge five times the load gates, so a code that changes late in the low phase is further from settled when the edge comes, which is the likely cause; no run separated it. The CPU time is that of the stepping simulation alone.

## Code registers

From trim_step-3 on, every trim line takes its code from its own trim_register (RV-03, RR-02). The stepping-code bench drives the staged codes and apply by the code update protocol from divider-clocked kit flops: the codes change, apply rises one logic cycle later and falls after one logic cycle, and the codes hold through that cycle. The logic's flops run from a copy of the reference that is slower by 1/768, so apply arrives a sixty-fourth of a period later at every change. Each rate runs the first take after reset, then two changes (one each way on every line), each followed by a window of held codes. The figure is the largest move of any output cycle or high phase beyond its values in the held windows, in steps of the largest 15 to 16 step, over both rates. The 875 MHz lock points (band 4 at 0.305 V at ss, band 15 at 0.430 V at ff) come from runs of the line with its trim lines alone, within 2 ps of lock. Every run went through `signoff sim`. CPU seconds are those of ngspice for the stepping transients and of the whole `signoff sim` for the other benches.

| Run | Commit | Bench | Corner | Figures | CPU seconds |
|---|---|---|---|---|---|
| trim_step-3 | 3f3a467 | trim | tt | trim_range 18.91 ps | 113 |
| trim_step-3 | 3f3a467 | trim | ss | trim_range 21.60 ps | 124 |
| trim_step-3 | 3f3a467 | trim | ff | trim_range 17.38 ps | 113 |
| trim_step-3 | 3f3a467 | combiner | ss | skew 0.27 ps, pulse 59.2 ps, duty 49.7% | 41 |
| trim_step-4 | d86987a | stepping, 1.25 GHz | ss | stopped by the measurement (a repeated time point); the same files read by the measurement of ead0fe2: move_max_steps 1.0005, see trim_step-5 | 1875 |
| trim_step-4 | d86987a | stepping, 1.25 GHz | ff | stopped as at ss; read again: move_max_steps 0.970, see trim_step-5 | 1972 |
| trim_step-5 | ead0fe2 | stepping, 1.25 GHz | ss | move_max_steps 1.0005 (1.038 ps, largest step 1.037 ps), take_after_fall_max 102.8 ps, mixed_codes_at_edges 0, lock error 0.23 ps, apply arrivals 2 over 11.6 ps | 1842 |
| trim_step-5 | ead0fe2 | stepping, 0.875 GHz | ss | move_max_steps 0.9833 (1.134 ps, largest step 1.154 ps), take_after_fall_max 103.2 ps, mixed_codes_at_edges 0, lock error -0.68 ps, apply arrivals 2 over 18.1 ps | 2676 |
| trim_step-5 | ead0fe2 | stepping, 1.25 GHz | ff | move_max_steps 0.9700 (0.970 ps, largest step 1.000 ps), take_after_fall_max 56.5 ps, mixed_codes_at_edges 0, lock error -0.15 ps, apply arrivals 2 over 12.9 ps | 1975 |
| trim_step-5 | ead0fe2 | stepping, 0.875 GHz | ff | move_max_steps 0.9826 (1.107 ps, largest step 1.126 ps), take_after_fall_max 56.8 ps, mixed_codes_at_edges 0, lock error -1.55 ps, apply arrivals 2 over 18.2 ps | 2795 |
The trim ranges are 0.1 to 0.2 ps under those of design-6 (19.1, 21.7 and 17.5 ps). The line lost the latch's replica and enable gates on mid and out and gained the register's clock input on out, and no run separated the two.

With the registers the largest move is 1.0005 steps at ss and 0.983 at ff over both rates (trim_step-5), against 15.3 and 16.1 with the latch. Every line took each change within 103 ps of its own output's fall at ss and 57 ps at ff, and no line held a code other than 15 or 16 at any of its input edges. The cycle that spans the seam of a change, between the last line still at the old code and the first at the new one, moves by about one step by construction, so the figure sits near 1 wherever apply's arrival puts the seam next to an edge with one of the largest steps. At ss and 1.25 GHz that cycle closed on rise 3, which ran 1.065 ps late in the first period after its line took code 16, against its held step of 1.032 ps, and the figure came to 1.0005. A likely cause is that a line's own step is larger than the held step, in which the changed input loads of the lines upstream pull its tap slightly early, while in that period the upstream lines still held the old code. No run separated this.

The bench costs 4518 s of CPU at ss and 4770 s at ff, over the 15-minute budget. Each change takes three logic cycles of the protocol and the deck runs at about 65 s of CPU a simulated nanosecond, so the runs hold two changes a rate, one each way on every line, and four of the eight arrivals: two at each rate, a sixty-fourth of a period apart. Eight arrivals with two changes each way at both rates would take about 750 ns of simulation a corner.

## Seam of a change

trim_step-6 looked for the cause of the 1.0005 with static codes. Each deck held the line at the 1.25 GHz lock point at ss (band 1, vctrl 0.3170 V) with the eight trim lines, combiner, output buffer and its loads, a 1-fin inverter standing in for each register's clock input, and every line's code set by its own source: all 15, all 16, lines 1 to 4 at 16 with 5 to 8 at 15, and the reverse. The decks ran 6.4 ns outside signoff with the header and netlists of a `signoff sim` of the bench at ss, or at ff for the ff rows (circuits of commit 5633a56), and each edge was compared in the last two periods. At ss the output steps of a 4 ps run stay within 0.007 ps of a 1 ps run once the crossings are placed on a cubic.

| Run | Deck | Codes | Max step | Finding | CPU seconds |
|---|---|---|---|---|---|
| trim_step-6 | `signoff sim` of the bench of trim_step-5 at 1.25 GHz | stepping | 1 ps | stopped after 60 s, once its header and netlists were written | about 60 |
| trim_step-6 | stepping deck of trim_step-5, 4 ns | stepping | 1 ps | stopped after 2.4 ns, timing only | about 200 |
| trim_step-6 | stepping deck of trim_step-5, 4 ns | stepping | 2 ps | 2127 time points, 34 s of CPU a simulated ns | 137 |
| trim_step-6 | static | all 15, all 16 | 1 ps | trim outputs step 0.82 to 0.93 ps, two of the output rises 1.037 and 1.054 ps and two of the falls 0.871 and 0.877 ps; the taps move by −0.001 (tap 1) to −0.009 ps (tap 8) | 126, 130 |
| trim_step-6 | static | lines 1 to 4 at 16 | 1 ps | taps 5 to 8 move by −0.005 ps; the output fall of line 5 or 7, at code 15, moves by −0.035 ps after the rise of line 4 moved 0.9 ps later | 113 |
| trim_step-6 | static | lines 5 to 8 at 16 | 1 ps | trim outputs 5 to 8 step 0.005 ps more than with all lines at 16; the output fall of a line at 16 after a rise of a line at 15 steps 0.910 ps against 0.877 ps held | 129 |
| trim_step-6 | static | all 15, all 16 | 4 ps | output steps within 0.013 ps of the 1 ps runs | 39, 37 |
| trim_step-6 | static | all 15, lines 1 to 4 at 16 | 2 ps | output steps within 0.002 ps of the 1 ps runs; the combiner's output fall moves by −0.001 ps where the buffer's moves by −0.035 ps | 75, 65 |
| trim_step-6 | static, output buffer input stage doubled | all 15, lines 1 to 4 at 16 | 2 ps | output fall moves by −0.025 ps | 72, 75 |
| trim_step-6 | static, output buffer drive stage doubled and input stage 3 times | all 15, lines 1 to 4 at 16 | 2 ps | output fall moves by −0.003 ps | 63, 65 |
| trim_step-6 | static at ff (band 8, vctrl 0.4115 V) | all 15, all 16 | 1 ps | two of the output rises step 0.995 and 0.971 ps, two of the falls 0.763 and 0.779 ps | 139, 129 |
| trim_step-6 | static at ff | all 15, all 16 | 2 ps | output steps within 0.014 ps of the 1 ps runs with crossings on a cubic, 0.024 ps on a straight line | 79, 72 |
| trim_step-6 | static at ff | all 15, all 16 | 3 ps | output steps off by up to 0.21 ps | 54, 54 |
| trim_step-6 | static at ff | all 15, all 16 | 4 ps | output steps off by up to 0.24 ps | 43, 40 |

The upstream lines' input loads move a tap by at most 0.009 ps, so they are not the cause. The output buffer is. Its output edge moves by about 4% of any move of the edge before it, because the 20 fF serializer node has not settled within a 100 ps half cycle at ss, so a fall comes earlier after a late rise. With the codes held, both edges of a high phase move together and this memory takes about 0.03 ps off the step of a fall. In the cycle or high phase that spans the seam of a change only one edge moves, by its whole step, so that phase moves by about 0.035 ps more than the held step. Where apply's arrival puts the seam so that a rise of the new code follows a fall of the old and that rise has the largest step (about 1.1 ps at ss and 1.25 GHz), the figure comes to about 1.03, as in trim_step-5. The buffer variants were scratch copies of output_buffer in the experiment decks. They were not committed and not run on the other benches.

## Bench in the signoff configuration

From trim_step-7 on the bench is trim_step in signoff/parts/trim_step.toml, judged by dr08_code_step and dr08_logic_cycles at ss and ff. Each rate runs one transient of the ref_buffer, the line at its lock point with vctrl from a source, the sense loads of pfd, race and lock, eight trim lines with their trim_registers, the combiner, the output buffer and its serializer and detector loads. The logic is replaced by sources on the core's ports apply, rstb and the staged codes, with 20 ps edges and the staged bits leaving 10 ps apart with bit 4 in the middle. They follow the code update protocol at its shortest cadence: the code is staged at a logic edge, apply rises one logic cycle later and falls after one logic cycle, and the next code is staged one logic cycle after that, twelve reference periods a change. The first staged code is in place from the start, so the take from the reset code 16 is the first measured change. A held window of two periods ends at every rise of apply and one starts at the last fall. The step of each output edge is taken between windows of the other code interpolated to its window's time, so the line's slow start-up drift cancels. Each rate runs two changes, one each way on every line, with apply arriving 65 ps after its logic edge and half a tap spacing later (1.25 GHz), or a quarter and three quarters of a tap spacing after 65 ps (0.875 GHz). The pfd, pump, detector and logic are left out. None of them drives the line, the trim lines or the registers except through vctrl, which a source holds at the lock point, and through apply and the staged codes, which the sources give the protocol's timing and a kit flop's edges.

The bench covers four arrivals a corner with one change each way at each rate, not eight arrivals with two changes each way. Each change takes twelve reference periods, and at the largest time steps that keep the output steps within 0.014 ps (4 ps at ss, 2 ps at ff) the runs cost about 13 s of CPU a simulated nanosecond at ss and 25 at ff, so a corner takes 740 s at ss and 1322 s at ff (trim_step-10), over the 15 minutes aimed at for ff. Eight arrivals with two changes each way at both rates would take 746 ns, about 2.7 hours of CPU at ss. `TRIM_STEP_CHANGES`, `TRIM_STEP_ARRIVALS`, `TRIM_STEP_RATES` and `TRIM_STEP_MAX_STEP` set a longer run by hand. Over one tap spacing of arrivals the seam of a change moves by one line at most, so the seam lands next to at most two of the eight lines in a rate's run.

| Run | Commit | Corner | Sources | Max step | Figures | CPU seconds |
|---|---|---|---|---|---|---|
| trim_step-7 | 212cbfa (before the start-up fix) | ss | pwl | 4 ps | stopped at 1.25 GHz: the held window of the reset code started at 2.1 ns, where one output cycle still moved by 0.22 ps | 239 |
| trim_step-7 | 212cbfa (before the start-up fix) | ff | pwl | 4 ps | stopped at 1.25 GHz as at ss (0.15 ps) | 257 |
| trim_step-8 | 212cbfa | ss | pwl | 4 ps | move_max_steps 0.9588 at 1.25 GHz (1.053 ps, largest step 1.098 ps) and 0.9505 at 0.875 GHz (1.145 ps, largest step 1.204 ps), take_after_fall_max 100.8 ps, mixed_codes_at_edges 0, lock errors 0.36 and −0.62 ps, logic_cycles 4.94 | 651 |
| trim_step-8 | 212cbfa | ff | pwl | 4 ps | stopped at 1.25 GHz: the last held window moved by 0.40 ps, as every pwl corner of apply and of the staged codes moved the output cycles in flight by up to 0.27 ps | 267 |
| trim_step-9 | 6492075 | ss | smooth | 4 ps | move_max_steps 0.9589 at 1.25 GHz and 0.9508 at 0.875 GHz, each within 0.0003 of trim_step-8; held_drift 0.111 and 0.069 ps | 680 |
| trim_step-9 | 6492075 | ff | smooth | 4 ps | move_max_steps 0.9955 at 1.25 GHz (1.226 ps, largest step 1.231 ps), held_drift 0.003 ps; stopped during 0.875 GHz once the static ff runs of trim_step-6 showed that a 4 ps step misplaces the output steps by up to 0.24 ps | 324 and about 285 |
| trim_step-10 | 4e5ebe8 | ss | smooth | 4 ps | move_max_steps 0.9617 at 1.25 GHz (1.058 ps, largest step 1.100 ps) and 0.9475 at 0.875 GHz (1.143 ps, largest step 1.206 ps), take_after_fall_max 100.3 and 100.8 ps, mixed_codes_at_edges 0, changes_up_min and changes_down_min 1, lock errors 0.30 and −0.66 ps, held_drift 0.108 and 0.067 ps, apply 65 and 115 ps (1.25 GHz) and 101 and 172 ps (0.875 GHz) after its logic edge, logic_cycles 4.94 | 653 (740 for the whole `signoff sim`) |
| trim_step-10 | 4e5ebe8 | ff | smooth | 2 ps | move_max_steps 0.9814 at 1.25 GHz (0.974 ps, largest step 0.992 ps) and 0.9667 at 0.875 GHz (1.093 ps, largest step 1.131 ps), take_after_fall_max 55.2 and 55.5 ps, mixed_codes_at_edges 0, changes_up_min and changes_down_min 1, lock errors −0.14 and −1.54 ps, held_drift 0.001 ps, apply as at ss, logic_cycles 4.94 | 1232 (1322 for the whole `signoff sim`) |

trim_step-10 places the output crossings on a cubic. The waveforms of trim_step-9 at ss read by the measurement of trim_step-10 give 0.9617 and 0.9475, against 0.9589 and 0.9508 with straight-line crossings. dr08_code_step is met at ss and ff at these four arrivals, but trim_step-5 gave 1.0005 at ss at other arrivals, and the seam analysis above puts the worst seam at about 1.03 steps, so the row stays on the pending list.

trim_step-11 ran the bench by hand through `signoff sim` at 1.25 GHz alone with `TRIM_STEP_RATES=1250 TRIM_STEP_CHANGES=8 TRIM_STEP_ARRIVALS=8`, so apply arrived at eight points an eighth of a tap spacing apart (65 to 152.5 ps after its logic edge), with one change at each, four each way on every line. The bench files are those of trim_step-10.

| Run | Commit | Corner | Max step | Figures | CPU seconds |
|---|---|---|---|---|---|
| trim_step-11 | 5c3eb31 | ss | 4 ps | move_max_steps 0.9951 (1.056 ps, largest step 1.061 ps), take_after_fall_max 100.3 ps, mixed_codes_at_edges 0, changes_up_min and changes_down_min 4, apply arrivals 8 over 87.6 ps, held_drift 0.264 ps, logic_cycles 23 | 988 |
| trim_step-11 | 5c3eb31 | ff | 2 ps | move_max_steps 0.9819 (0.974 ps, largest step 0.992 ps), take_after_fall_max 55.2 ps, mixed_codes_at_edges 0, changes_up_min and changes_down_min 4, apply arrivals 8 over 87.5 ps, held_drift 0.001 ps, logic_cycles 22.9 | 1861 |

Over eight arrivals the figure comes to 0.995 at ss, close to the limit, as the seam analysis leads one to expect, and 0.982 at ff, where the line does not drift and the largest step agrees with trim_step-10 within 0.001 ps. The largest step came to 1.061 ps here against 1.100 ps in trim_step-10 on the same circuit and rate. The line's phase drifts by 0.26 ps over the 70 ns run at ss, not linearly, and interpolating between the windows on either side removes only part of it, so the figure's resolution at ss is about 0.04 steps, not well under 0.05. Referring the output edges to the sensed tap 8 (fb), which drifts with the line and moves by only 0.009 ps with the codes, would remove it. That was not built.

