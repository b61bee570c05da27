* supply ramps up from zero
Vdd vdd 0 pwl(0 0 100p {vdd})

* band bits through kit inverters, stepped band by band
Xband3 0 vdd band_source3 band3 INVx1_ASAP7_75t_R
Xband2 0 vdd band_source2 band2 INVx1_ASAP7_75t_R
Xband1 0 vdd band_source1 band1 INVx1_ASAP7_75t_R
Xband0 0 vdd band_source0 band0 INVx1_ASAP7_75t_R

* bias and pump-side diode
Xbias vctrl vbn vbp icp vdd 0 line_bias
Vpump vdd pump 0
* 108 fins, the charge pump's reference diode, which takes the line bias's pump copy
Nicp icp icp pump vdd pmos_lvt nfin=108 l=40n

* band buffers as in delay_line
Nbandb_p3 bandb3 band3 vdd vdd pmos_rvt nfin=16
Nbandb_n3 bandb3 band3 0 0 nmos_rvt nfin=16
Nbandl_p3 bandl3 bandb3 vdd vdd pmos_rvt nfin=16
Nbandl_n3 bandl3 bandb3 0 0 nmos_rvt nfin=16
Nbandb_p2 bandb2 band2 vdd vdd pmos_rvt nfin=16
Nbandb_n2 bandb2 band2 0 0 nmos_rvt nfin=16
Nbandl_p2 bandl2 bandb2 vdd vdd pmos_rvt nfin=16
Nbandl_n2 bandl2 bandb2 0 0 nmos_rvt nfin=16
Nbandb_p1 bandb1 band1 vdd vdd pmos_rvt nfin=16
Nbandb_n1 bandb1 band1 0 0 nmos_rvt nfin=16
Nbandl_p1 bandl1 bandb1 vdd vdd pmos_rvt nfin=16
Nbandl_n1 bandl1 bandb1 0 0 nmos_rvt nfin=16
Nbandb_p0 bandb0 band0 vdd vdd pmos_rvt nfin=16
Nbandb_n0 bandb0 band0 0 0 nmos_rvt nfin=16
Nbandl_p0 bandl0 bandb0 vdd vdd pmos_rvt nfin=16
Nbandl_n0 bandl0 bandb0 0 0 nmos_rvt nfin=16
Cbandb3 bandb3 0 {cwire}
Cbandb2 bandb2 0 {cwire}
Cbandb1 bandb1 0 {cwire}
Cbandb0 bandb0 0 {cwire}
Cbandl3 bandl3 0 {cwire}
Cbandl2 bandl2 0 {cwire}
Cbandl1 bandl1 0 {cwire}
Cbandl0 bandl0 0 {cwire}

* starving gates of the eight stages not in the chain
* the chain holds four of the line's twelve starved stages, so the other eight hang on vbn and vbp
* to keep the bias load and its switching kicks those of the whole line.
Nidle_n 0 vbn 0 0 nmos_slvt nfin=1024 l=40n
Nidle_p vdd vbp vdd vdd pmos_slvt nfin=1152 l=40n

* chain
* the driver shapes the source edge as the line's shaping stage does, first and second stand for
* two stages of the line, and every node carries the next stage, a sense dummy and a trim input.
* four times the delay of first and second is the delay from the line input to tap 8
Rsource source driver_in 100
Xdriver driver_in driven vbn vbp bandl3 bandl2 bandl1 bandl0 bandb3 bandb2 bandb1 bandb0 vdd 0 delay_stage
Xfirst driven first vbn vbp bandl3 bandl2 bandl1 bandl0 bandb3 bandb2 bandb1 bandb0 vdd 0 delay_stage
Xsecond first second vbn vbp bandl3 bandl2 bandl1 bandl0 bandb3 bandb2 bandb1 bandb0 vdd 0 delay_stage
Xload second loaded vbn vbp bandl3 bandl2 bandl1 bandl0 bandb3 bandb2 bandb1 bandb0 vdd 0 delay_stage
Cloaded loaded 0 {cwire}

* sense and trim loads
Xsense_driven driven sense_driven vdd 0 sense_buffer
Xsense_first first sense_first vdd 0 sense_buffer
Xsense_second second sense_second vdd 0 sense_buffer
Ntrim_p_driven trim_driven driven vdd vdd pmos_lvt nfin=8
Ntrim_n_driven trim_driven driven 0 0 nmos_lvt nfin=8 l=22n
Ntrim_p_first trim_first first vdd vdd pmos_lvt nfin=8
Ntrim_n_first trim_first first 0 0 nmos_lvt nfin=8 l=22n
Ntrim_p_second trim_second second vdd vdd pmos_lvt nfin=8
Ntrim_n_second trim_second second 0 0 nmos_lvt nfin=8 l=22n
* loads behind the dummies
* 8 fF stands in for the varactor-loaded first node of the trim line behind each tap, and 1 fF for the
* wire behind a sense dummy. Both keep the dummy edges slow enough for a 10 ps step.
Ctrim_driven trim_driven 0 {8f*cscale}
Ctrim_first trim_first 0 {8f*cscale}
Ctrim_second trim_second 0 {8f*cscale}
Csense_driven sense_driven 0 {1f*cscale}
Csense_first sense_first 0 {1f*cscale}
Csense_second sense_second 0 {1f*cscale}

.options method=trap klu abstol=1e-10
