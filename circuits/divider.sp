.subckt divider ref rstb clk_logic count1 count0 vdd vss

* reset polarity
* one fin, drives four reset gates
Nreset_p reset rstb vdd vdd pmos_rvt nfin=1
* one fin, drives four reset gates
Nreset_n reset rstb vss vss nmos_rvt nfin=1

* first toggle, clocked by ref
* one fin, input stage
Nfirst_in_p first_in_m state0 vdd vdd pmos_rvt nfin=1
* one fin, input stage
Nfirst_clock_p first_sample ref first_in_m vdd pmos_rvt nfin=1
* one fin, input stage
Nfirst_in_n first_sample state0 vss vss nmos_rvt nfin=1
* one fin, precharge
Nfirst_reset_p first_pre_m reset vdd vdd pmos_rvt nfin=1
* one fin, precharge
Nfirst_pre_p first_eval ref first_pre_m vdd pmos_rvt nfin=1
* one fin, evaluate stack
Nfirst_eval_n first_eval first_sample first_eval_m vss nmos_rvt nfin=1
* one fin, evaluate stack
Nfirst_clock_n first_eval_m ref vss vss nmos_rvt nfin=1
* one fin, holds the evaluate node low in reset
Nfirst_reset_n first_eval reset vss vss nmos_rvt nfin=1
* two fins, drives the second toggle's clock
Nfirst_out_p state0 first_eval vdd vdd pmos_rvt nfin=2
* two fins, output stack
Nfirst_out_clock_n state0 ref first_out_m vss nmos_rvt nfin=2
* two fins, output stack
Nfirst_out_n first_out_m first_eval vss vss nmos_rvt nfin=2

* second toggle, clocked by the first
* one fin, input stage
Nsecond_in_p second_in_m state1 vdd vdd pmos_rvt nfin=1
* one fin, input stage
Nsecond_clock_p second_sample state0 second_in_m vdd pmos_rvt nfin=1
* one fin, input stage
Nsecond_in_n second_sample state1 vss vss nmos_rvt nfin=1
* one fin, precharge
Nsecond_reset_p second_pre_m reset vdd vdd pmos_rvt nfin=1
* one fin, precharge
Nsecond_pre_p second_eval state0 second_pre_m vdd pmos_rvt nfin=1
* one fin, evaluate stack
Nsecond_eval_n second_eval second_sample second_eval_m vss nmos_rvt nfin=1
* one fin, evaluate stack
Nsecond_clock_n second_eval_m state0 vss vss nmos_rvt nfin=1
* one fin, holds the evaluate node low in reset
Nsecond_reset_n second_eval reset vss vss nmos_rvt nfin=1
* one fin, light load
Nsecond_out_p state1 second_eval vdd vdd pmos_rvt nfin=1
* one fin, output stack
Nsecond_out_clock_n state1 state0 second_out_m vss nmos_rvt nfin=1
* one fin, output stack
Nsecond_out_n second_out_m second_eval vss vss nmos_rvt nfin=1

* outputs
* three fins, like a unit kit inverter
Ncount0_p count0 state0 vdd vdd pmos_rvt nfin=3
* three fins, like a unit kit inverter
Ncount0_n count0 state0 vss vss nmos_rvt nfin=3
* three fins, like a unit kit inverter
Ncount1_p count1 state1 vdd vdd pmos_rvt nfin=3
* three fins, like a unit kit inverter
Ncount1_n count1 state1 vss vss nmos_rvt nfin=3
* six fins, drives the logic's clock tree
Nclock_p clk_logic count1 vdd vdd pmos_rvt nfin=6
* six fins, drives the logic's clock tree
Nclock_n clk_logic count1 vss vss nmos_rvt nfin=6

* wire loads
Creset reset vss {cwire}
Cfirst_in_m first_in_m vss {cwire}
Cfirst_sample first_sample vss {cwire}
Cfirst_pre_m first_pre_m vss {cwire}
Cfirst_eval first_eval vss {cwire}
Cfirst_eval_m first_eval_m vss {cwire}
Cfirst_out_m first_out_m vss {cwire}
Cstate0 state0 vss {cwire}
Csecond_in_m second_in_m vss {cwire}
Csecond_sample second_sample vss {cwire}
Csecond_pre_m second_pre_m vss {cwire}
Csecond_eval second_eval vss {cwire}
Csecond_eval_m second_eval_m vss {cwire}
Csecond_out_m second_out_m vss {cwire}
Cstate1 state1 vss {cwire}
Ccount0 count0 vss {cwire}
Ccount1 count1 vss {cwire}
Cclk_logic clk_logic vss {cwire}
.ends divider
