combiner bench, eight phases at 1.25 GHz into trim lines at mid code

Vdd vdd 0 {vdd}
* static code levels from kit inverters with tied inputs
Xhigh 0 vdd 0 high INVx1_ASAP7_75t_R
Xlow 0 vdd vdd low INVx1_ASAP7_75t_R

* taps one eighth of a period apart
Vtap1 source1 0 pulse({vdd} 0 100p 30p 30p 370p 800p)
Vtap2 source2 0 pulse(0 {vdd} 200p 30p 30p 370p 800p)
Vtap3 source3 0 pulse({vdd} 0 300p 30p 30p 370p 800p)
Vtap4 source4 0 pulse(0 {vdd} 400p 30p 30p 370p 800p)
Vtap5 source5 0 pulse({vdd} 0 500p 30p 30p 370p 800p)
Vtap6 source6 0 pulse(0 {vdd} 600p 30p 30p 370p 800p)
Vtap7 source7 0 pulse({vdd} 0 700p 30p 30p 370p 800p)
Vtap8 source8 0 pulse(0 {vdd} 800p 30p 30p 370p 800p)
Rtap1 source1 tap1 {1k*rscale}
Rtap2 source2 tap2 {1k*rscale}
Rtap3 source3 tap3 {1k*rscale}
Rtap4 source4 tap4 {1k*rscale}
Rtap5 source5 tap5 {1k*rscale}
Rtap6 source6 tap6 {1k*rscale}
Rtap7 source7 tap7 {1k*rscale}
Rtap8 source8 tap8 {1k*rscale}

* trim lines at code 16
Xtrim1 tap1 fall3 high low low low low vdd 0 trim_line
Xtrim2 tap2 rise0 high low low low low vdd 0 trim_line
Xtrim3 tap3 fall0 high low low low low vdd 0 trim_line
Xtrim4 tap4 rise1 high low low low low vdd 0 trim_line
Xtrim5 tap5 fall1 high low low low low vdd 0 trim_line
Xtrim6 tap6 rise2 high low low low low vdd 0 trim_line
Xtrim7 tap7 fall2 high low low low low vdd 0 trim_line
Xtrim8 tap8 rise3 high low low low low vdd 0 trim_line

* code nets start at their levels, because the tie cells charge the switch gates slowly
.ic v(high)={vdd} v(low)=0

* register clock inputs
Nregister_clock1n register_clock1 fall3 0 0 nmos_rvt nfin=1
Nregister_clock1p register_clock1 fall3 vdd vdd pmos_rvt nfin=1
Nregister_clock2n register_clock2 rise0 0 0 nmos_rvt nfin=1
Nregister_clock2p register_clock2 rise0 vdd vdd pmos_rvt nfin=1
Nregister_clock3n register_clock3 fall0 0 0 nmos_rvt nfin=1
Nregister_clock3p register_clock3 fall0 vdd vdd pmos_rvt nfin=1
Nregister_clock4n register_clock4 rise1 0 0 nmos_rvt nfin=1
Nregister_clock4p register_clock4 rise1 vdd vdd pmos_rvt nfin=1
Nregister_clock5n register_clock5 fall1 0 0 nmos_rvt nfin=1
Nregister_clock5p register_clock5 fall1 vdd vdd pmos_rvt nfin=1
Nregister_clock6n register_clock6 rise2 0 0 nmos_rvt nfin=1
Nregister_clock6p register_clock6 rise2 vdd vdd pmos_rvt nfin=1
Nregister_clock7n register_clock7 fall2 0 0 nmos_rvt nfin=1
Nregister_clock7p register_clock7 fall2 vdd vdd pmos_rvt nfin=1
Nregister_clock8n register_clock8 rise3 0 0 nmos_rvt nfin=1
Nregister_clock8p register_clock8 rise3 vdd vdd pmos_rvt nfin=1
Cregister_clock1 register_clock1 0 {cwire}
Cregister_clock2 register_clock2 0 {cwire}
Cregister_clock3 register_clock3 0 {cwire}
Cregister_clock4 register_clock4 0 {cwire}
Cregister_clock5 register_clock5 0 {cwire}
Cregister_clock6 register_clock6 0 {cwire}
Cregister_clock7 register_clock7 0 {cwire}
Cregister_clock8 register_clock8 0 {cwire}

* combiner and buffer
Xcombiner rise0 rise1 rise2 rise3 fall0 fall1 fall2 fall3 combined combinedb vdd 0 edge_combiner
Xbuffer combined clock clockb vdd 0 output_buffer
Cserializer clock 0 {20f*cscale}
Cdetector clockb 0 {1f*cscale}

* wire loads on the nets of the kit cells and sources
Chigh high 0 {cwire}
Clow low 0 {cwire}
Ctap1 tap1 0 {cwire}
Ctap2 tap2 0 {cwire}
Ctap3 tap3 0 {cwire}
Ctap4 tap4 0 {cwire}
Ctap5 tap5 0 {cwire}
Ctap6 tap6 0 {cwire}
Ctap7 tap7 0 {cwire}
Ctap8 tap8 0 {cwire}

* Start from zero node voltages because the operating point of many trim lines in one deck does
* not converge. Every measure skips the first two periods.
.tran 0.2p 3.6n 0 1p uic
.option method=trap

* skew from the trimmed taps to the combiner output, third period
.meas tran setdelay trig v(rise1) val={vdd/2} td=1.95n rise=1 targ v(combined) val={vdd/2} td=1.95n rise=1
.meas tran cleardelay trig v(fall1) val={vdd/2} td=2.05n fall=1 targ v(combined) val={vdd/2} td=2.05n fall=1
.meas tran skew_ps param='(setdelay-cleardelay)*1e12'

* width of one set pulse
.meas tran pulse trig v(xcombiner.set1) val={vdd/2} td=1.95n fall=1 targ v(xcombiner.set1) val={vdd/2} td=1.95n rise=1
.meas tran pulse_ps param='pulse*1e12'

* duty and period at the buffer output over one reference period
* The first fall after the start may belong to the cycle before, so the sum skips it when it does.
.meas tran rising1 when v(clock)={vdd/2} td=2.4n rise=1
.meas tran rising2 when v(clock)={vdd/2} td=2.4n rise=2
.meas tran rising3 when v(clock)={vdd/2} td=2.4n rise=3
.meas tran rising4 when v(clock)={vdd/2} td=2.4n rise=4
.meas tran rising5 when v(clock)={vdd/2} td=2.4n rise=5
.meas tran falling1 when v(clock)={vdd/2} td=2.4n fall=1
.meas tran falling2 when v(clock)={vdd/2} td=2.4n fall=2
.meas tran falling3 when v(clock)={vdd/2} td=2.4n fall=3
.meas tran falling4 when v(clock)={vdd/2} td=2.4n fall=4
.meas tran falling5 when v(clock)={vdd/2} td=2.4n fall=5
.meas tran high_early param='falling1+falling2+falling3+falling4'
.meas tran high_late param='falling2+falling3+falling4+falling5'
.meas tran high_total param='(falling1 > rising1 ? high_early : high_late)-rising1-rising2-rising3-rising4'
.meas tran duty_pct param='high_total/(rising5-rising1)*100'
.meas tran period_ps param='(rising5-rising1)/4*1e12'
.end
