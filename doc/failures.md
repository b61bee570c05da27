# Design failures

Each entry gives what failed, its cause and the fix. Runs are named by bench and corner.

## Behavioural loop, first closure

The first behavioural loop (benches/loop_behavioural.sp) enabled the flip-flop phase detector at 4.0 ns, on a reference rising edge. The edge was missed, the detector paired the next tap-8 edge with the following reference edge, and the pump drove down for most of a period, pulling vctrl 85 mV the wrong way before the loop recovered. The cause is the hazard of the design review's DR-01: an enable that changes while ref is high moves which edges are compared. The behavioural deck now raises the enable while ref is low, and in the transistor design the pfd retimes its enable with a latch that changes only while ref is low.
