.subckt race_detector ref fb clock arm late vdd vss

* arm latch on the raw reference
* arm passes only while clock is low, as en does in the launch gate. ref lags clock by the
* sensed-copy delay, and an arm that moved between the two rises would start the race one edge early.
* one fin, clocks two transmission gates
Nclock_in_p clock_b clock vdd vdd pmos_rvt nfin=1
* one fin, clocks two transmission gates
Nclock_in_n clock_b clock vss vss nmos_rvt nfin=1
* minimum, open while clock is low
Narm_pass_n arm_pass clock_b arm vss nmos_rvt nfin=1
* minimum, open while clock is low
Narm_pass_p arm_pass clock arm vdd pmos_rvt nfin=1
* minimum, internal node
Narm_forward_p arm_pass_b arm_pass vdd vdd pmos_rvt nfin=1
* minimum, internal node
Narm_forward_n arm_pass_b arm_pass vss vss nmos_rvt nfin=1
* one fin, drives two latch inputs
Narm_back_p arm_held arm_pass_b vdd vdd pmos_rvt nfin=1
* one fin, drives two latch inputs
Narm_back_n arm_held arm_pass_b vss vss nmos_rvt nfin=1
* minimum, closes the loop while clock is high
Narm_hold_n arm_pass clock arm_held vss nmos_rvt nfin=1
* minimum, closes the loop while clock is high
Narm_hold_p arm_pass clock_b arm_held vdd pmos_rvt nfin=1

* input inverters
* two fins, drives the ref request and clocks
Nref_in_p ref_b ref vdd vdd pmos_rvt nfin=2
* two fins, drives the ref request and clocks
Nref_in_n ref_b ref vss vss nmos_rvt nfin=2
* two fins, same load on fb as on ref
Nfb_in_p fb_b fb vdd vdd pmos_rvt nfin=2
* two fins, same load on fb as on ref
Nfb_in_n fb_b fb vss vss nmos_rvt nfin=2

* clock phases
* one fin, second latch phase
Nref_delayed_p ref_d ref_b vdd vdd pmos_rvt nfin=1
* one fin, second latch phase
Nref_delayed_n ref_d ref_b vss vss nmos_rvt nfin=1

* fb_b carries a dummy for the clock load on ref_b, so both requests switch alike.
* it is two fins a side heavier than the gates it stands for, because the switching clock
* gates load ref_b by more than their fin count; this puts the decision within 1 ps of zero.
* four fins, stands in for ref_b's pmos clock load
Nfb_dummy_p fb_dummy fb_b vdd vdd pmos_rvt nfin=4
* five fins, stands in for ref_b's nmos clock load
Nfb_dummy_n fb_dummy fb_b vss vss nmos_rvt nfin=5

* arm retiming
* arm_retimed_b moves while ref is low, launch_seen on the launching edge,
* and ref_armed_b on the low phase after it, so the next ref edge is the one raced.
* arm_held goes straight into the last latch so that both enables clear in the same low phase.
* one fin, clocked inverter latch
Nretime_in_p retime_p arm_held vdd vdd pmos_rvt nfin=1
* one fin, clocked inverter latch
Nretime_clock_p arm_retimed_b ref_d retime_p vdd pmos_rvt nfin=1
* one fin, clocked inverter latch
Nretime_clock_n arm_retimed_b ref_b retime_n vss nmos_rvt nfin=1
* one fin, clocked inverter latch
Nretime_in_n retime_n arm_held vss vss nmos_rvt nfin=1
* one fin, clocked inverter latch
Nlaunch_in_p launch_p arm_retimed_b vdd vdd pmos_rvt nfin=1
* one fin, clocked inverter latch
Nlaunch_clock_p launch_seen ref_b launch_p vdd pmos_rvt nfin=1
* one fin, clocked inverter latch
Nlaunch_clock_n launch_seen ref_d launch_n vss nmos_rvt nfin=1
* one fin, clocked inverter latch
Nlaunch_in_n launch_n arm_retimed_b vss vss nmos_rvt nfin=1
* one fin, clocked nand latch
Narmed_launch_p armed_p launch_seen vdd vdd pmos_rvt nfin=1
* one fin, clocked nand latch
Narmed_arm_p armed_p arm_held vdd vdd pmos_rvt nfin=1
* one fin, clocked nand latch
Narmed_clock_p ref_armed_b ref_d armed_p vdd pmos_rvt nfin=1
* one fin, clocked nand latch
Narmed_clock_n ref_armed_b ref_b armed_n1 vss nmos_rvt nfin=1
* one fin, clocked nand latch
Narmed_launch_n armed_n1 launch_seen armed_n2 vss nmos_rvt nfin=1
* one fin, clocked nand latch
Narmed_arm_n armed_n2 arm_held vss vss nmos_rvt nfin=1

