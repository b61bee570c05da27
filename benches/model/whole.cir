* supply ramps up from zero
Vdd vdd 0 pwl(0 0 100p {vdd})

* reference behind 100 ohm, one edge a band from the sources below
Rref ref_source ref 100

* static controls, and band bits through kit inverters, stepped band by band
Xhigh 0 vdd high TIEHIx1_ASAP7_75t_R
Xlow 0 vdd low TIELOx1_ASAP7_75t_R
Xband3 0 vdd band_source3 band3 INVx1_ASAP7_75t_R
Xband2 0 vdd band_source2 band2 INVx1_ASAP7_75t_R
Xband1 0 vdd band_source1 band1 INVx1_ASAP7_75t_R
Xband0 0 vdd band_source0 band0 INVx1_ASAP7_75t_R
Cband3 band3 0 {cwire}
Cband2 band2 0 {cwire}
Cband1 band1 0 {cwire}
Cband0 band0 0 {cwire}

* launch gate and line
Xlaunch ref high line_in copy vdd 0 ref_buffer
Xline line_in copy tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 fb refs vctrl icp band3 band2 band1 band0 vdd 0 delay_line
Vpump vdd pump 0
* 108 fins, the charge pump's reference diode, which takes the line bias's pump copy
Nicp icp icp pump vdd pmos_lvt nfin=108 l=40n

* pfd, race and lock inputs on both sensed edges
Xload_refs0 0 vdd refs refs_load0 INVx1_ASAP7_75t_R
Xload_refs1 0 vdd refs refs_load1 INVx1_ASAP7_75t_R
Xload_refs2 0 vdd refs refs_load2 INVx1_ASAP7_75t_R
Xload_fb0 0 vdd fb fb_load0 INVx1_ASAP7_75t_R
Xload_fb1 0 vdd fb fb_load1 INVx1_ASAP7_75t_R
Xload_fb2 0 vdd fb fb_load2 INVx1_ASAP7_75t_R

* trim lines at mid-code 16
Xtrim1 tap1 edge1 high low low low low vdd 0 trim_line
Xtrim2 tap2 edge2 high low low low low vdd 0 trim_line
Xtrim3 tap3 edge3 high low low low low vdd 0 trim_line
Xtrim4 tap4 edge4 high low low low low vdd 0 trim_line
Xtrim5 tap5 edge5 high low low low low vdd 0 trim_line
Xtrim6 tap6 edge6 high low low low low vdd 0 trim_line
Xtrim7 tap7 edge7 high low low low low vdd 0 trim_line
Xtrim8 tap8 edge8 high low low low low vdd 0 trim_line

* code nets start at their levels, because the tie cells charge the switch gates slowly
.ic v(high)={vdd} v(low)=0

* register clock inputs
Nregister_clock1n register_clock1 edge1 0 0 nmos_rvt nfin=1
Nregister_clock1p register_clock1 edge1 vdd vdd pmos_rvt nfin=1
Nregister_clock2n register_clock2 edge2 0 0 nmos_rvt nfin=1
Nregister_clock2p register_clock2 edge2 vdd vdd pmos_rvt nfin=1
Nregister_clock3n register_clock3 edge3 0 0 nmos_rvt nfin=1
Nregister_clock3p register_clock3 edge3 vdd vdd pmos_rvt nfin=1
Nregister_clock4n register_clock4 edge4 0 0 nmos_rvt nfin=1
Nregister_clock4p register_clock4 edge4 vdd vdd pmos_rvt nfin=1
Nregister_clock5n register_clock5 edge5 0 0 nmos_rvt nfin=1
Nregister_clock5p register_clock5 edge5 vdd vdd pmos_rvt nfin=1
Nregister_clock6n register_clock6 edge6 0 0 nmos_rvt nfin=1
Nregister_clock6p register_clock6 edge6 vdd vdd pmos_rvt nfin=1
Nregister_clock7n register_clock7 edge7 0 0 nmos_rvt nfin=1
Nregister_clock7p register_clock7 edge7 vdd vdd pmos_rvt nfin=1
Nregister_clock8n register_clock8 edge8 0 0 nmos_rvt nfin=1
Nregister_clock8p register_clock8 edge8 vdd vdd pmos_rvt nfin=1
Cregister_clock1 register_clock1 0 {cwire}
Cregister_clock2 register_clock2 0 {cwire}
Cregister_clock3 register_clock3 0 {cwire}
Cregister_clock4 register_clock4 0 {cwire}
Cregister_clock5 register_clock5 0 {cwire}
Cregister_clock6 register_clock6 0 {cwire}
Cregister_clock7 register_clock7 0 {cwire}
Cregister_clock8 register_clock8 0 {cwire}

* trim outputs without the combiner
Cedge1 edge1 0 {cwire}
Cedge2 edge2 0 {cwire}
Cedge3 edge3 0 {cwire}
Cedge4 edge4 0 {cwire}
Cedge5 edge5 0 {cwire}
Cedge6 edge6 0 {cwire}
Cedge7 edge7 0 {cwire}
Cedge8 edge8 0 {cwire}

.options method=trap klu abstol=1e-10
