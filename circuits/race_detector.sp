.subckt race_detector ref fb arm late vdd vss

* input loads
* two fins, clocks the retiming latches
Nref_invp ref_b ref vdd vdd pmos_rvt nfin=2
* two fins, clocks the retiming latches
Nref_invn ref_b ref vss vss nmos_rvt nfin=2
* matches the ref inverter's load on fb
Nfb_invp fb_b fb vdd vdd pmos_rvt nfin=2
* matches the ref inverter's load on fb
Nfb_invn fb_b fb vss vss nmos_rvt nfin=2

* arm retiming
* arm_retimed moves while ref is low, launch_seen on the launching edge
* and ref_armed on the following low phase, so the next ref edge is the one raced.
Xretime vss vdd ref_b arm arm_retimed DHLx1_ASAP7_75t_R
Xlaunch vss vdd ref_b arm_retimed launch_seen DLLx1_ASAP7_75t_R
Xarmed vss vdd ref_b launch_seen ref_armed DHLx1_ASAP7_75t_R

* fb request latch
* two fins, racing input on top of the stack
Nfb_a1n fb_request_b fb fb_m1 vss nmos_rvt nfin=2
* two fins, holds the request
Nfb_a2n fb_request_b fb_request fb_m1 vss nmos_rvt nfin=2
* two fins, enable in the stack
Nfb_bn fb_m1 arm_retimed fb_m2 vss nmos_rvt nfin=2
* two fins, matches the ref side's second enable
Nfb_cn fb_m2 arm_retimed vss vss nmos_rvt nfin=2
* two fins, series pull-up
Nfb_a1p fb_p1 fb vdd vdd pmos_rvt nfin=2
* two fins, series pull-up
Nfb_a2p fb_request_b fb_request fb_p1 vdd pmos_rvt nfin=2
* one fin, clear on disarm
Nfb_bp fb_request_b arm_retimed vdd vdd pmos_rvt nfin=1
* one fin, matches the ref side's clear
Nfb_cp fb_request_b arm_retimed vdd vdd pmos_rvt nfin=1
* two fins, drives one mutex input
Nfb_invreqp fb_request fb_request_b vdd vdd pmos_rvt nfin=2
* two fins, drives one mutex input
Nfb_invreqn fb_request fb_request_b vss vss nmos_rvt nfin=2

* ref request latch
* two fins, racing input on top of the stack
Nref_a1n ref_request_b ref ref_m1 vss nmos_rvt nfin=2
* two fins, holds the request
Nref_a2n ref_request_b ref_request ref_m1 vss nmos_rvt nfin=2
* two fins, enable in the stack
Nref_bn ref_m1 arm_retimed ref_m2 vss nmos_rvt nfin=2
* two fins, skips the launching edge
Nref_cn ref_m2 ref_armed vss vss nmos_rvt nfin=2
* two fins, series pull-up
Nref_a1p ref_p1 ref vdd vdd pmos_rvt nfin=2
* two fins, series pull-up
Nref_a2p ref_request_b ref_request ref_p1 vdd pmos_rvt nfin=2
* one fin, clear on disarm
Nref_bp ref_request_b arm_retimed vdd vdd pmos_rvt nfin=1
* one fin, clear until armed
Nref_cp ref_request_b ref_armed vdd vdd pmos_rvt nfin=1
* two fins, drives one mutex input
Nref_invreqp ref_request ref_request_b vdd vdd pmos_rvt nfin=2
* two fins, drives one mutex input
Nref_invreqn ref_request ref_request_b vss vss nmos_rvt nfin=2

* mutex
* two fins, symmetric cross-coupled nand
Nmutex_fb_ap fb_wins fb_request vdd vdd pmos_rvt nfin=2
* two fins, symmetric cross-coupled nand
Nmutex_fb_bp fb_wins ref_wins vdd vdd pmos_rvt nfin=2
* two fins, symmetric cross-coupled nand
Nmutex_fb_an fb_wins fb_request mutex_fb_m vss nmos_rvt nfin=2
* two fins, symmetric cross-coupled nand
Nmutex_fb_bn mutex_fb_m ref_wins vss vss nmos_rvt nfin=2
* two fins, symmetric cross-coupled nand
Nmutex_ref_ap ref_wins ref_request vdd vdd pmos_rvt nfin=2
* two fins, symmetric cross-coupled nand
Nmutex_ref_bp ref_wins fb_wins vdd vdd pmos_rvt nfin=2
* two fins, symmetric cross-coupled nand
Nmutex_ref_an ref_wins ref_request mutex_ref_m vss nmos_rvt nfin=2
* two fins, symmetric cross-coupled nand
Nmutex_ref_bn mutex_ref_m fb_wins vss vss nmos_rvt nfin=2

* metastability filter
* a grant rises only once the two mutex nodes are a threshold apart
* one fin, filter pass device
Nfilter_late_p late_grant ref_wins fb_wins vdd pmos_rvt nfin=1
* one fin, filter pull-down
Nfilter_late_n late_grant ref_wins vss vss nmos_rvt nfin=1
* one fin, filter pass device
Nfilter_early_p early_grant fb_wins ref_wins vdd pmos_rvt nfin=1
* one fin, filter pull-down
Nfilter_early_n early_grant fb_wins vss vss nmos_rvt nfin=1

* output
* one fin, light load on the filter
Nlate_bp late_b late_grant vdd vdd pmos_rvt nfin=1
* one fin, light load on the filter
Nlate_bn late_b late_grant vss vss nmos_rvt nfin=1
* matches the late side's filter load
Nearly_bp early_b early_grant vdd vdd pmos_rvt nfin=1
* matches the late side's filter load
Nearly_bn early_b early_grant vss vss nmos_rvt nfin=1
* three fins, drives the synchronizer
Nlate_p late late_b vdd vdd pmos_rvt nfin=3
* three fins, drives the synchronizer
Nlate_n late late_b vss vss nmos_rvt nfin=3

* wire loads
Cref_b ref_b vss {cwire}
Cfb_b fb_b vss {cwire}
Carm_retimed arm_retimed vss {cwire}
Claunch_seen launch_seen vss {cwire}
Cref_armed ref_armed vss {cwire}
Cfb_request_b fb_request_b vss {cwire}
Cfb_request fb_request vss {cwire}
Cfb_m1 fb_m1 vss {cwire}
Cfb_m2 fb_m2 vss {cwire}
Cfb_p1 fb_p1 vss {cwire}
Cref_request_b ref_request_b vss {cwire}
Cref_request ref_request vss {cwire}
Cref_m1 ref_m1 vss {cwire}
Cref_m2 ref_m2 vss {cwire}
Cref_p1 ref_p1 vss {cwire}
Cfb_wins fb_wins vss {cwire}
Cref_wins ref_wins vss {cwire}
Cmutex_fb_m mutex_fb_m vss {cwire}
Cmutex_ref_m mutex_ref_m vss {cwire}
Clate_grant late_grant vss {cwire}
Cearly_grant early_grant vss {cwire}
Clate_b late_b vss {cwire}
Cearly_b early_b vss {cwire}
Clate late vss {cwire}
.ends race_detector
