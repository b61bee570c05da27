.subckt trim_register clock apply rstb staged4 staged3 staged2 staged1 staged0 code4 code3 code2 code1 code0 vdd vss

* clock input
* 1 fin, the only load on the trim output
Nclockbn clockb clock vss vss nmos_rvt nfin=1
* 1 fin, the only load on the trim output
Nclockbp clockb clock vdd vdd pmos_rvt nfin=1
* 2 fins, eight gates
Nclockdn clockd clockb vss vss nmos_rvt nfin=2
* 2 fins, eight gates
Nclockdp clockd clockb vdd vdd pmos_rvt nfin=2
* 1 fin, two gates of bit 4
Nresetn reset rstb vss vss nmos_rvt nfin=1
* 1 fin, two gates of bit 4
Nresetp reset rstb vdd vdd pmos_rvt nfin=1

* apply synchronizer
* Both halves regenerate through their own feedback, and a sample taken as apply changes has a
* whole period to resolve before the enable latch shuts on it.
* 1 fin, minimum pass gate
Nmasterinn apply clockd master vss nmos_rvt nfin=1
* 1 fin, minimum pass gate
Nmasterinp apply clockb master vdd pmos_rvt nfin=1
* 1 fin, light load
Nmasterforwardn masterb master vss vss nmos_rvt nfin=1
* 1 fin, light load
Nmasterforwardp masterb master vdd vdd pmos_rvt nfin=1
* 1 fin, keeper
Nmasterkeepn masterkeep masterb vss vss nmos_rvt nfin=1
* 1 fin, keeper
Nmasterkeepp masterkeep masterb vdd vdd pmos_rvt nfin=1
* 1 fin, minimum pass gate
Nmasterbackn masterkeep clockb master vss nmos_rvt nfin=1
* 1 fin, minimum pass gate
Nmasterbackp masterkeep clockd master vdd pmos_rvt nfin=1
* 1 fin, minimum pass gate
Nslaveinn masterb clockb slave vss nmos_rvt nfin=1
* 1 fin, minimum pass gate
Nslaveinp masterb clockd slave vdd pmos_rvt nfin=1
* 1 fin, light load
Nslaveforwardn synced slave vss vss nmos_rvt nfin=1
* 1 fin, light load
Nslaveforwardp synced slave vdd vdd pmos_rvt nfin=1
* 1 fin, keeper
Nslavekeepn slavekeep synced vss vss nmos_rvt nfin=1
* 1 fin, keeper
Nslavekeepp slavekeep synced vdd vdd pmos_rvt nfin=1
* 1 fin, minimum pass gate
Nslavebackn slavekeep clockd slave vss nmos_rvt nfin=1
* 1 fin, minimum pass gate
Nslavebackp slavekeep clockb slave vdd pmos_rvt nfin=1

* enable latch
* Open while the trim output is high, so the enable holds still through every low half period.
* 1 fin, minimum pass gate
Nenableinn synced clockd enablelatch vss nmos_rvt nfin=1
* 1 fin, minimum pass gate
Nenableinp synced clockb enablelatch vdd pmos_rvt nfin=1
* 1 fin, reset stack
Nenablenanda enableb enablelatch enablestack vss nmos_rvt nfin=1
* 1 fin, reset stack
Nenablenandb enablestack rstb vss vss nmos_rvt nfin=1
* 1 fin, light load
Nenablenandpa enableb enablelatch vdd vdd pmos_rvt nfin=1
* 1 fin, light load
Nenablenandpb enableb rstb vdd vdd pmos_rvt nfin=1
* 1 fin, keeper
Nenablekeepn enable enableb vss vss nmos_rvt nfin=1
* 1 fin, keeper
Nenablekeepp enable enableb vdd vdd pmos_rvt nfin=1
* 1 fin, minimum pass gate
Nenablebackn enable clockb enablelatch vss nmos_rvt nfin=1
* 1 fin, minimum pass gate
Nenablebackp enable clockd enablelatch vdd pmos_rvt nfin=1

