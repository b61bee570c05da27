.subckt cycle_window clk count1 count0 align select1 select0 mode1 window steer_selected steer_mean resetb commonb strobe vdd vss

* local clock complement
* 4 fins, drives nine flops
Nclockinvertn clockb clk vss vss nmos_rvt nfin=4
* 4 fins, drives nine flops
Nclockinvertp clockb clk vdd vdd pmos_rvt nfin=4

* control complements
* 2 fins, logic at 5 GHz
Nalignbn alignb align vss vss nmos_rvt nfin=2
* 2 fins, logic at 5 GHz
Nalignbp alignb align vdd vdd pmos_rvt nfin=2
* 2 fins, logic at 5 GHz
Nselect0bn select0b select0 vss vss nmos_rvt nfin=2
* 2 fins, logic at 5 GHz
Nselect0bp select0b select0 vdd vdd pmos_rvt nfin=2
* 2 fins, logic at 5 GHz
Nselect1bn select1b select1 vss vss nmos_rvt nfin=2
* 2 fins, logic at 5 GHz
Nselect1bp select1b select1 vdd vdd pmos_rvt nfin=2

* cycle counter, loaded from the divider while align is high
* 2 fins, two-high stack
Nnext0na1 cycle0nextb align next0stacka vss nmos_rvt nfin=2
* 2 fins, two-high stack
Nnext0na2 next0stacka count0 vss vss nmos_rvt nfin=2
* 2 fins, two-high stack
Nnext0nb1 cycle0nextb alignb next0stackb vss nmos_rvt nfin=2
* 2 fins, two-high stack
Nnext0nb2 next0stackb cycle0b vss vss nmos_rvt nfin=2
* 2 fins, two-high stack
Nnext0pa1 next0pull align vdd vdd pmos_rvt nfin=2
* 2 fins, two-high stack
Nnext0pa2 next0pull count0 vdd vdd pmos_rvt nfin=2
* 2 fins, two-high stack
Nnext0pb1 cycle0nextb alignb next0pull vdd pmos_rvt nfin=2
* 2 fins, two-high stack
Nnext0pb2 cycle0nextb cycle0b next0pull vdd pmos_rvt nfin=2
* 2 fins, logic at 5 GHz
Nnext0truen cycle0next cycle0nextb vss vss nmos_rvt nfin=2
* 2 fins, logic at 5 GHz
Nnext0truep cycle0next cycle0nextb vdd vdd pmos_rvt nfin=2
* 2 fins, two-high stack
Ncarryna1 carry cycle1 carrystacka vss nmos_rvt nfin=2
* 2 fins, two-high stack
Ncarryna2 carrystacka cycle0 vss vss nmos_rvt nfin=2
* 2 fins, two-high stack
Ncarrynb1 carry cycle1b carrystackb vss nmos_rvt nfin=2
* 2 fins, two-high stack
Ncarrynb2 carrystackb cycle0b vss vss nmos_rvt nfin=2
* 2 fins, two-high stack
Ncarrypa1 carrypull cycle1 vdd vdd pmos_rvt nfin=2
* 2 fins, two-high stack
Ncarrypa2 carrypull cycle0 vdd vdd pmos_rvt nfin=2
* 2 fins, two-high stack
Ncarrypb1 carry cycle1b carrypull vdd pmos_rvt nfin=2
* 2 fins, two-high stack
Ncarrypb2 carry cycle0b carrypull vdd pmos_rvt nfin=2
* 2 fins, two-high stack
Nnext1na1 cycle1nextb align next1stacka vss nmos_rvt nfin=2
* 2 fins, two-high stack
Nnext1na2 next1stacka count1 vss vss nmos_rvt nfin=2
* 2 fins, two-high stack
Nnext1nb1 cycle1nextb alignb next1stackb vss nmos_rvt nfin=2
* 2 fins, two-high stack
Nnext1nb2 next1stackb carry vss vss nmos_rvt nfin=2
* 2 fins, two-high stack
Nnext1pa1 next1pull align vdd vdd pmos_rvt nfin=2
* 2 fins, two-high stack
Nnext1pa2 next1pull count1 vdd vdd pmos_rvt nfin=2
* 2 fins, two-high stack
Nnext1pb1 cycle1nextb alignb next1pull vdd pmos_rvt nfin=2
* 2 fins, two-high stack
Nnext1pb2 cycle1nextb carry next1pull vdd pmos_rvt nfin=2
* 2 fins, logic at 5 GHz
Nnext1truen cycle1next cycle1nextb vss vss nmos_rvt nfin=2
* 2 fins, logic at 5 GHz
Nnext1truep cycle1next cycle1nextb vdd vdd pmos_rvt nfin=2
* 2 fins, master input
Ncycle0mpd cycle0masterp cycle0next vdd vdd pmos_rvt nfin=2
* 2 fins, open while clk is low
Ncycle0mpc cycle0master clk cycle0masterp vdd pmos_rvt nfin=2
* 2 fins, open while clk is low
Ncycle0mnc cycle0master clockb cycle0mastern vss nmos_rvt nfin=2
* 2 fins, master input
Ncycle0mnd cycle0mastern cycle0next vss vss nmos_rvt nfin=2
* 2 fins, slave input
Ncycle0spd cycle0slavep cycle0master vdd vdd pmos_rvt nfin=2
* 2 fins, open while clk is high
Ncycle0spc cycle0 clockb cycle0slavep vdd pmos_rvt nfin=2
* 2 fins, open while clk is high
Ncycle0snc cycle0 clk cycle0slaven vss nmos_rvt nfin=2
* 2 fins, slave input
Ncycle0snd cycle0slaven cycle0master vss vss nmos_rvt nfin=2
* 2 fins, logic at 5 GHz
Ncycle0outn cycle0b cycle0 vss vss nmos_rvt nfin=2
* 2 fins, logic at 5 GHz
Ncycle0outp cycle0b cycle0 vdd vdd pmos_rvt nfin=2
* 2 fins, master input
Ncycle1mpd cycle1masterp cycle1next vdd vdd pmos_rvt nfin=2
* 2 fins, open while clk is low
Ncycle1mpc cycle1master clk cycle1masterp vdd pmos_rvt nfin=2
* 2 fins, open while clk is low
Ncycle1mnc cycle1master clockb cycle1mastern vss nmos_rvt nfin=2
* 2 fins, master input
Ncycle1mnd cycle1mastern cycle1next vss vss nmos_rvt nfin=2
* 2 fins, slave input
Ncycle1spd cycle1slavep cycle1master vdd vdd pmos_rvt nfin=2
* 2 fins, open while clk is high
Ncycle1spc cycle1 clockb cycle1slavep vdd pmos_rvt nfin=2
* 2 fins, open while clk is high
Ncycle1snc cycle1 clk cycle1slaven vss nmos_rvt nfin=2
* 2 fins, slave input
Ncycle1snd cycle1slaven cycle1master vss vss nmos_rvt nfin=2
* 2 fins, logic at 5 GHz
Ncycle1outn cycle1b cycle1 vss vss nmos_rvt nfin=2
* 2 fins, logic at 5 GHz
Ncycle1outp cycle1b cycle1 vdd vdd pmos_rvt nfin=2

