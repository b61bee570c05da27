Vdd vdd 0 {vdd}

* pump idle
Xhigh 0 vdd 0 high INVx1_ASAP7_75t_R
Xlow 0 vdd vdd low INVx1_ASAP7_75t_R
Chigh high 0 {cwire}
Clow low 0 {cwire}

* hold commands through kit inverters: slow from the start, fast from 60 ns, slow again from 120 ns
Vslow_source slow_source 0 pwl(0 0 60n 0 60.02n {vdd} 120n {vdd} 120.02n 0)
Vfast_source fast_source 0 pwl(0 {vdd} 60n {vdd} 60.02n 0 120n 0 120.02n {vdd})
Rslow_source slow_source slow_in 100
Rfast_source fast_source fast_in 100
Xslow 0 vdd slow_in hold_slow INVx1_ASAP7_75t_R
Xfast 0 vdd fast_in hold_fast INVx1_ASAP7_75t_R
Chold_slow hold_slow 0 {cwire}
Chold_fast hold_fast 0 {cwire}

* pump and line bias on vctrl as in the loop
Xbias vctrl vbn vbp icp vdd 0 line_bias
Xpump low high low high hold_slow hold_fast icp vctrl vdd 0 charge_pump
Cvbn vbn 0 {cwire}
Cvbp vbp 0 {cwire}

.options method=trap klu abstol=1e-12
