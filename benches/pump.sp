charge pump currents against vctrl

Vdd vdd 0 {vdd}

* static controls
Xhigh 0 vdd high TIEHIx1_ASAP7_75t_R
Xlow 0 vdd low TIELOx1_ASAP7_75t_R

* pumps at 15 uA
Iicp_up_slow icp_up_slow 0 15u
Vctrl_up_slow vctrl_up_slow 0 0.25
Xup_slow high low low high low low icp_up_slow vctrl_up_slow vdd 0 charge_pump
Iicp_dn_slow icp_dn_slow 0 15u
Vctrl_dn_slow vctrl_dn_slow 0 0.25
Xdn_slow low high high low low low icp_dn_slow vctrl_dn_slow vdd 0 charge_pump
Iicp_up_middle icp_up_middle 0 15u
Vctrl_up_middle vctrl_up_middle 0 0.35
Xup_middle high low low high low low icp_up_middle vctrl_up_middle vdd 0 charge_pump
Iicp_dn_middle icp_dn_middle 0 15u
Vctrl_dn_middle vctrl_dn_middle 0 0.35
Xdn_middle low high high low low low icp_dn_middle vctrl_dn_middle vdd 0 charge_pump
Iicp_up_fast icp_up_fast 0 15u
Vctrl_up_fast vctrl_up_fast 0 0.45
Xup_fast high low low high low low icp_up_fast vctrl_up_fast vdd 0 charge_pump
Iicp_dn_fast icp_dn_fast 0 15u
Vctrl_dn_fast vctrl_dn_fast 0 0.45
Xdn_fast low high high low low low icp_dn_fast vctrl_dn_fast vdd 0 charge_pump

* pumps at 5 uA
Iicp_up_slow_5 icp_up_slow_5 0 5u
Vctrl_up_slow_5 vctrl_up_slow_5 0 0.25
Xup_slow_5 high low low high low low icp_up_slow_5 vctrl_up_slow_5 vdd 0 charge_pump
Iicp_dn_slow_5 icp_dn_slow_5 0 5u
Vctrl_dn_slow_5 vctrl_dn_slow_5 0 0.25
Xdn_slow_5 low high high low low low icp_dn_slow_5 vctrl_dn_slow_5 vdd 0 charge_pump
Iicp_up_middle_5 icp_up_middle_5 0 5u
Vctrl_up_middle_5 vctrl_up_middle_5 0 0.35
Xup_middle_5 high low low high low low icp_up_middle_5 vctrl_up_middle_5 vdd 0 charge_pump
Iicp_dn_middle_5 icp_dn_middle_5 0 5u
Vctrl_dn_middle_5 vctrl_dn_middle_5 0 0.35
Xdn_middle_5 low high high low low low icp_dn_middle_5 vctrl_dn_middle_5 vdd 0 charge_pump
Iicp_up_fast_5 icp_up_fast_5 0 5u
Vctrl_up_fast_5 vctrl_up_fast_5 0 0.45
Xup_fast_5 high low low high low low icp_up_fast_5 vctrl_up_fast_5 vdd 0 charge_pump
Iicp_dn_fast_5 icp_dn_fast_5 0 5u
Vctrl_dn_fast_5 vctrl_dn_fast_5 0 0.45
Xdn_fast_5 low high high low low low icp_dn_fast_5 vctrl_dn_fast_5 vdd 0 charge_pump

* pumps at 30 uA
Iicp_up_slow_30 icp_up_slow_30 0 30u
Vctrl_up_slow_30 vctrl_up_slow_30 0 0.25
Xup_slow_30 high low low high low low icp_up_slow_30 vctrl_up_slow_30 vdd 0 charge_pump
Iicp_dn_slow_30 icp_dn_slow_30 0 30u
Vctrl_dn_slow_30 vctrl_dn_slow_30 0 0.25
Xdn_slow_30 low high high low low low icp_dn_slow_30 vctrl_dn_slow_30 vdd 0 charge_pump
Iicp_up_middle_30 icp_up_middle_30 0 30u
Vctrl_up_middle_30 vctrl_up_middle_30 0 0.35
Xup_middle_30 high low low high low low icp_up_middle_30 vctrl_up_middle_30 vdd 0 charge_pump
Iicp_dn_middle_30 icp_dn_middle_30 0 30u
Vctrl_dn_middle_30 vctrl_dn_middle_30 0 0.35
Xdn_middle_30 low high high low low low icp_dn_middle_30 vctrl_dn_middle_30 vdd 0 charge_pump
Iicp_up_fast_30 icp_up_fast_30 0 30u
Vctrl_up_fast_30 vctrl_up_fast_30 0 0.45
Xup_fast_30 high low low high low low icp_up_fast_30 vctrl_up_fast_30 vdd 0 charge_pump
Iicp_dn_fast_30 icp_dn_fast_30 0 30u
Vctrl_dn_fast_30 vctrl_dn_fast_30 0 0.45
Xdn_fast_30 low high high low low low icp_dn_fast_30 vctrl_dn_fast_30 vdd 0 charge_pump