* next cycle against select
* 2 fins, two-high stack
Nmatch0na1 match0 cycle0next match0stacka vss nmos_rvt nfin=2
* 2 fins, two-high stack
Nmatch0na2 match0stacka select0b vss vss nmos_rvt nfin=2
* 2 fins, two-high stack
Nmatch0nb1 match0 cycle0nextb match0stackb vss nmos_rvt nfin=2
* 2 fins, two-high stack
Nmatch0nb2 match0stackb select0 vss vss nmos_rvt nfin=2
* 2 fins, two-high stack
Nmatch0pa1 match0pull cycle0next vdd vdd pmos_rvt nfin=2
* 2 fins, two-high stack
Nmatch0pa2 match0pull select0b vdd vdd pmos_rvt nfin=2
* 2 fins, two-high stack
Nmatch0pb1 match0 cycle0nextb match0pull vdd pmos_rvt nfin=2
* 2 fins, two-high stack
Nmatch0pb2 match0 select0 match0pull vdd pmos_rvt nfin=2
* 2 fins, two-high stack
Ndiffer1na1 differ1 cycle1next differ1stacka vss nmos_rvt nfin=2
* 2 fins, two-high stack
Ndiffer1na2 differ1stacka select1 vss vss nmos_rvt nfin=2
* 2 fins, two-high stack
Ndiffer1nb1 differ1 cycle1nextb differ1stackb vss nmos_rvt nfin=2
* 2 fins, two-high stack
Ndiffer1nb2 differ1stackb select1b vss vss nmos_rvt nfin=2
* 2 fins, two-high stack
Ndiffer1pa1 differ1pull cycle1next vdd vdd pmos_rvt nfin=2
* 2 fins, two-high stack
Ndiffer1pa2 differ1pull select1 vdd vdd pmos_rvt nfin=2
* 2 fins, two-high stack
Ndiffer1pb1 differ1 cycle1nextb differ1pull vdd pmos_rvt nfin=2
* 2 fins, two-high stack
Ndiffer1pb2 differ1 select1b differ1pull vdd pmos_rvt nfin=2
* 2 fins, logic at 5 GHz
Nmatch0bn match0b match0 vss vss nmos_rvt nfin=2
* 2 fins, logic at 5 GHz
Nmatch0bp match0b match0 vdd vdd pmos_rvt nfin=2
* 2 fins, logic at 5 GHz
Ndiffer1bn differ1b differ1 vss vss nmos_rvt nfin=2
* 2 fins, logic at 5 GHz
Ndiffer1bp differ1b differ1 vdd vdd pmos_rvt nfin=2

* upper bit of next cycle minus select
* 2 fins, logic at 5 GHz
Nborrowna borrow cycle0next vss vss nmos_rvt nfin=2
* 2 fins, logic at 5 GHz
Nborrownb borrow select0b vss vss nmos_rvt nfin=2
* 2 fins, two-high stack
Nborrowpa borrowstack cycle0next vdd vdd pmos_rvt nfin=2
* 2 fins, two-high stack
Nborrowpb borrow select0b borrowstack vdd pmos_rvt nfin=2
* 2 fins, logic at 5 GHz
Nborrowbn borrowb borrow vss vss nmos_rvt nfin=2
* 2 fins, logic at 5 GHz
Nborrowbp borrowb borrow vdd vdd pmos_rvt nfin=2
* 2 fins, two-high stack
Nrelative1na1 relative1 differ1 relative1stacka vss nmos_rvt nfin=2
* 2 fins, two-high stack
Nrelative1na2 relative1stacka borrow vss vss nmos_rvt nfin=2
* 2 fins, two-high stack
Nrelative1nb1 relative1 differ1b relative1stackb vss nmos_rvt nfin=2
* 2 fins, two-high stack
Nrelative1nb2 relative1stackb borrowb vss vss nmos_rvt nfin=2
* 2 fins, two-high stack
Nrelative1pa1 relative1pull differ1 vdd vdd pmos_rvt nfin=2
* 2 fins, two-high stack
Nrelative1pa2 relative1pull borrow vdd vdd pmos_rvt nfin=2
* 2 fins, two-high stack
Nrelative1pb1 relative1 differ1b relative1pull vdd pmos_rvt nfin=2
* 2 fins, two-high stack
Nrelative1pb2 relative1 borrowb relative1pull vdd pmos_rvt nfin=2
* 2 fins, logic at 5 GHz
Nrelative1bn relative1b relative1 vss vss nmos_rvt nfin=2
* 2 fins, logic at 5 GHz
Nrelative1bp relative1b relative1 vdd vdd pmos_rvt nfin=2

* the frame steps where the next cycle is select plus two, so no window touches a phase change
* 2 fins, two-high stack
Nwrapbna wrapb differ1 wrapbstack vss nmos_rvt nfin=2
* 2 fins, two-high stack
Nwrapbnb wrapbstack match0 vss vss nmos_rvt nfin=2
* 2 fins, logic at 5 GHz
Nwrapbpa wrapb differ1 vdd vdd pmos_rvt nfin=2
* 2 fins, logic at 5 GHz
Nwrapbpb wrapb match0 vdd vdd pmos_rvt nfin=2
* 2 fins, logic at 5 GHz
Nwrapn wrap wrapb vss vss nmos_rvt nfin=2
* 2 fins, logic at 5 GHz
Nwrapp wrap wrapb vdd vdd pmos_rvt nfin=2

