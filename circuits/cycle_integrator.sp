.subckt cycle_integrator window steer_selected steer_mean resetb commonb nbias range1 range0 selected mean vdd vss

* current source legs
* 4 fins at 40 nm, two units always on
Nbase sink nbias vss vss nmos_rvt nfin=4 l=40n
* 2 fins at 40 nm, one unit for range0
Nunit0 leg0 nbias vss vss nmos_rvt nfin=2 l=40n
* 4 fins, switch drop small beside the leg
Nenable0 sink range0 leg0 vss nmos_rvt nfin=4
* 4 fins at 40 nm, two units for range1
Nunit1 leg1 nbias vss vss nmos_rvt nfin=4 l=40n
* 4 fins, switch drop small beside the leg
Nenable1 sink range1 leg1 vss nmos_rvt nfin=4

* shared window switch
* 2 fins, small pedestal at 20 uA
Nwindow common window sink vss nmos_rvt nfin=2

* steering
* 2 fins, static during windows
Nselected selected steer_selected common vss nmos_rvt nfin=2
* 2 fins, matched to the selected side
Nmean mean steer_mean common vss nmos_rvt nfin=2

* resets to vdd
* 2 fins, full precharge within a period
Nresetselected selected resetb vdd vdd pmos_rvt nfin=2
* 2 fins, matched to the selected side
Nresetmean mean resetb vdd vdd pmos_rvt nfin=2
* 1 fin, common node only
Ncommon common commonb vdd vdd pmos_rvt nfin=1

Cselected selected vss {40f*cscale}
Cmean mean vss {40f*cscale}

Csink sink vss {cwire}
Cleg0 leg0 vss {cwire}
Cleg1 leg1 vss {cwire}
Ccommon common vss {cwire}
Cselectedwire selected vss {cwire}
Cmeanwire mean vss {cwire}
.ends
