.subckt delay_stage in out vbn vbp band3 band2 band1 band0 bandb3 bandb2 bandb1 bandb0 vdd vss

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
* 1.9 fF keeps band 0 at 777 ps or less at the fast end in the slow and cold crossing
Cfixed out vss {1.9f*cscale}
Cout out vss {cwire}

* band loads
* a full transmission gate charges its capacitor to both rails, so the rise and fall delays stay equal in every band.
* the bleed resistor only defines the capacitor node at dc while its switch is open.
* switch fins follow the binary weights. Each capacitor sits 0.1 fF under its weight to make up for the fixed
* parasitic of its switch pair, which keeps the band steps even. Bit 0 sits lower still, because the lowest
* steps are the largest in relative terms and set the least overlap.

* 1 fin, binary weight
Nswitch_n0 out band0 load0 vss nmos_slvt nfin=1
* 1 fin, binary weight
Nswitch_p0 out bandb0 load0 vdd pmos_slvt nfin=1
Cload0 load0 vss {0.31f*cscale}
Rbleed0 load0 vss {10meg*rscale}
Cnode0 load0 vss {cwire}

* 2 fins, binary weight
Nswitch_n1 out band1 load1 vss nmos_slvt nfin=2
* 2 fins, binary weight
Nswitch_p1 out bandb1 load1 vdd pmos_slvt nfin=2
Cload1 load1 vss {0.84f*cscale}
Rbleed1 load1 vss {10meg*rscale}
Cnode1 load1 vss {cwire}

* 4 fins, binary weight
Nswitch_n2 out band2 load2 vss nmos_slvt nfin=4
* 4 fins, binary weight
Nswitch_p2 out bandb2 load2 vdd pmos_slvt nfin=4
Cload2 load2 vss {1.78f*cscale}
Rbleed2 load2 vss {10meg*rscale}
Cnode2 load2 vss {cwire}

* 8 fins, binary weight
Nswitch_n3 out band3 load3 vss nmos_slvt nfin=8
* 8 fins, binary weight
Nswitch_p3 out bandb3 load3 vdd pmos_slvt nfin=8
Cload3 load3 vss {3.66f*cscale}
Rbleed3 load3 vss {10meg*rscale}
Cnode3 load3 vss {cwire}
.ends
