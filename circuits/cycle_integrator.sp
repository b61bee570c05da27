.subckt cycle_integrator window steer_selected steer_selectedb steer_mean steer_meanb resetb nbias range1 range0 selected mean vdd vss

* current source legs
* One unit is the bias diode, 2 fins at 40 nm. The range code adds legs as a thermometer (7, 11,
* 17 and 24 units), so with the range that the logic takes from the band the four windows swing
* each capacitor by 0.3 to 0.4 V at every corner and rate.
* 7 units, range 0
Nbase sink nbias vss vss nmos_rvt nfin=14 l=40n
* 4 units, on from range 1
Nlega lega nbias vss vss nmos_rvt nfin=8 l=40n
* 8 fins, drop small beside the leg
Nenablea1 sink range1 lega vss nmos_rvt nfin=8
* 8 fins, drop small beside the leg
Nenablea0 sink range0 lega vss nmos_rvt nfin=8
* 6 units, on from range 2
Nlegb legb nbias vss vss nmos_rvt nfin=12 l=40n
* 8 fins, drop small beside the leg
Nenableb sink range1 legb vss nmos_rvt nfin=8
* 7 units, on at range 3
Nlegc legc nbias vss vss nmos_rvt nfin=14 l=40n
* 16 fins, stack of two beside the leg
Nenablec1 sink range1 legcstack vss nmos_rvt nfin=16
* 16 fins, stack of two beside the leg
Nenablec0 legcstack range0 legc vss nmos_rvt nfin=16

* shared window switch
* Between windows the current flows from vdd through the dump switch, so the source and its drain
* stay near their window levels and each window starts alike whatever the gap before it.
* 16 fins, drop small at 80 uA and ss
Nwindow common window sink vss nmos_rvt nfin=16
* 4 fins, one switch gate
Nwindowinvn windowb window vss vss nmos_rvt nfin=4
* 4 fins, one switch gate
Nwindowinvp windowb window vdd vdd pmos_rvt nfin=4
* 16 fins, matched to the window switch
Ndump vdd windowb sink vss nmos_rvt nfin=16

* steering
* Steering is static through each frame, so the common node follows its capacitor between
* windows. With both sides off the common node returns to vdd, so each frame starts alike.
* Two reset branches in opposite order hang the same mid node on the common node in either
* frame, and long devices keep the leakage from vdd into the steered capacitor low, also when a
* steering line dips on a clock edge.
* 4 fins at 40 nm, restores the common node within a cycle
Nresetselecteda resetselectedmid steer_selected vdd vdd pmos_rvt nfin=4 l=40n
* 4 fins at 40 nm, restores the common node within a cycle
Nresetselectedb common steer_mean resetselectedmid vdd pmos_rvt nfin=4 l=40n
* 4 fins at 40 nm, matched to the other branch
Nresetmeana resetmeanmid steer_mean vdd vdd pmos_rvt nfin=4 l=40n
* 4 fins at 40 nm, matched to the other branch
Nresetmeanb common steer_selected resetmeanmid vdd pmos_rvt nfin=4 l=40n
* 12 fins, drop small at the lowest level
Nselectedn common steer_selected selected vss nmos_rvt nfin=12
* 12 fins, drop small near vdd
Nselectedp common steer_selectedb selected vdd pmos_rvt nfin=12
* 12 fins, matched to the selected side
Nmeann common steer_mean mean vss nmos_rvt nfin=12
* 12 fins, matched to the selected side
Nmeanp common steer_meanb mean vdd pmos_rvt nfin=12

* precharge to vdd
* 8 fins, full precharge within a cycle
Nresetselected selected resetb vdd vdd pmos_rvt nfin=8
* 8 fins, matched to the selected side
Nresetmean mean resetb vdd vdd pmos_rvt nfin=8

* integrating capacitors
* 100 fF holds the kT/C noise of the difference near 0.3 mV
Cselected selected vss {100f*cscale}
Cmean mean vss {100f*cscale}
* 2 pF keeps the drift of nbias from the legs' drain steps small over a whole slot. With 200 fF
* nbias recovered in about 3 ns, so each window's current depended on the windows before it and
* the period and zero-calibration modes disagreed by up to 0.2 mV at tt.
Cbias nbias vss {2p*cscale}

* wire loads
Csink sink vss {cwire}
Clega lega vss {cwire}
Clegb legb vss {cwire}
Clegc legc vss {cwire}
Clegcstack legcstack vss {cwire}
Ccommon common vss {cwire}
Cwindowb windowb vss {cwire}
Cresetselectedmid resetselectedmid vss {cwire}
Cresetmeanmid resetmeanmid vss {cwire}
Cselectedwire selected vss {cwire}
Cmeanwire mean vss {cwire}
.ends
