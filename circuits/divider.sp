.subckt divider ref rstb clk_logic count1 count0 vdd vss

* ripple toggles
Xfirst vss vdd ref state0 rstb vdd state0 DFFASRHQNx1_ASAP7_75t_R
Xsecond vss vdd state0 state1 rstb vdd state1 DFFASRHQNx1_ASAP7_75t_R

* outputs
* three fins, like a unit kit inverter
Ncount0p count0 state0 vdd vdd pmos_rvt nfin=3
* three fins, like a unit kit inverter
Ncount0n count0 state0 vss vss nmos_rvt nfin=3
* three fins, like a unit kit inverter
Ncount1p count1 state1 vdd vdd pmos_rvt nfin=3
* three fins, like a unit kit inverter
Ncount1n count1 state1 vss vss nmos_rvt nfin=3
* six fins, drives the logic's clock tree
Nclockp clk_logic count1 vdd vdd pmos_rvt nfin=6
* six fins, drives the logic's clock tree
Nclockn clk_logic count1 vss vss nmos_rvt nfin=6

* wire loads
Cstate0 state0 vss {cwire}
Cstate1 state1 vss {cwire}
Ccount0 count0 vss {cwire}
Ccount1 count1 vss {cwire}
Cclk_logic clk_logic vss {cwire}
.ends divider
