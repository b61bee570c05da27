* supply ramps up from zero
Vdd vdd 0 pwl(0 0 100p {vdd})

* reference behind 100 ohm, 20 ps edges, first rise at {start}
Vref ref_source 0 pulse(0 {vdd} {start} 20p 20p {period/2-20p} {period})
Rref ref_source ref 100

* static controls and vctrl
Xhigh 0 vdd high TIEHIx1_ASAP7_75t_R
Xlow 0 vdd low TIELOx1_ASAP7_75t_R
Vctrl vctrl 0 0.25

* logic reset, held past the supply ramp and released before the first reference rise
Vreset reset_source 0 pwl(0 0 {start-50p} 0 {start-30p} {vdd})
Xreset 0 vdd reset_source resetb BUFx2_ASAP7_75t_R

* logic clock
* five buffers stand in for the divider and the clock tree. arm leaves the second one, so it moves as early
* as the logic's outputs can, and en leaves the fifth, near their latest.
Xclock1 0 vdd ref clock1 BUFx2_ASAP7_75t_R
Xclock2 0 vdd clock1 clock_early BUFx2_ASAP7_75t_R
Xclock3 0 vdd clock_early clock3 BUFx2_ASAP7_75t_R
Xclock4 0 vdd clock3 clock4 BUFx2_ASAP7_75t_R
Xclock5 0 vdd clock4 clock_late BUFx2_ASAP7_75t_R

* en and arm flops, set on the first logic clock after reset
Xen_flop 0 vdd clock_late high resetb high en_qn DFFASRHQNx1_ASAP7_75t_R
Xen_out 0 vdd en_qn en INVx1_ASAP7_75t_R
Xarm_flop 0 vdd clock_early high resetb high arm_qn DFFASRHQNx1_ASAP7_75t_R
Xarm_out 0 vdd arm_qn arm INVx1_ASAP7_75t_R

* launch gate and line
Xlaunch ref @EN@ line_in copy vdd 0 ref_buffer
Xline line_in copy tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 fb refs vctrl icp @BAND@ vdd 0 delay_line
Vpump vdd pump 0
Npump icp icp pump vdd pmos_slvt nfin=20 l=40n

* trim line inputs on the taps
Ntrim_p1 trim1 tap1 vdd vdd pmos_rvt nfin=2
Ntrim_n1 trim1 tap1 0 0 nmos_rvt nfin=2
Ntrim_p2 trim2 tap2 vdd vdd pmos_rvt nfin=2
Ntrim_n2 trim2 tap2 0 0 nmos_rvt nfin=2
Ntrim_p3 trim3 tap3 vdd vdd pmos_rvt nfin=2
Ntrim_n3 trim3 tap3 0 0 nmos_rvt nfin=2
Ntrim_p4 trim4 tap4 vdd vdd pmos_rvt nfin=2
Ntrim_n4 trim4 tap4 0 0 nmos_rvt nfin=2
Ntrim_p5 trim5 tap5 vdd vdd pmos_rvt nfin=2
Ntrim_n5 trim5 tap5 0 0 nmos_rvt nfin=2
Ntrim_p6 trim6 tap6 vdd vdd pmos_rvt nfin=2
Ntrim_n6 trim6 tap6 0 0 nmos_rvt nfin=2
Ntrim_p7 trim7 tap7 vdd vdd pmos_rvt nfin=2
Ntrim_n7 trim7 tap7 0 0 nmos_rvt nfin=2
Ntrim_p8 trim8 tap8 vdd vdd pmos_rvt nfin=2
Ntrim_n8 trim8 tap8 0 0 nmos_rvt nfin=2
Ctrim1 trim1 0 {cwire}
Ctrim2 trim2 0 {cwire}
Ctrim3 trim3 0 {cwire}
Ctrim4 trim4 0 {cwire}
Ctrim5 trim5 0 {cwire}
Ctrim6 trim6 0 {cwire}
Ctrim7 trim7 0 {cwire}
Ctrim8 trim8 0 {cwire}

* race detector, late loaded by the synchronizer's input
Xrace refs fb ref arm late vdd 0 race_detector
Xload_late 0 vdd late late_sync INVx1_ASAP7_75t_R

* pfd and lock inputs on both sensed edges
Xload_refs_pfd 0 vdd refs refs_pfd INVx1_ASAP7_75t_R
Xload_refs_lock 0 vdd refs refs_lock INVx1_ASAP7_75t_R
Xload_fb_pfd 0 vdd fb fb_pfd INVx1_ASAP7_75t_R
Xload_fb_lock 0 vdd fb fb_lock INVx1_ASAP7_75t_R

* wire loads
Cref ref 0 {cwire}
Chigh high 0 {cwire}
Clow low 0 {cwire}
Cclock1 clock1 0 {cwire}
Cclock_early clock_early 0 {cwire}
Cclock3 clock3 0 {cwire}
Cclock4 clock4 0 {cwire}
Cclock_late clock_late 0 {cwire}
Cresetb resetb 0 {cwire}
Cen_qn en_qn 0 {cwire}
Cen en 0 {cwire}
Carm_qn arm_qn 0 {cwire}
Carm arm 0 {cwire}
Clate_sync late_sync 0 {cwire}
Crefs_pfd refs_pfd 0 {cwire}
Crefs_lock refs_lock 0 {cwire}
Cfb_pfd fb_pfd 0 {cwire}
Cfb_lock fb_lock 0 {cwire}

.options method=trap klu abstol=1e-10
