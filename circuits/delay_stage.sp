.subckt delay_stage in out vbn vbp band3 band2 band1 band0 bandb3 bandb2 bandb1 bandb0 vdd vss

* starved inverter
* every fin count and capacitor is 16 times the size the delays need, which keeps the delay spread
* of threshold mismatch to about 2% of a stage at the same current density.
* 141 fins, balances rise against fall with the band buffers of delay_line
Nstarve_p top vbp vdd vdd pmos_slvt nfin=141 l=40n
* 128 fins, half of the 256-fin inverter
Npull_up out in top vdd pmos_rvt nfin=128
* 128 fins, half of the 256-fin inverter
Npull_down out in bottom vss nmos_rvt nfin=128
* 128 fins, mirrors the 64-fin bias diode 2:1
Nstarve_n bottom vbn vss vss nmos_slvt nfin=128 l=40n
Ctop top vss {cwire}
Cbottom bottom vss {cwire}

* fixed load
* 36.8 fF keeps band 0 at 777 ps or less at the fast end in the slow and cold crossing
Cfixed out vss {36.8f*cscale}
Cout out vss {cwire}

* band loads
* a full transmission gate charges its capacitor to both rails, so the rise and fall delays stay equal in every band.
* the bleed resistor only defines the capacitor node at dc while its switch is open.
* switch fins follow the binary weights. Each capacitor, with its switch pair and node wire, makes up its
* weight, which keeps the band steps even. Bit 0 sits lower, because the lowest steps are the largest in
* relative terms and set the least overlap.

* 16 fins, binary weight
Nswitch_n0 out band0 load0 vss nmos_slvt nfin=16
* 16 fins, binary weight
Nswitch_p0 out bandb0 load0 vdd pmos_slvt nfin=16
Cload0 load0 vss {7.21f*cscale}
Rbleed0 load0 vss {10meg*rscale}
Cnode0 load0 vss {cwire}

* 32 fins, binary weight
Nswitch_n1 out band1 load1 vss nmos_slvt nfin=32
* 32 fins, binary weight
Nswitch_p1 out bandb1 load1 vdd pmos_slvt nfin=32
Cload1 load1 vss {15.69f*cscale}
Rbleed1 load1 vss {10meg*rscale}
Cnode1 load1 vss {cwire}

* 64 fins, binary weight
Nswitch_n2 out band2 load2 vss nmos_slvt nfin=64
* 64 fins, binary weight
Nswitch_p2 out bandb2 load2 vdd pmos_slvt nfin=64
Cload2 load2 vss {30.73f*cscale}
Rbleed2 load2 vss {10meg*rscale}
Cnode2 load2 vss {cwire}

* 128 fins, binary weight
Nswitch_n3 out band3 load3 vss nmos_slvt nfin=128
* 128 fins, binary weight
Nswitch_p3 out bandb3 load3 vdd pmos_slvt nfin=128
Cload3 load3 vss {60.81f*cscale}
Rbleed3 load3 vss {10meg*rscale}
Cnode3 load3 vss {cwire}
.ends