* period and phase counter, phase 3 and period 2 while aligning
* 2 fins, two-high stack
Ntoggle0na1 toggle0b period0 toggle0stacka vss nmos_rvt nfin=2
* 2 fins, two-high stack
Ntoggle0na2 toggle0stacka wrapb vss vss nmos_rvt nfin=2
* 2 fins, two-high stack
Ntoggle0nb1 toggle0b period0b toggle0stackb vss nmos_rvt nfin=2
* 2 fins, two-high stack
Ntoggle0nb2 toggle0stackb wrap vss vss nmos_rvt nfin=2
* 2 fins, two-high stack
Ntoggle0pa1 toggle0pull period0 vdd vdd pmos_rvt nfin=2
* 2 fins, two-high stack
Ntoggle0pa2 toggle0pull wrapb vdd vdd pmos_rvt nfin=2
* 2 fins, two-high stack
Ntoggle0pb1 toggle0b period0b toggle0pull vdd pmos_rvt nfin=2
* 2 fins, two-high stack
Ntoggle0pb2 toggle0b wrap toggle0pull vdd pmos_rvt nfin=2
* 2 fins, logic at 5 GHz
Nperiodnext0na period0next align vss vss nmos_rvt nfin=2
* 2 fins, logic at 5 GHz
Nperiodnext0nb period0next toggle0b vss vss nmos_rvt nfin=2
* 2 fins, two-high stack
Nperiodnext0pa periodnext0stack align vdd vdd pmos_rvt nfin=2
* 2 fins, two-high stack
Nperiodnext0pb period0next toggle0b periodnext0stack vdd pmos_rvt nfin=2
* 2 fins, logic at 5 GHz
Ncarry1na carry1 wrapb vss vss nmos_rvt nfin=2
* 2 fins, logic at 5 GHz
Ncarry1nb carry1 period0b vss vss nmos_rvt nfin=2
* 2 fins, two-high stack
Ncarry1pa carry1stack wrapb vdd vdd pmos_rvt nfin=2
* 2 fins, two-high stack
Ncarry1pb carry1 period0b carry1stack vdd pmos_rvt nfin=2
* 2 fins, logic at 5 GHz
Ncarry1bn carry1b carry1 vss vss nmos_rvt nfin=2
* 2 fins, logic at 5 GHz
Ncarry1bp carry1b carry1 vdd vdd pmos_rvt nfin=2
* 2 fins, two-high stack
Ntoggle1na1 toggle1b period1 toggle1stacka vss nmos_rvt nfin=2
* 2 fins, two-high stack
Ntoggle1na2 toggle1stacka carry1b vss vss nmos_rvt nfin=2
* 2 fins, two-high stack
Ntoggle1nb1 toggle1b period1b toggle1stackb vss nmos_rvt nfin=2
* 2 fins, two-high stack
Ntoggle1nb2 toggle1stackb carry1 vss vss nmos_rvt nfin=2
* 2 fins, two-high stack
Ntoggle1pa1 toggle1pull period1 vdd vdd pmos_rvt nfin=2
* 2 fins, two-high stack
Ntoggle1pa2 toggle1pull carry1b vdd vdd pmos_rvt nfin=2
* 2 fins, two-high stack
Ntoggle1pb1 toggle1b period1b toggle1pull vdd pmos_rvt nfin=2
* 2 fins, two-high stack
Ntoggle1pb2 toggle1b carry1 toggle1pull vdd pmos_rvt nfin=2
* 2 fins, two-high stack
Nperiodnext1na period1next alignb periodnext1stack vss nmos_rvt nfin=2
* 2 fins, two-high stack
Nperiodnext1nb periodnext1stack toggle1b vss vss nmos_rvt nfin=2
* 2 fins, logic at 5 GHz
Nperiodnext1pa period1next alignb vdd vdd pmos_rvt nfin=2
* 2 fins, logic at 5 GHz
Nperiodnext1pb period1next toggle1b vdd vdd pmos_rvt nfin=2
* 2 fins, logic at 5 GHz
Ncarry2na carry2 wrapb vss vss nmos_rvt nfin=2
* 2 fins, logic at 5 GHz
Ncarry2nb carry2 period0b vss vss nmos_rvt nfin=2
* 2 fins, logic at 5 GHz
Ncarry2nc carry2 period1b vss vss nmos_rvt nfin=2
* 3 fins, three-high stack
Ncarry2pa carry2stack1 wrapb vdd vdd pmos_rvt nfin=3
* 3 fins, three-high stack
Ncarry2pb carry2stack2 period0b carry2stack1 vdd pmos_rvt nfin=3
* 3 fins, three-high stack
Ncarry2pc carry2 period1b carry2stack2 vdd pmos_rvt nfin=3
* 2 fins, logic at 5 GHz
Ncarry2bn carry2b carry2 vss vss nmos_rvt nfin=2
* 2 fins, logic at 5 GHz
Ncarry2bp carry2b carry2 vdd vdd pmos_rvt nfin=2
* 2 fins, two-high stack
Ntoggle2na1 toggle2b phase0 toggle2stacka vss nmos_rvt nfin=2
* 2 fins, two-high stack
Ntoggle2na2 toggle2stacka carry2b vss vss nmos_rvt nfin=2
* 2 fins, two-high stack
Ntoggle2nb1 toggle2b phase0b toggle2stackb vss nmos_rvt nfin=2
* 2 fins, two-high stack
Ntoggle2nb2 toggle2stackb carry2 vss vss nmos_rvt nfin=2
* 2 fins, two-high stack
Ntoggle2pa1 toggle2pull phase0 vdd vdd pmos_rvt nfin=2
* 2 fins, two-high stack
Ntoggle2pa2 toggle2pull carry2b vdd vdd pmos_rvt nfin=2
* 2 fins, two-high stack
Ntoggle2pb1 toggle2b phase0b toggle2pull vdd pmos_rvt nfin=2
* 2 fins, two-high stack
Ntoggle2pb2 toggle2b carry2 toggle2pull vdd pmos_rvt nfin=2
* 2 fins, two-high stack
Nphasenext0na phase0next alignb phasenext0stack vss nmos_rvt nfin=2
* 2 fins, two-high stack
Nphasenext0nb phasenext0stack toggle2b vss vss nmos_rvt nfin=2
* 2 fins, logic at 5 GHz
Nphasenext0pa phase0next alignb vdd vdd pmos_rvt nfin=2
* 2 fins, logic at 5 GHz
Nphasenext0pb phase0next toggle2b vdd vdd pmos_rvt nfin=2
* the last carry is formed beside wrap, which leaves one gate less for the slow corner
* 3 fins, three-high stack
Nready3na ready3b period0 ready3stack1 vss nmos_rvt nfin=3
* 3 fins, three-high stack
Nready3nb ready3stack1 period1 ready3stack2 vss nmos_rvt nfin=3
* 3 fins, three-high stack
Nready3nc ready3stack2 phase0 vss vss nmos_rvt nfin=3
* 2 fins, logic at 5 GHz
Nready3pa ready3b period0 vdd vdd pmos_rvt nfin=2
* 2 fins, logic at 5 GHz
Nready3pb ready3b period1 vdd vdd pmos_rvt nfin=2
* 2 fins, logic at 5 GHz
Nready3pc ready3b phase0 vdd vdd pmos_rvt nfin=2
* 2 fins, logic at 5 GHz
Ncarry3na carry3 wrapb vss vss nmos_rvt nfin=2
* 2 fins, logic at 5 GHz
Ncarry3nb carry3 ready3b vss vss nmos_rvt nfin=2
* 2 fins, two-high stack
Ncarry3pa carry3stack wrapb vdd vdd pmos_rvt nfin=2
* 2 fins, two-high stack
Ncarry3pb carry3 ready3b carry3stack vdd pmos_rvt nfin=2
* 2 fins, logic at 5 GHz
Ncarry3bn carry3b carry3 vss vss nmos_rvt nfin=2
* 2 fins, logic at 5 GHz
Ncarry3bp carry3b carry3 vdd vdd pmos_rvt nfin=2
* 2 fins, two-high stack
Ntoggle3na1 toggle3b phase1 toggle3stacka vss nmos_rvt nfin=2
* 2 fins, two-high stack
Ntoggle3na2 toggle3stacka carry3b vss vss nmos_rvt nfin=2
* 2 fins, two-high stack
Ntoggle3nb1 toggle3b phase1b toggle3stackb vss nmos_rvt nfin=2
* 2 fins, two-high stack
Ntoggle3nb2 toggle3stackb carry3 vss vss nmos_rvt nfin=2
* 2 fins, two-high stack
Ntoggle3pa1 toggle3pull phase1 vdd vdd pmos_rvt nfin=2
* 2 fins, two-high stack
Ntoggle3pa2 toggle3pull carry3b vdd vdd pmos_rvt nfin=2
* 2 fins, two-high stack
Ntoggle3pb1 toggle3b phase1b toggle3pull vdd pmos_rvt nfin=2
* 2 fins, two-high stack
Ntoggle3pb2 toggle3b carry3 toggle3pull vdd pmos_rvt nfin=2
* 2 fins, two-high stack
Nphasenext1na phase1next alignb phasenext1stack vss nmos_rvt nfin=2
* 2 fins, two-high stack
Nphasenext1nb phasenext1stack toggle3b vss vss nmos_rvt nfin=2
* 2 fins, logic at 5 GHz
Nphasenext1pa phase1next alignb vdd vdd pmos_rvt nfin=2
* 2 fins, logic at 5 GHz
Nphasenext1pb phase1next toggle3b vdd vdd pmos_rvt nfin=2
* 2 fins, master input
Nperiod0mpd period0masterp period0next vdd vdd pmos_rvt nfin=2
* 2 fins, open while clk is low
Nperiod0mpc period0master clk period0masterp vdd pmos_rvt nfin=2
* 2 fins, open while clk is low
Nperiod0mnc period0master clockb period0mastern vss nmos_rvt nfin=2
* 2 fins, master input
Nperiod0mnd period0mastern period0next vss vss nmos_rvt nfin=2
* 2 fins, slave input
Nperiod0spd period0slavep period0master vdd vdd pmos_rvt nfin=2
* 2 fins, open while clk is high
Nperiod0spc period0 clockb period0slavep vdd pmos_rvt nfin=2
* 2 fins, open while clk is high
Nperiod0snc period0 clk period0slaven vss nmos_rvt nfin=2
* 2 fins, slave input
Nperiod0snd period0slaven period0master vss vss nmos_rvt nfin=2
* 2 fins, logic at 5 GHz
Nperiod0outn period0b period0 vss vss nmos_rvt nfin=2
* 2 fins, logic at 5 GHz
Nperiod0outp period0b period0 vdd vdd pmos_rvt nfin=2
* 2 fins, master input
Nperiod1mpd period1masterp period1next vdd vdd pmos_rvt nfin=2
* 2 fins, open while clk is low
Nperiod1mpc period1master clk period1masterp vdd pmos_rvt nfin=2
* 2 fins, open while clk is low
Nperiod1mnc period1master clockb period1mastern vss nmos_rvt nfin=2
* 2 fins, master input
Nperiod1mnd period1mastern period1next vss vss nmos_rvt nfin=2
* 2 fins, slave input
Nperiod1spd period1slavep period1master vdd vdd pmos_rvt nfin=2
* 2 fins, open while clk is high
Nperiod1spc period1 clockb period1slavep vdd pmos_rvt nfin=2
* 2 fins, open while clk is high
Nperiod1snc period1 clk period1slaven vss nmos_rvt nfin=2
* 2 fins, slave input
Nperiod1snd period1slaven period1master vss vss nmos_rvt nfin=2
* 2 fins, logic at 5 GHz
Nperiod1outn period1b period1 vss vss nmos_rvt nfin=2
* 2 fins, logic at 5 GHz
Nperiod1outp period1b period1 vdd vdd pmos_rvt nfin=2
* 2 fins, master input
Nphase0mpd phase0masterp phase0next vdd vdd pmos_rvt nfin=2
* 2 fins, open while clk is low
Nphase0mpc phase0master clk phase0masterp vdd pmos_rvt nfin=2
* 2 fins, open while clk is low
Nphase0mnc phase0master clockb phase0mastern vss nmos_rvt nfin=2
* 2 fins, master input
Nphase0mnd phase0mastern phase0next vss vss nmos_rvt nfin=2
* 2 fins, slave input
Nphase0spd phase0slavep phase0master vdd vdd pmos_rvt nfin=2
* 2 fins, open while clk is high
Nphase0spc phase0 clockb phase0slavep vdd pmos_rvt nfin=2
* 2 fins, open while clk is high
Nphase0snc phase0 clk phase0slaven vss nmos_rvt nfin=2
* 2 fins, slave input
Nphase0snd phase0slaven phase0master vss vss nmos_rvt nfin=2
* 2 fins, logic at 5 GHz
Nphase0outn phase0b phase0 vss vss nmos_rvt nfin=2
* 2 fins, logic at 5 GHz
Nphase0outp phase0b phase0 vdd vdd pmos_rvt nfin=2
* 2 fins, master input
Nphase1mpd phase1masterp phase1next vdd vdd pmos_rvt nfin=2
* 2 fins, open while clk is low
Nphase1mpc phase1master clk phase1masterp vdd pmos_rvt nfin=2
* 2 fins, open while clk is low
Nphase1mnc phase1master clockb phase1mastern vss nmos_rvt nfin=2
* 2 fins, master input
Nphase1mnd phase1mastern phase1next vss vss nmos_rvt nfin=2
* 2 fins, slave input
Nphase1spd phase1slavep phase1master vdd vdd pmos_rvt nfin=2
* 2 fins, open while clk is high
Nphase1spc phase1 clockb phase1slavep vdd pmos_rvt nfin=2
* 2 fins, open while clk is high
Nphase1snc phase1 clk phase1slaven vss nmos_rvt nfin=2
* 2 fins, slave input
Nphase1snd phase1slaven phase1master vss vss nmos_rvt nfin=2
* 2 fins, logic at 5 GHz
Nphase1outn phase1b phase1 vss vss nmos_rvt nfin=2
* 2 fins, logic at 5 GHz
Nphase1outp phase1b phase1 vdd vdd pmos_rvt nfin=2

