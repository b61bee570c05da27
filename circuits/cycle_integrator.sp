.subckt cycle_integrator window steer_selected steer_selectedb steer_mean steer_meanb resetb nbias range1 range0 selected mean vdd vss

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
* Full pass gates keep the switch drop small down to the lowest capacitor voltage, so the common
* node follows the capacitor between windows and the source keeps its headroom.
* 2 fins, static during windows
Nselectedn common steer_selected selected vss nmos_rvt nfin=2
* 2 fins, static during windows
Nselectedp common steer_selectedb selected vdd pmos_rvt nfin=2
* 2 fins, matched to the selected side
Nmeann common steer_mean mean vss nmos_rvt nfin=2
* 2 fins, matched to the selected side
Nmeanp common steer_meanb mean vdd pmos_rvt nfin=2

* resets to vdd
* 2 fins, full precharge within a period
Nresetselected selected resetb vdd vdd pmos_rvt nfin=2
* 2 fins, matched to the selected side
Nresetmean mean resetb vdd vdd pmos_rvt nfin=2

Cselected selected vss {40f*cscale}
Cmean mean vss {40f*cscale}

Csink sink vss {cwire}
Cleg0 leg0 vss {cwire}
Cleg1 leg1 vss {cwire}
Ccommon common vss {cwire}
Cselectedwire selected vss {cwire}
Cmeanwire mean vss {cwire}
.ends
