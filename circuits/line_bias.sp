.subckt line_bias vctrl vbn vbp icp vdd vss

* degenerated input
* 8 fins, lowest vgs for headroom
Ninput vbp vctrl source vss nmos_slvt nfin=8 l=40n
Rdegen source vss {20k*rscale}
Csource source vss {cwire}

* current floor
* the floor resistor adds a current that vctrl does not move, so the pump is never starved at the slow end.
* 29 kohm sets each band's span over the window between 1.22:1 (ss, hot, low passives) and 1.37:1 (ss, cold,
* high passives), the least span that the band steps need and the most that the bandwidth allows.
Rfloor vbp vss {29k*rscale}

* pmos diode and mirror
* 8 fins, low vsg keeps input saturated
Ndiode_p vbp vbp vdd vdd pmos_slvt nfin=8 l=40n
* 8 fins, copies the diode 1:1
Nmirror_p vbn vbp vdd vdd pmos_slvt nfin=8 l=40n
Cvbp vbp vss {cwire}

* nmos diode
* 8 fins, matches the stage starving device
Ndiode_n vbn vbn vss vss nmos_slvt nfin=8 l=40n
Cvbn vbn vss {cwire}

* pump bias
* 20 fins, alpha of 2.5
Npump icp vbn vss vss nmos_slvt nfin=20 l=40n
.ends