* phase one cycle late, for the steering
* 2 fins, master input
Nlate0mpd late0masterp phase0 vdd vdd pmos_rvt nfin=2
* 2 fins, open while clk is low
Nlate0mpc late0master clk late0masterp vdd pmos_rvt nfin=2
* 2 fins, open while clk is low
Nlate0mnc late0master clockb late0mastern vss nmos_rvt nfin=2
* 2 fins, master input
Nlate0mnd late0mastern phase0 vss vss nmos_rvt nfin=2
* 2 fins, slave input
Nlate0spd late0slavep late0master vdd vdd pmos_rvt nfin=2
* 2 fins, open while clk is high
Nlate0spc late0 clockb late0slavep vdd pmos_rvt nfin=2
* 2 fins, open while clk is high
Nlate0snc late0 clk late0slaven vss nmos_rvt nfin=2
* 2 fins, slave input
Nlate0snd late0slaven late0master vss vss nmos_rvt nfin=2
* 2 fins, logic at 5 GHz
Nlate0outn late0b late0 vss vss nmos_rvt nfin=2
* 2 fins, logic at 5 GHz
Nlate0outp late0b late0 vdd vdd pmos_rvt nfin=2
* 2 fins, master input
Nlate1mpd late1masterp phase1 vdd vdd pmos_rvt nfin=2
* 2 fins, open while clk is low
Nlate1mpc late1master clk late1masterp vdd pmos_rvt nfin=2
* 2 fins, open while clk is low
Nlate1mnc late1master clockb late1mastern vss nmos_rvt nfin=2
* 2 fins, master input
Nlate1mnd late1mastern phase1 vss vss nmos_rvt nfin=2
* 2 fins, slave input
Nlate1spd late1slavep late1master vdd vdd pmos_rvt nfin=2
* 2 fins, open while clk is high
Nlate1spc late1 clockb late1slavep vdd pmos_rvt nfin=2
* 2 fins, open while clk is high
Nlate1snc late1 clk late1slaven vss nmos_rvt nfin=2
* 2 fins, slave input
Nlate1snd late1slaven late1master vss vss nmos_rvt nfin=2
* 2 fins, logic at 5 GHz
Nlate1outn late1b late1 vss vss nmos_rvt nfin=2
* 2 fins, logic at 5 GHz
Nlate1outp late1b late1 vdd vdd pmos_rvt nfin=2

