* supply ramps up from zero
Vdd vdd 0 pwl(0 0 100p {vdd})

* reference behind 100 ohm
Rref ref_source ref 100
Cref ref 0 {cwire}

* launch enable and band bits through kit cells
Xhigh 0 vdd high TIEHIx1_ASAP7_75t_R
Xband3 0 vdd band_source3 band3 INVx1_ASAP7_75t_R
Xband2 0 vdd band_source2 band2 INVx1_ASAP7_75t_R
Xband1 0 vdd band_source1 band1 INVx1_ASAP7_75t_R
Xband0 0 vdd band_source0 band0 INVx1_ASAP7_75t_R
Chigh high 0 {cwire}
Cband3 band3 0 {cwire}
Cband2 band2 0 {cwire}
Cband1 band1 0 {cwire}
Cband0 band0 0 {cwire}
.ic v(high)={vdd}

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
Crefs_load0 refs_load0 0 {cwire}
Crefs_load1 refs_load1 0 {cwire}
Crefs_load2 refs_load2 0 {cwire}
Cfb_load0 fb_load0 0 {cwire}
Cfb_load1 fb_load1 0 {cwire}
Cfb_load2 fb_load2 0 {cwire}

* trim line inputs
* the trim lines are not cells of the loop's part of the bench, so each tap drives the trim line's input
* pair and 8 fF for its varactor-loaded first node, as the chain's taps do
* 8 fins, lvt with a 22 nm nmos, as a trim line input
Ntrim_p1 trim1 tap1 vdd vdd pmos_lvt nfin=8
* 8 fins, lvt with a 22 nm nmos, as a trim line input
Ntrim_n1 trim1 tap1 0 0 nmos_lvt nfin=8 l=22n
* 8 fins, lvt with a 22 nm nmos, as a trim line input
Ntrim_p2 trim2 tap2 vdd vdd pmos_lvt nfin=8
* 8 fins, lvt with a 22 nm nmos, as a trim line input
Ntrim_n2 trim2 tap2 0 0 nmos_lvt nfin=8 l=22n
* 8 fins, lvt with a 22 nm nmos, as a trim line input
Ntrim_p3 trim3 tap3 vdd vdd pmos_lvt nfin=8
* 8 fins, lvt with a 22 nm nmos, as a trim line input
Ntrim_n3 trim3 tap3 0 0 nmos_lvt nfin=8 l=22n
* 8 fins, lvt with a 22 nm nmos, as a trim line input
Ntrim_p4 trim4 tap4 vdd vdd pmos_lvt nfin=8
* 8 fins, lvt with a 22 nm nmos, as a trim line input
Ntrim_n4 trim4 tap4 0 0 nmos_lvt nfin=8 l=22n
* 8 fins, lvt with a 22 nm nmos, as a trim line input
Ntrim_p5 trim5 tap5 vdd vdd pmos_lvt nfin=8
* 8 fins, lvt with a 22 nm nmos, as a trim line input
Ntrim_n5 trim5 tap5 0 0 nmos_lvt nfin=8 l=22n
* 8 fins, lvt with a 22 nm nmos, as a trim line input
Ntrim_p6 trim6 tap6 vdd vdd pmos_lvt nfin=8
* 8 fins, lvt with a 22 nm nmos, as a trim line input
Ntrim_n6 trim6 tap6 0 0 nmos_lvt nfin=8 l=22n
* 8 fins, lvt with a 22 nm nmos, as a trim line input
Ntrim_p7 trim7 tap7 vdd vdd pmos_lvt nfin=8
* 8 fins, lvt with a 22 nm nmos, as a trim line input
Ntrim_n7 trim7 tap7 0 0 nmos_lvt nfin=8 l=22n
* 8 fins, lvt with a 22 nm nmos, as a trim line input
Ntrim_p8 trim8 tap8 vdd vdd pmos_lvt nfin=8
* 8 fins, lvt with a 22 nm nmos, as a trim line input
Ntrim_n8 trim8 tap8 0 0 nmos_lvt nfin=8 l=22n
Ctrim1 trim1 0 {8f*cscale}
Ctrim2 trim2 0 {8f*cscale}
Ctrim3 trim3 0 {8f*cscale}
Ctrim4 trim4 0 {8f*cscale}
Ctrim5 trim5 0 {8f*cscale}
Ctrim6 trim6 0 {8f*cscale}
Ctrim7 trim7 0 {8f*cscale}
Ctrim8 trim8 0 {8f*cscale}

.options method=trap klu abstol=1e-10
