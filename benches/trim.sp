trim bench, every code on a rising-edge and a falling-edge trim line

Vdd vdd 0 {vdd}
* static code levels from kit inverters with tied inputs
Xhigh 0 vdd 0 high INVx1_ASAP7_75t_R
Xlow 0 vdd vdd low INVx1_ASAP7_75t_R

* tap edge with the slew of a starved stage
Vtap source 0 pulse(0 {vdd} 200p 40p 40p 260p 600p)

* rise lines
Rrise0 source risein0 {2k*rscale}
Xrise0 risein0 riseout0 low low low low low vdd 0 trim_line
Rrise1 source risein1 {2k*rscale}
Xrise1 risein1 riseout1 low low low low high vdd 0 trim_line
Rrise2 source risein2 {2k*rscale}
Xrise2 risein2 riseout2 low low low high low vdd 0 trim_line
Rrise3 source risein3 {2k*rscale}
Xrise3 risein3 riseout3 low low low high high vdd 0 trim_line
Rrise4 source risein4 {2k*rscale}
Xrise4 risein4 riseout4 low low high low low vdd 0 trim_line
Rrise5 source risein5 {2k*rscale}
Xrise5 risein5 riseout5 low low high low high vdd 0 trim_line
Rrise6 source risein6 {2k*rscale}
Xrise6 risein6 riseout6 low low high high low vdd 0 trim_line
Rrise7 source risein7 {2k*rscale}
Xrise7 risein7 riseout7 low low high high high vdd 0 trim_line
Rrise8 source risein8 {2k*rscale}
Xrise8 risein8 riseout8 low high low low low vdd 0 trim_line
Rrise9 source risein9 {2k*rscale}
Xrise9 risein9 riseout9 low high low low high vdd 0 trim_line
Rrise10 source risein10 {2k*rscale}
Xrise10 risein10 riseout10 low high low high low vdd 0 trim_line
Rrise11 source risein11 {2k*rscale}
Xrise11 risein11 riseout11 low high low high high vdd 0 trim_line
Rrise12 source risein12 {2k*rscale}
Xrise12 risein12 riseout12 low high high low low vdd 0 trim_line
Rrise13 source risein13 {2k*rscale}
Xrise13 risein13 riseout13 low high high low high vdd 0 trim_line
Rrise14 source risein14 {2k*rscale}
Xrise14 risein14 riseout14 low high high high low vdd 0 trim_line
Rrise15 source risein15 {2k*rscale}
Xrise15 risein15 riseout15 low high high high high vdd 0 trim_line
Rrise16 source risein16 {2k*rscale}
Xrise16 risein16 riseout16 high low low low low vdd 0 trim_line
Rrise17 source risein17 {2k*rscale}
Xrise17 risein17 riseout17 high low low low high vdd 0 trim_line
Rrise18 source risein18 {2k*rscale}
Xrise18 risein18 riseout18 high low low high low vdd 0 trim_line
Rrise19 source risein19 {2k*rscale}
Xrise19 risein19 riseout19 high low low high high vdd 0 trim_line
Rrise20 source risein20 {2k*rscale}
Xrise20 risein20 riseout20 high low high low low vdd 0 trim_line
Rrise21 source risein21 {2k*rscale}
Xrise21 risein21 riseout21 high low high low high vdd 0 trim_line
Rrise22 source risein22 {2k*rscale}
Xrise22 risein22 riseout22 high low high high low vdd 0 trim_line
Rrise23 source risein23 {2k*rscale}
Xrise23 risein23 riseout23 high low high high high vdd 0 trim_line
Rrise24 source risein24 {2k*rscale}
Xrise24 risein24 riseout24 high high low low low vdd 0 trim_line
Rrise25 source risein25 {2k*rscale}
Xrise25 risein25 riseout25 high high low low high vdd 0 trim_line
Rrise26 source risein26 {2k*rscale}
Xrise26 risein26 riseout26 high high low high low vdd 0 trim_line
Rrise27 source risein27 {2k*rscale}
Xrise27 risein27 riseout27 high high low high high vdd 0 trim_line
Rrise28 source risein28 {2k*rscale}
Xrise28 risein28 riseout28 high high high low low vdd 0 trim_line
Rrise29 source risein29 {2k*rscale}
Xrise29 risein29 riseout29 high high high low high vdd 0 trim_line
Rrise30 source risein30 {2k*rscale}
Xrise30 risein30 riseout30 high high high high low vdd 0 trim_line
Rrise31 source risein31 {2k*rscale}
Xrise31 risein31 riseout31 high high high high high vdd 0 trim_line

