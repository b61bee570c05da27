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
Npump icp icp pump vdd pmos_slvt nfin=20 l=40n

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
* hold nodes start at their codes, because the minimum latch needs a few periods to charge the gates of
* the weight-16 devices from zero
.ic v(xtrim1.hold4)={vdd} v(xtrim1.hold3)=0 v(xtrim1.hold2)=0 v(xtrim1.hold1)=0 v(xtrim1.hold0)=0
.ic v(xtrim2.hold4)={vdd} v(xtrim2.hold3)=0 v(xtrim2.hold2)=0 v(xtrim2.hold1)=0 v(xtrim2.hold0)=0
.ic v(xtrim3.hold4)={vdd} v(xtrim3.hold3)=0 v(xtrim3.hold2)=0 v(xtrim3.hold1)=0 v(xtrim3.hold0)=0
.ic v(xtrim4.hold4)={vdd} v(xtrim4.hold3)=0 v(xtrim4.hold2)=0 v(xtrim4.hold1)=0 v(xtrim4.hold0)=0
.ic v(xtrim5.hold4)={vdd} v(xtrim5.hold3)=0 v(xtrim5.hold2)=0 v(xtrim5.hold1)=0 v(xtrim5.hold0)=0
.ic v(xtrim6.hold4)={vdd} v(xtrim6.hold3)=0 v(xtrim6.hold2)=0 v(xtrim6.hold1)=0 v(xtrim6.hold0)=0
.ic v(xtrim7.hold4)={vdd} v(xtrim7.hold3)=0 v(xtrim7.hold2)=0 v(xtrim7.hold1)=0 v(xtrim7.hold0)=0
.ic v(xtrim8.hold4)={vdd} v(xtrim8.hold3)=0 v(xtrim8.hold2)=0 v(xtrim8.hold1)=0 v(xtrim8.hold0)=0

* combiner, buffer and serializer input
Xcombiner edge2 edge4 edge6 edge8 edge3 edge5 edge7 edge1 combined combinedb vdd 0 edge_combiner
Xbuffer combined clock clockb vdd 0 output_buffer
Cserializer clock 0 {20f*cscale}
Cdetector clockb 0 {1f*cscale}

.options method=trap klu abstol=1e-10
