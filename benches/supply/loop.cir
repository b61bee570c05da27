* analog core supply with its ripple, logic supply clean
Vcore core_ramp 0 pwl(0 0 0.5n {vdd})
Vripple vdd core_ramp sin(0 @AMPLITUDE@ @FREQUENCY@ 0 0 0)
Vlogic vdd_logic 0 pwl(0 0 0.5n {vdd})

* reference behind 100 ohm, 20 ps edges
Vref ref_source 0 pulse(0 {vdd} 1n 20p 20p 380p 800p)
Rref ref_source ref {100*rscale}

* static codes of the locked state
Xhigh 0 vdd_logic high TIEHIx1_ASAP7_75t_R
Xlow 0 vdd_logic low TIELOx1_ASAP7_75t_R

* launch gate and line
Xlaunch ref high line_in copy vdd 0 ref_buffer
Xline line_in copy tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 fb refs vctrl icp @BAND@ vdd 0 delay_line

* pump mirror input on icp
* 32 fins, the pump's reference diode
Nicp icp icp vdd vdd pmos_lvt nfin=32 l=40n
* 160 fins, gates of the up source, replica source, matching tail and buffer tail
Nicp_copies vdd icp vdd vdd pmos_lvt nfin=160 l=40n

* pfd, race and lock inputs on both sensed edges
Xload_refs0 0 vdd refs refs_load0 INVx1_ASAP7_75t_R
Xload_refs1 0 vdd refs refs_load1 INVx1_ASAP7_75t_R
Xload_refs2 0 vdd refs refs_load2 INVx1_ASAP7_75t_R
Xload_fb0 0 vdd fb fb_load0 INVx1_ASAP7_75t_R
Xload_fb1 0 vdd fb fb_load1 INVx1_ASAP7_75t_R
Xload_fb2 0 vdd fb fb_load2 INVx1_ASAP7_75t_R

* trim lines at the model's codes
@TRIMS@

* combiner, buffer, serializer and detector
Xcombiner edge2 edge4 edge6 edge8 edge3 edge5 edge7 edge1 combined combinedb vdd 0 edge_combiner
Xbuffer combined clk_out clk_outb vdd 0 output_buffer
Cserializer clk_out 0 {20f*cscale}
Cdetector clk_outb 0 {1f*cscale}

* pump and integrating capacitor, fitted
@PUMP@

* wire loads
Chigh high 0 {cwire}
Clow low 0 {cwire}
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
Cvctrl vctrl 0 {cwire}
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
Ccombined combined 0 {cwire}
Ccombinedb combinedb 0 {cwire}
Cclk_out clk_out 0 {cwire}
Cclk_outb clk_outb 0 {cwire}

* vctrl starts at the lock point; every other node starts from zero with the supplies
.ic v(vctrl)=@VCTRL@
.options method=trap klu abstol=1e-10
* a 2 ps largest step moved the output edges under ripple by at most 0.07 ps against 1 ps, at half the run time
.tran 0.5p @STOP@ 0 2p uic

.control
set wr_singlescale
set wr_vecnames
save v(refs) v(fb) v(clk_out) v(vctrl) v(vdd)
run
wrdata @NAME@.txt v(refs) v(fb) v(clk_out) v(vctrl) v(vdd)
echo done
.endc
.end
