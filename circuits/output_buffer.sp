.subckt output_buffer in out outb vdd vss

* shared input stage
* a quarter of the drive stage, still a light load on the combiner
Ninputn shared in vss vss nmos_rvt nfin=4
* a quarter of the drive stage, still a light load on the combiner
Ninputp shared in vdd vdd pmos_rvt nfin=6

* serializer drive
* The output must swing rail to rail within a 100 ps half period at ss. A weaker stage leaves each
* edge starting from wherever the last pulse stopped, so a short cycle shortens the next one and
* the edge offsets move with the duty cycle.
* 20 fF plus wire, full swing at 5 GHz at ss
Ndriven out shared vss vss nmos_rvt nfin=16
* 20 fF plus wire, full swing at 5 GHz at ss
Ndrivep out shared vdd vdd pmos_rvt nfin=24

* detector complement
* The duty windows open on a rise of one output and close on a rise of the other, so outb must
* rise as out falls and with the same edge. A pass gate stands in for the input inverter, so
* direct is the input delayed by about one gate, and a cross-coupled pair pulls the crossings of
* shared and direct together. outb is a quarter-scale copy of the drive into a quarter of the
* serializer load.
* 1 fin, about one inverter's delay into a quarter of the drive's gates
Npassn direct vdd in vss nmos_rvt nfin=1
* 1 fin, about one inverter's delay into a quarter of the drive's gates
Npassp direct vss in vdd pmos_rvt nfin=1
* half the input stage, pulls shared to direct's crossing
Nkeepsharedn shared direct vss vss nmos_rvt nfin=2
* half the input stage, pulls shared to direct's crossing
Nkeepsharedp shared direct vdd vdd pmos_rvt nfin=3
* 1 fin, pulls direct to shared's crossing
Nkeepdirectn direct shared vss vss nmos_rvt nfin=1
* 1 fin, pulls direct to shared's crossing
Nkeepdirectp direct shared vdd vdd pmos_rvt nfin=1
* a quarter of the drive stage
Ncomplementn outb direct vss vss nmos_rvt nfin=4
* a quarter of the drive stage
Ncomplementp outb direct vdd vdd pmos_rvt nfin=6
* a quarter of the serializer load, so outb's edge matches out's
Cmatch outb vss {5f*cscale}

* wire loads
Cshared shared vss {cwire}
Cout out vss {cwire}
Cdirect direct vss {cwire}
Coutb outb vss {cwire}
.ends
