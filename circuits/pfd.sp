.subckt pfd ref fb en up upb dn dnb vdd vss

* enable retimed while ref is low
Xenable vss vdd ref en enable_retimed DLLx1_ASAP7_75t_R

* same latch on fb, so both inputs carry the same load
Xfb_load vss vdd fb vss fb_load DLLx1_ASAP7_75t_R

* reference flop
* small precharge, input load on ref
Nref_precharge ref_stack ref vdd vdd pmos_rvt nfin=2
* series reset keeps precharge off during reset
Nref_reset_stack ref_armed reset ref_stack vdd pmos_rvt nfin=2
* clears the armed node fast
Nref_reset ref_armed reset vss vss nmos_lvt nfin=2
* pulls the state node high on reset
Nref_release ref_state ref_armed vdd vdd pmos_lvt nfin=3
* evaluate stack, sized for the set edge
Nref_evaluate ref_state ref_armed ref_foot vss nmos_rvt nfin=3
* evaluate stack, sized for the set edge
Nref_clock ref_foot ref vss vss nmos_rvt nfin=3
* weak pull-up only, so power-up settles to idle
Nref_keep ref_state up vdd vdd pmos_rvt nfin=1 l=40n

* up drive
* drives the dummy switch and the reset gate
Nup_n up ref_state vss vss nmos_lvt nfin=3
* drives the dummy switch and the reset gate
Nup_p up ref_state vdd vdd pmos_lvt nfin=3
* pass gate leads the dummy drive
Nupb_pass_n ref_state vdd upb vss nmos_lvt nfin=3
* pass gate leads the dummy drive
Nupb_pass_p ref_state vss upb vdd pmos_lvt nfin=3

* feedback flop
* small precharge, input load on fb
Nfb_precharge fb_stack fb vdd vdd pmos_rvt nfin=2
* series reset keeps precharge off during reset
Nfb_reset_stack fb_armed reset fb_stack vdd pmos_rvt nfin=2
* clears the armed node fast
Nfb_reset fb_armed reset vss vss nmos_lvt nfin=2
* pulls the state node high on reset
Nfb_release fb_state fb_armed vdd vdd pmos_lvt nfin=3
* evaluate stack, sized for the set edge
Nfb_evaluate fb_state fb_armed fb_foot vss nmos_rvt nfin=3
* evaluate stack, sized for the set edge
Nfb_clock fb_foot fb vss vss nmos_rvt nfin=3
* weak pull-up only, so power-up settles to idle
Nfb_keep fb_state dn vdd vdd pmos_rvt nfin=1 l=40n

* down drive
* the down pair takes one more inversion than the up pair, so on both sides the
* output switch leads its dummy and the pump loses the same break time on each
* wider nmos evens its rise and fall
Ndn_early_n dn_early fb_state vss vss nmos_lvt nfin=4
* balanced against the nmos
Ndn_early_p dn_early fb_state vdd vdd pmos_lvt nfin=3
* pass gate leads the dummy drive
Ndn_pass_n dn_early vdd dn vss nmos_lvt nfin=3
* pass gate leads the dummy drive
Ndn_pass_p dn_early vss dn vdd pmos_lvt nfin=3
* drives the dummy switch
Ndnb_n dnb dn_early vss vss nmos_lvt nfin=3
* drives the dummy switch
Ndnb_p dnb dn_early vdd vdd pmos_lvt nfin=3

* coincidence gate
* minimum nand
Nboth_pa both_b up vdd vdd pmos_lvt nfin=1
* minimum nand
Nboth_pb both_b dn vdd vdd pmos_lvt nfin=1
* minimum nand
Nboth_na both_b up both_stack vss nmos_lvt nfin=1
* minimum nand
Nboth_nb both_stack dn vss vss nmos_lvt nfin=1

* reset delay
* each stage is starved on its asserting edge by a device biased near threshold at half
* the supply; its current rises with temperature, which holds the pulse at the slow corner
Rstarve_top vdd starve {100k*rscale}
Rstarve_bottom starve vss {100k*rscale}
* steadies the bias against gate kick
Cstarve starve vss {20f*cscale}
* fast release edge
Ndelay1_n delay1 both_b vss vss nmos_lvt nfin=2
* input device of the starved rise
Ndelay1_p delay1 both_b delay1_stack vdd pmos_lvt nfin=2
* starving device, sets the pulse width
Ndelay1_starve delay1_stack starve vdd vdd pmos_rvt nfin=10
* input device of the starved fall
Ndelay2_n delay2 delay1 delay2_stack vss nmos_lvt nfin=2
* starving device, sets the pulse width
Ndelay2_starve delay2_stack starve vss vss nmos_rvt nfin=10
* fast release edge
Ndelay2_p delay2 delay1 vdd vdd pmos_lvt nfin=2

* reset gate, held high while disabled
* drives four reset gates
Nreset_pa reset enable_retimed vdd vdd pmos_lvt nfin=2
* drives four reset gates
Nreset_pb reset delay2 vdd vdd pmos_lvt nfin=2
* drives four reset gates
Nreset_na reset delay2 reset_stack vss nmos_lvt nfin=2
* drives four reset gates
Nreset_nb reset_stack enable_retimed vss vss nmos_lvt nfin=2

Cup up vss {cwire}
Cupb upb vss {cwire}
Cdn dn vss {cwire}
Cdnb dnb vss {cwire}
Cenable_retimed enable_retimed vss {cwire}
Cfb_load fb_load vss {cwire}
Cdn_early dn_early vss {cwire}
Cref_stack ref_stack vss {cwire}
Cref_armed ref_armed vss {cwire}
Cref_state ref_state vss {cwire}
Cref_foot ref_foot vss {cwire}
Cfb_stack fb_stack vss {cwire}
Cfb_armed fb_armed vss {cwire}
Cfb_state fb_state vss {cwire}
Cfb_foot fb_foot vss {cwire}
Cboth_b both_b vss {cwire}
Cboth_stack both_stack vss {cwire}
Cdelay1 delay1 vss {cwire}
Cdelay2 delay2 vss {cwire}
Cdelay1_stack delay1_stack vss {cwire}
Cdelay2_stack delay2_stack vss {cwire}
Cstarve_wire starve vss {cwire}
Creset reset vss {cwire}
Creset_stack reset_stack vss {cwire}
.ends
