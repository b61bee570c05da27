Vdd vdd 0 {vdd}

* static controls
Xhigh 0 vdd 0 high INVx1_ASAP7_75t_R
Xlow 0 vdd vdd low INVx1_ASAP7_75t_R
Chigh high 0 {cwire}
Clow low 0 {cwire}

* vctrl, swept
Vctrl vctrl 0 0.35

* pump held up, its current set by its own line bias
Xbias_up vctrl vbn_up vbp_up icp_up vdd 0 line_bias
Xup high low low high low low icp_up up_out vdd 0 charge_pump
Vup_meter up_out vctrl 0

* pump held down
Xbias_down vctrl vbn_down vbp_down icp_down vdd 0 line_bias
Xdown low high high low low low icp_down down_out vdd 0 charge_pump
Vdown_meter down_out vctrl 0

* idle pump, line bias on the same node as in the loop
Xbias_idle idle vbn_idle vbp_idle icp_idle vdd 0 line_bias
Xidle low high low high low low icp_idle idle vdd 0 charge_pump
Vidle idle 0 dc 0.35 ac 1

Cvbn_up vbn_up 0 {cwire}
Cvbp_up vbp_up 0 {cwire}
Cvbn_down vbn_down 0 {cwire}
Cvbp_down vbp_down 0 {cwire}
Cvbn_idle vbn_idle 0 {cwire}
Cvbp_idle vbp_idle 0 {cwire}
Cup_out up_out 0 {cwire}
Cdown_out down_out 0 {cwire}

* 10 Gohm on every node lets the operating point converge at ff and -40 C
.options klu abstol=1e-12 rshunt=1e10