* fb request, set by fb and held by its own grant
* two fins, enable on top of the stack
Nfb_enable_p fb_request_p arm_retimed_b vdd vdd pmos_rvt nfin=2
* two fins, racing input
Nfb_set_p fb_request fb_b fb_request_p vdd pmos_rvt nfin=2
* two fins, holds the request once granted
Nfb_hold_p fb_request fb_wins_b fb_request_p vdd pmos_rvt nfin=2
* one fin, clear on disarm
Nfb_enable_n fb_request arm_retimed_b vss vss nmos_rvt nfin=1
* two fins, racing input
Nfb_set_n fb_request fb_b fb_request_n vss nmos_rvt nfin=2
* two fins, holds the request once granted
Nfb_hold_n fb_request_n fb_wins_b vss vss nmos_rvt nfin=2

* ref request, same gate as fb
* two fins, enable on top of the stack
Nref_enable_p ref_request_p ref_armed_b vdd vdd pmos_rvt nfin=2
* two fins, racing input
Nref_set_p ref_request ref_b ref_request_p vdd pmos_rvt nfin=2
* two fins, holds the request once granted
Nref_hold_p ref_request ref_wins_b ref_request_p vdd pmos_rvt nfin=2
* one fin, clear on disarm
Nref_enable_n ref_request ref_armed_b vss vss nmos_rvt nfin=1
* two fins, racing input
Nref_set_n ref_request ref_b ref_request_n vss nmos_rvt nfin=2
* two fins, holds the request once granted
Nref_hold_n ref_request_n ref_wins_b vss vss nmos_rvt nfin=2

* mutex
* two fins, symmetric cross-coupled nand
Nmutex_fb_ap fb_wins_b fb_request vdd vdd pmos_rvt nfin=2
* two fins, symmetric cross-coupled nand
Nmutex_fb_bp fb_wins_b ref_wins_b vdd vdd pmos_rvt nfin=2
* two fins, symmetric cross-coupled nand
Nmutex_fb_an fb_wins_b fb_request mutex_fb_m vss nmos_rvt nfin=2
* two fins, symmetric cross-coupled nand
Nmutex_fb_bn mutex_fb_m ref_wins_b vss vss nmos_rvt nfin=2
* two fins, symmetric cross-coupled nand
Nmutex_ref_ap ref_wins_b ref_request vdd vdd pmos_rvt nfin=2
* two fins, symmetric cross-coupled nand
Nmutex_ref_bp ref_wins_b fb_wins_b vdd vdd pmos_rvt nfin=2
* two fins, symmetric cross-coupled nand
Nmutex_ref_an ref_wins_b ref_request mutex_ref_m vss nmos_rvt nfin=2
* two fins, symmetric cross-coupled nand
Nmutex_ref_bn mutex_ref_m fb_wins_b vss vss nmos_rvt nfin=2

* output
* two fins, drives the synchronizer
Nlate_p late ref_wins_b vdd vdd pmos_rvt nfin=2
* two fins, drives the synchronizer
Nlate_n late ref_wins_b vss vss nmos_rvt nfin=2
* matches the late inverter on the ref side
Nfb_wins_p fb_wins fb_wins_b vdd vdd pmos_rvt nfin=2
* matches the late inverter on the ref side
Nfb_wins_n fb_wins fb_wins_b vss vss nmos_rvt nfin=2

* wire loads
Cclock_b clock_b vss {cwire}
Carm_pass arm_pass vss {cwire}
Carm_pass_b arm_pass_b vss {cwire}
Carm_held arm_held vss {cwire}
Cref_b ref_b vss {cwire}
Cfb_b fb_b vss {cwire}
Cref_d ref_d vss {cwire}
Cfb_dummy fb_dummy vss {cwire}
Cretime_p retime_p vss {cwire}
Cretime_n retime_n vss {cwire}
Carm_retimed_b arm_retimed_b vss {cwire}
Claunch_p launch_p vss {cwire}
Claunch_n launch_n vss {cwire}
Claunch_seen launch_seen vss {cwire}
Carmed_p armed_p vss {cwire}
Carmed_n1 armed_n1 vss {cwire}
Carmed_n2 armed_n2 vss {cwire}
Cref_armed_b ref_armed_b vss {cwire}
Cfb_request_p fb_request_p vss {cwire}
Cfb_request_n fb_request_n vss {cwire}
Cfb_request fb_request vss {cwire}
Cref_request_p ref_request_p vss {cwire}
Cref_request_n ref_request_n vss {cwire}
Cref_request ref_request vss {cwire}
Cfb_wins_b fb_wins_b vss {cwire}
Cref_wins_b ref_wins_b vss {cwire}
Cmutex_fb_m mutex_fb_m vss {cwire}
Cmutex_ref_m mutex_ref_m vss {cwire}
Cfb_wins fb_wins vss {cwire}
Clate late vss {cwire}
.ends race_detector
