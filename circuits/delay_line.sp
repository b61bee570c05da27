.subckt delay_line in copy tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 fb refs vctrl icp band3 band2 band1 band0 vdd vss

* bias
Xbias vctrl vbn vbp icp vdd vss line_bias

* band buffers
* the switch gates of the stages hang on these local inverters, so the band pins carry one small gate
* each and the switching kicks of the stages never reach the logic that drives them.
* 16 fins, drives the pmos switch gates of twelve stages
Nbandb_p3 bandb3 band3 vdd vdd pmos_rvt nfin=16
* 16 fins, drives the pmos switch gates of twelve stages
Nbandb_n3 bandb3 band3 vss vss nmos_rvt nfin=16
* 16 fins, drives the nmos switch gates of twelve stages
Nbandl_p3 bandl3 bandb3 vdd vdd pmos_rvt nfin=16
* 16 fins, drives the nmos switch gates of twelve stages
Nbandl_n3 bandl3 bandb3 vss vss nmos_rvt nfin=16
* 16 fins, drives the pmos switch gates of twelve stages
Nbandb_p2 bandb2 band2 vdd vdd pmos_rvt nfin=16
* 16 fins, drives the pmos switch gates of twelve stages
Nbandb_n2 bandb2 band2 vss vss nmos_rvt nfin=16
* 16 fins, drives the nmos switch gates of twelve stages
Nbandl_p2 bandl2 bandb2 vdd vdd pmos_rvt nfin=16
* 16 fins, drives the nmos switch gates of twelve stages
Nbandl_n2 bandl2 bandb2 vss vss nmos_rvt nfin=16
* 16 fins, drives the pmos switch gates of twelve stages
Nbandb_p1 bandb1 band1 vdd vdd pmos_rvt nfin=16
* 16 fins, drives the pmos switch gates of twelve stages
Nbandb_n1 bandb1 band1 vss vss nmos_rvt nfin=16
* 16 fins, drives the nmos switch gates of twelve stages
Nbandl_p1 bandl1 bandb1 vdd vdd pmos_rvt nfin=16
* 16 fins, drives the nmos switch gates of twelve stages
Nbandl_n1 bandl1 bandb1 vss vss nmos_rvt nfin=16
* 16 fins, drives the pmos switch gates of twelve stages
Nbandb_p0 bandb0 band0 vdd vdd pmos_rvt nfin=16
* 16 fins, drives the pmos switch gates of twelve stages
Nbandb_n0 bandb0 band0 vss vss nmos_rvt nfin=16
* 16 fins, drives the nmos switch gates of twelve stages
Nbandl_p0 bandl0 bandb0 vdd vdd pmos_rvt nfin=16
* 16 fins, drives the nmos switch gates of twelve stages
Nbandl_n0 bandl0 bandb0 vss vss nmos_rvt nfin=16
Cbandb3 bandb3 vss {cwire}
Cbandb2 bandb2 vss {cwire}
Cbandb1 bandb1 vss {cwire}
Cbandb0 bandb0 vss {cwire}
Cbandl3 bandl3 vss {cwire}
Cbandl2 bandl2 vss {cwire}
Cbandl1 bandl1 vss {cwire}
Cbandl0 bandl0 vss {cwire}

* shaping stages
* the launch and copy gates switch far faster than a starved stage, so each passes through one more
* starved stage first; stage 1 and the copy's sense buffer then see the same edge as every later stage.
Xshape in tap0 vbn vbp bandl3 bandl2 bandl1 bandl0 bandb3 bandb2 bandb1 bandb0 vdd vss delay_stage
Xshape_copy copy copy_tap vbn vbp bandl3 bandl2 bandl1 bandl0 bandb3 bandb2 bandb1 bandb0 vdd vss delay_stage

* stages
Xstage1 tap0 tap1 vbn vbp bandl3 bandl2 bandl1 bandl0 bandb3 bandb2 bandb1 bandb0 vdd vss delay_stage
Xstage2 tap1 tap2 vbn vbp bandl3 bandl2 bandl1 bandl0 bandb3 bandb2 bandb1 bandb0 vdd vss delay_stage
Xstage3 tap2 tap3 vbn vbp bandl3 bandl2 bandl1 bandl0 bandb3 bandb2 bandb1 bandb0 vdd vss delay_stage
Xstage4 tap3 tap4 vbn vbp bandl3 bandl2 bandl1 bandl0 bandb3 bandb2 bandb1 bandb0 vdd vss delay_stage
Xstage5 tap4 tap5 vbn vbp bandl3 bandl2 bandl1 bandl0 bandb3 bandb2 bandb1 bandb0 vdd vss delay_stage
Xstage6 tap5 tap6 vbn vbp bandl3 bandl2 bandl1 bandl0 bandb3 bandb2 bandb1 bandb0 vdd vss delay_stage
Xstage7 tap6 tap7 vbn vbp bandl3 bandl2 bandl1 bandl0 bandb3 bandb2 bandb1 bandb0 vdd vss delay_stage
Xstage8 tap7 tap8 vbn vbp bandl3 bandl2 bandl1 bandl0 bandb3 bandb2 bandb1 bandb0 vdd vss delay_stage

* sensed edges
Xsense tap8 fb vdd vss sense_buffer
Xsense_copy copy_tap refs vdd vss sense_buffer

* next-stage dummies
Xstage_dummy tap8 stage_dummy vbn vbp bandl3 bandl2 bandl1 bandl0 bandb3 bandb2 bandb1 bandb0 vdd vss delay_stage
Xstage_dummy_copy copy_tap stage_dummy_copy vbn vbp bandl3 bandl2 bandl1 bandl0 bandb3 bandb2 bandb1 bandb0 vdd vss delay_stage

* sense dummies
Xsense_dummy0 tap0 sense_dummy0 vdd vss sense_buffer
Xsense_dummy1 tap1 sense_dummy1 vdd vss sense_buffer
Xsense_dummy2 tap2 sense_dummy2 vdd vss sense_buffer
Xsense_dummy3 tap3 sense_dummy3 vdd vss sense_buffer
Xsense_dummy4 tap4 sense_dummy4 vdd vss sense_buffer
Xsense_dummy5 tap5 sense_dummy5 vdd vss sense_buffer
Xsense_dummy6 tap6 sense_dummy6 vdd vss sense_buffer
Xsense_dummy7 tap7 sense_dummy7 vdd vss sense_buffer

* trim input dummies
* 8 fins, lvt with a 22 nm nmos, as a trim line input
Ntrim_dummy_p0 trim_dummy0 tap0 vdd vdd pmos_lvt nfin=8
* 8 fins, lvt with a 22 nm nmos, as a trim line input
Ntrim_dummy_n0 trim_dummy0 tap0 vss vss nmos_lvt nfin=8 l=22n
* 8 fins, lvt with a 22 nm nmos, as a trim line input
Ntrim_dummy_p_copy trim_dummy_copy copy_tap vdd vdd pmos_lvt nfin=8
* 8 fins, lvt with a 22 nm nmos, as a trim line input
Ntrim_dummy_n_copy trim_dummy_copy copy_tap vss vss nmos_lvt nfin=8 l=22n

* wire loads
Ctrim_dummy0 trim_dummy0 vss {cwire}
Ctrim_dummy_copy trim_dummy_copy vss {cwire}
.ends
