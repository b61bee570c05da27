* logic clock
* The logic runs from its own copy of the reference, @SLIP@ slower, so the staged codes and apply
* reach the registers a little later at every change. Over a run their arrival sweeps across the
* lines' edges as a longer or shorter logic delay would place it.
Vlogic_source logic_source 0 pulse(0 {vdd} @START@ 20p 20p @HIGH@ @LOGIC_PERIOD@)
Rlogic_source logic_source logic_ref {100*rscale}
Vreset reset_source 0 pwl(0 {vdd} 700p {vdd} 720p 0)
Xreset 0 vdd reset_source rstb INVx1_ASAP7_75t_R
Xdivider logic_ref rstb clk_logic count1 count0 vdd 0 divider
Xclock_root 0 vdd clk_logic clock_tree BUFx4_ASAP7_75t_R

* protocol
* A three-state counter (a, b) steps 00, 01, 10 on clock_tree and apply is b. The toggle flips as
* apply falls and the staged codes follow it one logic cycle later, so the codes change in the logic
* cycle before apply rises and hold through the cycle in which it falls. The counter starts from 00,
* so the first apply comes with the first code, which the registers take before any measurement.
Xstate_a 0 vdd clock_tree apply state_ab DFFHQNx1_ASAP7_75t_R
Xstate_b 0 vdd clock_tree next_b state_bb DFFHQNx1_ASAP7_75t_R
Xnext_b 0 vdd state_bb state_ab next_b AND2x2_ASAP7_75t_R
Xapply 0 vdd state_bb apply INVx1_ASAP7_75t_R
Xtoggle 0 vdd clock_tree next_toggle toggle DFFHQNx1_ASAP7_75t_R
Xnext_toggle 0 vdd toggle apply next_toggle XNOR2xp5_ASAP7_75t_R
Xtoggle_inverse 0 vdd toggle toggle_inverse INVx1_ASAP7_75t_R

* staging register
* One flop a bit serves all eight registers. Forty extracted kit flops would make the run about
* three times longer. Bit 4 samples the toggle and bits 3 to 0 its inverse, which gives 01111 and
* 10000 in turn.
Xcode4 0 vdd clock_tree toggle code4 DFFHQNx1_ASAP7_75t_R
Xcode3 0 vdd clock_tree toggle_inverse code3 DFFHQNx1_ASAP7_75t_R
Xcode2 0 vdd clock_tree toggle_inverse code2 DFFHQNx1_ASAP7_75t_R
Xcode1 0 vdd clock_tree toggle_inverse code1 DFFHQNx1_ASAP7_75t_R
Xcode0 0 vdd clock_tree toggle_inverse code0 DFFHQNx1_ASAP7_75t_R

* routes to the eight registers
* The routes differ in length, so the bits of a code arrive at different times and bit 4, the only
* one that rises from 15 to 16, neither leads nor trails them all.
Croute4 code4 0 {24*cwire}
Croute3 code3 0 {8*cwire}
Croute2 code2 0 {40*cwire}
Croute1 code1 0 {16*cwire}
Croute0 code0 0 {32*cwire}
Croute_apply apply 0 {24*cwire}

* wire loads
Clogic_ref logic_ref 0 {cwire}
Crstb rstb 0 {cwire}
Cclk_logic clk_logic 0 {cwire}
Ccount1 count1 0 {cwire}
Ccount0 count0 0 {cwire}
Cclock_tree clock_tree 0 {cwire}
Cstate_ab state_ab 0 {cwire}
Cstate_bb state_bb 0 {cwire}
Cnext_b next_b 0 {cwire}
Cnext_toggle next_toggle 0 {cwire}
Ctoggle toggle 0 {cwire}
Ctoggle_inverse toggle_inverse 0 {cwire}
