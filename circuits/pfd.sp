.subckt pfd ref fb clock en up upb dn dnb vdd vss

* enable latch on the raw reference
* en passes only while clock is low, as en does in the launch gate. ref lags clock by the sensed-copy
* delay, and a latch clocked by ref could release the reset just before a ref edge whose fb had
* already passed, pairing edges a period apart. The reset can then release while ref and fb are
* high, which is safe because each flop arms only in a low phase of its own input.
* clock complement
Nenable_clock_bar_n enable_clock_bar clock vss vss nmos_rvt nfin=1
* minimum, light load on clock
Nenable_clock_bar_p enable_clock_bar clock vdd vdd pmos_rvt nfin=1
* input stage, open while clock is low
Nenable_in_p enable_in_stack en vdd vdd pmos_rvt nfin=1
* minimum clocked device
Nenable_in_clock_p enable_bar clock enable_in_stack vdd pmos_rvt nfin=1
* minimum clocked device
Nenable_in_clock_n enable_bar enable_clock_bar enable_in_foot vss nmos_rvt nfin=1
* minimum input device
Nenable_in_n enable_in_foot en vss vss nmos_rvt nfin=1
* drives the reset nand
Nenable_out_n enable_retimed enable_bar vss vss nmos_rvt nfin=1
* drives the reset nand
Nenable_out_p enable_retimed enable_bar vdd vdd pmos_rvt nfin=1
* feedback, closed while clock is high
Nenable_hold_p enable_hold_stack enable_retimed vdd vdd pmos_rvt nfin=1
* minimum clocked device
Nenable_hold_clock_p enable_bar enable_clock_bar enable_hold_stack vdd pmos_rvt nfin=1
* minimum clocked device
Nenable_hold_clock_n enable_bar clock enable_hold_foot vss nmos_rvt nfin=1
* minimum feedback device
Nenable_hold_n enable_hold_foot enable_retimed vss vss nmos_rvt nfin=1

* reference flop
* small precharge, input load on ref
Nref_precharge ref_stack ref vdd vdd pmos_rvt nfin=2
* series reset keeps precharge off during reset
Nref_reset_stack ref_armed reset ref_stack vdd pmos_rvt nfin=4
* short reset path, clears the armed node
Nref_reset ref_armed reset vss vss nmos_lvt nfin=8
* short reset path, drives the output stage
Nref_release ref_state ref_armed vdd vdd pmos_lvt nfin=12
* evaluate stack, sized for the set edge
Nref_evaluate ref_state ref_armed ref_foot vss nmos_rvt nfin=3
* evaluate stack, sized for the set edge
Nref_clock ref_foot ref vss vss nmos_rvt nfin=3
* weak pull-up only, so power-up settles to idle
Nref_keep ref_state up vdd vdd pmos_rvt nfin=1 l=40n

* up drive
* drives a 16-fin pump switch
Nup_n up ref_state vss vss nmos_lvt nfin=6
* drives a 16-fin pump switch
Nup_p up ref_state vdd vdd pmos_lvt nfin=6
* matches the inverter delay, 16-fin load
Nupb_pass_n ref_state vdd upb vss nmos_lvt nfin=6
* matches the inverter delay, 16-fin load
Nupb_pass_p ref_state vss upb vdd pmos_lvt nfin=6

* feedback flop
* small precharge, input load on fb
Nfb_precharge fb_stack fb vdd vdd pmos_rvt nfin=2
* series reset keeps precharge off during reset
Nfb_reset_stack fb_armed reset fb_stack vdd pmos_rvt nfin=4
* short reset path, clears the armed node
Nfb_reset fb_armed reset vss vss nmos_lvt nfin=8
* short reset path, drives the output stage
Nfb_release fb_state fb_armed vdd vdd pmos_lvt nfin=12
* evaluate stack, sized for the set edge
Nfb_evaluate fb_state fb_armed fb_foot vss nmos_rvt nfin=3
* evaluate stack, sized for the set edge
Nfb_clock fb_foot fb vss vss nmos_rvt nfin=3
* weak pull-up only, so power-up settles to idle
Nfb_keep fb_state dn vdd vdd pmos_rvt nfin=1 l=40n

