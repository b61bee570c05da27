# Bandwidth runs

Runs of the kick bench (benches/kick.sh) on transistors. The bench runs the loop part of the model bench for the lock point of each end rate, then the core without its cycle detector in closed loop at that band and vctrl, with trims at mid-code 16 and clk_out into 20 fF. Two decks a rate put 1 fC of each sign onto vctrl (10 µA for 100 ps) 300 ps after the reference edge of the sixth compare after the pfd enable, and run 15 compares further. Half the difference of fb less refs in the two decks is fitted by `measure response` as a loop with a per-cycle gain and a lag of the line delay behind vctrl. The bandwidth is that of the dominant pole, and the closed loop's −3 dB is printed beside it.

## kick-1

`signoff sim signoff/sendclock.toml kick --corner ff` on commit cc1594d, with other runs sharing the machine's cores. The bench took 1454 s of wall time and 2895 s of CPU, of which the model bench took 62 s.

| Figure | 1.25 GHz | 0.875 GHz |
|---|---|---|
| lock point (band, vctrl) | 8, 0.3988 V | 15, 0.4217 V |
| bandwidth from the dominant pole | 87.32 MHz | 111.12 MHz |
| closed loop's −3 dB | 84.96 MHz | 97.12 MHz |
| gain a cycle | 0.332 | 0.473 |
| lag pole | 0.107 | 0.103 |
| dominant and fast pole | 0.645, 0.167 | 0.450, 0.229 |
| first compare after the kick | −2.15 ps | −3.76 ps |
| fit rms (points) | 0.0012 ps (11) | 0.0014 ps (7) |
| model bench at the same band | 73.20 MHz | 75.28 MHz |
| CPU seconds, +1 fC and −1 fC deck | 618, 620 | 795, 799 |

Both rates lie over the 80 MHz of the specification, and 0.875 GHz is the higher. The two decks of a rate agree exactly up to the kick, and their mean moves by under 0.1 ps from its settling trend after it, so the response is linear at this charge. The tail of the response decays by 0.46 a cycle at 0.875 GHz and by 0.63 to 0.65 at 1.25 GHz, as the fitted dominant poles say.

The gap to the model was traced in the decks' vctrl. The kick raised vctrl by 3.53 mV, so vctrl holds 0.283 pF, as the model bench measures. The pump put 79.3 and 78.7 µA of charge onto vctrl per ps of phase error at 1.25 and 0.875 GHz, 9 and 6% over its DC currents of 72.6 and 74.2 µA at the decks' lock vctrl (0.407 and 0.427 V). The fitted gain a cycle is 8 and 13% over the model's 0.308 and 0.418, and the rest of the gap at 0.875 GHz was not separated. The model has no lag, so its dominant pole is 1 − g. The lag moves the dominant pole lower, and most where the two poles lie close together, as at 0.875 GHz: 0.527 without the lag and 0.450 with it, which is 89 against 111 MHz.
