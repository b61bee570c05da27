phase detector reset pulse, widths, enable and lock offset at 1.25 GHz

Vdd vdd 0 pwl(0 0 0.1n {vdd})

* raw reference, and ref and fb edges as sensed copies 150 ps behind it, fb lagging by 0 and 20 ps
Vclock_source clock_source 0 pulse(0 {vdd} 50p 20p 20p 380p 800p)
Vref_source ref_source 0 pulse(0 {vdd} 200p 20p 20p 380p 800p)
Vref_late_source ref_late_source 0 pulse(0 {vdd} 200p 20p 20p 380p 800p)
Vfb_source fb_source 0 pulse(0 {vdd} 200p 20p 20p 380p 800p)
Vlate_source late_source 0 pulse(0 {vdd} 220p 20p 20p 380p 800p)

* fb leading ref by 56 ps, 7% of the period, and the enable raised 70 ps after a clock edge. A flop
* enabled there arms too late for that fb rise and in time for the ref rise.
Vlead_ref_source lead_ref_source 0 pulse(0 {vdd} 200p 20p 20p 380p 800p)
Vlead_source lead_source 0 pulse(0 {vdd} 144p 20p 20p 380p 800p)
Venable_step_source enable_step_source 0 pwl(0 {vdd} 10525p {vdd} 10545p 0)

* kit inverters as source impedance
Xclock_drive1 0 vdd clock_source clock_inverted INVx2_ASAP7_75t_R
Xclock_drive2 0 vdd clock_inverted clock INVx2_ASAP7_75t_R
Xref_drive1 0 vdd ref_source ref_inverted INVx2_ASAP7_75t_R
Xref_drive2 0 vdd ref_inverted ref INVx2_ASAP7_75t_R
Xref_late_drive1 0 vdd ref_late_source ref_late_inverted INVx2_ASAP7_75t_R
Xref_late_drive2 0 vdd ref_late_inverted ref_late INVx2_ASAP7_75t_R
Xfb_drive1 0 vdd fb_source fb_inverted INVx2_ASAP7_75t_R
Xfb_drive2 0 vdd fb_inverted fb INVx2_ASAP7_75t_R
Xlate_drive1 0 vdd late_source late_inverted INVx2_ASAP7_75t_R
Xlate_drive2 0 vdd late_inverted late INVx2_ASAP7_75t_R
Xlead_ref_drive1 0 vdd lead_ref_source lead_ref_inverted INVx2_ASAP7_75t_R
Xlead_ref_drive2 0 vdd lead_ref_inverted lead_ref INVx2_ASAP7_75t_R
Xlead_drive1 0 vdd lead_source lead_inverted INVx2_ASAP7_75t_R
Xlead_drive2 0 vdd lead_inverted lead INVx2_ASAP7_75t_R
Xenable_step 0 vdd enable_step_source enable_step INVx1_ASAP7_75t_R

* static controls from kit inverters, which come up cleanly from a dead supply
Xenable 0 vdd 0 enable INVx1_ASAP7_75t_R
Xhold 0 vdd vdd hold_off INVx1_ASAP7_75t_R

* zero phase error, pump held mid window
Xpfd_equal ref fb clock enable up0 upb0 dn0 dnb0 vdd 0 pfd
Xpump_equal up0 upb0 dn0 dnb0 hold_off hold_off icp0 vctrl0 vdd 0 charge_pump
Iicp0 icp0 0 45u
Vctrl0 vctrl0 0 0.35

* fb 20 ps late
Xpfd_late ref_late late clock enable up1 upb1 dn1 dnb1 vdd 0 pfd
Xpump_late up1 upb1 dn1 dnb1 hold_off hold_off icp1 vctrl1 vdd 0 charge_pump
Iicp1 icp1 0 45u
Vctrl1 vctrl1 0 0.35

* enabled while fb leads
Xpfd_enable lead_ref lead clock enable_step up2 upb2 dn2 dnb2 vdd 0 pfd
Xpump_enable up2 upb2 dn2 dnb2 hold_off hold_off icp2 vctrl2 vdd 0 charge_pump
Iicp2 icp2 0 45u
Vctrl2 vctrl2 0 0.35

Cclock clock 0 {cwire}
Cclock_inverted clock_inverted 0 {cwire}
Cref ref 0 {cwire}
Cref_late ref_late 0 {cwire}
Cfb fb 0 {cwire}
Clate late 0 {cwire}
Cref_inverted ref_inverted 0 {cwire}
Cref_late_inverted ref_late_inverted 0 {cwire}
Cfb_inverted fb_inverted 0 {cwire}
Clate_inverted late_inverted 0 {cwire}
Clead_ref lead_ref 0 {cwire}
Clead lead 0 {cwire}
Clead_ref_inverted lead_ref_inverted 0 {cwire}
Clead_inverted lead_inverted 0 {cwire}
Cenable enable 0 {cwire}
Cenable_step enable_step 0 {cwire}
Chold_off hold_off 0 {cwire}

* the matching amplifier needs about 6 ns to settle from a dead start, so measure after 10 ns
.option method=trap klu abstol=1e-10
.tran 0.2p 12n 0 1p uic

* overlap at zero phase error
.meas tran up0_rise when v(up0)='vdd/2' rise=1 td=10.5n
.meas tran dn0_rise when v(dn0)='vdd/2' rise=1 td=10.5n
.meas tran up0_fall when v(up0)='vdd/2' fall=1 td=10.5n
.meas tran dn0_fall when v(dn0)='vdd/2' fall=1 td=10.5n
.meas tran reset_pulse_ps param='(min(up0_fall, dn0_fall)-max(up0_rise, dn0_rise))*1e12'

* widths with fb 20 ps late
.meas tran up1_width trig v(up1) val='vdd/2' rise=1 td=10.5n targ v(up1) val='vdd/2' fall=1 td=10.5n
.meas tran dn1_width trig v(dn1) val='vdd/2' rise=1 td=10.5n targ v(dn1) val='vdd/2' fall=1 td=10.5n
.meas tran up_width_ps param='up1_width*1e12'
.meas tran dn_width_ps param='dn1_width*1e12'

* input timing of the enable case
.meas tran clock_rise when v(clock)='vdd/2' rise=1 td=10.4n
.meas tran lead_ref_rise when v(lead_ref)='vdd/2' rise=1 td=10.4n
.meas tran enable_rise when v(enable_step)='vdd/2' rise=1 td=10.4n
.meas tran ref_lag_ps param='(lead_ref_rise-clock_rise)*1e12'
.meas tran enable_delay_ps param='(enable_rise-clock_rise)*1e12'

* first pulses after the enable, up short and down longer by the lead
.meas tran up2_width trig v(up2) val='vdd/2' rise=1 td=10.5n targ v(up2) val='vdd/2' fall=1 td=10.5n
.meas tran dn2_width trig v(dn2) val='vdd/2' rise=1 td=10.5n targ v(dn2) val='vdd/2' fall=1 td=10.5n
.meas tran enable_up_ps param='up2_width*1e12'
.meas tran enable_dn_ps param='dn2_width*1e12'
.meas tran enable_error_ps param='(dn2_width-up2_width)*1e12'

* net pump charge per period at zero phase error
.meas tran lock_charge integ i(Vctrl0) from=10.4n to=11.2n
.meas tran lock_offset_ps param='lock_charge/45u*1e12'

.end
