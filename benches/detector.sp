cycle detector, cycle 1 lengthened by 2 ps at 5 GHz

* supply ramp in place of an operating point, which the dynamic flops leave undefined
Vdd vdd 0 pwl(0 0 100p {vdd})
Vss vss 0 0

* clock through a kit buffer pair
Vclock drive 0 pwl(
+ 0 0 50.000p 0 70.000p {vdd} 150.000p {vdd} 170.000p 0 249.333p 0 269.333p {vdd}
+ 349.333p {vdd} 369.333p 0 451.333p 0 471.333p {vdd} 551.333p {vdd} 571.333p 0 650.667p 0
+ 670.667p {vdd} 750.667p {vdd} 770.667p 0 800p 0
+ ) r=0
Rclock drive clockin 100
Xclock1 vss vdd clockin clockmid INVx2_ASAP7_75t_R
Xclock2 vss vdd clockmid clk INVx4_ASAP7_75t_R

* logic outputs through kit inverters
* The frame steps 550 ps after each rise 0's period starts, inside the cycle 2 window: precharge
* to 2.15 ns, four windows of the selected cycle onto one capacitor, one idle period, four
* windows of cycles in descending order onto the other, then the strobe at 9.75 ns. align
* falls in cycle 0, so rise 1 is the first to count.
Valign alignsource 0 pwl(0 0 1700p 0 1720p {vdd})
Ralign alignsource alignin 100
Xalign vss vdd alignin align INVx1_ASAP7_75t_R

Vresetb resetsource 0 pwl(0 {vdd} 2150p {vdd} 2170p 0)
Rresetb resetsource resetin 100
Xresetb vss vdd resetin resetb INVx1_ASAP7_75t_R

Vselected selectedsource 0 pwl(0 {vdd} 2150p {vdd} 2170p 0 5350p 0 5370p {vdd})
Rselected selectedsource selectedin 100
Xselected vss vdd selectedin charge_selected INVx1_ASAP7_75t_R

Vmean meansource 0 pwl(0 {vdd} 6150p {vdd} 6170p 0 9350p 0 9370p {vdd})
Rmean meansource meanin 100
Xmean vss vdd meanin charge_mean INVx1_ASAP7_75t_R

Vstrobe strobesource 0 pwl(0 {vdd} 9750p {vdd} 9770p 0)
Rstrobe strobesource strobein 100
Xstrobe vss vdd strobein strobe INVx1_ASAP7_75t_R

* select in Gray code: long detector 1, then 1 0 3 2; short detector 2, then 2 1 0 3
Vlong1 long1source 0 pwl(0 {vdd} 7750p {vdd} 7770p 0)
Rlong1 long1source long1in 100
Xlong1 vss vdd long1in long_select1 INVx1_ASAP7_75t_R
Vlong0 long0source 0 pwl(0 0 6950p 0 6970p {vdd} 8550p {vdd} 8570p 0)
Rlong0 long0source long0in 100
Xlong0 vss vdd long0in long_select0 INVx1_ASAP7_75t_R
Vshort1 short1source 0 pwl(0 0 6950p 0 6970p {vdd} 8550p {vdd} 8570p 0)
Rshort1 short1source short1in 100
Xshort1 vss vdd short1in short_select1 INVx1_ASAP7_75t_R
Vshort0 short0source 0 pwl(0 0 7750p 0 7770p {vdd})
Rshort0 short0source short0in 100
Xshort0 vss vdd short0in short_select0 INVx1_ASAP7_75t_R

