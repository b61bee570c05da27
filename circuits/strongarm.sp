.subckt strongarm strobe inp inm offset5 offset4 offset3 offset2 offset1 offset0 decision vdd vss

* input pair and tail
* 8 fins, fast settling of the tail
Ntail tail strobe vss vss nmos_rvt nfin=8
* 24 fins, offset sigma near 4 mV
Ninp fallp inp tail vss nmos_rvt nfin=24
* 24 fins, matched to inp
Ninm fallm inm tail vss nmos_rvt nfin=24

* regenerative latch
* 4 fins, regeneration well under a cycle
Nlatchm outm outp fallp vss nmos_rvt nfin=4
* 4 fins, matched
Nlatchp outp outm fallm vss nmos_rvt nfin=4
* 4 fins, balanced with the nmos pair
Nlatchpmosm outm outp vdd vdd pmos_rvt nfin=4
* 4 fins, matched
Nlatchpmosp outp outm vdd vdd pmos_rvt nfin=4

* precharge while strobe is low
* 2 fins, reset within a cycle
Nresetoutm outm strobe vdd vdd pmos_rvt nfin=2
* 2 fins, matched
Nresetoutp outp strobe vdd vdd pmos_rvt nfin=2
* 2 fins, clears the pair drains
Nresetfallp fallp strobe vdd vdd pmos_rvt nfin=2
* 2 fins, matched
Nresetfallm fallm strobe vdd vdd pmos_rvt nfin=2

* offset trim
* Each bit held low closes a pmos switch onto a capacitor of the same weight and slows fallp.
* The offset bits load only gates, so the step does not depend on the cell that drives them.
* fallm carries the mid-code load and the junctions of the open switches.
* 32 fins, binary weight 32
Ntrimswitch5 fallp offset5 trimload5 vdd pmos_rvt nfin=32
* 32 fins, binary weight 32
Ntrimload5 vss trimload5 vss vss nmos_rvt nfin=32
* 16 fins, binary weight 16
Ntrimswitch4 fallp offset4 trimload4 vdd pmos_rvt nfin=16
* 16 fins, binary weight 16
Ntrimload4 vss trimload4 vss vss nmos_rvt nfin=16
* 8 fins, binary weight 8
Ntrimswitch3 fallp offset3 trimload3 vdd pmos_rvt nfin=8
* 8 fins, binary weight 8
Ntrimload3 vss trimload3 vss vss nmos_rvt nfin=8
* 4 fins, binary weight 4
Ntrimswitch2 fallp offset2 trimload2 vdd pmos_rvt nfin=4
* 4 fins, binary weight 4
Ntrimload2 vss trimload2 vss vss nmos_rvt nfin=4
* 2 fins, binary weight 2
Ntrimswitch1 fallp offset1 trimload1 vdd pmos_rvt nfin=2
* 2 fins, binary weight 2
Ntrimload1 vss trimload1 vss vss nmos_rvt nfin=2
* 1 fin, binary weight 1
Ntrimswitch0 fallp offset0 trimload0 vdd pmos_rvt nfin=1
* 1 fin, binary weight 1
Ntrimload0 vss trimload0 vss vss nmos_rvt nfin=1
* 32 fins, mid-code switch held closed
Nbalanceswitch fallm vss balanceload vdd pmos_rvt nfin=32
* 32 fins, mid-code load
Nbalanceload vss balanceload vss vss nmos_rvt nfin=32
* 31 fins, junctions of the open switches
Nbalanceopen fallm vdd fallm vdd pmos_rvt nfin=31

* decision held through the precharge
* 2 fins, set side
Nsetpa decision outm vdd vdd pmos_rvt nfin=2
* 2 fins, set side
Nsetpb decision decisionb vdd vdd pmos_rvt nfin=2
* 2 fins, set side
Nsetna decision outm setstack vss nmos_rvt nfin=2
* 2 fins, set side
Nsetnb setstack decisionb vss vss nmos_rvt nfin=2
* 2 fins, clear side
Nclearpa decisionb outp vdd vdd pmos_rvt nfin=2
* 2 fins, clear side
Nclearpb decisionb decision vdd vdd pmos_rvt nfin=2
* 2 fins, clear side
Nclearna decisionb outp clearstack vss nmos_rvt nfin=2
* 2 fins, clear side
Nclearnb clearstack decision vss vss nmos_rvt nfin=2

Ctail tail vss {cwire}
Cfallp fallp vss {cwire}
Cfallm fallm vss {cwire}
Coutp outp vss {cwire}
Coutm outm vss {cwire}
Cdecision decision vss {cwire}
Cdecisionb decisionb vss {cwire}
Csetstack setstack vss {cwire}
Ctrimload5 trimload5 vss {cwire}
Ctrimload4 trimload4 vss {cwire}
Ctrimload3 trimload3 vss {cwire}
Ctrimload2 trimload2 vss {cwire}
Ctrimload1 trimload1 vss {cwire}
Ctrimload0 trimload0 vss {cwire}
Cbalanceload balanceload vss {cwire}
Cclearstack clearstack vss {cwire}
.ends
