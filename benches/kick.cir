* supplies ramp up from zero
Vcore vdd 0 pwl(0 0 0.5n {vdd})
Vlogic vdd_logic 0 pwl(0 0 0.5n {vdd})

* reference with 20 ps edges
Vref ref_source 0 pulse(0 {vdd} 1n 20p 20p @HIGH@ @PERIOD@)
* source impedance of the reference pad
Rref ref_source ref 100
Cref ref 0 {cwire}

* static logic outputs of the locked state
* one tie cell of each level, as the loop bench
Xhigh 0 vdd_logic high TIEHIx1_ASAP7_75t_R
Xlow 0 vdd_logic low TIELOx1_ASAP7_75t_R
Chigh high 0 {cwire}
Clow low 0 {cwire}

* the pfd is enabled once the line has filled
Venable enable_source 0 pwl(0 0 @ENABLE@ 0 @ENABLE_END@ {vdd})
* a kit buffer gives the enable a logic edge
Xenable 0 vdd_logic enable_source pfd_en BUFx2_ASAP7_75t_R
Cenable pfd_en 0 {cwire}

* the cycle detector is left out of this core, so its ports end here
Xcore ref clk_out clk_outb
+ high pfd_en low low low @BAND@
@CODES@
+ high high clk_logic count1 count0 late window lost
+ low low low low low low low low low low low
+ high low low low low low decision
+ vdd 0 sendclock_core

* serializer input
Cload clk_out 0 20f
Coutb clk_outb 0 {cwire}

* 1 fC onto vctrl just after a compare: 10 uA for 100 ps, a few mV on the pump capacitor
Ikick 0 xcore.vctrl pulse(0 @CURRENT@ @KICK@ 1p 1p 99p 1u)

* the pump capacitor starts at the lock point; every other node starts from zero with the supply
.ic v(xcore.vctrl)=@VCTRL@
.options method=trap klu abstol=1e-10
.tran 0.5p @STOP@ 0 1p uic

.control
set wr_singlescale
set wr_vecnames
run
wrdata @NAME@.txt v(xcore.refs) v(xcore.fb) v(xcore.vctrl) v(xcore.up) v(xcore.dn)
echo done
.endc
.end
