charge pump currents against vctrl and icp

Vdd vdd 0 {vdd}

* static controls
* kit inverters in place of tie cells, whose floating inner gate stalls the first time point next to the hold reference
Vhigh_source high_source 0 0
Vlow_source low_source 0 {vdd}
Xhigh 0 vdd high_source high INVx1_ASAP7_75t_R
Xlow 0 vdd low_source low INVx1_ASAP7_75t_R

* pumps at 20 uA, the reference at 108/32 of it
Iicp_up_slow_20 icp_up_slow_20 0 67.5u
Vctrl_up_slow_20 vctrl_up_slow_20 0 0.25
Xup_slow_20 high low low high low low icp_up_slow_20 vctrl_up_slow_20 vdd 0 charge_pump
Iicp_dn_slow_20 icp_dn_slow_20 0 67.5u
Vctrl_dn_slow_20 vctrl_dn_slow_20 0 0.25
Xdn_slow_20 low high high low low low icp_dn_slow_20 vctrl_dn_slow_20 vdd 0 charge_pump
Iicp_up_fast_20 icp_up_fast_20 0 67.5u
Vctrl_up_fast_20 vctrl_up_fast_20 0 0.45
Xup_fast_20 high low low high low low icp_up_fast_20 vctrl_up_fast_20 vdd 0 charge_pump
Iicp_dn_fast_20 icp_dn_fast_20 0 67.5u
Vctrl_dn_fast_20 vctrl_dn_fast_20 0 0.45
Xdn_fast_20 low high high low low low icp_dn_fast_20 vctrl_dn_fast_20 vdd 0 charge_pump

* pumps at 60 uA, the reference at 108/32 of it
Iicp_up_slow_60 icp_up_slow_60 0 202.5u
Vctrl_up_slow_60 vctrl_up_slow_60 0 0.25
Xup_slow_60 high low low high low low icp_up_slow_60 vctrl_up_slow_60 vdd 0 charge_pump
Iicp_dn_slow_60 icp_dn_slow_60 0 202.5u
Vctrl_dn_slow_60 vctrl_dn_slow_60 0 0.25
Xdn_slow_60 low high high low low low icp_dn_slow_60 vctrl_dn_slow_60 vdd 0 charge_pump
Iicp_up_fast_60 icp_up_fast_60 0 202.5u
Vctrl_up_fast_60 vctrl_up_fast_60 0 0.45
Xup_fast_60 high low low high low low icp_up_fast_60 vctrl_up_fast_60 vdd 0 charge_pump
Iicp_dn_fast_60 icp_dn_fast_60 0 202.5u
Vctrl_dn_fast_60 vctrl_dn_fast_60 0 0.45
Xdn_fast_60 low high high low low low icp_dn_fast_60 vctrl_dn_fast_60 vdd 0 charge_pump

* pumps at 120 uA, the reference at 108/32 of it
Iicp_up_slow_120 icp_up_slow_120 0 405u
Vctrl_up_slow_120 vctrl_up_slow_120 0 0.25
Xup_slow_120 high low low high low low icp_up_slow_120 vctrl_up_slow_120 vdd 0 charge_pump
Iicp_dn_slow_120 icp_dn_slow_120 0 405u
Vctrl_dn_slow_120 vctrl_dn_slow_120 0 0.25
Xdn_slow_120 low high high low low low icp_dn_slow_120 vctrl_dn_slow_120 vdd 0 charge_pump
Iicp_up_fast_120 icp_up_fast_120 0 405u
Vctrl_up_fast_120 vctrl_up_fast_120 0 0.45
Xup_fast_120 high low low high low low icp_up_fast_120 vctrl_up_fast_120 vdd 0 charge_pump
Iicp_dn_fast_120 icp_dn_fast_120 0 405u
Vctrl_dn_fast_120 vctrl_dn_fast_120 0 0.45
Xdn_fast_120 low high high low low low icp_dn_fast_120 vctrl_dn_fast_120 vdd 0 charge_pump

