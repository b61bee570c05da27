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

* register clock inputs of the rise lines
Nregister_clock_rise0n register_clock_rise0 riseout0 0 0 nmos_rvt nfin=1
Nregister_clock_rise0p register_clock_rise0 riseout0 vdd vdd pmos_rvt nfin=1
Nregister_clock_rise1n register_clock_rise1 riseout1 0 0 nmos_rvt nfin=1
Nregister_clock_rise1p register_clock_rise1 riseout1 vdd vdd pmos_rvt nfin=1
Nregister_clock_rise2n register_clock_rise2 riseout2 0 0 nmos_rvt nfin=1
Nregister_clock_rise2p register_clock_rise2 riseout2 vdd vdd pmos_rvt nfin=1
Nregister_clock_rise3n register_clock_rise3 riseout3 0 0 nmos_rvt nfin=1
Nregister_clock_rise3p register_clock_rise3 riseout3 vdd vdd pmos_rvt nfin=1
Nregister_clock_rise4n register_clock_rise4 riseout4 0 0 nmos_rvt nfin=1
Nregister_clock_rise4p register_clock_rise4 riseout4 vdd vdd pmos_rvt nfin=1
Nregister_clock_rise5n register_clock_rise5 riseout5 0 0 nmos_rvt nfin=1
Nregister_clock_rise5p register_clock_rise5 riseout5 vdd vdd pmos_rvt nfin=1
Nregister_clock_rise6n register_clock_rise6 riseout6 0 0 nmos_rvt nfin=1
Nregister_clock_rise6p register_clock_rise6 riseout6 vdd vdd pmos_rvt nfin=1
Nregister_clock_rise7n register_clock_rise7 riseout7 0 0 nmos_rvt nfin=1
Nregister_clock_rise7p register_clock_rise7 riseout7 vdd vdd pmos_rvt nfin=1
Nregister_clock_rise8n register_clock_rise8 riseout8 0 0 nmos_rvt nfin=1
Nregister_clock_rise8p register_clock_rise8 riseout8 vdd vdd pmos_rvt nfin=1
Nregister_clock_rise9n register_clock_rise9 riseout9 0 0 nmos_rvt nfin=1
Nregister_clock_rise9p register_clock_rise9 riseout9 vdd vdd pmos_rvt nfin=1
Nregister_clock_rise10n register_clock_rise10 riseout10 0 0 nmos_rvt nfin=1
Nregister_clock_rise10p register_clock_rise10 riseout10 vdd vdd pmos_rvt nfin=1
Nregister_clock_rise11n register_clock_rise11 riseout11 0 0 nmos_rvt nfin=1
Nregister_clock_rise11p register_clock_rise11 riseout11 vdd vdd pmos_rvt nfin=1
Nregister_clock_rise12n register_clock_rise12 riseout12 0 0 nmos_rvt nfin=1
Nregister_clock_rise12p register_clock_rise12 riseout12 vdd vdd pmos_rvt nfin=1
Nregister_clock_rise13n register_clock_rise13 riseout13 0 0 nmos_rvt nfin=1
Nregister_clock_rise13p register_clock_rise13 riseout13 vdd vdd pmos_rvt nfin=1
Nregister_clock_rise14n register_clock_rise14 riseout14 0 0 nmos_rvt nfin=1
Nregister_clock_rise14p register_clock_rise14 riseout14 vdd vdd pmos_rvt nfin=1
Nregister_clock_rise15n register_clock_rise15 riseout15 0 0 nmos_rvt nfin=1
Nregister_clock_rise15p register_clock_rise15 riseout15 vdd vdd pmos_rvt nfin=1
Nregister_clock_rise16n register_clock_rise16 riseout16 0 0 nmos_rvt nfin=1
Nregister_clock_rise16p register_clock_rise16 riseout16 vdd vdd pmos_rvt nfin=1
Nregister_clock_rise17n register_clock_rise17 riseout17 0 0 nmos_rvt nfin=1
Nregister_clock_rise17p register_clock_rise17 riseout17 vdd vdd pmos_rvt nfin=1
Nregister_clock_rise18n register_clock_rise18 riseout18 0 0 nmos_rvt nfin=1
Nregister_clock_rise18p register_clock_rise18 riseout18 vdd vdd pmos_rvt nfin=1
Nregister_clock_rise19n register_clock_rise19 riseout19 0 0 nmos_rvt nfin=1
Nregister_clock_rise19p register_clock_rise19 riseout19 vdd vdd pmos_rvt nfin=1
Nregister_clock_rise20n register_clock_rise20 riseout20 0 0 nmos_rvt nfin=1
Nregister_clock_rise20p register_clock_rise20 riseout20 vdd vdd pmos_rvt nfin=1
Nregister_clock_rise21n register_clock_rise21 riseout21 0 0 nmos_rvt nfin=1
Nregister_clock_rise21p register_clock_rise21 riseout21 vdd vdd pmos_rvt nfin=1
Nregister_clock_rise22n register_clock_rise22 riseout22 0 0 nmos_rvt nfin=1
Nregister_clock_rise22p register_clock_rise22 riseout22 vdd vdd pmos_rvt nfin=1
Nregister_clock_rise23n register_clock_rise23 riseout23 0 0 nmos_rvt nfin=1
Nregister_clock_rise23p register_clock_rise23 riseout23 vdd vdd pmos_rvt nfin=1
Nregister_clock_rise24n register_clock_rise24 riseout24 0 0 nmos_rvt nfin=1
Nregister_clock_rise24p register_clock_rise24 riseout24 vdd vdd pmos_rvt nfin=1
Nregister_clock_rise25n register_clock_rise25 riseout25 0 0 nmos_rvt nfin=1
Nregister_clock_rise25p register_clock_rise25 riseout25 vdd vdd pmos_rvt nfin=1
Nregister_clock_rise26n register_clock_rise26 riseout26 0 0 nmos_rvt nfin=1
Nregister_clock_rise26p register_clock_rise26 riseout26 vdd vdd pmos_rvt nfin=1
Nregister_clock_rise27n register_clock_rise27 riseout27 0 0 nmos_rvt nfin=1
Nregister_clock_rise27p register_clock_rise27 riseout27 vdd vdd pmos_rvt nfin=1
Nregister_clock_rise28n register_clock_rise28 riseout28 0 0 nmos_rvt nfin=1
Nregister_clock_rise28p register_clock_rise28 riseout28 vdd vdd pmos_rvt nfin=1
Nregister_clock_rise29n register_clock_rise29 riseout29 0 0 nmos_rvt nfin=1
Nregister_clock_rise29p register_clock_rise29 riseout29 vdd vdd pmos_rvt nfin=1
Nregister_clock_rise30n register_clock_rise30 riseout30 0 0 nmos_rvt nfin=1
Nregister_clock_rise30p register_clock_rise30 riseout30 vdd vdd pmos_rvt nfin=1
Nregister_clock_rise31n register_clock_rise31 riseout31 0 0 nmos_rvt nfin=1
Nregister_clock_rise31p register_clock_rise31 riseout31 vdd vdd pmos_rvt nfin=1
Cregister_clock_rise0 register_clock_rise0 0 {cwire}
Cregister_clock_rise1 register_clock_rise1 0 {cwire}
Cregister_clock_rise2 register_clock_rise2 0 {cwire}
Cregister_clock_rise3 register_clock_rise3 0 {cwire}
Cregister_clock_rise4 register_clock_rise4 0 {cwire}
Cregister_clock_rise5 register_clock_rise5 0 {cwire}
Cregister_clock_rise6 register_clock_rise6 0 {cwire}
Cregister_clock_rise7 register_clock_rise7 0 {cwire}
Cregister_clock_rise8 register_clock_rise8 0 {cwire}
Cregister_clock_rise9 register_clock_rise9 0 {cwire}
Cregister_clock_rise10 register_clock_rise10 0 {cwire}
Cregister_clock_rise11 register_clock_rise11 0 {cwire}
Cregister_clock_rise12 register_clock_rise12 0 {cwire}
Cregister_clock_rise13 register_clock_rise13 0 {cwire}
Cregister_clock_rise14 register_clock_rise14 0 {cwire}
Cregister_clock_rise15 register_clock_rise15 0 {cwire}
Cregister_clock_rise16 register_clock_rise16 0 {cwire}
Cregister_clock_rise17 register_clock_rise17 0 {cwire}
Cregister_clock_rise18 register_clock_rise18 0 {cwire}
Cregister_clock_rise19 register_clock_rise19 0 {cwire}
Cregister_clock_rise20 register_clock_rise20 0 {cwire}
Cregister_clock_rise21 register_clock_rise21 0 {cwire}
Cregister_clock_rise22 register_clock_rise22 0 {cwire}
Cregister_clock_rise23 register_clock_rise23 0 {cwire}
Cregister_clock_rise24 register_clock_rise24 0 {cwire}
Cregister_clock_rise25 register_clock_rise25 0 {cwire}
Cregister_clock_rise26 register_clock_rise26 0 {cwire}
Cregister_clock_rise27 register_clock_rise27 0 {cwire}
Cregister_clock_rise28 register_clock_rise28 0 {cwire}
Cregister_clock_rise29 register_clock_rise29 0 {cwire}
Cregister_clock_rise30 register_clock_rise30 0 {cwire}
Cregister_clock_rise31 register_clock_rise31 0 {cwire}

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

