# Plots

Both plots are generated files, made by the scripts in tools/plots/ from the outputs of check-4 (runs/check-4.md). `make plots` installs matplotlib into build/ and redraws both.

| Plot | Generator | Input |
|---|---|---|
| tuning_curves.png | `tools/plots/tuning_curves.py tuning_curves.png tt=LOG ss=LOG ff=LOG` | the line bench's printed figures at each corner (build/signoff/sendclock/spec/line/CORNER/command.log) |
| lock_transient.png | `tools/plots/lock_transient.py PHASE lock_transient.png` | the loop bench's phase error per reference cycle at tt (build/signoff/sendclock/spec/loop/tt/phase.txt, written by `measure phase`) |