* window decode
* phase 0 opens on select in every period; phase 1, and phase 0 in zero calibration, open
* on select plus 2, 0, 1, 3 in periods 0 to 3: one of each cycle a frame, never two cycles
* in a row, which would merge into one switching event, and none against a phase change
* 2 fins, two-high stack
Norderna1 orderb period1 orderstacka vss nmos_rvt nfin=2
* 2 fins, two-high stack
Norderna2 orderstacka period0 vss vss nmos_rvt nfin=2
* 2 fins, two-high stack
Nordernb1 orderb period1b orderstackb vss nmos_rvt nfin=2
* 2 fins, two-high stack
Nordernb2 orderstackb period0b vss vss nmos_rvt nfin=2
* 2 fins, two-high stack
Norderpa1 orderpull period1 vdd vdd pmos_rvt nfin=2
* 2 fins, two-high stack
Norderpa2 orderpull period0 vdd vdd pmos_rvt nfin=2
* 2 fins, two-high stack
Norderpb1 orderb period1b orderpull vdd pmos_rvt nfin=2
* 2 fins, two-high stack
Norderpb2 orderb period0b orderpull vdd pmos_rvt nfin=2
* 2 fins, logic at 5 GHz
Nmeanna meanb phase0 vss vss nmos_rvt nfin=2
* 2 fins, logic at 5 GHz
Nmeannb meanb mode1 vss vss nmos_rvt nfin=2
* 2 fins, two-high stack
Nmeanpa meanstack phase0 vdd vdd pmos_rvt nfin=2
* 2 fins, two-high stack
Nmeanpb meanb mode1 meanstack vdd pmos_rvt nfin=2
* 2 fins, logic at 5 GHz
Ntarget1na target1 meanb vss vss nmos_rvt nfin=2
* 2 fins, logic at 5 GHz
Ntarget1nb target1 orderb vss vss nmos_rvt nfin=2
* 2 fins, two-high stack
Ntarget1pa target1stack meanb vdd vdd pmos_rvt nfin=2
* 2 fins, two-high stack
Ntarget1pb target1 orderb target1stack vdd pmos_rvt nfin=2
* 2 fins, logic at 5 GHz
Ntarget0na target0 meanb vss vss nmos_rvt nfin=2
* 2 fins, logic at 5 GHz
Ntarget0nb target0 period1b vss vss nmos_rvt nfin=2
* 2 fins, two-high stack
Ntarget0pa target0stack meanb vdd vdd pmos_rvt nfin=2
* 2 fins, two-high stack
Ntarget0pb target0 period1b target0stack vdd pmos_rvt nfin=2
* 2 fins, logic at 5 GHz
Ntarget1bn target1b target1 vss vss nmos_rvt nfin=2
* 2 fins, logic at 5 GHz
Ntarget1bp target1b target1 vdd vdd pmos_rvt nfin=2
* 2 fins, logic at 5 GHz
Ntarget0bn target0b target0 vss vss nmos_rvt nfin=2
* 2 fins, logic at 5 GHz
Ntarget0bp target0b target0 vdd vdd pmos_rvt nfin=2
* 2 fins, two-high stack
Nmiss1na1 miss1 relative1 miss1stacka vss nmos_rvt nfin=2
* 2 fins, two-high stack
Nmiss1na2 miss1stacka target1 vss vss nmos_rvt nfin=2
* 2 fins, two-high stack
Nmiss1nb1 miss1 relative1b miss1stackb vss nmos_rvt nfin=2
* 2 fins, two-high stack
Nmiss1nb2 miss1stackb target1b vss vss nmos_rvt nfin=2
* 2 fins, two-high stack
Nmiss1pa1 miss1pull relative1 vdd vdd pmos_rvt nfin=2
* 2 fins, two-high stack
Nmiss1pa2 miss1pull target1 vdd vdd pmos_rvt nfin=2
* 2 fins, two-high stack
Nmiss1pb1 miss1 relative1b miss1pull vdd pmos_rvt nfin=2
* 2 fins, two-high stack
Nmiss1pb2 miss1 target1b miss1pull vdd pmos_rvt nfin=2
* 2 fins, two-high stack
Nmiss0na1 miss0 match0 miss0stacka vss nmos_rvt nfin=2
* 2 fins, two-high stack
Nmiss0na2 miss0stacka target0b vss vss nmos_rvt nfin=2
* 2 fins, two-high stack
Nmiss0nb1 miss0 match0b miss0stackb vss nmos_rvt nfin=2
* 2 fins, two-high stack
Nmiss0nb2 miss0stackb target0 vss vss nmos_rvt nfin=2
* 2 fins, two-high stack
Nmiss0pa1 miss0pull match0 vdd vdd pmos_rvt nfin=2
* 2 fins, two-high stack
Nmiss0pa2 miss0pull target0b vdd vdd pmos_rvt nfin=2
* 2 fins, two-high stack
Nmiss0pb1 miss0 match0b miss0pull vdd pmos_rvt nfin=2
* 2 fins, two-high stack
Nmiss0pb2 miss0 target0 miss0pull vdd pmos_rvt nfin=2
* 2 fins, two-high stack
Nidlena idle phase1b idlestack vss nmos_rvt nfin=2
* 2 fins, two-high stack
Nidlenb idlestack alignb vss vss nmos_rvt nfin=2
* 2 fins, logic at 5 GHz
Nidlepa idle phase1b vdd vdd pmos_rvt nfin=2
* 2 fins, logic at 5 GHz
Nidlepb idle alignb vdd vdd pmos_rvt nfin=2
* 2 fins, logic at 5 GHz
Nopenna opennext miss1 vss vss nmos_rvt nfin=2
* 2 fins, logic at 5 GHz
Nopennb opennext miss0 vss vss nmos_rvt nfin=2
* 2 fins, logic at 5 GHz
Nopennc opennext idle vss vss nmos_rvt nfin=2
* 3 fins, three-high stack
Nopenpa openstack1 miss1 vdd vdd pmos_rvt nfin=3
* 3 fins, three-high stack
Nopenpb openstack2 miss0 openstack1 vdd pmos_rvt nfin=3
* 3 fins, three-high stack
Nopenpc opennext idle openstack2 vdd pmos_rvt nfin=3