* take gate
* The enable changes only while the trim output is high, when this nor is held low, so take has
* no glitch and opens the bit latches at a fall of the trim output.
* 2 fins, ten pass gates
Ntakena take clockd vss vss nmos_rvt nfin=2
* 2 fins, ten pass gates
Ntakenb take enableb vss vss nmos_rvt nfin=2
* 4 fins, series pull-up
Ntakepa takestack clockd vdd vdd pmos_rvt nfin=4
* 4 fins, series pull-up
Ntakepb take enableb takestack vdd pmos_rvt nfin=4
* 2 fins, ten pass gates
Ntakebn takeb take vss vss nmos_rvt nfin=2
* 2 fins, ten pass gates
Ntakebp takeb take vdd vdd pmos_rvt nfin=2

* code bits
* Each driver settles its 2 x 5 x weight fins of load switches within a quarter period at ss and
* carries the latch's feedback. Rstb sets 10000.

* bit 4
* 1 fin, minimum pass gate
Nbit4inn staged4 take bit4 vss nmos_rvt nfin=1
* 1 fin, minimum pass gate
Nbit4inp staged4 takeb bit4 vdd pmos_rvt nfin=1
* 2 fins, parallel pull-down
Nbit4norna bit4b bit4 vss vss nmos_rvt nfin=2
* 2 fins, parallel pull-down
Nbit4nornb bit4b reset vss vss nmos_rvt nfin=2
* 4 fins, series pull-up, drives the 32-fin driver
Nbit4norpa bit4stack reset vdd vdd pmos_rvt nfin=4
* 4 fins, series pull-up
Nbit4norpb bit4b bit4 bit4stack vdd pmos_rvt nfin=4
* 16 fins, 160 fins of switch gates
Nbit4drivern code4 bit4b vss vss nmos_rvt nfin=16
* 16 fins, 160 fins of switch gates
Nbit4driverp code4 bit4b vdd vdd pmos_rvt nfin=16
* 1 fin, minimum pass gate
Nbit4backn code4 takeb bit4 vss nmos_rvt nfin=1
* 1 fin, minimum pass gate
Nbit4backp code4 take bit4 vdd pmos_rvt nfin=1

* bit 3
* 1 fin, minimum pass gate
Nbit3inn staged3 take bit3 vss nmos_rvt nfin=1
* 1 fin, minimum pass gate
Nbit3inp staged3 takeb bit3 vdd pmos_rvt nfin=1
* 2 fins, drives the 16-fin driver
Nbit3nandna bit3b bit3 bit3stack vss nmos_rvt nfin=2
* 2 fins, drives the 16-fin driver
Nbit3nandnb bit3stack rstb vss vss nmos_rvt nfin=2
* 2 fins, drives the 16-fin driver
Nbit3nandpa bit3b bit3 vdd vdd pmos_rvt nfin=2
* 2 fins, drives the 16-fin driver
Nbit3nandpb bit3b rstb vdd vdd pmos_rvt nfin=2
* 8 fins, 80 fins of switch gates
Nbit3drivern code3 bit3b vss vss nmos_rvt nfin=8
* 8 fins, 80 fins of switch gates
Nbit3driverp code3 bit3b vdd vdd pmos_rvt nfin=8
* 1 fin, minimum pass gate
Nbit3backn code3 takeb bit3 vss nmos_rvt nfin=1
* 1 fin, minimum pass gate
Nbit3backp code3 take bit3 vdd pmos_rvt nfin=1

* bit 2
* 1 fin, minimum pass gate
Nbit2inn staged2 take bit2 vss nmos_rvt nfin=1
* 1 fin, minimum pass gate
Nbit2inp staged2 takeb bit2 vdd pmos_rvt nfin=1
* 2 fins, drives the 8-fin driver
Nbit2nandna bit2b bit2 bit2stack vss nmos_rvt nfin=2
* 2 fins, drives the 8-fin driver
Nbit2nandnb bit2stack rstb vss vss nmos_rvt nfin=2
* 2 fins, drives the 8-fin driver
Nbit2nandpa bit2b bit2 vdd vdd pmos_rvt nfin=2
* 2 fins, drives the 8-fin driver
Nbit2nandpb bit2b rstb vdd vdd pmos_rvt nfin=2
* 4 fins, 40 fins of switch gates
Nbit2drivern code2 bit2b vss vss nmos_rvt nfin=4
* 4 fins, 40 fins of switch gates
Nbit2driverp code2 bit2b vdd vdd pmos_rvt nfin=4
* 1 fin, minimum pass gate
Nbit2backn code2 takeb bit2 vss nmos_rvt nfin=1
* 1 fin, minimum pass gate
Nbit2backp code2 take bit2 vdd pmos_rvt nfin=1

