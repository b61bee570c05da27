Vdd vdd 0 pwl(0 0 0.1n {vdd})

* four reference edges at 0.875 GHz, then the reference stops low
Vsource source 0 pwl(0 {vdd} 200p {vdd} 220p 0 771p 0 791p {vdd}
+ 1343p {vdd} 1363p 0 1914p 0 1934p {vdd} 2486p {vdd} 2506p 0 3057p 0 3077p {vdd}
+ 3629p {vdd} 3649p 0 4200p 0 4220p {vdd})
Rsource source ref_in 100
Xdriver 0 vdd ref_in ref INVx1_ASAP7_75t_R
Xmonitor ref lost vdd 0 ref_monitor
Xsync 0 vdd ref lost lost_qn DFFHQNx1_ASAP7_75t_R
Cref ref 0 {cwire}
Clost_qn lost_qn 0 {cwire}

* start from a supply ramp, as the loop run does
.options method=trap klu abstol=1e-10
