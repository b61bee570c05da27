.subckt output_buffer in out outb vdd vss

* shared input stage
* light load on the combiner
Ninputn shared in vss vss nmos_rvt nfin=2
* light load on the combiner
Ninputp shared in vdd vdd pmos_rvt nfin=3

* serializer drive
* The true output has one stage fewer than outb, so it is sized slower against its 20 fF load
* and the two rising edges land together.
* about 20 fF plus wire
Ndriven out shared vss vss nmos_rvt nfin=8
* about 20 fF plus wire
Ndrivep out shared vdd vdd pmos_rvt nfin=12

* detector complement
* small, one flop clock pin
Ncomplementan complement shared vss vss nmos_rvt nfin=1
* small, one flop clock pin
Ncomplementap complement shared vdd vdd pmos_rvt nfin=1
* small, one flop clock pin
Ncomplementbn outb complement vss vss nmos_rvt nfin=1
* small, one flop clock pin
Ncomplementbp outb complement vdd vdd pmos_rvt nfin=1

* wire loads
Cshared shared vss {cwire}
Cout out vss {cwire}
Ccomplement complement vss {cwire}
Coutb outb vss {cwire}
.ends
