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

* code latch enable
* The latch is open only while the line rests low (mid high, out low). It shuts a replica and a nor
* delay after mid starts to fall and reopens once out has fallen, so a code change can reach the
* loads only in the first few picoseconds of a rising edge, never under a falling one.
* minimum, unloaded copy of out
Nreplican midb mid vss vss nmos_rvt nfin=1
* minimum, unloaded copy of out
Nreplicap midb mid vdd vdd pmos_rvt nfin=1
* minimum nor, light load on out
Nidlena enable midb vss vss nmos_rvt nfin=1
* minimum nor, light load on out
Nidlenb enable out vss vss nmos_rvt nfin=1
* minimum nor stack
Nidlepa idlestack out vdd vdd pmos_rvt nfin=1
* minimum nor stack
Nidlepb enable midb idlestack vdd pmos_rvt nfin=1
* minimum, drives five latch gates
Nenablen enableb enable vss vss nmos_rvt nfin=1
* minimum, drives five latch gates
Nenablep enableb enable vdd vdd pmos_rvt nfin=1

* binary loads
* Each held node leaks to its code through 100 Mohm so that the operating point exists while the
* latch is closed. The leak takes tens of nanoseconds to move the node, far longer than a half period.
* A bit pulls the channel of its varactors on mid and out low to load both nodes, and high to
* release them. The mid varactor mostly slows the rising edge and the out one the falling edge.

* bit 4
* minimum transmission gate
Nlatchn4 code4 enable hold4 vss nmos_rvt nfin=1
* minimum transmission gate
Nlatchp4 code4 enableb hold4 vdd pmos_rvt nfin=1
Rleak4 code4 hold4 {100meg*rscale}
* weight 16, 80 fins, sinks the varactor channels
Nground4 channel4 hold4 vss vss nmos_rvt nfin=80
* weight 16, 80 fins, holds the released channel still
Nrelease4 channel4 hold4 vdd vdd pmos_rvt nfin=80
* weight 16 doubled, 160 fins, mid has the weaker swing load
Nmidvaractor4 channel4 mid channel4 vss nmos_lvt nfin=160
* weight 16, 80 fins, lvt, inverts early in the swing
Noutvaractor4 channel4 out channel4 vss nmos_lvt nfin=80

* bit 3
* minimum transmission gate
Nlatchn3 code3 enable hold3 vss nmos_rvt nfin=1
* minimum transmission gate
Nlatchp3 code3 enableb hold3 vdd pmos_rvt nfin=1
Rleak3 code3 hold3 {100meg*rscale}
* weight 8, 40 fins, sinks the varactor channels
Nground3 channel3 hold3 vss vss nmos_rvt nfin=40
* weight 8, 40 fins, holds the released channel still
Nrelease3 channel3 hold3 vdd vdd pmos_rvt nfin=40
* weight 8 doubled, 80 fins, mid has the weaker swing load
Nmidvaractor3 channel3 mid channel3 vss nmos_lvt nfin=80
* weight 8, 40 fins, lvt, inverts early in the swing
Noutvaractor3 channel3 out channel3 vss nmos_lvt nfin=40

* bit 2
* minimum transmission gate
Nlatchn2 code2 enable hold2 vss nmos_rvt nfin=1
* minimum transmission gate
Nlatchp2 code2 enableb hold2 vdd pmos_rvt nfin=1
Rleak2 code2 hold2 {100meg*rscale}
* weight 4, 20 fins, sinks the varactor channels
Nground2 channel2 hold2 vss vss nmos_rvt nfin=20
* weight 4, 20 fins, holds the released channel still
Nrelease2 channel2 hold2 vdd vdd pmos_rvt nfin=20
* weight 4 doubled, 40 fins, mid has the weaker swing load
Nmidvaractor2 channel2 mid channel2 vss nmos_lvt nfin=40
* weight 4, 20 fins, lvt, inverts early in the swing
Noutvaractor2 channel2 out channel2 vss nmos_lvt nfin=20

* bit 1
* minimum transmission gate
Nlatchn1 code1 enable hold1 vss nmos_rvt nfin=1
* minimum transmission gate
Nlatchp1 code1 enableb hold1 vdd pmos_rvt nfin=1
Rleak1 code1 hold1 {100meg*rscale}
* weight 2, 10 fins, sinks the varactor channels
Nground1 channel1 hold1 vss vss nmos_rvt nfin=10
* weight 2, 10 fins, holds the released channel still
Nrelease1 channel1 hold1 vdd vdd pmos_rvt nfin=10
* weight 2 doubled, 20 fins, mid has the weaker swing load
Nmidvaractor1 channel1 mid channel1 vss nmos_lvt nfin=20
* weight 2, 10 fins, lvt, inverts early in the swing
Noutvaractor1 channel1 out channel1 vss nmos_lvt nfin=10

* bit 0
* minimum transmission gate
Nlatchn0 code0 enable hold0 vss nmos_rvt nfin=1
* minimum transmission gate
Nlatchp0 code0 enableb hold0 vdd pmos_rvt nfin=1
Rleak0 code0 hold0 {100meg*rscale}
* weight 1, 5 fins, sinks the varactor channels
Nground0 channel0 hold0 vss vss nmos_rvt nfin=5
* weight 1, 5 fins, holds the released channel still
Nrelease0 channel0 hold0 vdd vdd pmos_rvt nfin=5
* weight 1 doubled, 10 fins, mid has the weaker swing load
Nmidvaractor0 channel0 mid channel0 vss nmos_lvt nfin=10
* weight 1, 5 fins, lvt, inverts early in the swing
Noutvaractor0 channel0 out channel0 vss nmos_lvt nfin=5

* wire loads
Cmid mid vss {cwire}
Cout out vss {cwire}
Cmidb midb vss {cwire}
Cenable enable vss {cwire}
Cenableb enableb vss {cwire}
Cidlestack idlestack vss {cwire}
Chold4 hold4 vss {cwire}
Cchannel4 channel4 vss {cwire}
Chold3 hold3 vss {cwire}
Cchannel3 channel3 vss {cwire}
Chold2 hold2 vss {cwire}
Cchannel2 channel2 vss {cwire}
Chold1 hold1 vss {cwire}
Cchannel1 channel1 vss {cwire}
Chold0 hold0 vss {cwire}
Cchannel0 channel0 vss {cwire}
.ends
