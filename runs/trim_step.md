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
