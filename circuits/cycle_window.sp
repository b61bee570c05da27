.subckt cycle_window clk align select1 select0 charge_selected charge_mean window steer_selected steer_selectedb steer_mean steer_meanb vdd vss

* cycle counter
* Two inverting flops and the clear gate form a twisted ring, so each rise changes one bit and
* the decode never sees a two-bit race. While align is high the state after each rise is
* state1 = 1, state0 = 0.
* 2 fins, minimum nor
Nclearpa clearstack align vdd vdd pmos_rvt nfin=2
* 2 fins, minimum nor
Nclearpb next1 state0 clearstack vdd pmos_rvt nfin=2
* 2 fins, minimum nor
Nclearna next1 align vss vss nmos_rvt nfin=2
* 2 fins, minimum nor
Nclearnb next1 state0 vss vss nmos_rvt nfin=2

* 2 fins, input stage
Nstate1pd state1up next1 vdd vdd pmos_rvt nfin=2
* 2 fins, input stage
Nstate1pc state1first clk state1up vdd pmos_rvt nfin=2
* 2 fins, input stage
Nstate1nd state1first next1 vss vss nmos_rvt nfin=2
* 2 fins, precharge
Nstate1pp state1second clk vdd vdd pmos_rvt nfin=2
* 2 fins, evaluates ahead of the output
Nstate1ne state1second state1first state1foot vss nmos_rvt nfin=2
* 2 fins, evaluates ahead of the output
Nstate1nc state1foot clk vss vss nmos_rvt nfin=2
* 2 fins, output pull-up
Nstate1po state1 state1second vdd vdd pmos_rvt nfin=2
* 1 fin, weak so a held high dips little
Nstate1nk state1 clk state1tail vss nmos_rvt nfin=1
* 1 fin, weak so a held high dips little
Nstate1no state1tail state1second vss vss nmos_rvt nfin=1

* 2 fins, input stage
Nstate0pd state0up state1 vdd vdd pmos_rvt nfin=2
* 2 fins, input stage
Nstate0pc state0first clk state0up vdd pmos_rvt nfin=2
* 2 fins, input stage
Nstate0nd state0first state1 vss vss nmos_rvt nfin=2
* 2 fins, precharge
Nstate0pp state0second clk vdd vdd pmos_rvt nfin=2
* 2 fins, evaluates ahead of the output
Nstate0ne state0second state0first state0foot vss nmos_rvt nfin=2
* 2 fins, evaluates ahead of the output
Nstate0nc state0foot clk vss vss nmos_rvt nfin=2
* 2 fins, output pull-up
Nstate0po state0 state0second vdd vdd pmos_rvt nfin=2
* 1 fin, weak so a held high dips little
Nstate0nk state0 clk state0tail vss nmos_rvt nfin=1
* 1 fin, weak so a held high dips little
Nstate0no state0tail state0second vss vss nmos_rvt nfin=1

* counter complements
* 1 fin, one pass gate load
Nstate1bn state1b state1 vss vss nmos_rvt nfin=1
* 1 fin, one pass gate load
Nstate1bp state1b state1 vdd vdd pmos_rvt nfin=1
* 1 fin, one pass gate load
Nstate0bn state0b state0 vss vss nmos_rvt nfin=1
* 1 fin, one pass gate load
Nstate0bp state0b state0 vdd vdd pmos_rvt nfin=1

* select held while the window is open
* A change of select during a window waits for the window to close, so a window is never cut
* short or merged with the next cycle's.
* 1 fin, static input
Nhold1n held1 windowb select1 vss nmos_rvt nfin=1
* 1 fin, static input
Nhold1p held1 window select1 vdd pmos_rvt nfin=1
* 1 fin, two pass gate loads
Nheld1bn held1b held1 vss vss nmos_rvt nfin=1
* 1 fin, two pass gate loads
Nheld1bp held1b held1 vdd vdd pmos_rvt nfin=1
* 1 fin, static input
Nhold0n held0 windowb select0 vss nmos_rvt nfin=1
* 1 fin, static input
Nhold0p held0 window select0 vdd pmos_rvt nfin=1
* 1 fin, two pass gate loads
Nheld0bn held0b held0 vss vss nmos_rvt nfin=1
* 1 fin, two pass gate loads
Nheld0bp held0b held0 vdd vdd pmos_rvt nfin=1

