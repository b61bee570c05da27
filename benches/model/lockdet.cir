Vdd vdd 0 pwl(0 0 0.1n {vdd})

* reference at 1.25 GHz
Vref ref_src 0 pulse({vdd} 0 200p 20p 20p 380p 800p)

* fb drifting 3 ps later each cycle, 8 ps late at the edge at 1 ns
Vfb_late fb_late_src 0 pulse({vdd} 0 1008p 20p 20p 380p 803p)
Xref_late 0 vdd ref_src ref_late INVx1_ASAP7_75t_R
Xfb_late 0 vdd fb_late_src fb_late INVx1_ASAP7_75t_R
Xdut_late ref_late fb_late window_late vdd 0 lock_detector
Xref_late_load 0 vdd ref_late ref_late_far INVx1_ASAP7_75t_R
Xfb_late_load 0 vdd fb_late fb_late_far INVx1_ASAP7_75t_R
Xsync_late 0 vdd ref_late window_late window_late_qn DFFHQNx1_ASAP7_75t_R

* fb drifting 3 ps earlier each cycle, 8 ps early at the edge at 1 ns
Vfb_early fb_early_src 0 pulse({vdd} 0 992p 20p 20p 380p 797p)
Xref_early 0 vdd ref_src ref_early INVx1_ASAP7_75t_R
Xfb_early 0 vdd fb_early_src fb_early INVx1_ASAP7_75t_R
Xdut_early ref_early fb_early window_early vdd 0 lock_detector
Xref_early_load 0 vdd ref_early ref_early_far INVx1_ASAP7_75t_R
Xfb_early_load 0 vdd fb_early fb_early_far INVx1_ASAP7_75t_R
Xsync_early 0 vdd ref_early window_early window_early_qn DFFHQNx1_ASAP7_75t_R

Cref_late_far ref_late_far 0 {cwire}
Cfb_late_far fb_late_far 0 {cwire}
Cref_early_far ref_early_far 0 {cwire}
Cfb_early_far fb_early_far 0 {cwire}
Cwindow_late_qn window_late_qn 0 {cwire}
Cwindow_early_qn window_early_qn 0 {cwire}

* start from a supply ramp, since the sampling flops are dynamic
.options method=trap klu abstol=1e-10
