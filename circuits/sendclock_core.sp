.subckt sendclock_core ref clk_out clk_outb
+ en pfd_en arm hold_slow hold_fast band3 band2 band1 band0
+ t1c4 t1c3 t1c2 t1c1 t1c0 t2c4 t2c3 t2c2 t2c1 t2c0
+ t3c4 t3c3 t3c2 t3c1 t3c0 t4c4 t4c3 t4c2 t4c1 t4c0
+ t5c4 t5c3 t5c2 t5c1 t5c0 t6c4 t6c3 t6c2 t6c1 t6c0
+ t7c4 t7c3 t7c2 t7c1 t7c0 t8c4 t8c3 t8c2 t8c1 t8c0
+ rstb clk_logic count1 count0 late window lost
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
Xtrim1 tap1 edge1 t1c4 t1c3 t1c2 t1c1 t1c0 vdd_trims vss trim_line
Xtrim2 tap2 edge2 t2c4 t2c3 t2c2 t2c1 t2c0 vdd_trims vss trim_line
Xtrim3 tap3 edge3 t3c4 t3c3 t3c2 t3c1 t3c0 vdd_trims vss trim_line
Xtrim4 tap4 edge4 t4c4 t4c3 t4c2 t4c1 t4c0 vdd_trims vss trim_line
Xtrim5 tap5 edge5 t5c4 t5c3 t5c2 t5c1 t5c0 vdd_trims vss trim_line
Xtrim6 tap6 edge6 t6c4 t6c3 t6c2 t6c1 t6c0 vdd_trims vss trim_line
Xtrim7 tap7 edge7 t7c4 t7c3 t7c2 t7c1 t7c0 vdd_trims vss trim_line
Xtrim8 tap8 edge8 t8c4 t8c3 t8c2 t8c1 t8c0 vdd_trims vss trim_line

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
Xwindow clk_out clk_outb align select1 select0 mode1 mode0 charge_selected charge_mean gate steer_selected steer_selectedb steer_mean steer_meanb boost vdd_detector vss cycle_window
Xintegrator gate steer_selected steer_selectedb steer_mean steer_meanb resetb nbias range1 range0 boost selected mean vdd_detector vss cycle_integrator
Xcompare strobe mean selected offset5 offset4 offset3 offset2 offset1 offset0 decision vdd_detector vss strongarm

.ends sendclock_core