* hold levels, pump idle and vctrl left free
Iicp_hold_slow icp_hold_slow 0 15u
Xhold_slow low high low high high low icp_hold_slow vctrl_hold_slow vdd 0 charge_pump
Iicp_hold_fast icp_hold_fast 0 15u
Xhold_fast low high low high low high icp_hold_fast vctrl_hold_fast vdd 0 charge_pump

Cload_high high 0 {cwire}
Cload_low low 0 {cwire}

.option method=trap
.tran 1p 2n 0 1p

* currents at the operating point, averaged
.meas tran upslow avg i(Vctrl_up_slow) from=1n to=2n
.meas tran dnslow avg i(Vctrl_dn_slow) from=1n to=2n
.meas tran upmiddle avg i(Vctrl_up_middle) from=1n to=2n
.meas tran dnmiddle avg i(Vctrl_dn_middle) from=1n to=2n
.meas tran upfast avg i(Vctrl_up_fast) from=1n to=2n
.meas tran dnfast avg i(Vctrl_dn_fast) from=1n to=2n
.meas tran upslow_5 avg i(Vctrl_up_slow_5) from=1n to=2n
.meas tran dnslow_5 avg i(Vctrl_dn_slow_5) from=1n to=2n
.meas tran upmiddle_5 avg i(Vctrl_up_middle_5) from=1n to=2n
.meas tran dnmiddle_5 avg i(Vctrl_dn_middle_5) from=1n to=2n
.meas tran upfast_5 avg i(Vctrl_up_fast_5) from=1n to=2n
.meas tran dnfast_5 avg i(Vctrl_dn_fast_5) from=1n to=2n
.meas tran upslow_30 avg i(Vctrl_up_slow_30) from=1n to=2n
.meas tran dnslow_30 avg i(Vctrl_dn_slow_30) from=1n to=2n
.meas tran upmiddle_30 avg i(Vctrl_up_middle_30) from=1n to=2n
.meas tran dnmiddle_30 avg i(Vctrl_dn_middle_30) from=1n to=2n
.meas tran upfast_30 avg i(Vctrl_up_fast_30) from=1n to=2n
.meas tran dnfast_30 avg i(Vctrl_dn_fast_30) from=1n to=2n

.meas tran up_ua_slow param='upslow*1e6'
.meas tran dn_ua_slow param='-dnslow*1e6'
.meas tran up_ua_fast param='upfast*1e6'
.meas tran dn_ua_fast param='-dnfast*1e6'
.meas tran up_ua_middle param='upmiddle*1e6'
.meas tran dn_ua_middle param='-dnmiddle*1e6'

.meas tran mismatch_max_pct param='200*max(max(abs(upslow+dnslow)/(upslow-dnslow), abs(upmiddle+dnmiddle)/(upmiddle-dnmiddle)), abs(upfast+dnfast)/(upfast-dnfast))'
.meas tran mismatch_5ua_max_pct param='200*max(max(abs(upslow_5+dnslow_5)/(upslow_5-dnslow_5), abs(upmiddle_5+dnmiddle_5)/(upmiddle_5-dnmiddle_5)), abs(upfast_5+dnfast_5)/(upfast_5-dnfast_5))'
.meas tran mismatch_30ua_max_pct param='200*max(max(abs(upslow_30+dnslow_30)/(upslow_30-dnslow_30), abs(upmiddle_30+dnmiddle_30)/(upmiddle_30-dnmiddle_30)), abs(upfast_30+dnfast_30)/(upfast_30-dnfast_30))'

.meas tran hold_slow_v avg v(vctrl_hold_slow) from=1n to=2n
.meas tran hold_fast_v avg v(vctrl_hold_fast) from=1n to=2n

.end
