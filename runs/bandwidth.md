# Bandwidth runs

Runs of the kick bench (benches/kick.sh) on transistors. The bench runs the loop part of the model bench for the lock point of each end rate, then the core without its cycle detector in closed loop at that band and vctrl, with trims at mid-code 16 and clk_out into 20 fF. Two decks a rate put 1 fC of each sign onto vctrl (10 µA for 100 ps) 300 ps after the reference edge of the sixth compare after the pfd enable, and run 15 compares further. Half the difference of fb less refs in the two decks is fitted by `measure response` as a second-order loop, and the bandwidth is −ln(p) f/2π of its dominant pole p. Since kick-2 the fit reads the loop as a per-cycle gain g and the share f of a compare's charge that the edge then in the line takes, and the closed loop's −3 dB is printed beside it. kick-1 read the same two poles as a gain and a lag pole.

## kick-1

`signoff sim signoff/sendclock.toml kick --corner ff` on commit cc1594d, before the mend, with other runs sharing the machine's cores. The bench took 1454 s of wall time and 2895 s of CPU, of which the model bench took 62 s.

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

## mirror-1

The loop bench at ss and ff on commit ba7fb7a, whose pump took a 1:1 copy of the line bias diode divided 144:32 (three fourths of the pump current before) with the 350 fF capacitor, and whose model still held each edge's delay from its launch. It ran by `signoff sim` beside other runs.

| Figure | ss | ff |
|---|---|---|
| static phase error (ps) | 2.58 | 5.56 |
| lock error (ps) | 2.83 | 1.22 |
| model agreement (%) | 22.84 | 23.16 |
| transistor and model time constants (ns) | 9.84, 10.07 | 2.75, 2.32 |

The static phase error at ff rose from 3.65 ps (check-9), so the gain is set by the capacitor instead.

## Pump mirror trials

The pump's up and down currents at vctrl 0.40 V (ff, tt) and 0.30 V (ss), each on its own line bias, with each device one sigma (15 mV over the root of its fins) off in turn, by hand with a copy of the model bench's pump deck outside the project's benches. The figure is the rms move of the mean of the two currents, the diode of the line bias left out because it moves the line as well.

| Pump mirror | ff | tt | ss |
|---|---|---|---|
| 19-fin copy, reference 32, copies 32 (before) | 9.74% | | 6.66% |
| 64-fin copy, reference 108, copies and sinks 32 (built) | 7.11% | 5.94% | 4.85% |
| 64-fin copy, reference 216, copies and sinks 64 | 6.59% | 5.50% | 4.48% |

Doubling the copies and sinks gains little, because at the same current they run deeper in weak inversion.

## lag-3

The bandwidth bench (the loop part of the model bench and the model's bandwidth) on commit f83a44f at tt, ss and ff: the 1:1 pump mirror divided 108:32, the 500 fF capacitor, and the model with edges in flight, the lead of refs and the line's lag from the lag deck.

| Figure | tt | ss | ff |
|---|---|---|---|
| bandwidth_min_mhz, bandwidth_max_mhz | 20.83, 28.04 | 12.45, 16.19 | 42.47, 55.85 |
| pump_mirror_sigma_pct | 6.12 | 4.70 | 7.33 |
| bandwidth with the pump four sigma low, high (MHz) | 15.41, 35.96 | 9.84, 19.55 | 28.52, 82.37 |
| CPU seconds | 89 | 71 | 108 |

## kick-2

`signoff sim signoff/sendclock.toml kick --corner ff` on commit 39e3273, with the mend of lag-3, the four decks side by side beside other runs.

| Figure | 1.25 GHz | 0.875 GHz |
|---|---|---|
| lock point (band, vctrl) | 8, 0.3987 V | 15, 0.4217 V |
| bandwidth from the dominant pole | 54.16 MHz | 56.77 MHz |
| closed loop's −3 dB | 52.91 MHz | 54.44 MHz |
| gain a cycle, flight share | 0.209, 0.548 | 0.294, 0.727 |
| dominant and fast pole | 0.762, 0.124 | 0.665, 0.121 |
| fit rms (points) | 0.0008 ps (15) | 0.0015 ps (11) |
| model bench at the same band | 52.54 MHz | 53.31 MHz |
| CPU seconds, +1 fC and −1 fC deck | 556, 560 | 730, 747 |

Both rates lie inside 10 to 80 MHz, and the model is 3 and 6% under the transistors.

