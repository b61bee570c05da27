# Plots

The plots are generated files, made by the scripts in tools/plots/. The tuning curves and the lock transient come from the outputs of check-11 (runs/check-11.md), and `make plots` installs matplotlib into build/ and redraws both. The layout picture comes from the routed GDS of a run of the flow bench (`make logic-layout FLOW_RUN=build/flow/RUN`).

| Plot | Generator | Input |
|---|---|---|
| tuning_curves.png | `tools/plots/tuning_curves.py tuning_curves.png tt=LOG ss=LOG ff=LOG` | the line bench's printed figures at each corner (build/signoff/sendclock/spec/line/CORNER/command.log) |
| lock_transient.png | `tools/plots/lock_transient.py PHASE lock_transient.png` | the loop bench's phase error per reference cycle at tt (build/signoff/sendclock/spec/loop/tt/phase.txt, written by `measure phase`) |
| logic_layout.png | `tools/plots/layout.py GDS logic_layout.png` (klayout module of $PYTHON_EXE) | the flow bench's routed GDS (build/flow/RUN/results/asap7/sendclock_logic/base/6_final.gds), from the flow run of logic-4 (runs/logic.md) |
| phase_noise.png | `tools/plots/phase_noise.py TABLE phase_noise.png` (`make noise-plot NOISE_RUN=FOLDER`) | the noise bench's phase noise by source at ss (phase_noise.txt in its run folder), from its run with a scratch configuration at the circuits of b5226ed; an estimate |
