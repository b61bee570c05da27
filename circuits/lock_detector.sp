.subckt lock_detector ref fb window vdd vss

* edge delays
* one fin, delay cell
Nref_d1p ref_d1 ref vdd vdd pmos_rvt nfin=1
* one fin, delay cell
Nref_d1n ref_d1 ref vss vss nmos_rvt nfin=1
* one fin, delay cell
Nref_d2p ref_d2 ref_d1 vdd vdd pmos_rvt nfin=1
* one fin, delay cell
Nref_d2n ref_d2 ref_d1 vss vss nmos_rvt nfin=1
* one fin, delay cell
Nref_d3p ref_d3 ref_d2 vdd vdd pmos_rvt nfin=1
* one fin, delay cell
Nref_d3n ref_d3 ref_d2 vss vss nmos_rvt nfin=1
* two fins, drives two flop clocks
Nref_d4p ref_delayed ref_d3 vdd vdd pmos_rvt nfin=2
* two fins, drives two flop clocks
Nref_d4n ref_delayed ref_d3 vss vss nmos_rvt nfin=2
* one fin, delay cell
Nfb_d1p fb_d1 fb vdd vdd pmos_rvt nfin=1
* one fin, delay cell
Nfb_d1n fb_d1 fb vss vss nmos_rvt nfin=1
* one fin, delay cell
Nfb_d2p fb_d2 fb_d1 vdd vdd pmos_rvt nfin=1
* one fin, delay cell
Nfb_d2n fb_d2 fb_d1 vss vss nmos_rvt nfin=1
* one fin, delay cell
Nfb_d3p fb_d3 fb_d2 vdd vdd pmos_rvt nfin=1
* one fin, delay cell
Nfb_d3n fb_d3 fb_d2 vss vss nmos_rvt nfin=1
* two fins, matched to the ref side
Nfb_d4p fb_delayed fb_d3 vdd vdd pmos_rvt nfin=2
* two fins, matched to the ref side
Nfb_d4n fb_delayed fb_d3 vss vss nmos_rvt nfin=2

* each delayed edge samples the other input
Xfb_sample vss vdd ref_delayed fb fb_late DFFHQNx1_ASAP7_75t_R
Xref_sample vss vdd fb_delayed ref ref_late DFFHQNx1_ASAP7_75t_R
* stands in for the hold flop's clock pin on the fb side
Xfb_dummy vss vdd fb_delayed fb_dummy INVx1_ASAP7_75t_R

* both inside
* two fins, plain nor
Nnor_ap nor_m fb_late vdd vdd pmos_rvt nfin=2
* two fins, plain nor
Nnor_bp in_window ref_late nor_m vdd pmos_rvt nfin=2
* one fin, plain nor
Nnor_an in_window fb_late vss vss nmos_rvt nfin=1
* one fin, plain nor
Nnor_bn in_window ref_late vss vss nmos_rvt nfin=1

* hold for one reference cycle
* the hold flop takes the result on ref's falling edge, after both samples have settled
Xhold vss vdd ref_delayed in_window window_b DFFLQNx1_ASAP7_75t_R
* three fins, drives the synchronizer
Nwindow_p window window_b vdd vdd pmos_rvt nfin=3
* three fins, drives the synchronizer
Nwindow_n window window_b vss vss nmos_rvt nfin=3

* wire loads
Cref_d1 ref_d1 vss {cwire}
Cref_d2 ref_d2 vss {cwire}
Cref_d3 ref_d3 vss {cwire}
Cref_delayed ref_delayed vss {cwire}
Cfb_d1 fb_d1 vss {cwire}
Cfb_d2 fb_d2 vss {cwire}
Cfb_d3 fb_d3 vss {cwire}
Cfb_delayed fb_delayed vss {cwire}
Cfb_dummy fb_dummy vss {cwire}
Cfb_late fb_late vss {cwire}
Cref_late ref_late vss {cwire}
Cnor_m nor_m vss {cwire}
Cin_window in_window vss {cwire}
Cwindow_b window_b vss {cwire}
Cwindow window vss {cwire}
.ends lock_detector
