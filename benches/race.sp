race of the first launched edge against the next reference edge

Vdd vdd 0 pwl(0 0 0.1n {vdd})

* raw reference, and ref as the sensed copy 150 ps behind it
Vclock clock_src 0 pulse({vdd} 0 50p 20p 20p 380p 800p)
Vref ref_src 0 pulse({vdd} 0 200p 20p 20p 380p 800p)

* arm raised while ref is high, dropped later
Varm arm_src 0 pwl(0 {vdd} 1150p {vdd} 1170p 0 3750p 0 3770p {vdd})
Xarm_driver 0 vdd arm_src arm INVx1_ASAP7_75t_R

* prompt arm, raised 70 ps after the clock edge and before ref rises
Varm_prompt arm_prompt_src 0 pwl(0 {vdd} 921p {vdd} 941p 0 3750p 0 3770p {vdd})
Xarm_prompt_driver 0 vdd arm_prompt_src arm_prompt INVx1_ASAP7_75t_R

* fb 30 ps before the raced edge
Vfb_early30 fb_early30_src 0 pulse({vdd} 0 2570p 20p 20p 380p 800p)
Xclock_early30 0 vdd clock_src clock_early30 INVx1_ASAP7_75t_R
Xref_early30 0 vdd ref_src ref_early30 INVx1_ASAP7_75t_R
Xfb_early30 0 vdd fb_early30_src fb_early30 INVx1_ASAP7_75t_R
Xdut_early30 ref_early30 fb_early30 clock_early30 arm late_early30 vdd 0 race_detector
Xref_early30_load 0 vdd ref_early30 ref_early30_far INVx1_ASAP7_75t_R
Xfb_early30_load 0 vdd fb_early30 fb_early30_far INVx1_ASAP7_75t_R
Xsync_early30 0 vdd ref_early30 late_early30 late_early30_qn DFFHQNx1_ASAP7_75t_R

* fb 30 ps after the raced edge
Vfb_late30 fb_late30_src 0 pulse({vdd} 0 2630p 20p 20p 380p 800p)
Xclock_late30 0 vdd clock_src clock_late30 INVx1_ASAP7_75t_R
Xref_late30 0 vdd ref_src ref_late30 INVx1_ASAP7_75t_R
Xfb_late30 0 vdd fb_late30_src fb_late30 INVx1_ASAP7_75t_R
Xdut_late30 ref_late30 fb_late30 clock_late30 arm late_late30 vdd 0 race_detector
Xref_late30_load 0 vdd ref_late30 ref_late30_far INVx1_ASAP7_75t_R
Xfb_late30_load 0 vdd fb_late30 fb_late30_far INVx1_ASAP7_75t_R
Xsync_late30 0 vdd ref_late30 late_late30 late_late30_qn DFFHQNx1_ASAP7_75t_R

* fb 10 ps before the raced edge
Vfb_early10 fb_early10_src 0 pulse({vdd} 0 2590p 20p 20p 380p 800p)
Xclock_early10 0 vdd clock_src clock_early10 INVx1_ASAP7_75t_R
Xref_early10 0 vdd ref_src ref_early10 INVx1_ASAP7_75t_R
Xfb_early10 0 vdd fb_early10_src fb_early10 INVx1_ASAP7_75t_R
Xdut_early10 ref_early10 fb_early10 clock_early10 arm late_early10 vdd 0 race_detector
Xref_early10_load 0 vdd ref_early10 ref_early10_far INVx1_ASAP7_75t_R
Xfb_early10_load 0 vdd fb_early10 fb_early10_far INVx1_ASAP7_75t_R
Xsync_early10 0 vdd ref_early10 late_early10 late_early10_qn DFFHQNx1_ASAP7_75t_R

* fb 10 ps after the raced edge
Vfb_late10 fb_late10_src 0 pulse({vdd} 0 2610p 20p 20p 380p 800p)
Xclock_late10 0 vdd clock_src clock_late10 INVx1_ASAP7_75t_R
Xref_late10 0 vdd ref_src ref_late10 INVx1_ASAP7_75t_R
Xfb_late10 0 vdd fb_late10_src fb_late10 INVx1_ASAP7_75t_R
Xdut_late10 ref_late10 fb_late10 clock_late10 arm late_late10 vdd 0 race_detector
Xref_late10_load 0 vdd ref_late10 ref_late10_far INVx1_ASAP7_75t_R
Xfb_late10_load 0 vdd fb_late10 fb_late10_far INVx1_ASAP7_75t_R
Xsync_late10 0 vdd ref_late10 late_late10 late_late10_qn DFFHQNx1_ASAP7_75t_R