* offset trim
* Zero calibration sets this code in the loop. Here each corner takes the code, found with this
* bench, that comes nearest to cancelling the integrator and comparator offset at that corner.
.param offset_code = {vdd < 0.68 ? 33 : (vdd > 0.72 ? 28 : 32)}
.param bit5 = {floor(offset_code/32)}
.param bit4 = {floor(offset_code/16) - 2*floor(offset_code/32)}
.param bit3 = {floor(offset_code/8) - 2*floor(offset_code/16)}
.param bit2 = {floor(offset_code/4) - 2*floor(offset_code/8)}
.param bit1 = {floor(offset_code/2) - 2*floor(offset_code/4)}
.param bit0 = {offset_code - 2*floor(offset_code/2)}
Voffset5 offset5in 0 {vdd*(1 - bit5)}
Xoffset5 vss vdd offset5in offset5 INVx1_ASAP7_75t_R
Voffset4 offset4in 0 {vdd*(1 - bit4)}
Xoffset4 vss vdd offset4in offset4 INVx1_ASAP7_75t_R
Voffset3 offset3in 0 {vdd*(1 - bit3)}
Xoffset3 vss vdd offset3in offset3 INVx1_ASAP7_75t_R
Voffset2 offset2in 0 {vdd*(1 - bit2)}
Xoffset2 vss vdd offset2in offset2 INVx1_ASAP7_75t_R
Voffset1 offset1in 0 {vdd*(1 - bit1)}
Xoffset1 vss vdd offset1in offset1 INVx1_ASAP7_75t_R
Voffset0 offset0in 0 {vdd*(1 - bit0)}
Xoffset0 vss vdd offset0in offset0 INVx1_ASAP7_75t_R

* static controls
Xlow vss vdd low TIELOx1_ASAP7_75t_R
Xhigh vss vdd high TIEHIx1_ASAP7_75t_R

* detector on the long cycle
Xbiaslong nbias_long vdd vss bias
Xwindowlong clk align long_select1 long_select0 charge_selected charge_mean window_long selected_on_long selected_onb_long mean_on_long mean_onb_long vdd vss cycle_window
Xintegratorlong window_long selected_on_long selected_onb_long mean_on_long mean_onb_long resetb nbias_long low high selected_long mean_long vdd vss cycle_integrator
Xcomparelong strobe mean_long selected_long offset5 offset4 offset3 offset2 offset1 offset0 decision_long vdd vss strongarm

* detector on a short cycle
Xbiasshort nbias_short vdd vss bias
Xwindowshort clk align short_select1 short_select0 charge_selected charge_mean window_short selected_on_short selected_onb_short mean_on_short mean_onb_short vdd vss cycle_window
Xintegratorshort window_short selected_on_short selected_onb_short mean_on_short mean_onb_short resetb nbias_short low high selected_short mean_short vdd vss cycle_integrator
Xcompareshort strobe mean_short selected_short offset5 offset4 offset3 offset2 offset1 offset0 decision_short vdd vss strongarm

.option method=trap klu abstol=1e-10
.tran 0.2p 10.6n 0 1p uic

* figures
.meas tran strobe_time when v(strobe)={vdd/2} rise=1
.meas tran long_selected find v(selected_long) when v(strobe)={vdd/2} rise=1
.meas tran long_mean find v(mean_long) when v(strobe)={vdd/2} rise=1
.meas tran short_selected find v(selected_short) when v(strobe)={vdd/2} rise=1
.meas tran short_mean find v(mean_short) when v(strobe)={vdd/2} rise=1
.meas tran long_volts find v(decision_long) at=10.5n
.meas tran short_volts find v(decision_short) at=10.5n
.meas tran decision_long param='long_volts > vdd/2 ? 1 : 0'
.meas tran decision_short param='short_volts > vdd/2 ? 1 : 0'
.meas tran swing_mv param='(vdd - long_mean)*1e3'
.meas tran long_difference_mv param='(long_mean - long_selected)*1e3'
.meas tran short_difference_mv param='(short_mean - short_selected)*1e3'
.meas tran slope_mv_per_ps param='(long_difference_mv - short_difference_mv)/(8 + 8/3)'
.meas tran offset_ps param='long_difference_mv/slope_mv_per_ps - 8'
.meas tran trim_code param='offset_code'
.meas tran strobe_ns param='strobe_time*1e9'

.end