* register clock inputs of the fall lines
Nregister_clock_fall0n register_clock_fall0 fallout0 0 0 nmos_rvt nfin=1
Nregister_clock_fall0p register_clock_fall0 fallout0 vdd vdd pmos_rvt nfin=1
Nregister_clock_fall1n register_clock_fall1 fallout1 0 0 nmos_rvt nfin=1
Nregister_clock_fall1p register_clock_fall1 fallout1 vdd vdd pmos_rvt nfin=1
Nregister_clock_fall2n register_clock_fall2 fallout2 0 0 nmos_rvt nfin=1
Nregister_clock_fall2p register_clock_fall2 fallout2 vdd vdd pmos_rvt nfin=1
Nregister_clock_fall3n register_clock_fall3 fallout3 0 0 nmos_rvt nfin=1
Nregister_clock_fall3p register_clock_fall3 fallout3 vdd vdd pmos_rvt nfin=1
Nregister_clock_fall4n register_clock_fall4 fallout4 0 0 nmos_rvt nfin=1
Nregister_clock_fall4p register_clock_fall4 fallout4 vdd vdd pmos_rvt nfin=1
Nregister_clock_fall5n register_clock_fall5 fallout5 0 0 nmos_rvt nfin=1
Nregister_clock_fall5p register_clock_fall5 fallout5 vdd vdd pmos_rvt nfin=1
Nregister_clock_fall6n register_clock_fall6 fallout6 0 0 nmos_rvt nfin=1
Nregister_clock_fall6p register_clock_fall6 fallout6 vdd vdd pmos_rvt nfin=1
Nregister_clock_fall7n register_clock_fall7 fallout7 0 0 nmos_rvt nfin=1
Nregister_clock_fall7p register_clock_fall7 fallout7 vdd vdd pmos_rvt nfin=1
Nregister_clock_fall8n register_clock_fall8 fallout8 0 0 nmos_rvt nfin=1
Nregister_clock_fall8p register_clock_fall8 fallout8 vdd vdd pmos_rvt nfin=1
Nregister_clock_fall9n register_clock_fall9 fallout9 0 0 nmos_rvt nfin=1
Nregister_clock_fall9p register_clock_fall9 fallout9 vdd vdd pmos_rvt nfin=1
Nregister_clock_fall10n register_clock_fall10 fallout10 0 0 nmos_rvt nfin=1
Nregister_clock_fall10p register_clock_fall10 fallout10 vdd vdd pmos_rvt nfin=1
Nregister_clock_fall11n register_clock_fall11 fallout11 0 0 nmos_rvt nfin=1
Nregister_clock_fall11p register_clock_fall11 fallout11 vdd vdd pmos_rvt nfin=1
Nregister_clock_fall12n register_clock_fall12 fallout12 0 0 nmos_rvt nfin=1
Nregister_clock_fall12p register_clock_fall12 fallout12 vdd vdd pmos_rvt nfin=1
Nregister_clock_fall13n register_clock_fall13 fallout13 0 0 nmos_rvt nfin=1
Nregister_clock_fall13p register_clock_fall13 fallout13 vdd vdd pmos_rvt nfin=1
Nregister_clock_fall14n register_clock_fall14 fallout14 0 0 nmos_rvt nfin=1
Nregister_clock_fall14p register_clock_fall14 fallout14 vdd vdd pmos_rvt nfin=1
Nregister_clock_fall15n register_clock_fall15 fallout15 0 0 nmos_rvt nfin=1
Nregister_clock_fall15p register_clock_fall15 fallout15 vdd vdd pmos_rvt nfin=1
Nregister_clock_fall16n register_clock_fall16 fallout16 0 0 nmos_rvt nfin=1
Nregister_clock_fall16p register_clock_fall16 fallout16 vdd vdd pmos_rvt nfin=1
Nregister_clock_fall17n register_clock_fall17 fallout17 0 0 nmos_rvt nfin=1
Nregister_clock_fall17p register_clock_fall17 fallout17 vdd vdd pmos_rvt nfin=1
Nregister_clock_fall18n register_clock_fall18 fallout18 0 0 nmos_rvt nfin=1
Nregister_clock_fall18p register_clock_fall18 fallout18 vdd vdd pmos_rvt nfin=1
Nregister_clock_fall19n register_clock_fall19 fallout19 0 0 nmos_rvt nfin=1
Nregister_clock_fall19p register_clock_fall19 fallout19 vdd vdd pmos_rvt nfin=1
Nregister_clock_fall20n register_clock_fall20 fallout20 0 0 nmos_rvt nfin=1
Nregister_clock_fall20p register_clock_fall20 fallout20 vdd vdd pmos_rvt nfin=1
Nregister_clock_fall21n register_clock_fall21 fallout21 0 0 nmos_rvt nfin=1
Nregister_clock_fall21p register_clock_fall21 fallout21 vdd vdd pmos_rvt nfin=1
Nregister_clock_fall22n register_clock_fall22 fallout22 0 0 nmos_rvt nfin=1
Nregister_clock_fall22p register_clock_fall22 fallout22 vdd vdd pmos_rvt nfin=1
Nregister_clock_fall23n register_clock_fall23 fallout23 0 0 nmos_rvt nfin=1
Nregister_clock_fall23p register_clock_fall23 fallout23 vdd vdd pmos_rvt nfin=1
Nregister_clock_fall24n register_clock_fall24 fallout24 0 0 nmos_rvt nfin=1
Nregister_clock_fall24p register_clock_fall24 fallout24 vdd vdd pmos_rvt nfin=1
Nregister_clock_fall25n register_clock_fall25 fallout25 0 0 nmos_rvt nfin=1
Nregister_clock_fall25p register_clock_fall25 fallout25 vdd vdd pmos_rvt nfin=1
Nregister_clock_fall26n register_clock_fall26 fallout26 0 0 nmos_rvt nfin=1
Nregister_clock_fall26p register_clock_fall26 fallout26 vdd vdd pmos_rvt nfin=1
Nregister_clock_fall27n register_clock_fall27 fallout27 0 0 nmos_rvt nfin=1
Nregister_clock_fall27p register_clock_fall27 fallout27 vdd vdd pmos_rvt nfin=1
Nregister_clock_fall28n register_clock_fall28 fallout28 0 0 nmos_rvt nfin=1
Nregister_clock_fall28p register_clock_fall28 fallout28 vdd vdd pmos_rvt nfin=1
Nregister_clock_fall29n register_clock_fall29 fallout29 0 0 nmos_rvt nfin=1
Nregister_clock_fall29p register_clock_fall29 fallout29 vdd vdd pmos_rvt nfin=1
Nregister_clock_fall30n register_clock_fall30 fallout30 0 0 nmos_rvt nfin=1
Nregister_clock_fall30p register_clock_fall30 fallout30 vdd vdd pmos_rvt nfin=1
Nregister_clock_fall31n register_clock_fall31 fallout31 0 0 nmos_rvt nfin=1
Nregister_clock_fall31p register_clock_fall31 fallout31 vdd vdd pmos_rvt nfin=1
Cregister_clock_fall0 register_clock_fall0 0 {cwire}
Cregister_clock_fall1 register_clock_fall1 0 {cwire}
Cregister_clock_fall2 register_clock_fall2 0 {cwire}
Cregister_clock_fall3 register_clock_fall3 0 {cwire}
Cregister_clock_fall4 register_clock_fall4 0 {cwire}
Cregister_clock_fall5 register_clock_fall5 0 {cwire}
Cregister_clock_fall6 register_clock_fall6 0 {cwire}
Cregister_clock_fall7 register_clock_fall7 0 {cwire}
Cregister_clock_fall8 register_clock_fall8 0 {cwire}
Cregister_clock_fall9 register_clock_fall9 0 {cwire}
Cregister_clock_fall10 register_clock_fall10 0 {cwire}
Cregister_clock_fall11 register_clock_fall11 0 {cwire}
Cregister_clock_fall12 register_clock_fall12 0 {cwire}
Cregister_clock_fall13 register_clock_fall13 0 {cwire}
Cregister_clock_fall14 register_clock_fall14 0 {cwire}
Cregister_clock_fall15 register_clock_fall15 0 {cwire}
Cregister_clock_fall16 register_clock_fall16 0 {cwire}
Cregister_clock_fall17 register_clock_fall17 0 {cwire}
Cregister_clock_fall18 register_clock_fall18 0 {cwire}
Cregister_clock_fall19 register_clock_fall19 0 {cwire}
Cregister_clock_fall20 register_clock_fall20 0 {cwire}
Cregister_clock_fall21 register_clock_fall21 0 {cwire}
Cregister_clock_fall22 register_clock_fall22 0 {cwire}
Cregister_clock_fall23 register_clock_fall23 0 {cwire}
Cregister_clock_fall24 register_clock_fall24 0 {cwire}
Cregister_clock_fall25 register_clock_fall25 0 {cwire}
Cregister_clock_fall26 register_clock_fall26 0 {cwire}
Cregister_clock_fall27 register_clock_fall27 0 {cwire}
Cregister_clock_fall28 register_clock_fall28 0 {cwire}
Cregister_clock_fall29 register_clock_fall29 0 {cwire}
Cregister_clock_fall30 register_clock_fall30 0 {cwire}
Cregister_clock_fall31 register_clock_fall31 0 {cwire}