* fb 2 ps before the raced edge
Vfb_early2 fb_early2_src 0 pulse({vdd} 0 2598p 20p 20p 380p 800p)
Xclock_early2 0 vdd clock_src clock_early2 INVx1_ASAP7_75t_R
Xref_early2 0 vdd ref_src ref_early2 INVx1_ASAP7_75t_R
Xfb_early2 0 vdd fb_early2_src fb_early2 INVx1_ASAP7_75t_R
Xdut_early2 ref_early2 fb_early2 clock_early2 arm late_early2 vdd 0 race_detector
Xref_early2_load 0 vdd ref_early2 ref_early2_far INVx1_ASAP7_75t_R
Xfb_early2_load 0 vdd fb_early2 fb_early2_far INVx1_ASAP7_75t_R
Xsync_early2 0 vdd ref_early2 late_early2 late_early2_qn DFFHQNx1_ASAP7_75t_R

* fb 2 ps after the raced edge
Vfb_late2 fb_late2_src 0 pulse({vdd} 0 2602p 20p 20p 380p 800p)
Xclock_late2 0 vdd clock_src clock_late2 INVx1_ASAP7_75t_R
Xref_late2 0 vdd ref_src ref_late2 INVx1_ASAP7_75t_R
Xfb_late2 0 vdd fb_late2_src fb_late2 INVx1_ASAP7_75t_R
Xdut_late2 ref_late2 fb_late2 clock_late2 arm late_late2 vdd 0 race_detector
Xref_late2_load 0 vdd ref_late2 ref_late2_far INVx1_ASAP7_75t_R
Xfb_late2_load 0 vdd fb_late2 fb_late2_far INVx1_ASAP7_75t_R
Xsync_late2 0 vdd ref_late2 late_late2 late_late2_qn DFFHQNx1_ASAP7_75t_R

* fb 2 ps before the raced edge, prompt arm
Vfb_prompt_early2 fb_prompt_early2_src 0 pulse({vdd} 0 2598p 20p 20p 380p 800p)
Xclock_prompt_early2 0 vdd clock_src clock_prompt_early2 INVx1_ASAP7_75t_R
Xref_prompt_early2 0 vdd ref_src ref_prompt_early2 INVx1_ASAP7_75t_R
Xfb_prompt_early2 0 vdd fb_prompt_early2_src fb_prompt_early2 INVx1_ASAP7_75t_R
Xdut_prompt_early2 ref_prompt_early2 fb_prompt_early2 clock_prompt_early2 arm_prompt late_prompt_early2 vdd 0 race_detector
Xref_prompt_early2_load 0 vdd ref_prompt_early2 ref_prompt_early2_far INVx1_ASAP7_75t_R
Xfb_prompt_early2_load 0 vdd fb_prompt_early2 fb_prompt_early2_far INVx1_ASAP7_75t_R
Xsync_prompt_early2 0 vdd ref_prompt_early2 late_prompt_early2 late_prompt_early2_qn DFFHQNx1_ASAP7_75t_R

* fb 2 ps after the raced edge, prompt arm
Vfb_prompt_late2 fb_prompt_late2_src 0 pulse({vdd} 0 2602p 20p 20p 380p 800p)
Xclock_prompt_late2 0 vdd clock_src clock_prompt_late2 INVx1_ASAP7_75t_R
Xref_prompt_late2 0 vdd ref_src ref_prompt_late2 INVx1_ASAP7_75t_R
Xfb_prompt_late2 0 vdd fb_prompt_late2_src fb_prompt_late2 INVx1_ASAP7_75t_R
Xdut_prompt_late2 ref_prompt_late2 fb_prompt_late2 clock_prompt_late2 arm_prompt late_prompt_late2 vdd 0 race_detector
Xref_prompt_late2_load 0 vdd ref_prompt_late2 ref_prompt_late2_far INVx1_ASAP7_75t_R
Xfb_prompt_late2_load 0 vdd fb_prompt_late2 fb_prompt_late2_far INVx1_ASAP7_75t_R
Xsync_prompt_late2 0 vdd ref_prompt_late2 late_prompt_late2 late_prompt_late2_qn DFFHQNx1_ASAP7_75t_R

