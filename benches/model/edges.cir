* supply ramps up from zero
Vdd vdd 0 pwl(0 0 100p {vdd})

* 1.25 GHz reference behind 100 ohm, 20 ps edges
Vref ref_source 0 pulse(0 {vdd} 2n 20p 20p 380p 800p)
Rref ref_source ref 100

* static controls and the band of the lock point
Xhigh 0 vdd high TIEHIx1_ASAP7_75t_R
Xlow 0 vdd low TIELOx1_ASAP7_75t_R
Vctrl vctrl 0 @VCTRL@

* launch gate and line
Xlaunch ref high line_in copy vdd 0 ref_buffer
Xline line_in copy tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 fb refs vctrl icp @BAND@ vdd 0 delay_line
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

* combiner, buffer and serializer input
Xcombiner edge2 edge4 edge6 edge8 edge3 edge5 edge7 edge1 combined combinedb vdd 0 edge_combiner
Xbuffer combined clock clockb vdd 0 output_buffer
Cserializer clock 0 {20f*cscale}
Cdetector clockb 0 {1f*cscale}

.options method=trap klu abstol=1e-10
