charge pump currents against vctrl and icp

Vdd vdd 0 {vdd}

* static controls
Xhigh 0 vdd high TIEHIx1_ASAP7_75t_R
Xlow 0 vdd low TIELOx1_ASAP7_75t_R

* pumps at 20 uA
Iicp_up_slow_20 icp_up_slow_20 0 20u
Vctrl_up_slow_20 vctrl_up_slow_20 0 0.25
Xup_slow_20 high low low high low low icp_up_slow_20 vctrl_up_slow_20 vdd 0 charge_pump
Iicp_dn_slow_20 icp_dn_slow_20 0 20u
Vctrl_dn_slow_20 vctrl_dn_slow_20 0 0.25
Xdn_slow_20 low high high low low low icp_dn_slow_20 vctrl_dn_slow_20 vdd 0 charge_pump
Iicp_up_fast_20 icp_up_fast_20 0 20u
Vctrl_up_fast_20 vctrl_up_fast_20 0 0.45
Xup_fast_20 high low low high low low icp_up_fast_20 vctrl_up_fast_20 vdd 0 charge_pump
Iicp_dn_fast_20 icp_dn_fast_20 0 20u
Vctrl_dn_fast_20 vctrl_dn_fast_20 0 0.45
Xdn_fast_20 low high high low low low icp_dn_fast_20 vctrl_dn_fast_20 vdd 0 charge_pump

* pumps at 60 uA
Iicp_up_slow_60 icp_up_slow_60 0 60u
Vctrl_up_slow_60 vctrl_up_slow_60 0 0.25
Xup_slow_60 high low low high low low icp_up_slow_60 vctrl_up_slow_60 vdd 0 charge_pump
Iicp_dn_slow_60 icp_dn_slow_60 0 60u
Vctrl_dn_slow_60 vctrl_dn_slow_60 0 0.25
Xdn_slow_60 low high high low low low icp_dn_slow_60 vctrl_dn_slow_60 vdd 0 charge_pump
Iicp_up_fast_60 icp_up_fast_60 0 60u
Vctrl_up_fast_60 vctrl_up_fast_60 0 0.45
Xup_fast_60 high low low high low low icp_up_fast_60 vctrl_up_fast_60 vdd 0 charge_pump
Iicp_dn_fast_60 icp_dn_fast_60 0 60u
Vctrl_dn_fast_60 vctrl_dn_fast_60 0 0.45
Xdn_fast_60 low high high low low low icp_dn_fast_60 vctrl_dn_fast_60 vdd 0 charge_pump

* pumps at 120 uA
Iicp_up_slow_120 icp_up_slow_120 0 120u
Vctrl_up_slow_120 vctrl_up_slow_120 0 0.25
Xup_slow_120 high low low high low low icp_up_slow_120 vctrl_up_slow_120 vdd 0 charge_pump
Iicp_dn_slow_120 icp_dn_slow_120 0 120u
Vctrl_dn_slow_120 vctrl_dn_slow_120 0 0.25
Xdn_slow_120 low high high low low low icp_dn_slow_120 vctrl_dn_slow_120 vdd 0 charge_pump
Iicp_up_fast_120 icp_up_fast_120 0 120u
Vctrl_up_fast_120 vctrl_up_fast_120 0 0.45
Xup_fast_120 high low low high low low icp_up_fast_120 vctrl_up_fast_120 vdd 0 charge_pump
Iicp_dn_fast_120 icp_dn_fast_120 0 120u
Vctrl_dn_fast_120 vctrl_dn_fast_120 0 0.45
Xdn_fast_120 low high high low low low icp_dn_fast_120 vctrl_dn_fast_120 vdd 0 charge_pump

* hold levels, pump idle and vctrl left free
Iicp_hold_slow icp_hold_slow 0 60u
Xhold_slow low high low high high low icp_hold_slow vctrl_hold_slow vdd 0 charge_pump
Iicp_hold_fast icp_hold_fast 0 60u
Xhold_fast low high low high low high icp_hold_fast vctrl_hold_fast vdd 0 charge_pump

Chigh high 0 {cwire}
Clow low 0 {cwire}

.option method=trap klu abstol=1e-10
.tran 1p 3n 0 1p