* window flop
* 2 fins, master input
Nwindowmpd windowmasterp opennext vdd vdd pmos_rvt nfin=2
* 2 fins, open while clk is low
Nwindowmpc windowmaster clk windowmasterp vdd pmos_rvt nfin=2
* 2 fins, open while clk is low
Nwindowmnc windowmaster clockb windowmastern vss nmos_rvt nfin=2
* 2 fins, master input
Nwindowmnd windowmastern opennext vss vss nmos_rvt nfin=2
* 2 fins, slave input
Nwindowspd windowslavep windowmaster vdd vdd pmos_rvt nfin=2
* 2 fins, open while clk is high
Nwindowspc windowhold clockb windowslavep vdd pmos_rvt nfin=2
* 2 fins, open while clk is high
Nwindowsnc windowhold clk windowslaven vss nmos_rvt nfin=2
* 2 fins, slave input
Nwindowsnd windowslaven windowmaster vss vss nmos_rvt nfin=2
* 2 fins, logic at 5 GHz
Nwindowoutn windowb windowhold vss vss nmos_rvt nfin=2
* 2 fins, logic at 5 GHz
Nwindowoutp windowb windowhold vdd vdd pmos_rvt nfin=2
* 4 fins, drives the switch gate
Nwindown window windowb vss vss nmos_rvt nfin=4
* 4 fins, drives the switch gate
Nwindowp window windowb vdd vdd pmos_rvt nfin=4