* fall lines
Rfall0 source fallin0 {2k*rscale}
Xfall0 fallin0 fallout0 low low low low low vdd 0 trim_line
Rfall1 source fallin1 {2k*rscale}
Xfall1 fallin1 fallout1 low low low low high vdd 0 trim_line
Rfall2 source fallin2 {2k*rscale}
Xfall2 fallin2 fallout2 low low low high low vdd 0 trim_line
Rfall3 source fallin3 {2k*rscale}
Xfall3 fallin3 fallout3 low low low high high vdd 0 trim_line
Rfall4 source fallin4 {2k*rscale}
Xfall4 fallin4 fallout4 low low high low low vdd 0 trim_line
Rfall5 source fallin5 {2k*rscale}
Xfall5 fallin5 fallout5 low low high low high vdd 0 trim_line
Rfall6 source fallin6 {2k*rscale}
Xfall6 fallin6 fallout6 low low high high low vdd 0 trim_line
Rfall7 source fallin7 {2k*rscale}
Xfall7 fallin7 fallout7 low low high high high vdd 0 trim_line
Rfall8 source fallin8 {2k*rscale}
Xfall8 fallin8 fallout8 low high low low low vdd 0 trim_line
Rfall9 source fallin9 {2k*rscale}
Xfall9 fallin9 fallout9 low high low low high vdd 0 trim_line
Rfall10 source fallin10 {2k*rscale}
Xfall10 fallin10 fallout10 low high low high low vdd 0 trim_line
Rfall11 source fallin11 {2k*rscale}
Xfall11 fallin11 fallout11 low high low high high vdd 0 trim_line
Rfall12 source fallin12 {2k*rscale}
Xfall12 fallin12 fallout12 low high high low low vdd 0 trim_line
Rfall13 source fallin13 {2k*rscale}
Xfall13 fallin13 fallout13 low high high low high vdd 0 trim_line
Rfall14 source fallin14 {2k*rscale}
Xfall14 fallin14 fallout14 low high high high low vdd 0 trim_line
Rfall15 source fallin15 {2k*rscale}
Xfall15 fallin15 fallout15 low high high high high vdd 0 trim_line
Rfall16 source fallin16 {2k*rscale}
Xfall16 fallin16 fallout16 high low low low low vdd 0 trim_line
Rfall17 source fallin17 {2k*rscale}
Xfall17 fallin17 fallout17 high low low low high vdd 0 trim_line
Rfall18 source fallin18 {2k*rscale}
Xfall18 fallin18 fallout18 high low low high low vdd 0 trim_line
Rfall19 source fallin19 {2k*rscale}
Xfall19 fallin19 fallout19 high low low high high vdd 0 trim_line
Rfall20 source fallin20 {2k*rscale}
Xfall20 fallin20 fallout20 high low high low low vdd 0 trim_line
Rfall21 source fallin21 {2k*rscale}
Xfall21 fallin21 fallout21 high low high low high vdd 0 trim_line
Rfall22 source fallin22 {2k*rscale}
Xfall22 fallin22 fallout22 high low high high low vdd 0 trim_line
Rfall23 source fallin23 {2k*rscale}
Xfall23 fallin23 fallout23 high low high high high vdd 0 trim_line
Rfall24 source fallin24 {2k*rscale}
Xfall24 fallin24 fallout24 high high low low low vdd 0 trim_line
Rfall25 source fallin25 {2k*rscale}
Xfall25 fallin25 fallout25 high high low low high vdd 0 trim_line
Rfall26 source fallin26 {2k*rscale}
Xfall26 fallin26 fallout26 high high low high low vdd 0 trim_line
Rfall27 source fallin27 {2k*rscale}
Xfall27 fallin27 fallout27 high high low high high vdd 0 trim_line
Rfall28 source fallin28 {2k*rscale}
Xfall28 fallin28 fallout28 high high high low low vdd 0 trim_line
Rfall29 source fallin29 {2k*rscale}
Xfall29 fallin29 fallout29 high high high low high vdd 0 trim_line
Rfall30 source fallin30 {2k*rscale}
Xfall30 fallin30 fallout30 high high high high low vdd 0 trim_line
Rfall31 source fallin31 {2k*rscale}
Xfall31 fallin31 fallout31 high high high high high vdd 0 trim_line