* decode of select against the counter
* select is the Gray code of the cycle (0, 1, 3, 2 for cycles 0 to 3), and a bit matches
* where the counter state differs from it.
* 1 fin, pass gate into the nand
Nmatch1an match1 held1 state1b vss nmos_rvt nfin=1
* 1 fin, pass gate into the nand
Nmatch1ap match1 held1b state1b vdd pmos_rvt nfin=1
* 1 fin, pass gate into the nand
Nmatch1bn match1 held1b state1 vss nmos_rvt nfin=1
* 1 fin, pass gate into the nand
Nmatch1bp match1 held1 state1 vdd pmos_rvt nfin=1
* 1 fin, pass gate into the nand
Nmatch0an match0 held0 state0b vss nmos_rvt nfin=1
* 1 fin, pass gate into the nand
Nmatch0ap match0 held0b state0b vdd pmos_rvt nfin=1
* 1 fin, pass gate into the nand
Nmatch0bn match0 held0b state0 vss nmos_rvt nfin=1
* 1 fin, pass gate into the nand
Nmatch0bp match0 held0 state0 vdd pmos_rvt nfin=1
* 2 fins, two-high stack
Nopenn1 open match1 openstack vss nmos_rvt nfin=2
* 2 fins, two-high stack
Nopenn0 openstack match0 vss vss nmos_rvt nfin=2
* 1 fin, one flop input
Nopenp1 open match1 vdd vdd pmos_rvt nfin=1
* 1 fin, one flop input
Nopenp0 open match0 vdd vdd pmos_rvt nfin=1

* window flop
* Every window opens and closes through this one flop, so its delays are common to all cycles.
* 2 fins, input stage
Nwindowpd windowup open vdd vdd pmos_rvt nfin=2
* 2 fins, input stage
Nwindowpc windowfirst clk windowup vdd pmos_rvt nfin=2
* 2 fins, input stage
Nwindownd windowfirst open vss vss nmos_rvt nfin=2
* 2 fins, precharge
Nwindowpp windowsecond clk vdd vdd pmos_rvt nfin=2
* 2 fins, evaluates ahead of the output
Nwindowne windowsecond windowfirst windowfoot vss nmos_rvt nfin=2
* 2 fins, evaluates ahead of the output
Nwindownc windowfoot clk vss vss nmos_rvt nfin=2
* 2 fins, output pull-up
Nwindowpo captured windowsecond vdd vdd pmos_rvt nfin=2
* 2 fins, output pull-down stack
Nwindownk captured clk windowtail vss nmos_rvt nfin=2
* 2 fins, output pull-down stack
Nwindowno windowtail windowsecond vss vss nmos_rvt nfin=2

* window drive
* 2 fins, one inverter load
Nwindowbn windowb captured vss vss nmos_rvt nfin=2
* 2 fins, one inverter load
Nwindowbp windowb captured vdd vdd pmos_rvt nfin=2
* 2 fins, window switch and pass gates
Nwindown window windowb vss vss nmos_rvt nfin=2
* 2 fins, window switch and pass gates
Nwindowp window windowb vdd vdd pmos_rvt nfin=2

* steering held from the window's opening until clk falls after it closes
* Releasing steering at the close would cut the common node's recovery short on one side only,
* so the hold runs on through the high half of the next cycle.
* 1 fin, one pass gate pair
Nclockbn clockb clk vss vss nmos_rvt nfin=1
* 1 fin, one pass gate pair
Nclockbp clockb clk vdd vdd pmos_rvt nfin=1

