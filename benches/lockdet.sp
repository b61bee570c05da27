phase window of the lock detector

Vdd vdd 0 {vdd}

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

* fb 40 ps late
Vfb_40 fb_40_src 0 pulse({vdd} 0 1040p 20p 20p 380p 800p)
Xref_40 0 vdd ref_src ref_40 INVx1_ASAP7_75t_R
Xfb_40 0 vdd fb_40_src fb_40 INVx1_ASAP7_75t_R
Xdut_40 ref_40 fb_40 window_40 vdd 0 lock_detector
Xref_40_load 0 vdd ref_40 ref_40_far INVx1_ASAP7_75t_R
Xfb_40_load 0 vdd fb_40 fb_40_far INVx1_ASAP7_75t_R
Xsync_40 0 vdd ref_40 window_40 window_40_qn DFFHQNx1_ASAP7_75t_R

* fb 40 ps early
Vfb_m40 fb_m40_src 0 pulse({vdd} 0 960p 20p 20p 380p 800p)
Xref_m40 0 vdd ref_src ref_m40 INVx1_ASAP7_75t_R
Xfb_m40 0 vdd fb_m40_src fb_m40 INVx1_ASAP7_75t_R
Xdut_m40 ref_m40 fb_m40 window_m40 vdd 0 lock_detector
Xref_m40_load 0 vdd ref_m40 ref_m40_far INVx1_ASAP7_75t_R
Xfb_m40_load 0 vdd fb_m40 fb_m40_far INVx1_ASAP7_75t_R
Xsync_m40 0 vdd ref_m40 window_m40 window_m40_qn DFFHQNx1_ASAP7_75t_R

* start from power-up, because the kit's operating point does not converge at reltol 1e-4
.option method=trap
.tran 0.2p 4.4n 0 1p uic

* levels after three compared edges
.meas tran v_0 find v(window_0) at=4.3n
.meas tran window_0 param='v_0 > vdd/2'
.meas tran v_15 find v(window_15) at=4.3n
.meas tran window_15 param='v_15 > vdd/2'
.meas tran v_40 find v(window_40) at=4.3n
.meas tran window_40 param='v_40 > vdd/2'
.meas tran v_m40 find v(window_m40) at=4.3n
.meas tran window_m40 param='v_m40 > vdd/2'

.end
