Vdd vdd 0 {vdd}

* code levels from kit inverters with tied inputs
Xhigh 0 vdd 0 high INVx1_ASAP7_75t_R
Xlow 0 vdd vdd low INVx1_ASAP7_75t_R
Chigh high 0 {cwire}
Clow low 0 {cwire}

* the combiner's set input, which loads a rise line: pulse delay inverter and nand input
.subckt set_input in vdd vss
Ndelay_n delay in vss vss nmos_rvt nfin=1 l=47.5n
Ndelay_p delay in vdd vdd pmos_rvt nfin=1 l=47.5n
Nnand_n set in stack vss nmos_rvt nfin=2
Nstack_n stack vdd vss vss nmos_rvt nfin=2
Nnand_p set in vdd vdd pmos_rvt nfin=1
Ndrive vdd set vdd vdd pmos_rvt nfin=4
Cdelay delay vss {cwire}
Cset set vss {cwire}
Cstack stack vss {cwire}
.ends

* the combiner's clear input, which loads a fall line: pulse delay inverter and nor input
.subckt clear_input in vdd vss
Ndelay_n delay in vss vss nmos_rvt nfin=1 l=47.5n
Ndelay_p delay in vdd vdd pmos_rvt nfin=1 l=47.5n
Nnor_p stack in vdd vdd pmos_rvt nfin=2
Nstack_p clear vss stack vdd pmos_rvt nfin=2
Nnor_n clear in vss vss nmos_rvt nfin=1
Ndrive vss clear vss vss nmos_rvt nfin=6
Cdelay delay vss {cwire}
Cclear clear vss {cwire}
Cstack stack vss {cwire}
.ends

* code nets start at their levels, because the tie inverters need nanoseconds to charge the switch
* gates of 64 lines from zero
.ic v(high)={vdd} v(low)=0
.options method=trap klu abstol=1e-10