* steering, resets and strobe
* 2 fins, two-high stack
Nphasezerona phasezerob phase1b phasezerostack vss nmos_rvt nfin=2
* 2 fins, two-high stack
Nphasezeronb phasezerostack phase0b vss vss nmos_rvt nfin=2
* 2 fins, logic at 5 GHz
Nphasezeropa phasezerob phase1b vdd vdd pmos_rvt nfin=2
* 2 fins, logic at 5 GHz
Nphasezeropb phasezerob phase0b vdd vdd pmos_rvt nfin=2
* 2 fins, two-high stack
Nlatezerona latezerob late1b latezerostack vss nmos_rvt nfin=2
* 2 fins, two-high stack
Nlatezeronb latezerostack late0b vss vss nmos_rvt nfin=2
* 2 fins, logic at 5 GHz
Nlatezeropa latezerob late1b vdd vdd pmos_rvt nfin=2
* 2 fins, logic at 5 GHz
Nlatezeropb latezerob late0b vdd vdd pmos_rvt nfin=2
* 2 fins, logic at 5 GHz
Nselectedsteerna steer_selected phasezerob vss vss nmos_rvt nfin=2
* 2 fins, logic at 5 GHz
Nselectedsteernb steer_selected latezerob vss vss nmos_rvt nfin=2
* 2 fins, two-high stack
Nselectedsteerpa selectedsteerstack phasezerob vdd vdd pmos_rvt nfin=2
* 2 fins, two-high stack
Nselectedsteerpb steer_selected latezerob selectedsteerstack vdd pmos_rvt nfin=2
* 2 fins, two-high stack
Nphaseonena phaseoneb phase1b phaseonestack vss nmos_rvt nfin=2
* 2 fins, two-high stack
Nphaseonenb phaseonestack phase0 vss vss nmos_rvt nfin=2
* 2 fins, logic at 5 GHz
Nphaseonepa phaseoneb phase1b vdd vdd pmos_rvt nfin=2
* 2 fins, logic at 5 GHz
Nphaseonepb phaseoneb phase0 vdd vdd pmos_rvt nfin=2
* 2 fins, two-high stack
Nlateonena lateoneb late1b lateonestack vss nmos_rvt nfin=2
* 2 fins, two-high stack
Nlateonenb lateonestack late0 vss vss nmos_rvt nfin=2
* 2 fins, logic at 5 GHz
Nlateonepa lateoneb late1b vdd vdd pmos_rvt nfin=2
* 2 fins, logic at 5 GHz
Nlateonepb lateoneb late0 vdd vdd pmos_rvt nfin=2
* 2 fins, logic at 5 GHz
Nmeansteerna steer_mean phaseoneb vss vss nmos_rvt nfin=2
* 2 fins, logic at 5 GHz
Nmeansteernb steer_mean lateoneb vss vss nmos_rvt nfin=2
* 2 fins, two-high stack
Nmeansteerpa meansteerstack phaseoneb vdd vdd pmos_rvt nfin=2
* 2 fins, two-high stack
Nmeansteerpb steer_mean lateoneb meansteerstack vdd pmos_rvt nfin=2
* 2 fins, logic at 5 GHz
Nsteeringna steering steer_selected vss vss nmos_rvt nfin=2
* 2 fins, logic at 5 GHz
Nsteeringnb steering steer_mean vss vss nmos_rvt nfin=2
* 2 fins, two-high stack
Nsteeringpa steeringstack steer_selected vdd vdd pmos_rvt nfin=2
* 2 fins, two-high stack
Nsteeringpb steering steer_mean steeringstack vdd pmos_rvt nfin=2
* 2 fins, logic at 5 GHz
Ncommonn commonb steering vss vss nmos_rvt nfin=2
* 2 fins, logic at 5 GHz
Ncommonp commonb steering vdd vdd pmos_rvt nfin=2
* 2 fins, two-high stack
Nresetna resetb phase1 resetstack vss nmos_rvt nfin=2
* 2 fins, two-high stack
Nresetnb resetstack phase0 vss vss nmos_rvt nfin=2
* 2 fins, logic at 5 GHz
Nresetpa resetb phase1 vdd vdd pmos_rvt nfin=2
* 2 fins, logic at 5 GHz
Nresetpb resetb phase0 vdd vdd pmos_rvt nfin=2
* 2 fins, two-high stack
Nphasetwona phasetwob phase1 phasetwostack vss nmos_rvt nfin=2
* 2 fins, two-high stack
Nphasetwonb phasetwostack phase0b vss vss nmos_rvt nfin=2
* 2 fins, logic at 5 GHz
Nphasetwopa phasetwob phase1 vdd vdd pmos_rvt nfin=2
* 2 fins, logic at 5 GHz
Nphasetwopb phasetwob phase0b vdd vdd pmos_rvt nfin=2
* 2 fins, two-high stack
Nlatetwona latetwob late1 latetwostack vss nmos_rvt nfin=2
* 2 fins, two-high stack
Nlatetwonb latetwostack late0b vss vss nmos_rvt nfin=2
* 2 fins, logic at 5 GHz
Nlatetwopa latetwob late1 vdd vdd pmos_rvt nfin=2
* 2 fins, logic at 5 GHz
Nlatetwopb latetwob late0b vdd vdd pmos_rvt nfin=2
* 2 fins, logic at 5 GHz
Nstrobena strobe phasetwob vss vss nmos_rvt nfin=2
* 2 fins, logic at 5 GHz
Nstrobenb strobe latetwob vss vss nmos_rvt nfin=2
* 2 fins, two-high stack
Nstrobepa strobestack phasetwob vdd vdd pmos_rvt nfin=2
* 2 fins, two-high stack
Nstrobepb strobe latetwob strobestack vdd pmos_rvt nfin=2

