.subckt strongarm strobe inp inm offset5 offset4 offset3 offset2 offset1 offset0 decision vdd vss

* strobe delay
* The trim charge reaches the inputs two gates after early, and the pair fires seven gates after
* it, so the inputs have settled before the latch starts.
* 1 fin, one gate load
Nstrobeinn strobeb strobe vss vss nmos_rvt nfin=1
* 1 fin, one gate load
Nstrobeinp strobeb strobe vdd vdd pmos_rvt nfin=1
* 2 fins, trim enable and the delay chain
Nearlyn early strobeb vss vss nmos_rvt nfin=2
* 2 fins, trim enable and the delay chain
Nearlyp early strobeb vdd vdd pmos_rvt nfin=2
* 1 fin, delay
Ndelay1n delay1 early vss vss nmos_rvt nfin=1
* 1 fin, delay
Ndelay1p delay1 early vdd vdd pmos_rvt nfin=1
* 1 fin, delay
Ndelay2n delay2 delay1 vss vss nmos_rvt nfin=1
* 1 fin, delay
Ndelay2p delay2 delay1 vdd vdd pmos_rvt nfin=1
* 1 fin, delay
Ndelay3n delay3 delay2 vss vss nmos_rvt nfin=1
* 1 fin, delay
Ndelay3p delay3 delay2 vdd vdd pmos_rvt nfin=1
* 1 fin, delay
Ndelay4n delay4 delay3 vss vss nmos_rvt nfin=1
* 1 fin, delay
Ndelay4p delay4 delay3 vdd vdd pmos_rvt nfin=1
* 2 fins, delay
Ndelay5n delay5 delay4 vss vss nmos_rvt nfin=2
* 2 fins, delay
Ndelay5p delay5 delay4 vdd vdd pmos_rvt nfin=2
* 4 fins, delay
Ndelay6n delay6 delay5 vss vss nmos_rvt nfin=4
* 4 fins, delay
Ndelay6p delay6 delay5 vdd vdd pmos_rvt nfin=4
* fire gate
* The pair fires while delay6 and ready are both high, so it clears itself once the held latch has
* the decision, long before the strobe falls. The logic keeps the strobe high until the next
* integration has begun, after the precharge, and a clear at that fall kicked both floating
* capacitors down, the side of the last decision further.
* 16 fins, stack of two with the drive of the 8-fin inverter it replaces
Nfirena fireb delay6 firestack vss nmos_rvt nfin=16
* 16 fins, stack of two with the drive of the 8-fin inverter it replaces
Nfirenb firestack ready vss vss nmos_rvt nfin=16
* 8 fins, tail and clears
Nfirepa fireb delay6 vdd vdd pmos_rvt nfin=8
* 8 fins, tail and clears
Nfirepb fireb ready vdd vdd pmos_rvt nfin=8

* input pair and tail
* pmos pair, because the capacitors end 0.3 to 0.45 V below vdd
* 128 fins, holds the tail near vdd
Ntail tail fireb vdd vdd pmos_rvt nfin=128
* 384 fins, pair offset sigma 1.08 mV
* The tail's rise from ground couples through the pair's gates into both floating inputs. A 768-fin
* pair lifted them about 90 mV at tt, where the pair then hardly conducted and the latch had not
* decided 380 ps after the strobe.
Ninp pairp inp tail vdd pmos_rvt nfin=384
* 384 fins, matched to inp
Ninm pairm inm tail vdd pmos_rvt nfin=384

* regenerative latch
* 96 fins, keeps its share of the input offset small
Nlatchpp outm outp pairp vdd pmos_rvt nfin=96
* 96 fins, matched
Nlatchpm outp outm pairm vdd pmos_rvt nfin=96
* 192 fins, keeps its share of the input offset small
Nlatchnp outm outp vss vss nmos_rvt nfin=192
* 192 fins, matched
Nlatchnm outp outm vss vss nmos_rvt nfin=192

* clear between decisions
* every internal node starts each decision from ground, so no decision depends on the last
* 4 fins, clears within a cycle
Nclearpairp pairp fireb vss vss nmos_rvt nfin=4
* 4 fins, clears within a cycle
Nclearpairm pairm fireb vss vss nmos_rvt nfin=4
* 4 fins, clears within a cycle
Nclearoutp outp fireb vss vss nmos_rvt nfin=4
* 4 fins, clears within a cycle
Nclearoutm outm fireb vss vss nmos_rvt nfin=4
* The tail is held at ground too, so both halves of the pair stay off and load the integrating
* capacitors alike whatever their levels. A floating tail follows the lower input, and the
* gate load of the side that conducts then differs from the other by several fF.
* 4 fins, clears within a cycle
Ncleartail tail fireb vss vss nmos_rvt nfin=4

