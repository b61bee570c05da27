.subckt delay_stage in out vbn vbp band3 band2 band1 band0 vdd vss

* starved inverter
* 9 fins, balances rise against fall
Nstarve_p top vbp vdd vdd pmos_slvt nfin=9 l=40n
* 8 fins, half of the 16-fin inverter
Npull_up out in top vdd pmos_rvt nfin=8
* 8 fins, half of the 16-fin inverter
Npull_down out in bottom vss nmos_rvt nfin=8
* 8 fins, mirrors the bias diode 1:1
Nstarve_n bottom vbn vss vss nmos_slvt nfin=8 l=40n
Ctop top vss {cwire}
Cbottom bottom vss {cwire}

* fixed load
Cfixed out vss {2.8f*cscale}
Cout out vss {cwire}

* band loads
* a full transmission gate charges its capacitor to both rails, so the rise and fall delays stay equal in every band.
* the bleed resistor only defines the capacitor node at dc while its switch is open.

* minimum inverter, static control
Ninvert_p0 bar0 band0 vdd vdd pmos_rvt nfin=1
* minimum inverter, static control
Ninvert_n0 bar0 band0 vss vss nmos_rvt nfin=1
* 1 fin, scaled with the capacitor
Nswitch_n0 out band0 load0 vss nmos_slvt nfin=1
* 1 fin, scaled with the capacitor
Nswitch_p0 out bar0 load0 vdd pmos_slvt nfin=1
Cload0 load0 vss {0.39f*cscale}
Rbleed0 load0 vss {10meg*rscale}
Cbar0 bar0 vss {cwire}
Cnode0 load0 vss {cwire}

* minimum inverter, static control
Ninvert_p1 bar1 band1 vdd vdd pmos_rvt nfin=1
* minimum inverter, static control
Ninvert_n1 bar1 band1 vss vss nmos_rvt nfin=1
* 1 fin, scaled with the capacitor
Nswitch_n1 out band1 load1 vss nmos_slvt nfin=1
* 1 fin, scaled with the capacitor
Nswitch_p1 out bar1 load1 vdd pmos_slvt nfin=1
Cload1 load1 vss {0.78f*cscale}
Rbleed1 load1 vss {10meg*rscale}
Cbar1 bar1 vss {cwire}
Cnode1 load1 vss {cwire}

* minimum inverter, static control
Ninvert_p2 bar2 band2 vdd vdd pmos_rvt nfin=1
* minimum inverter, static control
Ninvert_n2 bar2 band2 vss vss nmos_rvt nfin=1
* 2 fins, scaled with the capacitor
Nswitch_n2 out band2 load2 vss nmos_slvt nfin=2
* 2 fins, scaled with the capacitor
Nswitch_p2 out bar2 load2 vdd pmos_slvt nfin=2
Cload2 load2 vss {1.56f*cscale}
Rbleed2 load2 vss {10meg*rscale}
Cbar2 bar2 vss {cwire}
Cnode2 load2 vss {cwire}

* minimum inverter, static control
Ninvert_p3 bar3 band3 vdd vdd pmos_rvt nfin=1
* minimum inverter, static control
Ninvert_n3 bar3 band3 vss vss nmos_rvt nfin=1
* 4 fins, scaled with the capacitor
Nswitch_n3 out band3 load3 vss nmos_slvt nfin=4
* 4 fins, scaled with the capacitor
Nswitch_p3 out bar3 load3 vdd pmos_slvt nfin=4
Cload3 load3 vss {3.12f*cscale}
Rbleed3 load3 vss {10meg*rscale}
Cbar3 bar3 vss {cwire}
Cnode3 load3 vss {cwire}
.ends