Calignb alignb vss {cwire}
Cborrow borrow vss {cwire}
Cborrowb borrowb vss {cwire}
Cborrowstack borrowstack vss {cwire}
Ccarry carry vss {cwire}
Ccarry1 carry1 vss {cwire}
Ccarry1b carry1b vss {cwire}
Ccarry1stack carry1stack vss {cwire}
Ccarry2 carry2 vss {cwire}
Ccarry2b carry2b vss {cwire}
Ccarry2stack1 carry2stack1 vss {cwire}
Ccarry2stack2 carry2stack2 vss {cwire}
Ccarry3 carry3 vss {cwire}
Ccarry3b carry3b vss {cwire}
Ccarry3stack carry3stack vss {cwire}
Ccarrypull carrypull vss {cwire}
Ccarrystacka carrystacka vss {cwire}
Ccarrystackb carrystackb vss {cwire}
Cclockb clockb vss {cwire}
Ccommonb commonb vss {cwire}
Ccycle0 cycle0 vss {cwire}
Ccycle0b cycle0b vss {cwire}
Ccycle0master cycle0master vss {cwire}
Ccycle0mastern cycle0mastern vss {cwire}
Ccycle0masterp cycle0masterp vss {cwire}
Ccycle0next cycle0next vss {cwire}
Ccycle0nextb cycle0nextb vss {cwire}
Ccycle0slaven cycle0slaven vss {cwire}
Ccycle0slavep cycle0slavep vss {cwire}
Ccycle1 cycle1 vss {cwire}
Ccycle1b cycle1b vss {cwire}
Ccycle1master cycle1master vss {cwire}
Ccycle1mastern cycle1mastern vss {cwire}
Ccycle1masterp cycle1masterp vss {cwire}
Ccycle1next cycle1next vss {cwire}
Ccycle1nextb cycle1nextb vss {cwire}
Ccycle1slaven cycle1slaven vss {cwire}
Ccycle1slavep cycle1slavep vss {cwire}
Cdiffer1 differ1 vss {cwire}
Cdiffer1b differ1b vss {cwire}
Cdiffer1pull differ1pull vss {cwire}
Cdiffer1stacka differ1stacka vss {cwire}
Cdiffer1stackb differ1stackb vss {cwire}
Cidle idle vss {cwire}
Cidlestack idlestack vss {cwire}
Clate0 late0 vss {cwire}
Clate0b late0b vss {cwire}
Clate0master late0master vss {cwire}
Clate0mastern late0mastern vss {cwire}
Clate0masterp late0masterp vss {cwire}
Clate0slaven late0slaven vss {cwire}
Clate0slavep late0slavep vss {cwire}
Clate1 late1 vss {cwire}
Clate1b late1b vss {cwire}
Clate1master late1master vss {cwire}
Clate1mastern late1mastern vss {cwire}
Clate1masterp late1masterp vss {cwire}
Clate1slaven late1slaven vss {cwire}
Clate1slavep late1slavep vss {cwire}
Clateoneb lateoneb vss {cwire}
Clateonestack lateonestack vss {cwire}
Clatetwob latetwob vss {cwire}
Clatetwostack latetwostack vss {cwire}
Clatezerob latezerob vss {cwire}
Clatezerostack latezerostack vss {cwire}
Cmatch0 match0 vss {cwire}
Cmatch0b match0b vss {cwire}
Cmatch0pull match0pull vss {cwire}
Cmatch0stacka match0stacka vss {cwire}
Cmatch0stackb match0stackb vss {cwire}
Cmeanb meanb vss {cwire}
Cmeanstack meanstack vss {cwire}
Cmeansteerstack meansteerstack vss {cwire}
Cmiss0 miss0 vss {cwire}
Cmiss0pull miss0pull vss {cwire}
Cmiss0stacka miss0stacka vss {cwire}
Cmiss0stackb miss0stackb vss {cwire}
Cmiss1 miss1 vss {cwire}
Cmiss1pull miss1pull vss {cwire}
Cmiss1stacka miss1stacka vss {cwire}
Cmiss1stackb miss1stackb vss {cwire}
Cnext0pull next0pull vss {cwire}
Cnext0stacka next0stacka vss {cwire}
Cnext0stackb next0stackb vss {cwire}
Cnext1pull next1pull vss {cwire}
Cnext1stacka next1stacka vss {cwire}
Cnext1stackb next1stackb vss {cwire}
Copennext opennext vss {cwire}
Copenstack1 openstack1 vss {cwire}
Copenstack2 openstack2 vss {cwire}
Corderb orderb vss {cwire}
Corderpull orderpull vss {cwire}
Corderstacka orderstacka vss {cwire}
Corderstackb orderstackb vss {cwire}
Cperiod0 period0 vss {cwire}
Cperiod0b period0b vss {cwire}
Cperiod0master period0master vss {cwire}
Cperiod0mastern period0mastern vss {cwire}
Cperiod0masterp period0masterp vss {cwire}
Cperiod0next period0next vss {cwire}
Cperiod0slaven period0slaven vss {cwire}
Cperiod0slavep period0slavep vss {cwire}
Cperiod1 period1 vss {cwire}
Cperiod1b period1b vss {cwire}
Cperiod1master period1master vss {cwire}
Cperiod1mastern period1mastern vss {cwire}
Cperiod1masterp period1masterp vss {cwire}
Cperiod1next period1next vss {cwire}
Cperiod1slaven period1slaven vss {cwire}
Cperiod1slavep period1slavep vss {cwire}
Cperiodnext0stack periodnext0stack vss {cwire}
Cperiodnext1stack periodnext1stack vss {cwire}
Cphase0 phase0 vss {cwire}
Cphase0b phase0b vss {cwire}
Cphase0master phase0master vss {cwire}
Cphase0mastern phase0mastern vss {cwire}
Cphase0masterp phase0masterp vss {cwire}
Cphase0next phase0next vss {cwire}
Cphase0slaven phase0slaven vss {cwire}
Cphase0slavep phase0slavep vss {cwire}
Cphase1 phase1 vss {cwire}
Cphase1b phase1b vss {cwire}
Cphase1master phase1master vss {cwire}
Cphase1mastern phase1mastern vss {cwire}
Cphase1masterp phase1masterp vss {cwire}
Cphase1next phase1next vss {cwire}
Cphase1slaven phase1slaven vss {cwire}
Cphase1slavep phase1slavep vss {cwire}
Cphasenext0stack phasenext0stack vss {cwire}
Cphasenext1stack phasenext1stack vss {cwire}
Cphaseoneb phaseoneb vss {cwire}
Cphaseonestack phaseonestack vss {cwire}
Cphasetwob phasetwob vss {cwire}
Cphasetwostack phasetwostack vss {cwire}
Cphasezerob phasezerob vss {cwire}
Cphasezerostack phasezerostack vss {cwire}
Cready3b ready3b vss {cwire}
Cready3stack1 ready3stack1 vss {cwire}
Cready3stack2 ready3stack2 vss {cwire}
Crelative1 relative1 vss {cwire}
Crelative1b relative1b vss {cwire}
Crelative1pull relative1pull vss {cwire}
Crelative1stacka relative1stacka vss {cwire}
Crelative1stackb relative1stackb vss {cwire}
Cresetb resetb vss {cwire}
Cresetstack resetstack vss {cwire}
Cselect0b select0b vss {cwire}
Cselect1b select1b vss {cwire}
Cselectedsteerstack selectedsteerstack vss {cwire}
Csteer_mean steer_mean vss {cwire}
Csteer_selected steer_selected vss {cwire}
Csteering steering vss {cwire}
Csteeringstack steeringstack vss {cwire}
Cstrobe strobe vss {cwire}
Cstrobestack strobestack vss {cwire}
Ctarget0 target0 vss {cwire}
Ctarget0b target0b vss {cwire}
Ctarget0stack target0stack vss {cwire}
Ctarget1 target1 vss {cwire}
Ctarget1b target1b vss {cwire}
Ctarget1stack target1stack vss {cwire}
Ctoggle0b toggle0b vss {cwire}
Ctoggle0pull toggle0pull vss {cwire}
Ctoggle0stacka toggle0stacka vss {cwire}
Ctoggle0stackb toggle0stackb vss {cwire}
Ctoggle1b toggle1b vss {cwire}
Ctoggle1pull toggle1pull vss {cwire}
Ctoggle1stacka toggle1stacka vss {cwire}
Ctoggle1stackb toggle1stackb vss {cwire}
Ctoggle2b toggle2b vss {cwire}
Ctoggle2pull toggle2pull vss {cwire}
Ctoggle2stacka toggle2stacka vss {cwire}
Ctoggle2stackb toggle2stackb vss {cwire}
Ctoggle3b toggle3b vss {cwire}
Ctoggle3pull toggle3pull vss {cwire}
Ctoggle3stacka toggle3stacka vss {cwire}
Ctoggle3stackb toggle3stackb vss {cwire}
Cwindow window vss {cwire}
Cwindowb windowb vss {cwire}
Cwindowhold windowhold vss {cwire}
Cwindowmaster windowmaster vss {cwire}
Cwindowmastern windowmastern vss {cwire}
Cwindowmasterp windowmasterp vss {cwire}
Cwindowslaven windowslaven vss {cwire}
Cwindowslavep windowslavep vss {cwire}
Cwrap wrap vss {cwire}
Cwrapb wrapb vss {cwire}
Cwrapbstack wrapbstack vss {cwire}
.ends