* 1 fin, static input
Nselectedwindown selectedpass windowb charge_selected vss nmos_rvt nfin=1
* 1 fin, static input
Nselectedwindowp selectedpass window charge_selected vdd pmos_rvt nfin=1
* 1 fin, static input
Nselectedclockn selectedheld clockb selectedpass vss nmos_rvt nfin=1
* 1 fin, static input
Nselectedclockp selectedheld clk selectedpass vdd pmos_rvt nfin=1
* 2 fins, one switch gate and an inverter
Nsteerselectedbn steer_selectedb selectedheld vss vss nmos_rvt nfin=2
* 2 fins, one switch gate and an inverter
Nsteerselectedbp steer_selectedb selectedheld vdd vdd pmos_rvt nfin=2
* 2 fins, one switch gate
Nsteerselectedn steer_selected steer_selectedb vss vss nmos_rvt nfin=2
* 2 fins, one switch gate
Nsteerselectedp steer_selected steer_selectedb vdd vdd pmos_rvt nfin=2

* 1 fin, static input
Nmeanwindown meanpass windowb charge_mean vss nmos_rvt nfin=1
* 1 fin, static input
Nmeanwindowp meanpass window charge_mean vdd pmos_rvt nfin=1
* 1 fin, static input
Nmeanclockn meanheld clockb meanpass vss nmos_rvt nfin=1
* 1 fin, static input
Nmeanclockp meanheld clk meanpass vdd pmos_rvt nfin=1
* 2 fins, one switch gate and an inverter
Nsteermeanbn steer_meanb meanheld vss vss nmos_rvt nfin=2
* 2 fins, one switch gate and an inverter
Nsteermeanbp steer_meanb meanheld vdd vdd pmos_rvt nfin=2
* 2 fins, one switch gate
Nsteermeann steer_mean steer_meanb vss vss nmos_rvt nfin=2
* 2 fins, one switch gate
Nsteermeanp steer_mean steer_meanb vdd vdd pmos_rvt nfin=2

Cclearstack clearstack vss {cwire}
Cnext1 next1 vss {cwire}
Cstate1up state1up vss {cwire}
Cstate1first state1first vss {cwire}
Cstate1second state1second vss {cwire}
Cstate1foot state1foot vss {cwire}
Cstate1tail state1tail vss {cwire}
Cstate1 state1 vss {cwire}
Cstate0up state0up vss {cwire}
Cstate0first state0first vss {cwire}
Cstate0second state0second vss {cwire}
Cstate0foot state0foot vss {cwire}
Cstate0tail state0tail vss {cwire}
Cstate0 state0 vss {cwire}
Cstate1b state1b vss {cwire}
Cstate0b state0b vss {cwire}
Cheld1 held1 vss {cwire}
Cheld1b held1b vss {cwire}
Cheld0 held0 vss {cwire}
Cheld0b held0b vss {cwire}
Cmatch1 match1 vss {cwire}
Cmatch0 match0 vss {cwire}
Copen open vss {cwire}
Copenstack openstack vss {cwire}
Cwindowup windowup vss {cwire}
Cwindowfirst windowfirst vss {cwire}
Cwindowsecond windowsecond vss {cwire}
Cwindowfoot windowfoot vss {cwire}
Cwindowtail windowtail vss {cwire}
Ccaptured captured vss {cwire}
Cwindowb windowb vss {cwire}
Cwindow window vss {cwire}
Cclockb clockb vss {cwire}
Cselectedpass selectedpass vss {cwire}
Cselectedheld selectedheld vss {cwire}
Cmeanpass meanpass vss {cwire}
Cmeanheld meanheld vss {cwire}
Csteer_selected steer_selected vss {cwire}
Csteer_selectedb steer_selectedb vss {cwire}
Csteer_mean steer_mean vss {cwire}
Csteer_meanb steer_meanb vss {cwire}
.ends
