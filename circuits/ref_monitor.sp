.subckt ref_monitor ref lost vdd vss

* edge pulse
* one fin, long gate for a wide pulse
Npulse_d1p pulse_d1 ref vdd vdd pmos_rvt nfin=1 l=40n
* one fin, long gate for a wide pulse
Npulse_d1n pulse_d1 ref vss vss nmos_rvt nfin=1 l=40n
* one fin, long gate for a wide pulse
Npulse_d2p pulse_d2 pulse_d1 vdd vdd pmos_rvt nfin=1 l=40n
* one fin, long gate for a wide pulse
Npulse_d2n pulse_d2 pulse_d1 vss vss nmos_rvt nfin=1 l=40n
* one fin, long gate for a wide pulse
Npulse_d3p pulse_d3 pulse_d2 vdd vdd pmos_rvt nfin=1 l=40n
* one fin, long gate for a wide pulse
Npulse_d3n pulse_d3 pulse_d2 vss vss nmos_rvt nfin=1 l=40n
* one fin, long gate for a wide pulse
Npulse_d4p pulse_d4 pulse_d3 vdd vdd pmos_rvt nfin=1 l=40n
* one fin, long gate for a wide pulse
Npulse_d4n pulse_d4 pulse_d3 vss vss nmos_rvt nfin=1 l=40n
* one fin, long gate for a wide pulse
Npulse_d5p pulse_d5 pulse_d4 vdd vdd pmos_rvt nfin=1 l=40n
* one fin, long gate for a wide pulse
Npulse_d5n pulse_d5 pulse_d4 vss vss nmos_rvt nfin=1 l=40n
* two fins, drives the reset switch
Npulse_ap reset_b ref vdd vdd pmos_rvt nfin=2
* two fins, drives the reset switch
Npulse_bp reset_b pulse_d5 vdd vdd pmos_rvt nfin=2
* two fins, drives the reset switch
Npulse_an reset_b ref pulse_m vss nmos_rvt nfin=2
* two fins, drives the reset switch
Npulse_bn pulse_m pulse_d5 vss vss nmos_rvt nfin=2

* timer
* sixteen fins, recharges the timer within the pulse
Nreset timer reset_b vdd vdd pmos_rvt nfin=16
Rtimer timer vss {175k*rscale}
Ctimer timer vss {20f*cscale}

* threshold near 1/e of vdd, so the timer trips about one time constant after the edge
Rtop vdd threshold {253k*rscale}
Rbottom threshold vss {147k*rscale}

* comparator bias
* two fins, long gate for the mirror
Nbias pbias pbias vdd vdd pmos_rvt nfin=2 l=40n
Rbias pbias vss {60k*rscale}

* comparator
* two fins, tail equal to the bias
Ntail tail pbias vdd vdd pmos_rvt nfin=2 l=40n
* four fins, input pair
Nin_threshold pair_out threshold tail vdd pmos_rvt nfin=4 l=40n
* four fins, input pair
Nin_timer pair_diode timer tail vdd pmos_rvt nfin=4 l=40n
* two fins, mirror load
Nload_diode pair_diode pair_diode vss vss nmos_rvt nfin=2 l=40n
* two fins, mirror load
Nload_out pair_out pair_diode vss vss nmos_rvt nfin=2 l=40n
* four fins, twice the mirror for zero systematic offset
Ngain_n gain_out pair_out vss vss nmos_rvt nfin=4 l=40n
* two fins, same current as the tail
Ngain_p gain_out pbias vdd vdd pmos_rvt nfin=2 l=40n

* output
* one fin, squares the comparator edge
Nlost_bp lost_b gain_out vdd vdd pmos_rvt nfin=1
* one fin, squares the comparator edge
Nlost_bn lost_b gain_out vss vss nmos_rvt nfin=1
* three fins, drives the synchronizer
Nlost_p lost lost_b vdd vdd pmos_rvt nfin=3
* three fins, drives the synchronizer
Nlost_n lost lost_b vss vss nmos_rvt nfin=3

* wire loads
Cpulse_d1 pulse_d1 vss {cwire}
Cpulse_d2 pulse_d2 vss {cwire}
Cpulse_d3 pulse_d3 vss {cwire}
Cpulse_d4 pulse_d4 vss {cwire}
Cpulse_d5 pulse_d5 vss {cwire}
Creset_b reset_b vss {cwire}
Cpulse_m pulse_m vss {cwire}
Ctimer_wire timer vss {cwire}
Cthreshold threshold vss {cwire}
Cpbias pbias vss {cwire}
Ctail tail vss {cwire}
Cpair_out pair_out vss {cwire}
Cpair_diode pair_diode vss {cwire}
Cgain_out gain_out vss {cwire}
Clost_b lost_b vss {cwire}
Clost lost vss {cwire}
.ends ref_monitor