* each line loads the combiner input it drives in the loop
Xload0 riseout0 riseout1 riseout2 riseout3 fallout0 fallout1 fallout2 fallout3 loadout0 loadoutb0 vdd 0 edge_combiner
Xload1 riseout4 riseout5 riseout6 riseout7 fallout4 fallout5 fallout6 fallout7 loadout1 loadoutb1 vdd 0 edge_combiner
Xload2 riseout8 riseout9 riseout10 riseout11 fallout8 fallout9 fallout10 fallout11 loadout2 loadoutb2 vdd 0 edge_combiner
Xload3 riseout12 riseout13 riseout14 riseout15 fallout12 fallout13 fallout14 fallout15 loadout3 loadoutb3 vdd 0 edge_combiner
Xload4 riseout16 riseout17 riseout18 riseout19 fallout16 fallout17 fallout18 fallout19 loadout4 loadoutb4 vdd 0 edge_combiner
Xload5 riseout20 riseout21 riseout22 riseout23 fallout20 fallout21 fallout22 fallout23 loadout5 loadoutb5 vdd 0 edge_combiner
Xload6 riseout24 riseout25 riseout26 riseout27 fallout24 fallout25 fallout26 fallout27 loadout6 loadoutb6 vdd 0 edge_combiner
Xload7 riseout28 riseout29 riseout30 riseout31 fallout28 fallout29 fallout30 fallout31 loadout7 loadoutb7 vdd 0 edge_combiner

