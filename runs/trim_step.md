# Stepping-code runs

Runs of the stepping-code bench (benches/trim_step.sh, DR-08): line, eight trim lines, combiner and output buffer on transistors at the 1.25 GHz lock point, with every trim code toggling between 15 and 16 each logic cycle from divider-clocked kit flops. The figure is the largest move of any output cycle or high phase beyond its values with the codes held at 15 and at 16, in steps of the largest 15 to 16 step. Each run went through `signoff sim` with a scratch configuration. trim_step-1 ran on the circuits of commit 88ede3b (line stages of 8 and 9 starving fins), trim_step-2 on the wider line and trim loads of mismatch-3 (runs/mismatch.md), with the vctrl presets moved to each corner's lock point of the full line.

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
