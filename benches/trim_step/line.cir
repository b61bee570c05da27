* supply ramps up from zero
Vdd vdd 0 pwl(0 0 100p {vdd})

* reference behind 100 ohm, 20 ps edges
Vref ref_source 0 pulse(0 {vdd} @START@ 20p 20p @HIGH@ @PERIOD@)
Rref ref_source ref {100*rscale}

* static controls and the band of the lock point
Xhigh 0 vdd high TIEHIx1_ASAP7_75t_R
Xlow 0 vdd low TIELOx1_ASAP7_75t_R
Vctrl vctrl 0 @VCTRL@

* launch gate and line
Xlaunch ref high line_in copy vdd 0 ref_buffer
Xline line_in copy tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 fb refs vctrl icp @BAND@ vdd 0 delay_line
Vpump vdd pump 0
* the pump's mirror input, so icp sits where it does in the core
Npump icp icp pump vdd pmos_slvt nfin=20 l=40n

* pfd, race and lock inputs on both sensed edges
Xload_refs0 0 vdd refs refs_load0 INVx1_ASAP7_75t_R
Xload_refs1 0 vdd refs refs_load1 INVx1_ASAP7_75t_R
Xload_refs2 0 vdd refs refs_load2 INVx1_ASAP7_75t_R
Xload_fb0 0 vdd fb fb_load0 INVx1_ASAP7_75t_R
Xload_fb1 0 vdd fb fb_load1 INVx1_ASAP7_75t_R
Xload_fb2 0 vdd fb fb_load2 INVx1_ASAP7_75t_R

* trim lines and their registers
@TRIMS@

* wire loads
Cref ref 0 {cwire}
Cline_in line_in 0 {cwire}
Ccopy copy 0 {cwire}
Ctap1 tap1 0 {cwire}
Ctap2 tap2 0 {cwire}
Ctap3 tap3 0 {cwire}
Ctap4 tap4 0 {cwire}
Ctap5 tap5 0 {cwire}
Ctap6 tap6 0 {cwire}
Ctap7 tap7 0 {cwire}
Ctap8 tap8 0 {cwire}
Cfb fb 0 {cwire}
Crefs refs 0 {cwire}
Cicp icp 0 {cwire}
Crefs_load0 refs_load0 0 {cwire}
Crefs_load1 refs_load1 0 {cwire}
Crefs_load2 refs_load2 0 {cwire}
Cfb_load0 fb_load0 0 {cwire}
Cfb_load1 fb_load1 0 {cwire}
Cfb_load2 fb_load2 0 {cwire}
Cedge1 edge1 0 {cwire}
Cedge2 edge2 0 {cwire}
Cedge3 edge3 0 {cwire}
Cedge4 edge4 0 {cwire}
Cedge5 edge5 0 {cwire}
Cedge6 edge6 0 {cwire}
Cedge7 edge7 0 {cwire}
Cedge8 edge8 0 {cwire}

.options method=trap klu abstol=1e-10
