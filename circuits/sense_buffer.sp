.subckt sense_buffer in out vdd vss

* input inverter
* 2 fins, light load on the tap
Nfirst_p middle in vdd vdd pmos_rvt nfin=2
* 2 fins, light load on the tap
Nfirst_n middle in vss vss nmos_rvt nfin=2
Cmiddle middle vss {cwire}

* output inverter
* 4 fins, drives pfd, race and lock
Nsecond_p out middle vdd vdd pmos_rvt nfin=4
* 4 fins, drives pfd, race and lock
Nsecond_n out middle vss vss nmos_rvt nfin=4
Cout out vss {cwire}
.ends