* decision held through the precharge
* outp rises when inp is above inm. Matched inverters load outp and outm alike whatever the held
* decision.
* 1 fin, light load on the latch
Nsensepn sensep outp vss vss nmos_rvt nfin=1
* 1 fin, light load on the latch
Nsensepp sensep outp vdd vdd pmos_rvt nfin=1
* 1 fin, light load on the latch
Nsensemn sensem outm vss vss nmos_rvt nfin=1
* 1 fin, light load on the latch
Nsensemp sensem outm vdd vdd pmos_rvt nfin=1
* 2 fins, stack of two
Nsetna decision sensep setstack vss nmos_rvt nfin=2
* 2 fins, stack of two
Nsetnb setstack decisionb vss vss nmos_rvt nfin=2
* 1 fin, light load
Nsetpa decision sensep vdd vdd pmos_rvt nfin=1
* 1 fin, light load
Nsetpb decision decisionb vdd vdd pmos_rvt nfin=1
* 2 fins, stack of two
Nclearna decisionb sensem clearstack vss nmos_rvt nfin=2
* 2 fins, stack of two
Nclearnb clearstack decision vss vss nmos_rvt nfin=2
* 1 fin, light load
Nclearpa decisionb sensem vdd vdd pmos_rvt nfin=1
* 1 fin, light load
Nclearpb decisionb decision vdd vdd pmos_rvt nfin=1

* end of the decision
* armed is set while delay6 is low and cleared when exactly one sense node is low, so a common
* rise of both outputs before the latch splits them does not end the decision. A weak keeper holds
* it between.
* 1 fin, light load on the sense node
Nsensepinvn sensepb sensep vss vss nmos_rvt nfin=1
* 1 fin, light load on the sense node
Nsensepinvp sensepb sensep vdd vdd pmos_rvt nfin=1
* 1 fin, matched to the sensep side
Nsenseminvn sensemb sensem vss vss nmos_rvt nfin=1
* 1 fin, matched to the sensep side
Nsenseminvp sensemb sensem vdd vdd pmos_rvt nfin=1
* 2 fins, stack of two against the keeper
Ndonepa armed sensepb donepstack vss nmos_rvt nfin=2
* 2 fins, stack of two against the keeper
Ndonepb donepstack sensem vss vss nmos_rvt nfin=2
* 2 fins, matched to the sensep side
Ndonema armed sensemb donemstack vss nmos_rvt nfin=2
* 2 fins, matched to the sensep side
Ndonemb donemstack sensep vss vss nmos_rvt nfin=2
* 2 fins, sets armed against the keeper within two gates
Narm armed delay6 vdd vdd pmos_rvt nfin=2
* 1 fin, one keeper and the buffer
Nfinishedn finished armed vss vss nmos_rvt nfin=1
* 1 fin, one keeper and the buffer
Nfinishedp finished armed vdd vdd pmos_rvt nfin=1
* 1 fin at 40 nm, weak keeper
Nkeepn armed finished vss vss nmos_rvt nfin=1 l=40n
* 1 fin at 40 nm, weak keeper
Nkeepp armed finished vdd vdd pmos_rvt nfin=1 l=40n
* 4 fins, fire gate and trim gate
Nreadyn ready finished vss vss nmos_rvt nfin=4
* 4 fins, fire gate and trim gate
Nreadyp ready finished vdd vdd pmos_rvt nfin=4