* down drive
* the down pair takes one more inversion than the up pair, so on both sides the
* output switch leads its dummy and the pump loses the same break time on each
* the lock offset moves by one to three ps for each fin of this inverter, so rerun the
* offset at ss and ff whenever the pump switches or this pair change
* strong fall, quick release of the down switch
Ndn_early_n dn_early fb_state vss vss nmos_lvt nfin=8
* weak rise delays the down switch to match up
Ndn_early_p dn_early fb_state vdd vdd pmos_lvt nfin=3
* matches the inverter delay, 16-fin load
Ndn_pass_n dn_early vdd dn vss nmos_lvt nfin=6
* matches the inverter delay, 16-fin load
Ndn_pass_p dn_early vss dn vdd pmos_lvt nfin=6
* drives a 16-fin pump switch
Ndnb_n dnb dn_early vss vss nmos_lvt nfin=6
* drives a 16-fin pump switch
Ndnb_p dnb dn_early vdd vdd pmos_lvt nfin=6

* coincidence gate
* the gates along the reset path have four fins or more, so doubled wire loads move the
* pulse by less than 8 ps at ss
* four fins keep the fixed delay short
Nboth_pa both_b up vdd vdd pmos_lvt nfin=4
* four fins keep the fixed delay short
Nboth_pb both_b dn vdd vdd pmos_lvt nfin=4
* four fins keep the fixed delay short
Nboth_na both_b up both_stack vss nmos_lvt nfin=4
* four fins keep the fixed delay short
Nboth_nb both_stack dn vss vss nmos_lvt nfin=4

* reset delay
* the slow fall runs on a mirrored resistor current, which holds against process where the gates
* around it do not. The kick capacitor takes part of the swing as the fall starts, and takes more
* when the passives run high and the current low, so the width holds across the passives too.
Rbias vdd bias {29k*rscale}
* mirror diode, about 13 uA at tt
Nbias bias bias vss vss nmos_lvt nfin=4
* fast release edge
Ndelay1_n delay1 both_b vss vss nmos_lvt nfin=4
* drives the starved stage and the kick inverter
Ndelay1_p delay1 both_b vdd vdd pmos_lvt nfin=4
* input device of the starved fall
Ndelay2_n delay2 delay1 delay2_stack vss nmos_lvt nfin=4
* one to one with the diode, sets the pulse width
Ndelay2_starve delay2_stack bias vss vss nmos_lvt nfin=4
* fast release edge
Ndelay2_p delay2 delay1 vdd vdd pmos_lvt nfin=4
* light, only drives the kick capacitor
Nkick_n kick delay1 vss vss nmos_lvt nfin=2
* light, only drives the kick capacitor
Nkick_p kick delay1 vdd vdd pmos_lvt nfin=2
* sized with the resistor for equal widths at passives 0.8 and 1.2
Cdelay2_kick kick delay2 {0.7f*cscale}

* reset gate, held high while disabled
* short reset path, 24 fins of load
Nreset_pa reset enable_retimed vdd vdd pmos_lvt nfin=8
* short reset path, 24 fins of load
Nreset_pb reset delay2 vdd vdd pmos_lvt nfin=8
* short reset path, 24 fins of load
Nreset_na reset delay2 reset_stack vss nmos_lvt nfin=8
* short reset path, 24 fins of load
Nreset_nb reset_stack enable_retimed vss vss nmos_lvt nfin=8

Cup up vss {cwire}
Cupb upb vss {cwire}
Cdn dn vss {cwire}
Cdnb dnb vss {cwire}
Cenable_retimed enable_retimed vss {cwire}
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
Cdelay2_stack delay2_stack vss {cwire}
Cbias bias vss {cwire}
Ckick kick vss {cwire}
Creset reset vss {cwire}
Creset_stack reset_stack vss {cwire}
Cenable_clock_bar enable_clock_bar vss {cwire}
Cenable_in_stack enable_in_stack vss {cwire}
Cenable_bar enable_bar vss {cwire}
Cenable_in_foot enable_in_foot vss {cwire}
Cenable_hold_stack enable_hold_stack vss {cwire}
Cenable_hold_foot enable_hold_foot vss {cwire}
.ends
