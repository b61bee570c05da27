* logic clock from the reference, reset released while ref is high
Vreset reset_source 0 pwl(0 {vdd} 1300p {vdd} 1320p 0)
Xreset 0 vdd reset_source rstb INVx1_ASAP7_75t_R
Xdivider ref rstb clk_logic count1 count0 vdd 0 divider
Xclock_root 0 vdd clk_logic clock_tree BUFx4_ASAP7_75t_R

* toggle
* The toggle flips at every clock_tree rise (near 4.5 ns + k 3.2 ns), so the codes change one
* clock-to-output delay after each of them.
Xtoggle 0 vdd clock_tree toggle toggle DFFHQNx1_ASAP7_75t_R
Xtoggle_inverse 0 vdd toggle toggle_inverse INVx1_ASAP7_75t_R

* code register
* One flop a bit serves all eight lines. Forty extracted kit flops would make the run about three
* times longer, and the lines already sample the code at eight phases of the period.
* Bit 4 samples the toggle and bits 3 to 0 its inverse, which gives 01111 and 10000 in turn.
Xcode4 0 vdd clock_tree toggle code4 DFFHQNx1_ASAP7_75t_R
Xcode3 0 vdd clock_tree toggle_inverse code3 DFFHQNx1_ASAP7_75t_R
Xcode2 0 vdd clock_tree toggle_inverse code2 DFFHQNx1_ASAP7_75t_R
Xcode1 0 vdd clock_tree toggle_inverse code1 DFFHQNx1_ASAP7_75t_R
Xcode0 0 vdd clock_tree toggle_inverse code0 DFFHQNx1_ASAP7_75t_R

* routes to the eight trim lines
* The routes differ in length, so the bits of a code arrive at different times and bit 4, the only
* one that rises from 15 to 16, neither leads nor trails them all.
Croute4 code4 0 {24*cwire}
Croute3 code3 0 {8*cwire}
Croute2 code2 0 {40*cwire}
Croute1 code1 0 {16*cwire}
Croute0 code0 0 {32*cwire}

* wire loads
Crstb rstb 0 {cwire}
Cclk_logic clk_logic 0 {cwire}
Ccount1 count1 0 {cwire}
Ccount0 count0 0 {cwire}
Cclock_tree clock_tree 0 {cwire}
Ctoggle toggle 0 {cwire}
Ctoggle_inverse toggle_inverse 0 {cwire}