* currents settled, averaged over the last nanosecond
.meas tran up_slow_20 avg i(Vctrl_up_slow_20) from=2n to=3n
.meas tran dn_slow_20 avg i(Vctrl_dn_slow_20) from=2n to=3n
.meas tran up_fast_20 avg i(Vctrl_up_fast_20) from=2n to=3n
.meas tran dn_fast_20 avg i(Vctrl_dn_fast_20) from=2n to=3n
.meas tran up_slow_60 avg i(Vctrl_up_slow_60) from=2n to=3n
.meas tran dn_slow_60 avg i(Vctrl_dn_slow_60) from=2n to=3n
.meas tran up_fast_60 avg i(Vctrl_up_fast_60) from=2n to=3n
.meas tran dn_fast_60 avg i(Vctrl_dn_fast_60) from=2n to=3n
.meas tran up_slow_120 avg i(Vctrl_up_slow_120) from=2n to=3n
.meas tran dn_slow_120 avg i(Vctrl_dn_slow_120) from=2n to=3n
.meas tran up_fast_120 avg i(Vctrl_up_fast_120) from=2n to=3n
.meas tran dn_fast_120 avg i(Vctrl_dn_fast_120) from=2n to=3n

* in microamps
.meas tran up_ua_slow_20 param='up_slow_20*1e6'
.meas tran dn_ua_slow_20 param='-dn_slow_20*1e6'
.meas tran up_ua_fast_20 param='up_fast_20*1e6'
.meas tran dn_ua_fast_20 param='-dn_fast_20*1e6'
.meas tran up_ua_slow_60 param='up_slow_60*1e6'
.meas tran dn_ua_slow_60 param='-dn_slow_60*1e6'
.meas tran up_ua_fast_60 param='up_fast_60*1e6'
.meas tran dn_ua_fast_60 param='-dn_fast_60*1e6'
.meas tran up_ua_slow_120 param='up_slow_120*1e6'
.meas tran dn_ua_slow_120 param='-dn_slow_120*1e6'
.meas tran up_ua_fast_120 param='up_fast_120*1e6'
.meas tran dn_ua_fast_120 param='-dn_fast_120*1e6'

* mismatch against the mean of up and down
.meas tran mismatch_slow_20 param='200*abs(up_slow_20+dn_slow_20)/(up_slow_20-dn_slow_20)'
.meas tran mismatch_fast_20 param='200*abs(up_fast_20+dn_fast_20)/(up_fast_20-dn_fast_20)'
.meas tran mismatch_slow_60 param='200*abs(up_slow_60+dn_slow_60)/(up_slow_60-dn_slow_60)'
.meas tran mismatch_fast_60 param='200*abs(up_fast_60+dn_fast_60)/(up_fast_60-dn_fast_60)'
.meas tran mismatch_slow_120 param='200*abs(up_slow_120+dn_slow_120)/(up_slow_120-dn_slow_120)'
.meas tran mismatch_fast_120 param='200*abs(up_fast_120+dn_fast_120)/(up_fast_120-dn_fast_120)'
.meas tran mismatch_max_pct param='max(max(max(mismatch_slow_20, mismatch_fast_20), max(mismatch_slow_60, mismatch_fast_60)), max(mismatch_slow_120, mismatch_fast_120))'

* tracking of icp, worst of up and down
.meas tran error_slow_20 param='max(abs(up_slow_20/20u-1), abs(dn_slow_20/20u+1))'
.meas tran error_fast_20 param='max(abs(up_fast_20/20u-1), abs(dn_fast_20/20u+1))'
.meas tran error_slow_60 param='max(abs(up_slow_60/60u-1), abs(dn_slow_60/60u+1))'
.meas tran error_fast_60 param='max(abs(up_fast_60/60u-1), abs(dn_fast_60/60u+1))'
.meas tran error_slow_120 param='max(abs(up_slow_120/120u-1), abs(dn_slow_120/120u+1))'
.meas tran error_fast_120 param='max(abs(up_fast_120/120u-1), abs(dn_fast_120/120u+1))'
.meas tran icp_error_max_pct param='100*max(max(max(error_slow_20, error_fast_20), max(error_slow_60, error_fast_60)), max(error_slow_120, error_fast_120))'

.meas tran hold_slow_v avg v(vctrl_hold_slow) from=2n to=3n
.meas tran hold_fast_v avg v(vctrl_hold_fast) from=2n to=3n

.end
