* supplies ramp up from zero, the core alone is metered
Vcore vdd 0 pwl(0 0 0.5n {vdd})
Vlogic vdd_logic 0 pwl(0 0 0.5n {vdd})

* reference behind 100 ohm, 20 ps edges
Vref ref_source 0 pulse(0 {vdd} 1n 20p 20p 380p 800p)
Rref ref_source ref 100

* static logic outputs of the locked state
Xhigh 0 vdd_logic high TIEHIx1_ASAP7_75t_R
Xlow 0 vdd_logic low TIELOx1_ASAP7_75t_R

* the pfd is enabled once the line has filled
Venable enable_source 0 pwl(0 0 3.9n 0 3.92n {vdd})
Xenable 0 vdd_logic enable_source pfd_en BUFx2_ASAP7_75t_R

* apply and rstb are tied high, so each line's register takes the tied codes at the second fall of
* its line's output, before the pfd is enabled
Xcore ref clk_out clk_outb
+ high pfd_en low low low @BAND@
@CODES@
+ high high clk_logic count1 count0 late window lost
+ low low low low low low low low low low low
+ high low low low low low decision
+ vdd 0 sendclock_core

* serializer input
Cload clk_out 0 20f

* the pump capacitor starts at the preset; every other node starts from zero with the supply
.ic v(xcore.vctrl)=@VCTRL@
.options method=trap klu abstol=1e-10
.tran 0.5p @STOP@ 0 1p uic

.control
set wr_singlescale
set wr_vecnames
run
wrdata loop.txt v(xcore.refs) v(xcore.fb) v(clk_out) i(vcore) v(xcore.vctrl)
+ i(v.xcore.vmeter_line) i(v.xcore.vmeter_pump) i(v.xcore.vmeter_trims)
+ i(v.xcore.vmeter_output) i(v.xcore.vmeter_control) i(v.xcore.vmeter_detector)
.endc
.end