* wire loads
Carm arm 0 {cwire}
Carm_prompt arm_prompt 0 {cwire}
Cclock_early30 clock_early30 0 {cwire}
Cclock_late30 clock_late30 0 {cwire}
Cclock_early10 clock_early10 0 {cwire}
Cclock_late10 clock_late10 0 {cwire}
Cclock_early2 clock_early2 0 {cwire}
Cclock_late2 clock_late2 0 {cwire}
Cclock_prompt_early2 clock_prompt_early2 0 {cwire}
Cclock_prompt_late2 clock_prompt_late2 0 {cwire}
Cref_early30 ref_early30 0 {cwire}
Cfb_early30 fb_early30 0 {cwire}
Cref_early30_far ref_early30_far 0 {cwire}
Cfb_early30_far fb_early30_far 0 {cwire}
Clate_early30_qn late_early30_qn 0 {cwire}
Cref_late30 ref_late30 0 {cwire}
Cfb_late30 fb_late30 0 {cwire}
Cref_late30_far ref_late30_far 0 {cwire}
Cfb_late30_far fb_late30_far 0 {cwire}
Clate_late30_qn late_late30_qn 0 {cwire}
Cref_early10 ref_early10 0 {cwire}
Cfb_early10 fb_early10 0 {cwire}
Cref_early10_far ref_early10_far 0 {cwire}
Cfb_early10_far fb_early10_far 0 {cwire}
Clate_early10_qn late_early10_qn 0 {cwire}
Cref_late10 ref_late10 0 {cwire}
Cfb_late10 fb_late10 0 {cwire}
Cref_late10_far ref_late10_far 0 {cwire}
Cfb_late10_far fb_late10_far 0 {cwire}
Clate_late10_qn late_late10_qn 0 {cwire}
Cref_early2 ref_early2 0 {cwire}
Cfb_early2 fb_early2 0 {cwire}
Cref_early2_far ref_early2_far 0 {cwire}
Cfb_early2_far fb_early2_far 0 {cwire}
Clate_early2_qn late_early2_qn 0 {cwire}
Cref_late2 ref_late2 0 {cwire}
Cfb_late2 fb_late2 0 {cwire}
Cref_late2_far ref_late2_far 0 {cwire}
Cfb_late2_far fb_late2_far 0 {cwire}
Clate_late2_qn late_late2_qn 0 {cwire}
Cref_prompt_early2 ref_prompt_early2 0 {cwire}
Cfb_prompt_early2 fb_prompt_early2 0 {cwire}
Cref_prompt_early2_far ref_prompt_early2_far 0 {cwire}
Cfb_prompt_early2_far fb_prompt_early2_far 0 {cwire}
Clate_prompt_early2_qn late_prompt_early2_qn 0 {cwire}
Cref_prompt_late2 ref_prompt_late2 0 {cwire}
Cfb_prompt_late2 fb_prompt_late2 0 {cwire}
Cref_prompt_late2_far ref_prompt_late2_far 0 {cwire}
Cfb_prompt_late2_far fb_prompt_late2_far 0 {cwire}
Clate_prompt_late2_qn late_prompt_late2_qn 0 {cwire}

* start from a supply ramp, since the dynamic latches have no operating point
.option method=trap klu abstol=1e-10
.tran 0.2p 4.6n 0 1p uic

* input timing of the prompt case, from the clock edge before the launching edge
.meas tran clock_rise when v(clock_prompt_late2)='vdd/2' rise=1 td=0.5n
.meas tran ref_rise when v(ref_prompt_late2)='vdd/2' rise=1 td=0.5n
.meas tran arm_prompt_rise when v(arm_prompt)='vdd/2' rise=1
.meas tran ref_lag_ps param='(ref_rise-clock_rise)*1e12'
.meas tran arm_prompt_delay_ps param='(arm_prompt_rise-clock_rise)*1e12'

* levels one reference edge after the race
.meas tran v_early30 find v(late_early30) at=3.5n
.meas tran late_early30 param='v_early30 > vdd/2'
.meas tran v_late30 find v(late_late30) at=3.5n
.meas tran late_late30 param='v_late30 > vdd/2'
.meas tran v_early10 find v(late_early10) at=3.5n
.meas tran late_early10 param='v_early10 > vdd/2'
.meas tran v_late10 find v(late_late10) at=3.5n
.meas tran late_late10 param='v_late10 > vdd/2'
.meas tran v_early2 find v(late_early2) at=3.5n
.meas tran late_early2 param='v_early2 > vdd/2'
.meas tran v_late2 find v(late_late2) at=3.5n
.meas tran late_late2 param='v_late2 > vdd/2'
.meas tran v_prompt_early2 find v(late_prompt_early2) at=3.5n
.meas tran late_prompt_early2 param='v_prompt_early2 > vdd/2'
.meas tran v_prompt_late2 find v(late_prompt_late2) at=3.5n
.meas tran late_prompt_late2 param='v_prompt_late2 > vdd/2'

* cleared after disarm
.meas tran off_early30 find v(late_early30) at=4.5n
.meas tran off_late30 find v(late_late30) at=4.5n
.meas tran off_early10 find v(late_early10) at=4.5n
.meas tran off_late10 find v(late_late10) at=4.5n
.meas tran off_early2 find v(late_early2) at=4.5n
.meas tran off_late2 find v(late_late2) at=4.5n
.meas tran off_prompt_early2 find v(late_prompt_early2) at=4.5n
.meas tran off_prompt_late2 find v(late_prompt_late2) at=4.5n
.meas tran late_cleared param='(off_early30 < vdd/2)*(off_late30 < vdd/2)*(off_early10 < vdd/2)*(off_late10 < vdd/2)*(off_early2 < vdd/2)*(off_late2 < vdd/2)*(off_prompt_early2 < vdd/2)*(off_prompt_late2 < vdd/2)'

.end
