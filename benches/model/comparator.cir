Vdd vdd 0 {vdd}

* offset code levels and the integrator's controls from kit inverters with tied inputs
Xhigh 0 vdd 0 high INVx1_ASAP7_75t_R
Xlow 0 vdd vdd low INVx1_ASAP7_75t_R
Chigh high 0 {cwire}
Clow low 0 {cwire}
Xbias nbias vdd 0 bias

* strobe source, with a kit inverter for each comparator as the logic drives one
Vstrobe_source strobe_source 0 pwl(0 {vdd} 50p {vdd} 70p 0)
Rstrobe strobe_source strobe_in 100

* inputs on a resting integrator, around the level of the zero-calibration slot
* 1 Mohm sets the level at the operating point and leaves the capacitors free during the decision,
* so the kickback is that of the integrator.
Vcommon common 0 {common}

* gear, because trap rings in the regenerative latch and turns decisions near the threshold at random
* 10 Gohm on every node lets the operating point converge at ff and -40 C
.options method=gear klu abstol=1e-12 rshunt=1e10