* bit 1
* 1 fin, minimum pass gate
Nbit1inn staged1 take bit1 vss nmos_rvt nfin=1
* 1 fin, minimum pass gate
Nbit1inp staged1 takeb bit1 vdd pmos_rvt nfin=1
* 1 fin, drives the 4-fin driver
Nbit1nandna bit1b bit1 bit1stack vss nmos_rvt nfin=1
* 1 fin, drives the 4-fin driver
Nbit1nandnb bit1stack rstb vss vss nmos_rvt nfin=1
* 1 fin, drives the 4-fin driver
Nbit1nandpa bit1b bit1 vdd vdd pmos_rvt nfin=1
* 1 fin, drives the 4-fin driver
Nbit1nandpb bit1b rstb vdd vdd pmos_rvt nfin=1
* 2 fins, 20 fins of switch gates
Nbit1drivern code1 bit1b vss vss nmos_rvt nfin=2
* 2 fins, 20 fins of switch gates
Nbit1driverp code1 bit1b vdd vdd pmos_rvt nfin=2
* 1 fin, minimum pass gate
Nbit1backn code1 takeb bit1 vss nmos_rvt nfin=1
* 1 fin, minimum pass gate
Nbit1backp code1 take bit1 vdd pmos_rvt nfin=1

* bit 0
* 1 fin, minimum pass gate
Nbit0inn staged0 take bit0 vss nmos_rvt nfin=1
* 1 fin, minimum pass gate
Nbit0inp staged0 takeb bit0 vdd pmos_rvt nfin=1
* 1 fin, drives the 2-fin driver
Nbit0nandna bit0b bit0 bit0stack vss nmos_rvt nfin=1
* 1 fin, drives the 2-fin driver
Nbit0nandnb bit0stack rstb vss vss nmos_rvt nfin=1
* 1 fin, drives the 2-fin driver
Nbit0nandpa bit0b bit0 vdd vdd pmos_rvt nfin=1
* 1 fin, drives the 2-fin driver
Nbit0nandpb bit0b rstb vdd vdd pmos_rvt nfin=1
* 1 fin, 10 fins of switch gates
Nbit0drivern code0 bit0b vss vss nmos_rvt nfin=1
* 1 fin, 10 fins of switch gates
Nbit0driverp code0 bit0b vdd vdd pmos_rvt nfin=1
* 1 fin, minimum pass gate
Nbit0backn code0 takeb bit0 vss nmos_rvt nfin=1
* 1 fin, minimum pass gate
Nbit0backp code0 take bit0 vdd pmos_rvt nfin=1

* wire loads
Cclockb clockb vss {cwire}
Cclockd clockd vss {cwire}
Creset reset vss {cwire}
Cmaster master vss {cwire}
Cmasterb masterb vss {cwire}
Cmasterkeep masterkeep vss {cwire}
Cslave slave vss {cwire}
Csynced synced vss {cwire}
Cslavekeep slavekeep vss {cwire}
Cenablelatch enablelatch vss {cwire}
Cenableb enableb vss {cwire}
Cenablestack enablestack vss {cwire}
Cenable enable vss {cwire}
Ctake take vss {cwire}
Ctakestack takestack vss {cwire}
Ctakeb takeb vss {cwire}
Cbit4 bit4 vss {cwire}
Cbit4b bit4b vss {cwire}
Cbit4stack bit4stack vss {cwire}
Cbit3 bit3 vss {cwire}
Cbit3b bit3b vss {cwire}
Cbit3stack bit3stack vss {cwire}
Cbit2 bit2 vss {cwire}
Cbit2b bit2b vss {cwire}
Cbit2stack bit2stack vss {cwire}
Cbit1 bit1 vss {cwire}
Cbit1b bit1b vss {cwire}
Cbit1stack bit1stack vss {cwire}
Cbit0 bit0 vss {cwire}
Cbit0b bit0b vss {cwire}
Cbit0stack bit0stack vss {cwire}
.ends
