.subckt delay_line in tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 fb vctrl icp band3 band2 band1 band0 vdd vss

* bias
Xbias vctrl vbn vbp icp vdd vss line_bias

* stages
Xstage1 in tap1 vbn vbp band3 band2 band1 band0 vdd vss delay_stage
Xstage2 tap1 tap2 vbn vbp band3 band2 band1 band0 vdd vss delay_stage
Xstage3 tap2 tap3 vbn vbp band3 band2 band1 band0 vdd vss delay_stage
Xstage4 tap3 tap4 vbn vbp band3 band2 band1 band0 vdd vss delay_stage
Xstage5 tap4 tap5 vbn vbp band3 band2 band1 band0 vdd vss delay_stage
Xstage6 tap5 tap6 vbn vbp band3 band2 band1 band0 vdd vss delay_stage
Xstage7 tap6 tap7 vbn vbp band3 band2 band1 band0 vdd vss delay_stage
Xstage8 tap7 tap8 vbn vbp band3 band2 band1 band0 vdd vss delay_stage

* tap 8 loads
Xstage_dummy tap8 stage_dummy vbn vbp band3 band2 band1 band0 vdd vss delay_stage
Xsense tap8 fb vdd vss sense_buffer

* dummy sense buffers
Xsense_dummy0 in sense_dummy0 vdd vss sense_buffer
Xsense_dummy1 tap1 sense_dummy1 vdd vss sense_buffer
Xsense_dummy2 tap2 sense_dummy2 vdd vss sense_buffer
Xsense_dummy3 tap3 sense_dummy3 vdd vss sense_buffer
Xsense_dummy4 tap4 sense_dummy4 vdd vss sense_buffer
Xsense_dummy5 tap5 sense_dummy5 vdd vss sense_buffer
Xsense_dummy6 tap6 sense_dummy6 vdd vss sense_buffer
Xsense_dummy7 tap7 sense_dummy7 vdd vss sense_buffer
.ends
