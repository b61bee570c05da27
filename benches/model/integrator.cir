Vdd vdd 0 {vdd}

* range 1, window and steering from kit inverters
Xhigh 0 vdd 0 high INVx1_ASAP7_75t_R
Xlow 0 vdd vdd low INVx1_ASAP7_75t_R
Chigh high 0 {cwire}
Clow low 0 {cwire}
Xbias nbias vdd 0 bias

* precharge until 300 ps, then four windows onto selected and four onto mean, 400 ps apart
Vresetb_source resetb_source 0 pwl(0 {vdd} 280p {vdd} 300p 0)
Vselected_source selected_source 0 pwl(0 {vdd} 380p {vdd} 400p 0 1960p 0 1980p {vdd})
Vmean_source mean_source 0 pwl(0 {vdd} 2020p {vdd} 2040p 0 3600p 0 3620p {vdd})
Xresetb 0 vdd resetb_source resetb INVx1_ASAP7_75t_R
Xsteer_selected 0 vdd selected_source steer_selected INVx1_ASAP7_75t_R
Xsteer_selectedb 0 vdd steer_selected steer_selectedb INVx1_ASAP7_75t_R
Xsteer_mean 0 vdd mean_source steer_mean INVx1_ASAP7_75t_R
Xsteer_meanb 0 vdd steer_mean steer_meanb INVx1_ASAP7_75t_R
Cresetb resetb 0 {cwire}
Csteer_selected steer_selected 0 {cwire}
Csteer_selectedb steer_selectedb 0 {cwire}
Csteer_mean steer_mean 0 {cwire}
Csteer_meanb steer_meanb 0 {cwire}

* long: selected windows 210 ps and mean windows 200 ps; short: the other way round
Xwindow_long 0 vdd long_source window_long INVx1_ASAP7_75t_R
Xwindow_short 0 vdd short_source window_short INVx1_ASAP7_75t_R
Cwindow_long window_long 0 {cwire}
Cwindow_short window_short 0 {cwire}
Vlong_source long_source 0 pwl(0 {vdd} 500p {vdd} 520p 0 710p 0 730p {vdd} 900p {vdd} 920p 0 1110p 0 1130p {vdd}
+ 1300p {vdd} 1320p 0 1510p 0 1530p {vdd} 1700p {vdd} 1720p 0 1910p 0 1930p {vdd} 2100p {vdd} 2120p 0 2300p 0 2320p {vdd}
+ 2500p {vdd} 2520p 0 2700p 0 2720p {vdd} 2900p {vdd} 2920p 0 3100p 0 3120p {vdd} 3300p {vdd} 3320p 0 3500p 0 3520p {vdd})
Vshort_source short_source 0 pwl(0 {vdd} 500p {vdd} 520p 0 700p 0 720p {vdd} 900p {vdd} 920p 0 1100p 0 1120p {vdd}
+ 1300p {vdd} 1320p 0 1500p 0 1520p {vdd} 1700p {vdd} 1720p 0 1900p 0 1920p {vdd} 2100p {vdd} 2120p 0 2310p 0 2330p {vdd}
+ 2500p {vdd} 2520p 0 2710p 0 2730p {vdd} 2900p {vdd} 2920p 0 3110p 0 3130p {vdd} 3300p {vdd} 3320p 0 3510p 0 3530p {vdd})
Xlong window_long steer_selected steer_selectedb steer_mean steer_meanb resetb nbias low high selected_long mean_long vdd 0 cycle_integrator
Xshort window_short steer_selected steer_selectedb steer_mean steer_meanb resetb nbias low high selected_short mean_short vdd 0 cycle_integrator

* 10 Gohm on every node lets the operating point converge at ff and -40 C
.options method=trap klu abstol=1e-12 rshunt=1e10
