reference monitor with the reference running and stopped

Vdd vdd 0 pwl(0 0 0.1n {vdd})

* 0.875 GHz, 40% duty, stops low at 7.6 ns and returns at 14 ns
Vlow low_src 0 pulse({vdd} 0 200p 20p 20p 437.1p 1142.857p)
Vlow_stop low_stop 0 pwl(0 0 7.6n 0 7.62n {vdd} 14.0n {vdd} 14.02n 0)
Xlow_driver 0 vdd low_src low_stop ref_low NOR2xp33_ASAP7_75t_R
Xlow ref_low lost_low vdd 0 ref_monitor
Xlow_sync 0 vdd ref_low lost_low lost_low_qn DFFHQNx1_ASAP7_75t_R

* 0.875 GHz, 60% duty, stops high at 7.1 ns
Vhigh high_src 0 pulse({vdd} 0 200p 20p 20p 665.7p 1142.857p)
Vhigh_run high_run 0 pwl(0 {vdd} 7.1n {vdd} 7.12n 0)
Xhigh_driver 0 vdd high_src high_run ref_high NAND2xp5_ASAP7_75t_R
Xhigh ref_high lost_high vdd 0 ref_monitor
Xhigh_sync 0 vdd ref_high lost_high lost_high_qn DFFHQNx1_ASAP7_75t_R

* wire loads on the nets of the kit cells and sources
Cref_low ref_low 0 {cwire}
Clost_low_qn lost_low_qn 0 {cwire}
Cref_high ref_high 0 {cwire}
Clost_high_qn lost_high_qn 0 {cwire}

* start from a supply ramp, as the loop run does
.option method=trap klu abstol=1e-10
.tran 0.5p 15n 0 1p uic

* trip after the last edge
.meas tran last_low when v(ref_low)='vdd/2' rise=7
.meas tran trip_low when v(lost_low)='vdd/2' rise=1 from=7n
.meas tran trip_ns param='(trip_low-last_low)*1e9'
.meas tran last_high when v(ref_high)='vdd/2' rise=7
.meas tran trip_high when v(lost_high)='vdd/2' rise=1 from=7n
.meas tran trip_high_ns param='(trip_high-last_high)*1e9'

* lost while the reference runs, once the comparator's bias has started
.meas tran run_low max v(lost_low) from=3n to=7n
.meas tran run_high max v(lost_high) from=3n to=7n
.meas tran false_trips param='(run_low > vdd/2) + (run_high > vdd/2)'

* cleared by the returning edge
.meas tran back_low find v(lost_low) at=14.8n
.meas tran cleared param='back_low < vdd/2'

.end