* each line loads the combiner input it drives in the loop
Xload0 riseout0 riseout1 riseout2 riseout3 fallout0 fallout1 fallout2 fallout3 loadout0 loadoutb0 vdd 0 edge_combiner
Xload1 riseout4 riseout5 riseout6 riseout7 fallout4 fallout5 fallout6 fallout7 loadout1 loadoutb1 vdd 0 edge_combiner
Xload2 riseout8 riseout9 riseout10 riseout11 fallout8 fallout9 fallout10 fallout11 loadout2 loadoutb2 vdd 0 edge_combiner
Xload3 riseout12 riseout13 riseout14 riseout15 fallout12 fallout13 fallout14 fallout15 loadout3 loadoutb3 vdd 0 edge_combiner
Xload4 riseout16 riseout17 riseout18 riseout19 fallout16 fallout17 fallout18 fallout19 loadout4 loadoutb4 vdd 0 edge_combiner
Xload5 riseout20 riseout21 riseout22 riseout23 fallout20 fallout21 fallout22 fallout23 loadout5 loadoutb5 vdd 0 edge_combiner
Xload6 riseout24 riseout25 riseout26 riseout27 fallout24 fallout25 fallout26 fallout27 loadout6 loadoutb6 vdd 0 edge_combiner
Xload7 riseout28 riseout29 riseout30 riseout31 fallout28 fallout29 fallout30 fallout31 loadout7 loadoutb7 vdd 0 edge_combiner

* code nets start at their levels, because the tie inverters need nanoseconds to charge the
* switch gates of 64 lines from zero
.ic v(high)={vdd} v(low)=0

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
