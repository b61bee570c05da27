.subckt ref_buffer ref en out copy vdd vss

* enable retimed while ref is low
Xretime vss vdd ref en enable_held DLLx1_ASAP7_75t_R
Cenable_held enable_held vss {cwire}

* launch gate
Xlaunch vss vdd enable_held ref out AND2x2_ASAP7_75t_R
Cout out vss {cwire}

* gate copy
Xtie vss vdd enable_tied TIEHIx1_ASAP7_75t_R
Cenable_tied enable_tied vss {cwire}
Xcopy vss vdd enable_tied ref copy AND2x2_ASAP7_75t_R
Ccopy copy vss {cwire}

* first stage replica
* the copy also drives the gates of one delay stage, because the launch gate carries the first stage beside its dummy sense buffer.
* 8 fins, as the stage pull-up
Nreplica_p replica copy vdd vdd pmos_rvt nfin=8
* 8 fins, as the stage pull-down
Nreplica_n replica copy vss vss nmos_rvt nfin=8
Creplica replica vss {cwire}
.ends
