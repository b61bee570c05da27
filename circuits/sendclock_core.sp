.subckt sendclock_core ref clk_out clk_outb
+ en pfd_en arm hold_slow hold_fast band3 band2 band1 band0
+ t1c4 t1c3 t1c2 t1c1 t1c0 t2c4 t2c3 t2c2 t2c1 t2c0
+ t3c4 t3c3 t3c2 t3c1 t3c0 t4c4 t4c3 t4c2 t4c1 t4c0
+ t5c4 t5c3 t5c2 t5c1 t5c0 t6c4 t6c3 t6c2 t6c1 t6c0
+ t7c4 t7c3 t7c2 t7c1 t7c0 t8c4 t8c3 t8c2 t8c1 t8c0
+ apply rstb clk_logic count1 count0 late window lost
+ align select1 select0 charge_selected charge_mean resetb strobe range1 range0 mode1 mode0
+ offset5 offset4 offset3 offset2 offset1 offset0 decision
+ vdd vss

* supply meters
* each group of blocks takes its supply through a 0 V source, so the loop bench can report power by block
Vmeter_line vdd_line vdd 0
Vmeter_pump vdd_pump vdd 0
Vmeter_trims vdd_trims vdd 0
Vmeter_output vdd_output vdd 0
Vmeter_control vdd_control vdd 0
Vmeter_detector vdd_detector vdd 0

* launch gate and line
Xlaunch ref en launch copy vdd_line vss ref_buffer
Xline launch copy tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 fb refs vctrl icp band3 band2 band1 band0 vdd_line vss delay_line

* phase detector and pump
Xpfd refs fb ref pfd_en up upb dn dnb vdd_pump vss pfd
Xpump up upb dn dnb hold_slow hold_fast icp vctrl vdd_pump vss charge_pump

* trims
* each line takes its staged code into its own register just after its output falls
Xregister1 edge1 apply rstb t1c4 t1c3 t1c2 t1c1 t1c0 held1c4 held1c3 held1c2 held1c1 held1c0 vdd_trims vss trim_register
Xregister2 edge2 apply rstb t2c4 t2c3 t2c2 t2c1 t2c0 held2c4 held2c3 held2c2 held2c1 held2c0 vdd_trims vss trim_register
Xregister3 edge3 apply rstb t3c4 t3c3 t3c2 t3c1 t3c0 held3c4 held3c3 held3c2 held3c1 held3c0 vdd_trims vss trim_register
Xregister4 edge4 apply rstb t4c4 t4c3 t4c2 t4c1 t4c0 held4c4 held4c3 held4c2 held4c1 held4c0 vdd_trims vss trim_register
Xregister5 edge5 apply rstb t5c4 t5c3 t5c2 t5c1 t5c0 held5c4 held5c3 held5c2 held5c1 held5c0 vdd_trims vss trim_register
Xregister6 edge6 apply rstb t6c4 t6c3 t6c2 t6c1 t6c0 held6c4 held6c3 held6c2 held6c1 held6c0 vdd_trims vss trim_register
Xregister7 edge7 apply rstb t7c4 t7c3 t7c2 t7c1 t7c0 held7c4 held7c3 held7c2 held7c1 held7c0 vdd_trims vss trim_register
Xregister8 edge8 apply rstb t8c4 t8c3 t8c2 t8c1 t8c0 held8c4 held8c3 held8c2 held8c1 held8c0 vdd_trims vss trim_register
Xtrim1 tap1 edge1 held1c4 held1c3 held1c2 held1c1 held1c0 vdd_trims vss trim_line
Xtrim2 tap2 edge2 held2c4 held2c3 held2c2 held2c1 held2c0 vdd_trims vss trim_line
Xtrim3 tap3 edge3 held3c4 held3c3 held3c2 held3c1 held3c0 vdd_trims vss trim_line
Xtrim4 tap4 edge4 held4c4 held4c3 held4c2 held4c1 held4c0 vdd_trims vss trim_line
Xtrim5 tap5 edge5 held5c4 held5c3 held5c2 held5c1 held5c0 vdd_trims vss trim_line
Xtrim6 tap6 edge6 held6c4 held6c3 held6c2 held6c1 held6c0 vdd_trims vss trim_line
Xtrim7 tap7 edge7 held7c4 held7c3 held7c2 held7c1 held7c0 vdd_trims vss trim_line
Xtrim8 tap8 edge8 held8c4 held8c3 held8c2 held8c1 held8c0 vdd_trims vss trim_line

* combiner and output
Xcombiner edge2 edge4 edge6 edge8 edge3 edge5 edge7 edge1 combined combinedb vdd_output vss edge_combiner
Xout combined clk_out clk_outb vdd_output vss output_buffer

* logic clock, race, lock and reference monitors
Xdivider ref rstb clk_logic count1 count0 vdd_control vss divider
Xrace refs fb ref arm late vdd_control vss race_detector
Xlock refs fb window vdd_control vss lock_detector
Xmonitor ref lost vdd_control vss ref_monitor

* cycle detector
Xbias nbias vdd_detector vss bias
Xwindow clk_out clk_outb align select1 select0 mode1 mode0 charge_selected charge_mean gate steer_selected steer_selectedb steer_mean steer_meanb vdd_detector vss cycle_window
Xintegrator gate steer_selected steer_selectedb steer_mean steer_meanb resetb nbias range1 range0 selected mean vdd_detector vss cycle_integrator
Xcompare strobe mean selected offset5 offset4 offset3 offset2 offset1 offset0 decision vdd_detector vss strongarm

.ends sendclock_core