* hold levels, pump idle and vctrl left free
Iicp_hold_slow icp_hold_slow 0 202.5u
Xhold_slow low high low high high low icp_hold_slow vctrl_hold_slow vdd 0 charge_pump
Iicp_hold_fast icp_hold_fast 0 202.5u
Xhold_fast low high low high low high icp_hold_fast vctrl_hold_fast vdd 0 charge_pump

* hold levels at both ends of the supply range
Vdd_low vdd_low 0 0.665
Xhigh_low 0 vdd_low 0 high_low INVx1_ASAP7_75t_R
Xlow_low 0 vdd_low vdd_low low_low INVx1_ASAP7_75t_R
Iicp_fast_low icp_fast_low 0 202.5u
Xfast_low low_low high_low low_low high_low low_low high_low icp_fast_low vctrl_fast_low vdd_low 0 charge_pump
Iicp_slow_low icp_slow_low 0 202.5u
Xslow_low low_low high_low low_low high_low high_low low_low icp_slow_low vctrl_slow_low vdd_low 0 charge_pump
Vdd_high vdd_high 0 0.735
Xhigh_high 0 vdd_high 0 high_high INVx1_ASAP7_75t_R
Xlow_high 0 vdd_high vdd_high low_high INVx1_ASAP7_75t_R
Iicp_fast_high icp_fast_high 0 202.5u
Xfast_high low_high high_high low_high high_high low_high high_high icp_fast_high vctrl_fast_high vdd_high 0 charge_pump
Iicp_slow_high icp_slow_high 0 202.5u
Xslow_high low_high high_high low_high high_high high_high low_high icp_slow_high vctrl_slow_high vdd_high 0 charge_pump

* hold change, slow level to fast at 4 ns and back at 19 ns
Vhold_fast_source hold_fast_source 0 pwl(0 {vdd} 4n {vdd} 4.02n 0 19n 0 19.02n {vdd})
Xhold_fast_inverter 0 vdd hold_fast_source hold_fast_step INVx1_ASAP7_75t_R
Xhold_slow_inverter 0 vdd hold_fast_step hold_slow_step INVx1_ASAP7_75t_R
Iicp_step icp_step 0 202.5u
Xstep low high low high hold_slow_step hold_fast_step icp_step vctrl_step vdd 0 charge_pump

Chigh high 0 {cwire}
Clow low 0 {cwire}
Chigh_low high_low 0 {cwire}
Clow_low low_low 0 {cwire}
Chigh_high high_high 0 {cwire}
Clow_high low_high 0 {cwire}
Chold_fast_step hold_fast_step 0 {cwire}
Chold_slow_step hold_slow_step 0 {cwire}

* a 10 ps step keeps the 34 ns run for the hold steps short, and every current is averaged at dc
* the hold reference also rests at zero current, and the 10 Gohm shunt on every node lets its operating point converge
.option method=trap klu abstol=1e-10 rshunt=1e10
.tran 1p 34n 0 10p

* currents settled, averaged from 2 to 3 ns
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

* hold levels against the supply
.meas tran hold_fast_665_v avg v(vctrl_fast_low) from=2n to=3n
.meas tran hold_fast_735_v avg v(vctrl_fast_high) from=2n to=3n
.meas tran hold_slow_665_v avg v(vctrl_slow_low) from=2n to=3n
.meas tran hold_slow_735_v avg v(vctrl_slow_high) from=2n to=3n
.meas tran hold_fast_supply_mv param='1000*(hold_fast_735_v-hold_fast_665_v)'
.meas tran hold_slow_supply_mv param='1000*(hold_slow_735_v-hold_slow_665_v)'

* hold settling, time constant from two samples 2 and 8 ns after each step
.meas tran step_fast_early find v(vctrl_step) at=6n
.meas tran step_fast_late find v(vctrl_step) at=12n
.meas tran step_slow_early find v(vctrl_step) at=21n
.meas tran step_slow_late find v(vctrl_step) at=27n
.meas tran hold_fast_tau_ns param='6/ln((hold_fast_v-step_fast_early)/(hold_fast_v-step_fast_late))'
.meas tran hold_slow_tau_ns param='6/ln((hold_slow_v-step_slow_early)/(hold_slow_v-step_slow_late))'

.end
