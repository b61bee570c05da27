.subckt cycle_integrator window steer_selected steer_selectedb steer_mean steer_meanb resetb nbias range1 range0 boost selected mean vdd vss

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

* duty legs
* A duty window lasts half a cycle and each side has two a frame, so in duty mode (boost) five
* more units join every unit of the range and the duty windows take about the charge of the
* period windows. Three more would match whole half cycles, but a half-cycle window integrates
* only about 70 ps of its 100 (the switch conducts late in the window gate's rise), and with three
* the duty slots sat 100 to 136 mV above zero calibration's level, where the comparator's offset is
* not the trimmed one. They have their own switch and pass gates, so the shared path keeps its
* period-mode sizes and nothing of the duty path conducts or leaks outside duty mode.
* 35 units, five times the base
Nbaseduty dutylegs nbias vss vss nmos_rvt nfin=70 l=40n
* 20 units, five times leg a
Nlegaduty legaduty nbias vss vss nmos_rvt nfin=40 l=40n
* 40 fins, five times the leg a enable
Nenableaduty1 dutylegs range1 legaduty vss nmos_rvt nfin=40
* 40 fins, five times the leg a enable
Nenableaduty0 dutylegs range0 legaduty vss nmos_rvt nfin=40
* 30 units, five times leg b
Nlegbduty legbduty nbias vss vss nmos_rvt nfin=60 l=40n
* 40 fins, five times the leg b enable
Nenablebduty dutylegs range1 legbduty vss nmos_rvt nfin=40
* 35 units, five times leg c
Nlegcduty legcduty nbias vss vss nmos_rvt nfin=70 l=40n
* 80 fins, five times the leg c stack
Nenablecduty1 dutylegs range1 legcdutystack vss nmos_rvt nfin=80
* 80 fins, five times the leg c stack
Nenablecduty0 legcdutystack range0 legcduty vss nmos_rvt nfin=80
* 160 fins, 25 mV at 120 units and ss
Nboost dutysink boost dutylegs vss nmos_rvt nfin=160

* duty window switch
* The duty switch takes its gate two inverters after the window, so its windows open and close
* about one gate late, which moves the high and the low window alike.
* 4 fins, one inverter
Nboostwindowbn boostwindowb window vss vss nmos_rvt nfin=4
* 4 fins, one inverter
Nboostwindowbp boostwindowb window vdd vdd pmos_rvt nfin=4
* 24 fins, the 80-fin switch within a few ps
Nboostwindown boostwindow boostwindowb vss vss nmos_rvt nfin=24
* 24 fins, the 80-fin switch within a few ps
Nboostwindowp boostwindow boostwindowb vdd vdd pmos_rvt nfin=24
* 80 fins, five times the shared switch for five times its current
Nwindowduty dutycommon boostwindow dutysink vss nmos_rvt nfin=80
* 80 fins, matched to the duty switch
Ndumpduty vdd boostwindowb dutysink vss nmos_rvt nfin=80

* duty steering
* Outside duty mode the duty common node is held at vdd and both of its pass gates are off, with
* stacked pmos, so they leak little and alike into either capacitor.
* 4 fins, stack of two
Nselectedgatena selectedgateb steer_selected selectedgatestack vss nmos_rvt nfin=4
* 4 fins, stack of two
Nselectedgatenb selectedgatestack boost vss vss nmos_rvt nfin=4
* 2 fins, one gate load
Nselectedgatepa selectedgateb steer_selected vdd vdd pmos_rvt nfin=2
* 2 fins, one gate load
Nselectedgatepb selectedgateb boost vdd vdd pmos_rvt nfin=2
* 6 fins, two pass gates
Nselectedgateinvn selectedgate selectedgateb vss vss nmos_rvt nfin=6
* 6 fins, two pass gates
Nselectedgateinvp selectedgate selectedgateb vdd vdd pmos_rvt nfin=6
* 4 fins, stack of two
Nmeangatena meangateb steer_mean meangatestack vss nmos_rvt nfin=4
* 4 fins, stack of two
Nmeangatenb meangatestack boost vss vss nmos_rvt nfin=4
* 2 fins, one gate load
Nmeangatepa meangateb steer_mean vdd vdd pmos_rvt nfin=2
* 2 fins, one gate load
Nmeangatepb meangateb boost vdd vdd pmos_rvt nfin=2
* 6 fins, two pass gates
Nmeangateinvn meangate meangateb vss vss nmos_rvt nfin=6
* 6 fins, two pass gates
Nmeangateinvp meangate meangateb vdd vdd pmos_rvt nfin=6
* 60 fins, five times the shared pass gate, low levels
Nselectedduty dutycommon selectedgate selected vss nmos_rvt nfin=60
* 120 fins, stack of two with the drive of a 60-fin pmos near vdd
Nselecteddutypa dutycommon selectedgateb selecteddutymid vdd pmos_rvt nfin=120
* 120 fins, stack of two with the drive of a 60-fin pmos near vdd
Nselecteddutypb selecteddutymid selectedgateb selected vdd pmos_rvt nfin=120
* 60 fins, matched to the selected side
Nmeanduty dutycommon meangate mean vss nmos_rvt nfin=60
* 120 fins, matched to the selected side
Nmeandutypa dutycommon meangateb meandutymid vdd pmos_rvt nfin=120
* 120 fins, matched to the selected side
Nmeandutypb meandutymid meangateb mean vdd pmos_rvt nfin=120
* The duty common node returns to vdd whenever neither side is steered, as the shared common node
* does, so the mean frame does not start by sharing its capacitor with the selected side's level.
* Two branches in opposite order load the node alike in either frame.
* 8 fins, restores the duty common node within a cycle
Nholddutyselecteda holddutyselectedmid selectedgate vdd vdd pmos_rvt nfin=8
* 8 fins, restores the duty common node within a cycle
Nholddutyselectedb dutycommon meangate holddutyselectedmid vdd pmos_rvt nfin=8
* 8 fins, matched to the other branch
Nholddutymeana holddutymeanmid meangate vdd vdd pmos_rvt nfin=8
* 8 fins, matched to the other branch
Nholddutymeanb dutycommon selectedgate holddutymeanmid vdd pmos_rvt nfin=8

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
Cdutylegs dutylegs vss {cwire}
Clegaduty legaduty vss {cwire}
Clegbduty legbduty vss {cwire}
Clegcduty legcduty vss {cwire}
Clegcdutystack legcdutystack vss {cwire}
Cdutysink dutysink vss {cwire}
Cboostwindowb boostwindowb vss {cwire}
Cboostwindow boostwindow vss {cwire}
Cdutycommon dutycommon vss {cwire}
Cselectedgateb selectedgateb vss {cwire}
Cselectedgatestack selectedgatestack vss {cwire}
Cselectedgate selectedgate vss {cwire}
Cmeangateb meangateb vss {cwire}
Cmeangatestack meangatestack vss {cwire}
Cmeangate meangate vss {cwire}
Cselecteddutymid selecteddutymid vss {cwire}
Cmeandutymid meandutymid vss {cwire}
Cholddutyselectedmid holddutyselectedmid vss {cwire}
Cholddutymeanmid holddutymeanmid vss {cwire}
Ccommon common vss {cwire}
Cwindowb windowb vss {cwire}
Cresetselectedmid resetselectedmid vss {cwire}
Cresetmeanmid resetmeanmid vss {cwire}
Cselectedwire selected vss {cwire}
Cmeanwire mean vss {cwire}
.ends
