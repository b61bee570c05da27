.subckt line_bias vctrl vbn vbp icp vdd vss

* degenerated input
* 64 fins, lowest vgs for headroom
Ninput vbp vctrl source vss nmos_slvt nfin=64 l=40n
Rdegen source vss {2.5k*rscale}
Csource source vss {cwire}

* current floor
* the floor resistor adds a current that vctrl does not move, so the pump is never starved at the slow end.
* 3.625 kohm sets each band's span over the window between 1.22:1 (ss, hot, low passives) and 1.37:1 (ss, cold,
* high passives), the least span that the band steps need and the most that the bandwidth allows.
Rfloor vbp vss {3.625k*rscale}

* pmos diode and mirror
* 64 fins, low vsg keeps input saturated
Ndiode_p vbp vbp vdd vdd pmos_slvt nfin=64 l=40n
* 64 fins, copies the diode 1:1
Nmirror_p vbn vbp vdd vdd pmos_slvt nfin=64 l=40n
Cvbp vbp vss {cwire}

* nmos diode
* 64 fins, half the stage starving device. A bias of full stage size leaves the pump deck without an
* operating point at ff and -40 C.
Ndiode_n vbn vbn vss vss nmos_slvt nfin=64 l=40n
Cvbn vbn vss {cwire}

* pump bias
* a full copy of the diode, because a small copy's own offset sets the loop gain's spread; the charge
* pump's reference divides it down to the pump current
* 64 fins, 1:1 with the diode
Npump icp vbn vss vss nmos_slvt nfin=64 l=40n
.ends
