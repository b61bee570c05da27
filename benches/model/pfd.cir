Vdd vdd 0 {vdd}

* equal reference and feedback edges at 1.25 GHz through kit inverters, the raw reference 150 ps ahead
Vclock_source clock_source 0 pulse(0 {vdd} 50p 20p 20p 380p 800p)
Vref_source ref_source 0 pulse(0 {vdd} 200p 20p 20p 380p 800p)
Vfb_source fb_source 0 pulse(0 {vdd} 200p 20p 20p 380p 800p)
Xclock_drive1 0 vdd clock_source clock_inverted INVx2_ASAP7_75t_R
Xclock_drive2 0 vdd clock_inverted clock INVx2_ASAP7_75t_R
Xref_drive1 0 vdd ref_source ref_inverted INVx2_ASAP7_75t_R
Xref_drive2 0 vdd ref_inverted ref INVx2_ASAP7_75t_R
Xfb_drive1 0 vdd fb_source fb_inverted INVx2_ASAP7_75t_R
Xfb_drive2 0 vdd fb_inverted fb INVx2_ASAP7_75t_R
Cclock clock 0 {cwire}
Cclock_inverted clock_inverted 0 {cwire}
Cref ref 0 {cwire}
Cfb fb 0 {cwire}
Cref_inverted ref_inverted 0 {cwire}
Cfb_inverted fb_inverted 0 {cwire}

* static controls
Xenable 0 vdd 0 enable INVx1_ASAP7_75t_R
Xhold 0 vdd vdd hold_off INVx1_ASAP7_75t_R
Cenable enable 0 {cwire}
Chold_off hold_off 0 {cwire}

* pfd into the pump, mid-window vctrl held by a source that takes the charge
Xpfd ref fb clock enable up upb dn dnb vdd 0 pfd
Xbias vctrl vbn vbp icp vdd 0 line_bias
Xpump up upb dn dnb hold_off hold_off icp pump_out vdd 0 charge_pump
Vmeter pump_out vctrl 0
Vctrl vctrl 0 0.35
Cvbn vbn 0 {cwire}
Cvbp vbp 0 {cwire}
Cpump_out pump_out 0 {cwire}

* the flops' idle state guides the operating point, which does not converge from scratch, and
* 10 Gohm on every node lets it converge at ff and -40 C (35 pA against a 50 uA pump)
.nodeset v(up)=0 v(dn)=0 v(upb)={vdd} v(dnb)={vdd} v(xpfd.reset)=0 v(xpfd.ref_armed)={vdd} v(xpfd.ref_state)={vdd}
+ v(xpfd.fb_armed)={vdd} v(xpfd.fb_state)={vdd} v(xpfd.dn_early)=0 v(xpfd.both_b)={vdd} v(xpfd.delay1)=0
+ v(xpfd.delay2)={vdd} v(xpfd.enable_retimed)={vdd} v(xpfd.enable_bar)=0
* the pump's matching amplifier from near its operating point, without which the 1:1 pump mirror leaves ff
* and -40 C without one
.nodeset v(xpump.bias_n)=0.3

.options method=trap klu abstol=1e-10 rshunt=1e10