* offset trim
* Every clear offset bit steps its binary-weighted capacitor on inm by vdd two gates after the strobe
* rises, against a fixed half-scale step on inp, and the plates fall back when the decision has
* ended, while the strobe is still high. A step moves its input by the capacitor's share of that
* node, with the integrating capacitor and the pair's gates, so the trim in mV follows the corner
* and the input level. The steps stay on the inputs while the pair fires and the latch
* regenerates, so each code's threshold also carries the pair's kickback and the latch's own offset
* (0.82 mV of the 1.36 mV offset sigma at ss), and the search trims them together. Both inputs carry
* the same trim capacitance.
* With the inputs 0.35 V below vdd the thresholds at codes 0, 32 and 63 are +6.08, -0.13 and
* -6.13 mV at tt, +5.78, -0.18 and -5.87 mV at ss, and +6.36, -0.11 and -6.29 mV at ff. The trim is
* straight on either side of mid-code, but at ss the step from code 31 to 32 is 27% above the mean
* step of 0.185 mV. The threshold is the same after either held decision.
* The search ends on the highest code that still decides low, so it leaves the threshold up to one
* step above the difference it calibrates and never below it. At 3.5 GHz and ss that step (0.19 ps)
* and select 1's own threshold (0.17 ps) exceed the 0.3 ps that the detector must resolve.
* 2 fins, stack of two
Npulsegatena pulseb early pulsegatestack vss nmos_rvt nfin=2
* 2 fins, stack of two
Npulsegatenb pulsegatestack ready vss vss nmos_rvt nfin=2
* 1 fin, light load
Npulsegatepa pulseb early vdd vdd pmos_rvt nfin=1
* 1 fin, light load
Npulsegatepb pulseb ready vdd vdd pmos_rvt nfin=1
* 4 fins, the idle buffer and gate loads
Npulsen pulse pulseb vss vss nmos_rvt nfin=4
* 4 fins, the idle buffer and gate loads
Npulsep pulse pulseb vdd vdd pmos_rvt nfin=4
* 8 fins, twelve plate drivers
Nidlen idle pulse vss vss nmos_rvt nfin=8
* 8 fins, twelve plate drivers
Nidlep idle pulse vdd vdd pmos_rvt nfin=8
* Every plate is driven low while idle, so the plates cannot follow the capacitors down and add
* to the trim step. inp carries half the full scale in the same binary steps on drivers that are
* always enabled, so both sides ramp alike.
* sized with its capacitor
Nplate0pa plate0stack idle vdd vdd pmos_rvt nfin=2
* sized with its capacitor
Nplate0pb plate0 offset0 plate0stack vdd pmos_rvt nfin=2
* sized with its capacitor
Nplate0na plate0 idle vss vss nmos_rvt nfin=1
* sized with its capacitor
Nplate0nb plate0 offset0 vss vss nmos_rvt nfin=1
* 31 aF a step, so the 63 steps span 4.3 offset sigma at ss
Ctrim0 plate0 inm {1*31a*cscale}
* sized with its capacitor
Nplate1pa plate1stack idle vdd vdd pmos_rvt nfin=2
* sized with its capacitor
Nplate1pb plate1 offset1 plate1stack vdd pmos_rvt nfin=2
* sized with its capacitor
Nplate1na plate1 idle vss vss nmos_rvt nfin=1
* sized with its capacitor
Nplate1nb plate1 offset1 vss vss nmos_rvt nfin=1
Ctrim1 plate1 inm {2*31a*cscale}
* sized with its capacitor
Nplate2pa plate2stack idle vdd vdd pmos_rvt nfin=2
* sized with its capacitor
Nplate2pb plate2 offset2 plate2stack vdd pmos_rvt nfin=2
* sized with its capacitor
Nplate2na plate2 idle vss vss nmos_rvt nfin=1
* sized with its capacitor
Nplate2nb plate2 offset2 vss vss nmos_rvt nfin=1
Ctrim2 plate2 inm {4*31a*cscale}
* sized with its capacitor
Nplate3pa plate3stack idle vdd vdd pmos_rvt nfin=4
* sized with its capacitor
Nplate3pb plate3 offset3 plate3stack vdd pmos_rvt nfin=4
* sized with its capacitor
Nplate3na plate3 idle vss vss nmos_rvt nfin=2
* sized with its capacitor
Nplate3nb plate3 offset3 vss vss nmos_rvt nfin=2
Ctrim3 plate3 inm {8*31a*cscale}
* sized with its capacitor
Nplate4pa plate4stack idle vdd vdd pmos_rvt nfin=8
* sized with its capacitor
Nplate4pb plate4 offset4 plate4stack vdd pmos_rvt nfin=8
* sized with its capacitor
Nplate4na plate4 idle vss vss nmos_rvt nfin=4
* sized with its capacitor
Nplate4nb plate4 offset4 vss vss nmos_rvt nfin=4
Ctrim4 plate4 inm {16*31a*cscale}
* drives 1 fF
Nplate5pa plate5stack idle vdd vdd pmos_rvt nfin=16
* drives 1 fF
Nplate5pb plate5 offset5 plate5stack vdd pmos_rvt nfin=16
* drives 1 fF
Nplate5na plate5 idle vss vss nmos_rvt nfin=8
* drives 1 fF
Nplate5nb plate5 offset5 vss vss nmos_rvt nfin=8
Ctrim5 plate5 inm {32*31a*cscale}
* matched to the inm driver of its size
Nfixed0n fixed0 idle vss vss nmos_rvt nfin=1
* matched to the inm driver of its size
Nfixed0p fixed0 idle vdd vdd pmos_rvt nfin=1
Chalf0 fixed0 inp {0.5*31a*cscale}
* matched to the inm driver of its size
Nfixed1n fixed1 idle vss vss nmos_rvt nfin=1
* matched to the inm driver of its size
Nfixed1p fixed1 idle vdd vdd pmos_rvt nfin=1
Chalf1 fixed1 inp {1*31a*cscale}
* matched to the inm driver of its size
Nfixed2n fixed2 idle vss vss nmos_rvt nfin=1
* matched to the inm driver of its size
Nfixed2p fixed2 idle vdd vdd pmos_rvt nfin=1
Chalf2 fixed2 inp {2*31a*cscale}
* matched to the inm driver of its size
Nfixed3n fixed3 idle vss vss nmos_rvt nfin=1
* matched to the inm driver of its size
Nfixed3p fixed3 idle vdd vdd pmos_rvt nfin=1
Chalf3 fixed3 inp {4*31a*cscale}
* matched to the inm driver of its size
Nfixed4n fixed4 idle vss vss nmos_rvt nfin=2
* matched to the inm driver of its size
Nfixed4p fixed4 idle vdd vdd pmos_rvt nfin=2
Chalf4 fixed4 inp {8*31a*cscale}
* matched to the inm driver of its size
Nfixed5n fixed5 idle vss vss nmos_rvt nfin=4
* matched to the inm driver of its size
Nfixed5p fixed5 idle vdd vdd pmos_rvt nfin=4
Chalf5 fixed5 inp {16*31a*cscale}
* balances the capacitance of the inm side
Cbalance inp vss {31.5*31a*cscale}