* hold nodes start at their codes, because the minimum latch needs a few periods to charge the gates
* of the weight-16 devices from zero
.ic v(xrise0.hold4)=0 v(xrise0.hold3)=0 v(xrise0.hold2)=0 v(xrise0.hold1)=0 v(xrise0.hold0)=0
.ic v(xrise1.hold4)=0 v(xrise1.hold3)=0 v(xrise1.hold2)=0 v(xrise1.hold1)=0 v(xrise1.hold0)={vdd}
.ic v(xrise2.hold4)=0 v(xrise2.hold3)=0 v(xrise2.hold2)=0 v(xrise2.hold1)={vdd} v(xrise2.hold0)=0
.ic v(xrise3.hold4)=0 v(xrise3.hold3)=0 v(xrise3.hold2)=0 v(xrise3.hold1)={vdd} v(xrise3.hold0)={vdd}
.ic v(xrise4.hold4)=0 v(xrise4.hold3)=0 v(xrise4.hold2)={vdd} v(xrise4.hold1)=0 v(xrise4.hold0)=0
.ic v(xrise5.hold4)=0 v(xrise5.hold3)=0 v(xrise5.hold2)={vdd} v(xrise5.hold1)=0 v(xrise5.hold0)={vdd}
.ic v(xrise6.hold4)=0 v(xrise6.hold3)=0 v(xrise6.hold2)={vdd} v(xrise6.hold1)={vdd} v(xrise6.hold0)=0
.ic v(xrise7.hold4)=0 v(xrise7.hold3)=0 v(xrise7.hold2)={vdd} v(xrise7.hold1)={vdd} v(xrise7.hold0)={vdd}
.ic v(xrise8.hold4)=0 v(xrise8.hold3)={vdd} v(xrise8.hold2)=0 v(xrise8.hold1)=0 v(xrise8.hold0)=0
.ic v(xrise9.hold4)=0 v(xrise9.hold3)={vdd} v(xrise9.hold2)=0 v(xrise9.hold1)=0 v(xrise9.hold0)={vdd}
.ic v(xrise10.hold4)=0 v(xrise10.hold3)={vdd} v(xrise10.hold2)=0 v(xrise10.hold1)={vdd} v(xrise10.hold0)=0
.ic v(xrise11.hold4)=0 v(xrise11.hold3)={vdd} v(xrise11.hold2)=0 v(xrise11.hold1)={vdd} v(xrise11.hold0)={vdd}
.ic v(xrise12.hold4)=0 v(xrise12.hold3)={vdd} v(xrise12.hold2)={vdd} v(xrise12.hold1)=0 v(xrise12.hold0)=0
.ic v(xrise13.hold4)=0 v(xrise13.hold3)={vdd} v(xrise13.hold2)={vdd} v(xrise13.hold1)=0 v(xrise13.hold0)={vdd}
.ic v(xrise14.hold4)=0 v(xrise14.hold3)={vdd} v(xrise14.hold2)={vdd} v(xrise14.hold1)={vdd} v(xrise14.hold0)=0
.ic v(xrise15.hold4)=0 v(xrise15.hold3)={vdd} v(xrise15.hold2)={vdd} v(xrise15.hold1)={vdd} v(xrise15.hold0)={vdd}
.ic v(xrise16.hold4)={vdd} v(xrise16.hold3)=0 v(xrise16.hold2)=0 v(xrise16.hold1)=0 v(xrise16.hold0)=0
.ic v(xrise17.hold4)={vdd} v(xrise17.hold3)=0 v(xrise17.hold2)=0 v(xrise17.hold1)=0 v(xrise17.hold0)={vdd}
.ic v(xrise18.hold4)={vdd} v(xrise18.hold3)=0 v(xrise18.hold2)=0 v(xrise18.hold1)={vdd} v(xrise18.hold0)=0
.ic v(xrise19.hold4)={vdd} v(xrise19.hold3)=0 v(xrise19.hold2)=0 v(xrise19.hold1)={vdd} v(xrise19.hold0)={vdd}
.ic v(xrise20.hold4)={vdd} v(xrise20.hold3)=0 v(xrise20.hold2)={vdd} v(xrise20.hold1)=0 v(xrise20.hold0)=0
.ic v(xrise21.hold4)={vdd} v(xrise21.hold3)=0 v(xrise21.hold2)={vdd} v(xrise21.hold1)=0 v(xrise21.hold0)={vdd}
.ic v(xrise22.hold4)={vdd} v(xrise22.hold3)=0 v(xrise22.hold2)={vdd} v(xrise22.hold1)={vdd} v(xrise22.hold0)=0
.ic v(xrise23.hold4)={vdd} v(xrise23.hold3)=0 v(xrise23.hold2)={vdd} v(xrise23.hold1)={vdd} v(xrise23.hold0)={vdd}
.ic v(xrise24.hold4)={vdd} v(xrise24.hold3)={vdd} v(xrise24.hold2)=0 v(xrise24.hold1)=0 v(xrise24.hold0)=0
.ic v(xrise25.hold4)={vdd} v(xrise25.hold3)={vdd} v(xrise25.hold2)=0 v(xrise25.hold1)=0 v(xrise25.hold0)={vdd}
.ic v(xrise26.hold4)={vdd} v(xrise26.hold3)={vdd} v(xrise26.hold2)=0 v(xrise26.hold1)={vdd} v(xrise26.hold0)=0
.ic v(xrise27.hold4)={vdd} v(xrise27.hold3)={vdd} v(xrise27.hold2)=0 v(xrise27.hold1)={vdd} v(xrise27.hold0)={vdd}
.ic v(xrise28.hold4)={vdd} v(xrise28.hold3)={vdd} v(xrise28.hold2)={vdd} v(xrise28.hold1)=0 v(xrise28.hold0)=0
.ic v(xrise29.hold4)={vdd} v(xrise29.hold3)={vdd} v(xrise29.hold2)={vdd} v(xrise29.hold1)=0 v(xrise29.hold0)={vdd}
.ic v(xrise30.hold4)={vdd} v(xrise30.hold3)={vdd} v(xrise30.hold2)={vdd} v(xrise30.hold1)={vdd} v(xrise30.hold0)=0
.ic v(xrise31.hold4)={vdd} v(xrise31.hold3)={vdd} v(xrise31.hold2)={vdd} v(xrise31.hold1)={vdd} v(xrise31.hold0)={vdd}
.ic v(xfall0.hold4)=0 v(xfall0.hold3)=0 v(xfall0.hold2)=0 v(xfall0.hold1)=0 v(xfall0.hold0)=0
.ic v(xfall1.hold4)=0 v(xfall1.hold3)=0 v(xfall1.hold2)=0 v(xfall1.hold1)=0 v(xfall1.hold0)={vdd}
.ic v(xfall2.hold4)=0 v(xfall2.hold3)=0 v(xfall2.hold2)=0 v(xfall2.hold1)={vdd} v(xfall2.hold0)=0
.ic v(xfall3.hold4)=0 v(xfall3.hold3)=0 v(xfall3.hold2)=0 v(xfall3.hold1)={vdd} v(xfall3.hold0)={vdd}
.ic v(xfall4.hold4)=0 v(xfall4.hold3)=0 v(xfall4.hold2)={vdd} v(xfall4.hold1)=0 v(xfall4.hold0)=0
.ic v(xfall5.hold4)=0 v(xfall5.hold3)=0 v(xfall5.hold2)={vdd} v(xfall5.hold1)=0 v(xfall5.hold0)={vdd}
.ic v(xfall6.hold4)=0 v(xfall6.hold3)=0 v(xfall6.hold2)={vdd} v(xfall6.hold1)={vdd} v(xfall6.hold0)=0
.ic v(xfall7.hold4)=0 v(xfall7.hold3)=0 v(xfall7.hold2)={vdd} v(xfall7.hold1)={vdd} v(xfall7.hold0)={vdd}
.ic v(xfall8.hold4)=0 v(xfall8.hold3)={vdd} v(xfall8.hold2)=0 v(xfall8.hold1)=0 v(xfall8.hold0)=0
.ic v(xfall9.hold4)=0 v(xfall9.hold3)={vdd} v(xfall9.hold2)=0 v(xfall9.hold1)=0 v(xfall9.hold0)={vdd}
.ic v(xfall10.hold4)=0 v(xfall10.hold3)={vdd} v(xfall10.hold2)=0 v(xfall10.hold1)={vdd} v(xfall10.hold0)=0
.ic v(xfall11.hold4)=0 v(xfall11.hold3)={vdd} v(xfall11.hold2)=0 v(xfall11.hold1)={vdd} v(xfall11.hold0)={vdd}
.ic v(xfall12.hold4)=0 v(xfall12.hold3)={vdd} v(xfall12.hold2)={vdd} v(xfall12.hold1)=0 v(xfall12.hold0)=0
.ic v(xfall13.hold4)=0 v(xfall13.hold3)={vdd} v(xfall13.hold2)={vdd} v(xfall13.hold1)=0 v(xfall13.hold0)={vdd}
.ic v(xfall14.hold4)=0 v(xfall14.hold3)={vdd} v(xfall14.hold2)={vdd} v(xfall14.hold1)={vdd} v(xfall14.hold0)=0
.ic v(xfall15.hold4)=0 v(xfall15.hold3)={vdd} v(xfall15.hold2)={vdd} v(xfall15.hold1)={vdd} v(xfall15.hold0)={vdd}
.ic v(xfall16.hold4)={vdd} v(xfall16.hold3)=0 v(xfall16.hold2)=0 v(xfall16.hold1)=0 v(xfall16.hold0)=0
.ic v(xfall17.hold4)={vdd} v(xfall17.hold3)=0 v(xfall17.hold2)=0 v(xfall17.hold1)=0 v(xfall17.hold0)={vdd}
.ic v(xfall18.hold4)={vdd} v(xfall18.hold3)=0 v(xfall18.hold2)=0 v(xfall18.hold1)={vdd} v(xfall18.hold0)=0
.ic v(xfall19.hold4)={vdd} v(xfall19.hold3)=0 v(xfall19.hold2)=0 v(xfall19.hold1)={vdd} v(xfall19.hold0)={vdd}
.ic v(xfall20.hold4)={vdd} v(xfall20.hold3)=0 v(xfall20.hold2)={vdd} v(xfall20.hold1)=0 v(xfall20.hold0)=0
.ic v(xfall21.hold4)={vdd} v(xfall21.hold3)=0 v(xfall21.hold2)={vdd} v(xfall21.hold1)=0 v(xfall21.hold0)={vdd}
.ic v(xfall22.hold4)={vdd} v(xfall22.hold3)=0 v(xfall22.hold2)={vdd} v(xfall22.hold1)={vdd} v(xfall22.hold0)=0
.ic v(xfall23.hold4)={vdd} v(xfall23.hold3)=0 v(xfall23.hold2)={vdd} v(xfall23.hold1)={vdd} v(xfall23.hold0)={vdd}
.ic v(xfall24.hold4)={vdd} v(xfall24.hold3)={vdd} v(xfall24.hold2)=0 v(xfall24.hold1)=0 v(xfall24.hold0)=0
.ic v(xfall25.hold4)={vdd} v(xfall25.hold3)={vdd} v(xfall25.hold2)=0 v(xfall25.hold1)=0 v(xfall25.hold0)={vdd}
.ic v(xfall26.hold4)={vdd} v(xfall26.hold3)={vdd} v(xfall26.hold2)=0 v(xfall26.hold1)={vdd} v(xfall26.hold0)=0
.ic v(xfall27.hold4)={vdd} v(xfall27.hold3)={vdd} v(xfall27.hold2)=0 v(xfall27.hold1)={vdd} v(xfall27.hold0)={vdd}
.ic v(xfall28.hold4)={vdd} v(xfall28.hold3)={vdd} v(xfall28.hold2)={vdd} v(xfall28.hold1)=0 v(xfall28.hold0)=0
.ic v(xfall29.hold4)={vdd} v(xfall29.hold3)={vdd} v(xfall29.hold2)={vdd} v(xfall29.hold1)=0 v(xfall29.hold0)={vdd}
.ic v(xfall30.hold4)={vdd} v(xfall30.hold3)={vdd} v(xfall30.hold2)={vdd} v(xfall30.hold1)={vdd} v(xfall30.hold0)=0
.ic v(xfall31.hold4)={vdd} v(xfall31.hold3)={vdd} v(xfall31.hold2)={vdd} v(xfall31.hold1)={vdd} v(xfall31.hold0)={vdd}

