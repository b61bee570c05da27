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

* align falls in cycle 0, so rise 1 counts to 1
Valign alignsource 0 pwl(0 0 1700p 0 1720p {vdd})
Ralign alignsource alignin 100
Xalign vss vdd alignin align INVx1_ASAP7_75t_R

* static controls
Xlow vss vdd low TIELOx1_ASAP7_75t_R
Xhigh vss vdd high TIEHIx1_ASAP7_75t_R

* detector on the long cycle
Xbiaslong nbias_long vdd vss bias
Xwindowlong clk low low align low high low window_long selected_on_long mean_on_long resetb_long commonb_long strobe_long vdd vss cycle_window
Xintegratorlong window_long selected_on_long mean_on_long resetb_long commonb_long nbias_long low high selected_long mean_long vdd vss cycle_integrator
Xcomparelong strobe_long mean_long selected_long high low low low low low decision_long vdd vss strongarm

* detector on a short cycle
Xbiasshort nbias_short vdd vss bias
Xwindowshort clk low low align high high low window_short selected_on_short mean_on_short resetb_short commonb_short strobe_short vdd vss cycle_window
Xintegratorshort window_short selected_on_short mean_on_short resetb_short commonb_short nbias_short low high selected_short mean_short vdd vss cycle_integrator
Xcompareshort strobe_short mean_short selected_short high low low low low low decision_short vdd vss strongarm

.option method=trap
.tran 0.2p 10.6n 0 1p uic

* figures
.meas tran strobe_time when v(strobe_long)={vdd/2} rise=1
.meas tran selected_volts find v(selected_long) when v(strobe_long)={vdd/2} rise=1
.meas tran mean_volts find v(mean_long) when v(strobe_long)={vdd/2} rise=1
.meas tran long_volts find v(decision_long) at=10.5n
.meas tran short_volts find v(decision_short) at=10.5n
.meas tran short_selected find v(selected_short) when v(strobe_long)={vdd/2} rise=1
.meas tran short_mean find v(mean_short) when v(strobe_long)={vdd/2} rise=1
.meas tran decision_long param='long_volts > vdd/2 ? 1 : 0'
.meas tran decision_short param='short_volts > vdd/2 ? 1 : 0'
.meas tran swing_mv param='(vdd - selected_volts)*1e3'
.meas tran slope_mv_per_ps param='(mean_volts - selected_volts)*1e3/8'
.meas tran short_difference_mv param='(short_mean - short_selected)*1e3'
.meas tran strobe_ns param='strobe_time*1e9'

.end
