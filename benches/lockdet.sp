phase window of the lock detector

Vdd vdd 0 pwl(0 0 0.1n {vdd})

* reference at 1.25 GHz
Vref ref_src 0 pulse({vdd} 0 200p 20p 20p 380p 800p)

* fb 0 ps late
Vfb_0 fb_0_src 0 pulse({vdd} 0 1000p 20p 20p 380p 800p)
Xref_0 0 vdd ref_src ref_0 INVx1_ASAP7_75t_R
Xfb_0 0 vdd fb_0_src fb_0 INVx1_ASAP7_75t_R
Xdut_0 ref_0 fb_0 window_0 vdd 0 lock_detector
Xref_0_load 0 vdd ref_0 ref_0_far INVx1_ASAP7_75t_R
Xfb_0_load 0 vdd fb_0 fb_0_far INVx1_ASAP7_75t_R
Xsync_0 0 vdd ref_0 window_0 window_0_qn DFFHQNx1_ASAP7_75t_R

* fb 15 ps late
Vfb_15 fb_15_src 0 pulse({vdd} 0 1015p 20p 20p 380p 800p)
Xref_15 0 vdd ref_src ref_15 INVx1_ASAP7_75t_R
Xfb_15 0 vdd fb_15_src fb_15 INVx1_ASAP7_75t_R
Xdut_15 ref_15 fb_15 window_15 vdd 0 lock_detector
Xref_15_load 0 vdd ref_15 ref_15_far INVx1_ASAP7_75t_R
Xfb_15_load 0 vdd fb_15 fb_15_far INVx1_ASAP7_75t_R
Xsync_15 0 vdd ref_15 window_15 window_15_qn DFFHQNx1_ASAP7_75t_R

* fb drifting 3 ps later each cycle, 13 ps late at the edge at 1 ns
Vfb_late fb_late_src 0 pulse({vdd} 0 1013p 20p 20p 380p 803p)
Xref_late 0 vdd ref_src ref_late INVx1_ASAP7_75t_R
Xfb_late 0 vdd fb_late_src fb_late INVx1_ASAP7_75t_R
Xdut_late ref_late fb_late window_late vdd 0 lock_detector
Xref_late_load 0 vdd ref_late ref_late_far INVx1_ASAP7_75t_R
Xfb_late_load 0 vdd fb_late fb_late_far INVx1_ASAP7_75t_R
Xsync_late 0 vdd ref_late window_late window_late_qn DFFHQNx1_ASAP7_75t_R

* fb drifting 3 ps earlier each cycle, 13 ps early at the edge at 1 ns
Vfb_early fb_early_src 0 pulse({vdd} 0 987p 20p 20p 380p 797p)
Xref_early 0 vdd ref_src ref_early INVx1_ASAP7_75t_R
Xfb_early 0 vdd fb_early_src fb_early INVx1_ASAP7_75t_R
Xdut_early ref_early fb_early window_early vdd 0 lock_detector
Xref_early_load 0 vdd ref_early ref_early_far INVx1_ASAP7_75t_R
Xfb_early_load 0 vdd fb_early fb_early_far INVx1_ASAP7_75t_R
Xsync_early 0 vdd ref_early window_early window_early_qn DFFHQNx1_ASAP7_75t_R

* wire loads on the nets of the kit cells and sources
Cref_0 ref_0 0 {cwire}
Cfb_0 fb_0 0 {cwire}
Cref_0_far ref_0_far 0 {cwire}
Cfb_0_far fb_0_far 0 {cwire}
Cwindow_0_qn window_0_qn 0 {cwire}
Cref_15 ref_15 0 {cwire}
Cfb_15 fb_15 0 {cwire}
Cref_15_far ref_15_far 0 {cwire}
Cfb_15_far fb_15_far 0 {cwire}
Cwindow_15_qn window_15_qn 0 {cwire}
Cref_late ref_late 0 {cwire}
Cfb_late fb_late 0 {cwire}
Cref_late_far ref_late_far 0 {cwire}
Cfb_late_far fb_late_far 0 {cwire}
Cwindow_late_qn window_late_qn 0 {cwire}
Cref_early ref_early 0 {cwire}
Cfb_early fb_early 0 {cwire}
Cref_early_far ref_early_far 0 {cwire}
Cfb_early_far fb_early_far 0 {cwire}
Cwindow_early_qn window_early_qn 0 {cwire}

* start from a supply ramp, since the sampling flops are dynamic
.option method=trap klu abstol=1e-10
.tran 0.2p 11n 0 1p uic

* levels after three compared edges
.meas tran v_0 find v(window_0) at=4.3n
.meas tran window_0 param='v_0 > vdd/2'
.meas tran v_15 find v(window_15) at=4.3n
.meas tran window_15 param='v_15 > vdd/2'

* levels once the drifting copies are 40 ps off, at the edge at 8.2 ns
.meas tran v_40 find v(window_late) at=8.8n
.meas tran window_40 param='v_40 > vdd/2'
.meas tran v_m40 find v(window_early) at=8.8n
.meas tran window_m40 param='v_m40 > vdd/2'

* threshold from the cycle where a drifting copy leaves the window
* the edge at 200 ps + k*800 ps is 10 + 3k ps off. a late copy drops window about 440 ps
* after that edge and an early one right at it; 1.5 ps comes off for the midpoint of the step.
.meas tran drop_late when v(window_late)='vdd/2' fall=1 from=2n
.meas tran threshold_late_ps param='10 + 3*(drop_late - 640e-12)/800e-12 - 1.5'
.meas tran drop_early when v(window_early)='vdd/2' fall=1 from=2n
.meas tran threshold_early_ps param='10 + 3*(drop_early - 200e-12)/800e-12 - 1.5'
.meas tran threshold_ps param='(threshold_late_ps + threshold_early_ps)/2'

.end
