.subckt trim_line in out code4 code3 code2 code1 code0 vdd vss

* line
* A tap ramps over about 110 ps, so every millivolt between the first inverter's threshold and
* mid-supply delays one output edge against the other by about half a picosecond. The lvt pair's
* threshold drifts over the corners against the starved stage's fall-to-rise skew and largely
* cancels it, which keeps the even and odd edges within a picosecond at tt, ss and ff.
* 8 fins, sized for matching on slow tap edges, and 22 nm to lift the threshold onto the edges' centre
Nfirstn mid in vss vss nmos_lvt nfin=8 l=22n
* 8 fins, as the nmos
Nfirstp mid in vdd vdd pmos_lvt nfin=8
* extra fins even out rise and fall
Nsecondn out mid vss vss nmos_rvt nfin=12
* as first stage
Nsecondp out mid vdd vdd pmos_rvt nfin=8

* binary loads
* The code pins drive the switches directly. The line's own trim_register changes them just after
* the output falls and settles them well before the next edge. A bit pulls the channel of its
* varactors on mid and out low to load both nodes, and high to release them. The mid varactor mostly
* slows the rising edge and the out one the falling edge.

* bit 4
* weight 16, 80 fins, sinks the varactor channels
Nground4 channel4 code4 vss vss nmos_rvt nfin=80
* weight 16, 80 fins, holds the released channel still
Nrelease4 channel4 code4 vdd vdd pmos_rvt nfin=80
* weight 16 doubled, 160 fins, mid has the weaker swing load
Nmidvaractor4 channel4 mid channel4 vss nmos_lvt nfin=160
* weight 16, 80 fins, lvt, inverts early in the swing
Noutvaractor4 channel4 out channel4 vss nmos_lvt nfin=80

* bit 3
* weight 8, 40 fins, sinks the varactor channels
Nground3 channel3 code3 vss vss nmos_rvt nfin=40
* weight 8, 40 fins, holds the released channel still
Nrelease3 channel3 code3 vdd vdd pmos_rvt nfin=40
* weight 8 doubled, 80 fins, mid has the weaker swing load
Nmidvaractor3 channel3 mid channel3 vss nmos_lvt nfin=80
* weight 8, 40 fins, lvt, inverts early in the swing
Noutvaractor3 channel3 out channel3 vss nmos_lvt nfin=40

* bit 2
* weight 4, 20 fins, sinks the varactor channels
Nground2 channel2 code2 vss vss nmos_rvt nfin=20
* weight 4, 20 fins, holds the released channel still
Nrelease2 channel2 code2 vdd vdd pmos_rvt nfin=20
* weight 4 doubled, 40 fins, mid has the weaker swing load
Nmidvaractor2 channel2 mid channel2 vss nmos_lvt nfin=40
* weight 4, 20 fins, lvt, inverts early in the swing
Noutvaractor2 channel2 out channel2 vss nmos_lvt nfin=20

* bit 1
* weight 2, 10 fins, sinks the varactor channels
Nground1 channel1 code1 vss vss nmos_rvt nfin=10
* weight 2, 10 fins, holds the released channel still
Nrelease1 channel1 code1 vdd vdd pmos_rvt nfin=10
* weight 2 doubled, 20 fins, mid has the weaker swing load
Nmidvaractor1 channel1 mid channel1 vss nmos_lvt nfin=20
* weight 2, 10 fins, lvt, inverts early in the swing
Noutvaractor1 channel1 out channel1 vss nmos_lvt nfin=10

* bit 0
* weight 1, 5 fins, sinks the varactor channels
Nground0 channel0 code0 vss vss nmos_rvt nfin=5
* weight 1, 5 fins, holds the released channel still
Nrelease0 channel0 code0 vdd vdd pmos_rvt nfin=5
* weight 1 doubled, 10 fins, mid has the weaker swing load
Nmidvaractor0 channel0 mid channel0 vss nmos_lvt nfin=10
* weight 1, 5 fins, lvt, inverts early in the swing
Noutvaractor0 channel0 out channel0 vss nmos_lvt nfin=5

* wire loads
Cmid mid vss {cwire}
Cout out vss {cwire}
Cchannel4 channel4 vss {cwire}
Cchannel3 channel3 vss {cwire}
Cchannel2 channel2 vss {cwire}
Cchannel1 channel1 vss {cwire}
Cchannel0 channel0 vss {cwire}
.ends