* wire loads
Cstrobeb strobeb vss {cwire}
Cearly early vss {cwire}
Cdelay1 delay1 vss {cwire}
Cdelay2 delay2 vss {cwire}
Cdelay3 delay3 vss {cwire}
Cdelay4 delay4 vss {cwire}
Cdelay5 delay5 vss {cwire}
Cdelay6 delay6 vss {cwire}
Cfireb fireb vss {cwire}
Cfirestack firestack vss {cwire}
Csensepb sensepb vss {cwire}
Csensemb sensemb vss {cwire}
Cdonepstack donepstack vss {cwire}
Cdonemstack donemstack vss {cwire}
Carmed armed vss {cwire}
Cfinished finished vss {cwire}
Cready ready vss {cwire}
Ctail tail vss {cwire}
Cpairp pairp vss {cwire}
Cpairm pairm vss {cwire}
Coutm outm vss {cwire}
Coutp outp vss {cwire}
Csensep sensep vss {cwire}
Csensem sensem vss {cwire}
Csetstack setstack vss {cwire}
Cdecisionb decisionb vss {cwire}
Cclearstack clearstack vss {cwire}
Cpulseb pulseb vss {cwire}
Cpulsegatestack pulsegatestack vss {cwire}
Cpulse pulse vss {cwire}
Cidle idle vss {cwire}
Cplate0stack plate0stack vss {cwire}
Cplate0 plate0 vss {cwire}
Cplate1stack plate1stack vss {cwire}
Cplate1 plate1 vss {cwire}
Cplate2stack plate2stack vss {cwire}
Cplate2 plate2 vss {cwire}
Cplate3stack plate3stack vss {cwire}
Cplate3 plate3 vss {cwire}
Cplate4stack plate4stack vss {cwire}
Cplate4 plate4 vss {cwire}
Cplate5stack plate5stack vss {cwire}
Cplate5 plate5 vss {cwire}
Cfixed0 fixed0 vss {cwire}
Cfixed1 fixed1 vss {cwire}
Cfixed2 fixed2 vss {cwire}
Cfixed3 fixed3 vss {cwire}
Cfixed4 fixed4 vss {cwire}
Cfixed5 fixed5 vss {cwire}
Cdecision decision vss {cwire}
.ends
