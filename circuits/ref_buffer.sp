.subckt ref_buffer ref en out copy vdd vss

* reference inverse
* 2 fins, clocks two transmission gates
Nref_p refb ref vdd vdd pmos_rvt nfin=2
* 2 fins, clocks two transmission gates
Nref_n refb ref vss vss nmos_rvt nfin=2
Crefb refb vss {cwire}

* enable latch
* en passes only while ref is low, so the logic's own delay never moves a launched edge.
* minimum, open while ref is low
Npass_n latched refb en vss nmos_rvt nfin=1
* minimum, open while ref is low
Npass_p latched ref en vdd pmos_rvt nfin=1
* minimum, internal node
Nforward_p latchedb latched vdd vdd pmos_rvt nfin=1
* minimum, internal node
Nforward_n latchedb latched vss vss nmos_rvt nfin=1
* minimum, drives one nand input
Nback_p enable_held latchedb vdd vdd pmos_rvt nfin=1
* minimum, drives one nand input
Nback_n enable_held latchedb vss vss nmos_rvt nfin=1
* minimum, closes the loop while ref is high
Nhold_n latched ref enable_held vss nmos_rvt nfin=1
* minimum, closes the loop while ref is high
Nhold_p latched refb enable_held vdd pmos_rvt nfin=1
Clatched latched vss {cwire}
Clatchedb latchedb vss {cwire}
Cenable_held enable_held vss {cwire}

* launch gate
* the nand inverts; the shaping stage in delay_line turns the edge back, so the line input still rises with ref.
* 4 fins, drives one delay stage input
Nlaunch_pa out ref vdd vdd pmos_rvt nfin=4
* 4 fins, as the other pull-up
Nlaunch_pb out enable_held vdd vdd pmos_rvt nfin=4
* 6 fins, stacked pull-down sets the used edge
Nlaunch_na out ref launch_stack vss nmos_rvt nfin=6
* 6 fins, stacked pull-down sets the used edge
Nlaunch_nb launch_stack enable_held vss vss nmos_rvt nfin=6
Cout out vss {cwire}
Claunch_stack launch_stack vss {cwire}

* gate copy
* the copy's enable gate is tied high here, as an always-open launch gate would be.
* 4 fins, as the launch gate
Ncopy_pa copy ref vdd vdd pmos_rvt nfin=4
* 4 fins, as the launch gate
Ncopy_pb copy vdd vdd vdd pmos_rvt nfin=4
* 6 fins, as the launch gate
Ncopy_na copy ref copy_stack vss nmos_rvt nfin=6
* 6 fins, as the launch gate
Ncopy_nb copy_stack vdd vss vss nmos_rvt nfin=6
Ccopy copy vss {cwire}
Ccopy_stack copy_stack vss {cwire}
.ends