* Start from zero node voltages because the operating point of many trim lines in one deck does
* not converge. Every measure skips the first period.
.tran 0.2p 1.4n 0 1p uic
.option method=trap

* delays in the second period
.meas tran rise0 trig v(risein0) val={vdd/2} td=0.7n rise=1 targ v(riseout0) val={vdd/2} td=0.7n rise=1
.meas tran rise1 trig v(risein1) val={vdd/2} td=0.7n rise=1 targ v(riseout1) val={vdd/2} td=0.7n rise=1
.meas tran rise2 trig v(risein2) val={vdd/2} td=0.7n rise=1 targ v(riseout2) val={vdd/2} td=0.7n rise=1
.meas tran rise3 trig v(risein3) val={vdd/2} td=0.7n rise=1 targ v(riseout3) val={vdd/2} td=0.7n rise=1
.meas tran rise4 trig v(risein4) val={vdd/2} td=0.7n rise=1 targ v(riseout4) val={vdd/2} td=0.7n rise=1
.meas tran rise5 trig v(risein5) val={vdd/2} td=0.7n rise=1 targ v(riseout5) val={vdd/2} td=0.7n rise=1
.meas tran rise6 trig v(risein6) val={vdd/2} td=0.7n rise=1 targ v(riseout6) val={vdd/2} td=0.7n rise=1
.meas tran rise7 trig v(risein7) val={vdd/2} td=0.7n rise=1 targ v(riseout7) val={vdd/2} td=0.7n rise=1
.meas tran rise8 trig v(risein8) val={vdd/2} td=0.7n rise=1 targ v(riseout8) val={vdd/2} td=0.7n rise=1
.meas tran rise9 trig v(risein9) val={vdd/2} td=0.7n rise=1 targ v(riseout9) val={vdd/2} td=0.7n rise=1
.meas tran rise10 trig v(risein10) val={vdd/2} td=0.7n rise=1 targ v(riseout10) val={vdd/2} td=0.7n rise=1
.meas tran rise11 trig v(risein11) val={vdd/2} td=0.7n rise=1 targ v(riseout11) val={vdd/2} td=0.7n rise=1
.meas tran rise12 trig v(risein12) val={vdd/2} td=0.7n rise=1 targ v(riseout12) val={vdd/2} td=0.7n rise=1
.meas tran rise13 trig v(risein13) val={vdd/2} td=0.7n rise=1 targ v(riseout13) val={vdd/2} td=0.7n rise=1
.meas tran rise14 trig v(risein14) val={vdd/2} td=0.7n rise=1 targ v(riseout14) val={vdd/2} td=0.7n rise=1
.meas tran rise15 trig v(risein15) val={vdd/2} td=0.7n rise=1 targ v(riseout15) val={vdd/2} td=0.7n rise=1
.meas tran rise16 trig v(risein16) val={vdd/2} td=0.7n rise=1 targ v(riseout16) val={vdd/2} td=0.7n rise=1
.meas tran rise17 trig v(risein17) val={vdd/2} td=0.7n rise=1 targ v(riseout17) val={vdd/2} td=0.7n rise=1
.meas tran rise18 trig v(risein18) val={vdd/2} td=0.7n rise=1 targ v(riseout18) val={vdd/2} td=0.7n rise=1
.meas tran rise19 trig v(risein19) val={vdd/2} td=0.7n rise=1 targ v(riseout19) val={vdd/2} td=0.7n rise=1
.meas tran rise20 trig v(risein20) val={vdd/2} td=0.7n rise=1 targ v(riseout20) val={vdd/2} td=0.7n rise=1
.meas tran rise21 trig v(risein21) val={vdd/2} td=0.7n rise=1 targ v(riseout21) val={vdd/2} td=0.7n rise=1
.meas tran rise22 trig v(risein22) val={vdd/2} td=0.7n rise=1 targ v(riseout22) val={vdd/2} td=0.7n rise=1
.meas tran rise23 trig v(risein23) val={vdd/2} td=0.7n rise=1 targ v(riseout23) val={vdd/2} td=0.7n rise=1
.meas tran rise24 trig v(risein24) val={vdd/2} td=0.7n rise=1 targ v(riseout24) val={vdd/2} td=0.7n rise=1
.meas tran rise25 trig v(risein25) val={vdd/2} td=0.7n rise=1 targ v(riseout25) val={vdd/2} td=0.7n rise=1
.meas tran rise26 trig v(risein26) val={vdd/2} td=0.7n rise=1 targ v(riseout26) val={vdd/2} td=0.7n rise=1
.meas tran rise27 trig v(risein27) val={vdd/2} td=0.7n rise=1 targ v(riseout27) val={vdd/2} td=0.7n rise=1
.meas tran rise28 trig v(risein28) val={vdd/2} td=0.7n rise=1 targ v(riseout28) val={vdd/2} td=0.7n rise=1
.meas tran rise29 trig v(risein29) val={vdd/2} td=0.7n rise=1 targ v(riseout29) val={vdd/2} td=0.7n rise=1
.meas tran rise30 trig v(risein30) val={vdd/2} td=0.7n rise=1 targ v(riseout30) val={vdd/2} td=0.7n rise=1
.meas tran rise31 trig v(risein31) val={vdd/2} td=0.7n rise=1 targ v(riseout31) val={vdd/2} td=0.7n rise=1
.meas tran fall0 trig v(fallin0) val={vdd/2} td=1n fall=1 targ v(fallout0) val={vdd/2} td=1n fall=1
.meas tran fall1 trig v(fallin1) val={vdd/2} td=1n fall=1 targ v(fallout1) val={vdd/2} td=1n fall=1
.meas tran fall2 trig v(fallin2) val={vdd/2} td=1n fall=1 targ v(fallout2) val={vdd/2} td=1n fall=1
.meas tran fall3 trig v(fallin3) val={vdd/2} td=1n fall=1 targ v(fallout3) val={vdd/2} td=1n fall=1
.meas tran fall4 trig v(fallin4) val={vdd/2} td=1n fall=1 targ v(fallout4) val={vdd/2} td=1n fall=1
.meas tran fall5 trig v(fallin5) val={vdd/2} td=1n fall=1 targ v(fallout5) val={vdd/2} td=1n fall=1
.meas tran fall6 trig v(fallin6) val={vdd/2} td=1n fall=1 targ v(fallout6) val={vdd/2} td=1n fall=1
.meas tran fall7 trig v(fallin7) val={vdd/2} td=1n fall=1 targ v(fallout7) val={vdd/2} td=1n fall=1
.meas tran fall8 trig v(fallin8) val={vdd/2} td=1n fall=1 targ v(fallout8) val={vdd/2} td=1n fall=1
.meas tran fall9 trig v(fallin9) val={vdd/2} td=1n fall=1 targ v(fallout9) val={vdd/2} td=1n fall=1
.meas tran fall10 trig v(fallin10) val={vdd/2} td=1n fall=1 targ v(fallout10) val={vdd/2} td=1n fall=1
.meas tran fall11 trig v(fallin11) val={vdd/2} td=1n fall=1 targ v(fallout11) val={vdd/2} td=1n fall=1
.meas tran fall12 trig v(fallin12) val={vdd/2} td=1n fall=1 targ v(fallout12) val={vdd/2} td=1n fall=1
.meas tran fall13 trig v(fallin13) val={vdd/2} td=1n fall=1 targ v(fallout13) val={vdd/2} td=1n fall=1
.meas tran fall14 trig v(fallin14) val={vdd/2} td=1n fall=1 targ v(fallout14) val={vdd/2} td=1n fall=1
.meas tran fall15 trig v(fallin15) val={vdd/2} td=1n fall=1 targ v(fallout15) val={vdd/2} td=1n fall=1
.meas tran fall16 trig v(fallin16) val={vdd/2} td=1n fall=1 targ v(fallout16) val={vdd/2} td=1n fall=1
.meas tran fall17 trig v(fallin17) val={vdd/2} td=1n fall=1 targ v(fallout17) val={vdd/2} td=1n fall=1
.meas tran fall18 trig v(fallin18) val={vdd/2} td=1n fall=1 targ v(fallout18) val={vdd/2} td=1n fall=1
.meas tran fall19 trig v(fallin19) val={vdd/2} td=1n fall=1 targ v(fallout19) val={vdd/2} td=1n fall=1
.meas tran fall20 trig v(fallin20) val={vdd/2} td=1n fall=1 targ v(fallout20) val={vdd/2} td=1n fall=1
.meas tran fall21 trig v(fallin21) val={vdd/2} td=1n fall=1 targ v(fallout21) val={vdd/2} td=1n fall=1
.meas tran fall22 trig v(fallin22) val={vdd/2} td=1n fall=1 targ v(fallout22) val={vdd/2} td=1n fall=1
.meas tran fall23 trig v(fallin23) val={vdd/2} td=1n fall=1 targ v(fallout23) val={vdd/2} td=1n fall=1
.meas tran fall24 trig v(fallin24) val={vdd/2} td=1n fall=1 targ v(fallout24) val={vdd/2} td=1n fall=1
.meas tran fall25 trig v(fallin25) val={vdd/2} td=1n fall=1 targ v(fallout25) val={vdd/2} td=1n fall=1
.meas tran fall26 trig v(fallin26) val={vdd/2} td=1n fall=1 targ v(fallout26) val={vdd/2} td=1n fall=1
.meas tran fall27 trig v(fallin27) val={vdd/2} td=1n fall=1 targ v(fallout27) val={vdd/2} td=1n fall=1
.meas tran fall28 trig v(fallin28) val={vdd/2} td=1n fall=1 targ v(fallout28) val={vdd/2} td=1n fall=1
.meas tran fall29 trig v(fallin29) val={vdd/2} td=1n fall=1 targ v(fallout29) val={vdd/2} td=1n fall=1
.meas tran fall30 trig v(fallin30) val={vdd/2} td=1n fall=1 targ v(fallout30) val={vdd/2} td=1n fall=1
.meas tran fall31 trig v(fallin31) val={vdd/2} td=1n fall=1 targ v(fallout31) val={vdd/2} td=1n fall=1

