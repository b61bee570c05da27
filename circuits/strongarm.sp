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
* each bit loads fallp when low and fallm when high, so the code steps the difference by two units
Xinvert5 vss vdd offset5 trim5b INVx1_ASAP7_75t_R
Xinvert4 vss vdd offset4 trim4b INVx1_ASAP7_75t_R
Xinvert3 vss vdd offset3 trim3b INVx1_ASAP7_75t_R
Xinvert2 vss vdd offset2 trim2b INVx1_ASAP7_75t_R
Xinvert1 vss vdd offset1 trim1b INVx1_ASAP7_75t_R
Xinvert0 vss vdd offset0 trim0b INVx1_ASAP7_75t_R
* 32 fins, binary weight 32
Ntrimp5 offset5 fallp offset5 vss nmos_rvt nfin=32
* 32 fins, matched
Ntrimm5 trim5b fallm trim5b vss nmos_rvt nfin=32
* 16 fins, binary weight 16
Ntrimp4 offset4 fallp offset4 vss nmos_rvt nfin=16
* 16 fins, matched
Ntrimm4 trim4b fallm trim4b vss nmos_rvt nfin=16
* 8 fins, binary weight 8
Ntrimp3 offset3 fallp offset3 vss nmos_rvt nfin=8
* 8 fins, matched
Ntrimm3 trim3b fallm trim3b vss nmos_rvt nfin=8
* 4 fins, binary weight 4
Ntrimp2 offset2 fallp offset2 vss nmos_rvt nfin=4
* 4 fins, matched
Ntrimm2 trim2b fallm trim2b vss nmos_rvt nfin=4
* 2 fins, binary weight 2
Ntrimp1 offset1 fallp offset1 vss nmos_rvt nfin=2
* 2 fins, matched
Ntrimm1 trim1b fallm trim1b vss nmos_rvt nfin=2
* 1 fin, binary weight 1
Ntrimp0 offset0 fallp offset0 vss nmos_rvt nfin=1
* 1 fin, matched
Ntrimm0 trim0b fallm trim0b vss nmos_rvt nfin=1

* decision held through the reset
Xholdset vss vdd outm decisionb decision NAND2xp5_ASAP7_75t_R
Xholdclear vss vdd outp decision decisionb NAND2xp5_ASAP7_75t_R

Ctail tail vss {cwire}
Cfallp fallp vss {cwire}
Cfallm fallm vss {cwire}
Coutp outp vss {cwire}
Coutm outm vss {cwire}
Cdecision decision vss {cwire}
Cdecisionb decisionb vss {cwire}
Ctrim5b trim5b vss {cwire}
Ctrim4b trim4b vss {cwire}
Ctrim3b trim3b vss {cwire}
Ctrim2b trim2b vss {cwire}
Ctrim1b trim1b vss {cwire}
Ctrim0b trim0b vss {cwire}
.ends
