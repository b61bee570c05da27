Vdd vdd 0 {vdd}

* mid-code 16 from kit inverters with tied inputs
Xhigh 0 vdd 0 high INVx1_ASAP7_75t_R
Xlow 0 vdd vdd low INVx1_ASAP7_75t_R
Chigh high 0 {cwire}
Clow low 0 {cwire}

* taps one eighth of a 1.25 GHz period apart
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

* trim lines
Xtrim1 tap1 fall3 high low low low low vdd 0 trim_line
Xtrim2 tap2 rise0 high low low low low vdd 0 trim_line
Xtrim3 tap3 fall0 high low low low low vdd 0 trim_line
Xtrim4 tap4 rise1 high low low low low vdd 0 trim_line
Xtrim5 tap5 fall1 high low low low low vdd 0 trim_line
Xtrim6 tap6 rise2 high low low low low vdd 0 trim_line
Xtrim7 tap7 fall2 high low low low low vdd 0 trim_line
Xtrim8 tap8 rise3 high low low low low vdd 0 trim_line

* combiner, buffer and their loads
Xcombiner rise0 rise1 rise2 rise3 fall0 fall1 fall2 fall3 combined combinedb vdd 0 edge_combiner
Xbuffer combined clock clockb vdd 0 output_buffer
Cserializer clock 0 {20f*cscale}
Cdetector clockb 0 {1f*cscale}

* the operating point of many trim lines does not converge, so the deck starts from zero node
* voltages and measures in the third period
.options method=trap klu abstol=1e-10