* ranges and steps
.meas tran rise_range_ps param='(rise31-rise0)*1e12'
.meas tran rise_step_max param='max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(rise1-rise0,rise2-rise1),rise3-rise2),rise4-rise3),rise5-rise4),rise6-rise5),rise7-rise6),rise8-rise7),rise9-rise8),rise10-rise9),rise11-rise10),rise12-rise11),rise13-rise12),rise14-rise13),rise15-rise14),rise16-rise15),rise17-rise16),rise18-rise17),rise19-rise18),rise20-rise19),rise21-rise20),rise22-rise21),rise23-rise22),rise24-rise23),rise25-rise24),rise26-rise25),rise27-rise26),rise28-rise27),rise29-rise28),rise30-rise29),rise31-rise30)'
.meas tran rise_step_min param='min(min(min(min(min(min(min(min(min(min(min(min(min(min(min(min(min(min(min(min(min(min(min(min(min(min(min(min(min(min(rise1-rise0,rise2-rise1),rise3-rise2),rise4-rise3),rise5-rise4),rise6-rise5),rise7-rise6),rise8-rise7),rise9-rise8),rise10-rise9),rise11-rise10),rise12-rise11),rise13-rise12),rise14-rise13),rise15-rise14),rise16-rise15),rise17-rise16),rise18-rise17),rise19-rise18),rise20-rise19),rise21-rise20),rise22-rise21),rise23-rise22),rise24-rise23),rise25-rise24),rise26-rise25),rise27-rise26),rise28-rise27),rise29-rise28),rise30-rise29),rise31-rise30)'
.meas tran fall_range_ps param='(fall31-fall0)*1e12'
.meas tran fall_step_max param='max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(fall1-fall0,fall2-fall1),fall3-fall2),fall4-fall3),fall5-fall4),fall6-fall5),fall7-fall6),fall8-fall7),fall9-fall8),fall10-fall9),fall11-fall10),fall12-fall11),fall13-fall12),fall14-fall13),fall15-fall14),fall16-fall15),fall17-fall16),fall18-fall17),fall19-fall18),fall20-fall19),fall21-fall20),fall22-fall21),fall23-fall22),fall24-fall23),fall25-fall24),fall26-fall25),fall27-fall26),fall28-fall27),fall29-fall28),fall30-fall29),fall31-fall30)'
.meas tran fall_step_min param='min(min(min(min(min(min(min(min(min(min(min(min(min(min(min(min(min(min(min(min(min(min(min(min(min(min(min(min(min(min(fall1-fall0,fall2-fall1),fall3-fall2),fall4-fall3),fall5-fall4),fall6-fall5),fall7-fall6),fall8-fall7),fall9-fall8),fall10-fall9),fall11-fall10),fall12-fall11),fall13-fall12),fall14-fall13),fall15-fall14),fall16-fall15),fall17-fall16),fall18-fall17),fall19-fall18),fall20-fall19),fall21-fall20),fall22-fall21),fall23-fall22),fall24-fall23),fall25-fall24),fall26-fall25),fall27-fall26),fall28-fall27),fall29-fall28),fall30-fall29),fall31-fall30)'
.meas tran range_min_ps param='min(rise_range_ps,fall_range_ps)'
.meas tran step_max_ps param='max(rise_step_max,fall_step_max)*1e12'
.meas tran monotonic param='min(rise_step_min,fall_step_min) > 0 ? 1 : 0'

* base delays
.meas tran rise_code0_ps param='rise0*1e12'
.meas tran fall_code0_ps param='fall0*1e12'
.meas tran rise_code16_ps param='rise16*1e12'
.meas tran fall_code16_ps param='fall16*1e12'
.end
