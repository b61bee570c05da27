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
* small, one flop clock pin
Ncomplementan complement shared vss vss nmos_rvt nfin=1
* small, one flop clock pin
Ncomplementap complement shared vdd vdd pmos_rvt nfin=1
* small, one flop clock pin
Ncomplementbn outb complement vss vss nmos_rvt nfin=1
* 2 fins so that outb rises with out despite its extra stage
Ncomplementbp outb complement vdd vdd pmos_rvt nfin=2

* wire loads
Cshared shared vss {cwire}
Cout out vss {cwire}
Ccomplement complement vss {cwire}
Coutb outb vss {cwire}
.ends
