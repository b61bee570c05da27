divider at 1.25 and 0.875 GHz

Vdd vdd 0 pwl(0 0 0.1n {vdd})

* reference drivers
Vfast fast_src 0 pulse({vdd} 0 200p 20p 20p 380p 800p)
Xfast_driver 0 vdd fast_src ref_fast INVx1_ASAP7_75t_R
Vslow slow_src 0 pulse({vdd} 0 200p 20p 20p 551.4p 1142.857p)
Xslow_driver 0 vdd slow_src ref_slow INVx1_ASAP7_75t_R

* reset released while ref is high
Vrst_fast rst_fast_src 0 pwl(0 {vdd} 1100p {vdd} 1120p 0)
Xrst_fast 0 vdd rst_fast_src rstb_fast INVx1_ASAP7_75t_R
Vrst_slow rst_slow_src 0 pwl(0 {vdd} 1650p {vdd} 1670p 0)
Xrst_slow 0 vdd rst_slow_src rstb_slow INVx1_ASAP7_75t_R

Xfast ref_fast rstb_fast clk_fast count1_fast count0_fast vdd 0 divider
Xslow ref_slow rstb_slow clk_slow count1_slow count0_slow vdd 0 divider

* logic clock root and counter loads
Xclock_fast 0 vdd clk_fast clk_fast_tree BUFx2_ASAP7_75t_R
Xcount1_fast 0 vdd count1_fast count1_fast_load INVx1_ASAP7_75t_R
Xcount0_fast 0 vdd count0_fast count0_fast_load INVx1_ASAP7_75t_R
Xclock_slow 0 vdd clk_slow clk_slow_tree BUFx2_ASAP7_75t_R
Xcount1_slow 0 vdd count1_slow count1_slow_load INVx1_ASAP7_75t_R
Xcount0_slow 0 vdd count0_slow count0_slow_load INVx1_ASAP7_75t_R

* wire loads on the nets of the kit cells and sources
Cref_fast ref_fast 0 {cwire}
Cref_slow ref_slow 0 {cwire}
Crstb_fast rstb_fast 0 {cwire}
Crstb_slow rstb_slow 0 {cwire}
Cclk_fast_tree clk_fast_tree 0 {cwire}
Ccount1_fast_load count1_fast_load 0 {cwire}
Ccount0_fast_load count0_fast_load 0 {cwire}
Cclk_slow_tree clk_slow_tree 0 {cwire}
Ccount1_slow_load count1_slow_load 0 {cwire}
Ccount0_slow_load count0_slow_load 0 {cwire}

* start from a supply ramp, since the dynamic flops have no operating point
.option method=trap klu abstol=1e-10
.tran 0.2p 11n 0 1p uic

* division ratio, from the first logic clock after release
.meas tran fast_ref1 when v(ref_fast)='vdd/2' rise=3
.meas tran fast_ref2 when v(ref_fast)='vdd/2' rise=4
.meas tran fast_clk1 when v(clk_fast)='vdd/2' rise=1 from=1.2n
.meas tran fast_clk2 when v(clk_fast)='vdd/2' rise=2 from=1.2n
.meas tran ratio param='(fast_clk2-fast_clk1)/(fast_ref2-fast_ref1)'
.meas tran slow_ref1 when v(ref_slow)='vdd/2' rise=3
.meas tran slow_ref2 when v(ref_slow)='vdd/2' rise=4
.meas tran slow_clk1 when v(clk_slow)='vdd/2' rise=1 from=1.7n
.meas tran slow_clk2 when v(clk_slow)='vdd/2' rise=2 from=1.7n
.meas tran ratio_slow param='(slow_clk2-slow_clk1)/(slow_ref2-slow_ref1)'

* count from release, sampled before each edge
.meas tran f0a find v(count0_fast) at=1.7n
.meas tran f1a find v(count1_fast) at=1.7n
.meas tran f0b find v(count0_fast) at=2.5n
.meas tran f1b find v(count1_fast) at=2.5n
.meas tran f0c find v(count0_fast) at=3.3n
.meas tran f1c find v(count1_fast) at=3.3n
.meas tran f0d find v(count0_fast) at=4.1n
.meas tran f1d find v(count1_fast) at=4.1n
.meas tran f0e find v(count0_fast) at=4.9n
.meas tran f1e find v(count1_fast) at=4.9n
.meas tran s0a find v(count0_slow) at=2.386n
.meas tran s1a find v(count1_slow) at=2.386n
.meas tran s0b find v(count0_slow) at=3.529n
.meas tran s1b find v(count1_slow) at=3.529n
.meas tran s0c find v(count0_slow) at=4.671n
.meas tran s1c find v(count1_slow) at=4.671n
.meas tran s0d find v(count0_slow) at=5.814n
.meas tran s1d find v(count1_slow) at=5.814n
.meas tran s0e find v(count0_slow) at=6.957n
.meas tran s1e find v(count1_slow) at=6.957n
.meas tran fast_ok param='(f1a<vdd/2)*(f0a<vdd/2)*(f1b<vdd/2)*(f0b>vdd/2)*(f1c>vdd/2)*(f0c<vdd/2)*(f1d>vdd/2)*(f0d>vdd/2)*(f1e<vdd/2)*(f0e<vdd/2)'
.meas tran slow_ok param='(s1a<vdd/2)*(s0a<vdd/2)*(s1b<vdd/2)*(s0b>vdd/2)*(s1c>vdd/2)*(s0c<vdd/2)*(s1d>vdd/2)*(s0d>vdd/2)*(s1e<vdd/2)*(s0e<vdd/2)'
.meas tran count_ok param='fast_ok*slow_ok'

.end
