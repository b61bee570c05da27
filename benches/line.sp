line bench

.include $ROOT/circuits/delay_line.sp

* the supply ramps up from zero because a plain operating point of the kit cells together with the lines does not converge
Vdd vdd 0 pwl(0 0 100p {vdd})
Vsource source 0 pulse(0 {vdd} 400p 20p 20p 1.4n 3n)
Vslow vctrl_slow 0 0.25
Vfast vctrl_fast 0 0.45
Vrest icp_rest 0 {vdd/2}

* static controls
Xhigh 0 vdd high TIEHIx1_ASAP7_75t_R
Xlow 0 vdd low TIELOx1_ASAP7_75t_R

* band sweep, the trim lines represented by their 2+2 fin input inverter

* band 0, slow end
Rsource_0s source ref_0s 100
Xref_0s ref_0s high in_0s copy_0s vdd 0 ref_buffer
Xline_0s in_0s tap1_0s tap2_0s tap3_0s tap4_0s tap5_0s tap6_0s tap7_0s tap8_0s fb_0s vctrl_slow icp_0s low low low low vdd 0 delay_line
Ntrim_p1_0s trimmed1_0s tap1_0s vdd vdd pmos_rvt nfin=2
Ntrim_n1_0s trimmed1_0s tap1_0s 0 0 nmos_rvt nfin=2
Ntrim_p2_0s trimmed2_0s tap2_0s vdd vdd pmos_rvt nfin=2
Ntrim_n2_0s trimmed2_0s tap2_0s 0 0 nmos_rvt nfin=2
Ntrim_p3_0s trimmed3_0s tap3_0s vdd vdd pmos_rvt nfin=2
Ntrim_n3_0s trimmed3_0s tap3_0s 0 0 nmos_rvt nfin=2
Ntrim_p4_0s trimmed4_0s tap4_0s vdd vdd pmos_rvt nfin=2
Ntrim_n4_0s trimmed4_0s tap4_0s 0 0 nmos_rvt nfin=2
Ntrim_p5_0s trimmed5_0s tap5_0s vdd vdd pmos_rvt nfin=2
Ntrim_n5_0s trimmed5_0s tap5_0s 0 0 nmos_rvt nfin=2
Ntrim_p6_0s trimmed6_0s tap6_0s vdd vdd pmos_rvt nfin=2
Ntrim_n6_0s trimmed6_0s tap6_0s 0 0 nmos_rvt nfin=2
Ntrim_p7_0s trimmed7_0s tap7_0s vdd vdd pmos_rvt nfin=2
Ntrim_n7_0s trimmed7_0s tap7_0s 0 0 nmos_rvt nfin=2
Ntrim_p8_0s trimmed8_0s tap8_0s vdd vdd pmos_rvt nfin=2
Ntrim_n8_0s trimmed8_0s tap8_0s 0 0 nmos_rvt nfin=2
Vpump_0s vdd pump_0s 0
Npump_0s icp_0s icp_0s pump_0s vdd pmos_slvt nfin=20 l=40n

* band 0, fast end
Rsource_0f source ref_0f 100
Xref_0f ref_0f high in_0f copy_0f vdd 0 ref_buffer
Xline_0f in_0f tap1_0f tap2_0f tap3_0f tap4_0f tap5_0f tap6_0f tap7_0f tap8_0f fb_0f vctrl_fast icp_0f low low low low vdd 0 delay_line
Ntrim_p1_0f trimmed1_0f tap1_0f vdd vdd pmos_rvt nfin=2
Ntrim_n1_0f trimmed1_0f tap1_0f 0 0 nmos_rvt nfin=2
Ntrim_p2_0f trimmed2_0f tap2_0f vdd vdd pmos_rvt nfin=2
Ntrim_n2_0f trimmed2_0f tap2_0f 0 0 nmos_rvt nfin=2
Ntrim_p3_0f trimmed3_0f tap3_0f vdd vdd pmos_rvt nfin=2
Ntrim_n3_0f trimmed3_0f tap3_0f 0 0 nmos_rvt nfin=2
Ntrim_p4_0f trimmed4_0f tap4_0f vdd vdd pmos_rvt nfin=2
Ntrim_n4_0f trimmed4_0f tap4_0f 0 0 nmos_rvt nfin=2
Ntrim_p5_0f trimmed5_0f tap5_0f vdd vdd pmos_rvt nfin=2
Ntrim_n5_0f trimmed5_0f tap5_0f 0 0 nmos_rvt nfin=2
Ntrim_p6_0f trimmed6_0f tap6_0f vdd vdd pmos_rvt nfin=2
Ntrim_n6_0f trimmed6_0f tap6_0f 0 0 nmos_rvt nfin=2
Ntrim_p7_0f trimmed7_0f tap7_0f vdd vdd pmos_rvt nfin=2
Ntrim_n7_0f trimmed7_0f tap7_0f 0 0 nmos_rvt nfin=2
Ntrim_p8_0f trimmed8_0f tap8_0f vdd vdd pmos_rvt nfin=2
Ntrim_n8_0f trimmed8_0f tap8_0f 0 0 nmos_rvt nfin=2
Vpump_0f vdd pump_0f 0
Npump_0f icp_0f icp_0f pump_0f vdd pmos_slvt nfin=20 l=40n

* band 1, slow end
Rsource_1s source ref_1s 100
Xref_1s ref_1s high in_1s copy_1s vdd 0 ref_buffer
Xline_1s in_1s tap1_1s tap2_1s tap3_1s tap4_1s tap5_1s tap6_1s tap7_1s tap8_1s fb_1s vctrl_slow icp_rest low low low high vdd 0 delay_line
Ntrim_p1_1s trimmed1_1s tap1_1s vdd vdd pmos_rvt nfin=2
Ntrim_n1_1s trimmed1_1s tap1_1s 0 0 nmos_rvt nfin=2
Ntrim_p2_1s trimmed2_1s tap2_1s vdd vdd pmos_rvt nfin=2
Ntrim_n2_1s trimmed2_1s tap2_1s 0 0 nmos_rvt nfin=2
Ntrim_p3_1s trimmed3_1s tap3_1s vdd vdd pmos_rvt nfin=2
Ntrim_n3_1s trimmed3_1s tap3_1s 0 0 nmos_rvt nfin=2
Ntrim_p4_1s trimmed4_1s tap4_1s vdd vdd pmos_rvt nfin=2
Ntrim_n4_1s trimmed4_1s tap4_1s 0 0 nmos_rvt nfin=2
Ntrim_p5_1s trimmed5_1s tap5_1s vdd vdd pmos_rvt nfin=2
Ntrim_n5_1s trimmed5_1s tap5_1s 0 0 nmos_rvt nfin=2
Ntrim_p6_1s trimmed6_1s tap6_1s vdd vdd pmos_rvt nfin=2
Ntrim_n6_1s trimmed6_1s tap6_1s 0 0 nmos_rvt nfin=2
Ntrim_p7_1s trimmed7_1s tap7_1s vdd vdd pmos_rvt nfin=2
Ntrim_n7_1s trimmed7_1s tap7_1s 0 0 nmos_rvt nfin=2
Ntrim_p8_1s trimmed8_1s tap8_1s vdd vdd pmos_rvt nfin=2
Ntrim_n8_1s trimmed8_1s tap8_1s 0 0 nmos_rvt nfin=2

* band 1, fast end
Rsource_1f source ref_1f 100
Xref_1f ref_1f high in_1f copy_1f vdd 0 ref_buffer
Xline_1f in_1f tap1_1f tap2_1f tap3_1f tap4_1f tap5_1f tap6_1f tap7_1f tap8_1f fb_1f vctrl_fast icp_rest low low low high vdd 0 delay_line
Ntrim_p1_1f trimmed1_1f tap1_1f vdd vdd pmos_rvt nfin=2
Ntrim_n1_1f trimmed1_1f tap1_1f 0 0 nmos_rvt nfin=2
Ntrim_p2_1f trimmed2_1f tap2_1f vdd vdd pmos_rvt nfin=2
Ntrim_n2_1f trimmed2_1f tap2_1f 0 0 nmos_rvt nfin=2
Ntrim_p3_1f trimmed3_1f tap3_1f vdd vdd pmos_rvt nfin=2
Ntrim_n3_1f trimmed3_1f tap3_1f 0 0 nmos_rvt nfin=2
Ntrim_p4_1f trimmed4_1f tap4_1f vdd vdd pmos_rvt nfin=2
Ntrim_n4_1f trimmed4_1f tap4_1f 0 0 nmos_rvt nfin=2
Ntrim_p5_1f trimmed5_1f tap5_1f vdd vdd pmos_rvt nfin=2
Ntrim_n5_1f trimmed5_1f tap5_1f 0 0 nmos_rvt nfin=2
Ntrim_p6_1f trimmed6_1f tap6_1f vdd vdd pmos_rvt nfin=2
Ntrim_n6_1f trimmed6_1f tap6_1f 0 0 nmos_rvt nfin=2
Ntrim_p7_1f trimmed7_1f tap7_1f vdd vdd pmos_rvt nfin=2
Ntrim_n7_1f trimmed7_1f tap7_1f 0 0 nmos_rvt nfin=2
Ntrim_p8_1f trimmed8_1f tap8_1f vdd vdd pmos_rvt nfin=2
Ntrim_n8_1f trimmed8_1f tap8_1f 0 0 nmos_rvt nfin=2

* band 2, slow end
Rsource_2s source ref_2s 100
Xref_2s ref_2s high in_2s copy_2s vdd 0 ref_buffer
Xline_2s in_2s tap1_2s tap2_2s tap3_2s tap4_2s tap5_2s tap6_2s tap7_2s tap8_2s fb_2s vctrl_slow icp_rest low low high low vdd 0 delay_line
Ntrim_p1_2s trimmed1_2s tap1_2s vdd vdd pmos_rvt nfin=2
Ntrim_n1_2s trimmed1_2s tap1_2s 0 0 nmos_rvt nfin=2
Ntrim_p2_2s trimmed2_2s tap2_2s vdd vdd pmos_rvt nfin=2
Ntrim_n2_2s trimmed2_2s tap2_2s 0 0 nmos_rvt nfin=2
Ntrim_p3_2s trimmed3_2s tap3_2s vdd vdd pmos_rvt nfin=2
Ntrim_n3_2s trimmed3_2s tap3_2s 0 0 nmos_rvt nfin=2
Ntrim_p4_2s trimmed4_2s tap4_2s vdd vdd pmos_rvt nfin=2
Ntrim_n4_2s trimmed4_2s tap4_2s 0 0 nmos_rvt nfin=2
Ntrim_p5_2s trimmed5_2s tap5_2s vdd vdd pmos_rvt nfin=2
Ntrim_n5_2s trimmed5_2s tap5_2s 0 0 nmos_rvt nfin=2
Ntrim_p6_2s trimmed6_2s tap6_2s vdd vdd pmos_rvt nfin=2
Ntrim_n6_2s trimmed6_2s tap6_2s 0 0 nmos_rvt nfin=2
Ntrim_p7_2s trimmed7_2s tap7_2s vdd vdd pmos_rvt nfin=2
Ntrim_n7_2s trimmed7_2s tap7_2s 0 0 nmos_rvt nfin=2
Ntrim_p8_2s trimmed8_2s tap8_2s vdd vdd pmos_rvt nfin=2
Ntrim_n8_2s trimmed8_2s tap8_2s 0 0 nmos_rvt nfin=2

* band 2, fast end
Rsource_2f source ref_2f 100
Xref_2f ref_2f high in_2f copy_2f vdd 0 ref_buffer
Xline_2f in_2f tap1_2f tap2_2f tap3_2f tap4_2f tap5_2f tap6_2f tap7_2f tap8_2f fb_2f vctrl_fast icp_rest low low high low vdd 0 delay_line
Ntrim_p1_2f trimmed1_2f tap1_2f vdd vdd pmos_rvt nfin=2
Ntrim_n1_2f trimmed1_2f tap1_2f 0 0 nmos_rvt nfin=2
Ntrim_p2_2f trimmed2_2f tap2_2f vdd vdd pmos_rvt nfin=2
Ntrim_n2_2f trimmed2_2f tap2_2f 0 0 nmos_rvt nfin=2
Ntrim_p3_2f trimmed3_2f tap3_2f vdd vdd pmos_rvt nfin=2
Ntrim_n3_2f trimmed3_2f tap3_2f 0 0 nmos_rvt nfin=2
Ntrim_p4_2f trimmed4_2f tap4_2f vdd vdd pmos_rvt nfin=2
Ntrim_n4_2f trimmed4_2f tap4_2f 0 0 nmos_rvt nfin=2
Ntrim_p5_2f trimmed5_2f tap5_2f vdd vdd pmos_rvt nfin=2
Ntrim_n5_2f trimmed5_2f tap5_2f 0 0 nmos_rvt nfin=2
Ntrim_p6_2f trimmed6_2f tap6_2f vdd vdd pmos_rvt nfin=2
Ntrim_n6_2f trimmed6_2f tap6_2f 0 0 nmos_rvt nfin=2
Ntrim_p7_2f trimmed7_2f tap7_2f vdd vdd pmos_rvt nfin=2
Ntrim_n7_2f trimmed7_2f tap7_2f 0 0 nmos_rvt nfin=2
Ntrim_p8_2f trimmed8_2f tap8_2f vdd vdd pmos_rvt nfin=2
Ntrim_n8_2f trimmed8_2f tap8_2f 0 0 nmos_rvt nfin=2

* band 3, slow end
Rsource_3s source ref_3s 100
Xref_3s ref_3s high in_3s copy_3s vdd 0 ref_buffer
Xline_3s in_3s tap1_3s tap2_3s tap3_3s tap4_3s tap5_3s tap6_3s tap7_3s tap8_3s fb_3s vctrl_slow icp_rest low low high high vdd 0 delay_line
Ntrim_p1_3s trimmed1_3s tap1_3s vdd vdd pmos_rvt nfin=2
Ntrim_n1_3s trimmed1_3s tap1_3s 0 0 nmos_rvt nfin=2
Ntrim_p2_3s trimmed2_3s tap2_3s vdd vdd pmos_rvt nfin=2
Ntrim_n2_3s trimmed2_3s tap2_3s 0 0 nmos_rvt nfin=2
Ntrim_p3_3s trimmed3_3s tap3_3s vdd vdd pmos_rvt nfin=2
Ntrim_n3_3s trimmed3_3s tap3_3s 0 0 nmos_rvt nfin=2
Ntrim_p4_3s trimmed4_3s tap4_3s vdd vdd pmos_rvt nfin=2
Ntrim_n4_3s trimmed4_3s tap4_3s 0 0 nmos_rvt nfin=2
Ntrim_p5_3s trimmed5_3s tap5_3s vdd vdd pmos_rvt nfin=2
Ntrim_n5_3s trimmed5_3s tap5_3s 0 0 nmos_rvt nfin=2
Ntrim_p6_3s trimmed6_3s tap6_3s vdd vdd pmos_rvt nfin=2
Ntrim_n6_3s trimmed6_3s tap6_3s 0 0 nmos_rvt nfin=2
Ntrim_p7_3s trimmed7_3s tap7_3s vdd vdd pmos_rvt nfin=2
Ntrim_n7_3s trimmed7_3s tap7_3s 0 0 nmos_rvt nfin=2
Ntrim_p8_3s trimmed8_3s tap8_3s vdd vdd pmos_rvt nfin=2
Ntrim_n8_3s trimmed8_3s tap8_3s 0 0 nmos_rvt nfin=2

* band 3, fast end
Rsource_3f source ref_3f 100
Xref_3f ref_3f high in_3f copy_3f vdd 0 ref_buffer
Xline_3f in_3f tap1_3f tap2_3f tap3_3f tap4_3f tap5_3f tap6_3f tap7_3f tap8_3f fb_3f vctrl_fast icp_rest low low high high vdd 0 delay_line
Ntrim_p1_3f trimmed1_3f tap1_3f vdd vdd pmos_rvt nfin=2
Ntrim_n1_3f trimmed1_3f tap1_3f 0 0 nmos_rvt nfin=2
Ntrim_p2_3f trimmed2_3f tap2_3f vdd vdd pmos_rvt nfin=2
Ntrim_n2_3f trimmed2_3f tap2_3f 0 0 nmos_rvt nfin=2
Ntrim_p3_3f trimmed3_3f tap3_3f vdd vdd pmos_rvt nfin=2
Ntrim_n3_3f trimmed3_3f tap3_3f 0 0 nmos_rvt nfin=2
Ntrim_p4_3f trimmed4_3f tap4_3f vdd vdd pmos_rvt nfin=2
Ntrim_n4_3f trimmed4_3f tap4_3f 0 0 nmos_rvt nfin=2
Ntrim_p5_3f trimmed5_3f tap5_3f vdd vdd pmos_rvt nfin=2
Ntrim_n5_3f trimmed5_3f tap5_3f 0 0 nmos_rvt nfin=2
Ntrim_p6_3f trimmed6_3f tap6_3f vdd vdd pmos_rvt nfin=2
Ntrim_n6_3f trimmed6_3f tap6_3f 0 0 nmos_rvt nfin=2
Ntrim_p7_3f trimmed7_3f tap7_3f vdd vdd pmos_rvt nfin=2
Ntrim_n7_3f trimmed7_3f tap7_3f 0 0 nmos_rvt nfin=2
Ntrim_p8_3f trimmed8_3f tap8_3f vdd vdd pmos_rvt nfin=2
Ntrim_n8_3f trimmed8_3f tap8_3f 0 0 nmos_rvt nfin=2

* band 4, slow end
Rsource_4s source ref_4s 100
Xref_4s ref_4s high in_4s copy_4s vdd 0 ref_buffer
Xline_4s in_4s tap1_4s tap2_4s tap3_4s tap4_4s tap5_4s tap6_4s tap7_4s tap8_4s fb_4s vctrl_slow icp_rest low high low low vdd 0 delay_line
Ntrim_p1_4s trimmed1_4s tap1_4s vdd vdd pmos_rvt nfin=2
Ntrim_n1_4s trimmed1_4s tap1_4s 0 0 nmos_rvt nfin=2
Ntrim_p2_4s trimmed2_4s tap2_4s vdd vdd pmos_rvt nfin=2
Ntrim_n2_4s trimmed2_4s tap2_4s 0 0 nmos_rvt nfin=2
Ntrim_p3_4s trimmed3_4s tap3_4s vdd vdd pmos_rvt nfin=2
Ntrim_n3_4s trimmed3_4s tap3_4s 0 0 nmos_rvt nfin=2
Ntrim_p4_4s trimmed4_4s tap4_4s vdd vdd pmos_rvt nfin=2
Ntrim_n4_4s trimmed4_4s tap4_4s 0 0 nmos_rvt nfin=2
Ntrim_p5_4s trimmed5_4s tap5_4s vdd vdd pmos_rvt nfin=2
Ntrim_n5_4s trimmed5_4s tap5_4s 0 0 nmos_rvt nfin=2
Ntrim_p6_4s trimmed6_4s tap6_4s vdd vdd pmos_rvt nfin=2
Ntrim_n6_4s trimmed6_4s tap6_4s 0 0 nmos_rvt nfin=2
Ntrim_p7_4s trimmed7_4s tap7_4s vdd vdd pmos_rvt nfin=2
Ntrim_n7_4s trimmed7_4s tap7_4s 0 0 nmos_rvt nfin=2
Ntrim_p8_4s trimmed8_4s tap8_4s vdd vdd pmos_rvt nfin=2
Ntrim_n8_4s trimmed8_4s tap8_4s 0 0 nmos_rvt nfin=2

* band 4, fast end
Rsource_4f source ref_4f 100
Xref_4f ref_4f high in_4f copy_4f vdd 0 ref_buffer
Xline_4f in_4f tap1_4f tap2_4f tap3_4f tap4_4f tap5_4f tap6_4f tap7_4f tap8_4f fb_4f vctrl_fast icp_rest low high low low vdd 0 delay_line
Ntrim_p1_4f trimmed1_4f tap1_4f vdd vdd pmos_rvt nfin=2
Ntrim_n1_4f trimmed1_4f tap1_4f 0 0 nmos_rvt nfin=2
Ntrim_p2_4f trimmed2_4f tap2_4f vdd vdd pmos_rvt nfin=2
Ntrim_n2_4f trimmed2_4f tap2_4f 0 0 nmos_rvt nfin=2
Ntrim_p3_4f trimmed3_4f tap3_4f vdd vdd pmos_rvt nfin=2
Ntrim_n3_4f trimmed3_4f tap3_4f 0 0 nmos_rvt nfin=2
Ntrim_p4_4f trimmed4_4f tap4_4f vdd vdd pmos_rvt nfin=2
Ntrim_n4_4f trimmed4_4f tap4_4f 0 0 nmos_rvt nfin=2
Ntrim_p5_4f trimmed5_4f tap5_4f vdd vdd pmos_rvt nfin=2
Ntrim_n5_4f trimmed5_4f tap5_4f 0 0 nmos_rvt nfin=2
Ntrim_p6_4f trimmed6_4f tap6_4f vdd vdd pmos_rvt nfin=2
Ntrim_n6_4f trimmed6_4f tap6_4f 0 0 nmos_rvt nfin=2
Ntrim_p7_4f trimmed7_4f tap7_4f vdd vdd pmos_rvt nfin=2
Ntrim_n7_4f trimmed7_4f tap7_4f 0 0 nmos_rvt nfin=2
Ntrim_p8_4f trimmed8_4f tap8_4f vdd vdd pmos_rvt nfin=2
Ntrim_n8_4f trimmed8_4f tap8_4f 0 0 nmos_rvt nfin=2

* band 5, slow end
Rsource_5s source ref_5s 100
Xref_5s ref_5s high in_5s copy_5s vdd 0 ref_buffer
Xline_5s in_5s tap1_5s tap2_5s tap3_5s tap4_5s tap5_5s tap6_5s tap7_5s tap8_5s fb_5s vctrl_slow icp_rest low high low high vdd 0 delay_line
Ntrim_p1_5s trimmed1_5s tap1_5s vdd vdd pmos_rvt nfin=2
Ntrim_n1_5s trimmed1_5s tap1_5s 0 0 nmos_rvt nfin=2
Ntrim_p2_5s trimmed2_5s tap2_5s vdd vdd pmos_rvt nfin=2
Ntrim_n2_5s trimmed2_5s tap2_5s 0 0 nmos_rvt nfin=2
Ntrim_p3_5s trimmed3_5s tap3_5s vdd vdd pmos_rvt nfin=2
Ntrim_n3_5s trimmed3_5s tap3_5s 0 0 nmos_rvt nfin=2
Ntrim_p4_5s trimmed4_5s tap4_5s vdd vdd pmos_rvt nfin=2
Ntrim_n4_5s trimmed4_5s tap4_5s 0 0 nmos_rvt nfin=2
Ntrim_p5_5s trimmed5_5s tap5_5s vdd vdd pmos_rvt nfin=2
Ntrim_n5_5s trimmed5_5s tap5_5s 0 0 nmos_rvt nfin=2
Ntrim_p6_5s trimmed6_5s tap6_5s vdd vdd pmos_rvt nfin=2
Ntrim_n6_5s trimmed6_5s tap6_5s 0 0 nmos_rvt nfin=2
Ntrim_p7_5s trimmed7_5s tap7_5s vdd vdd pmos_rvt nfin=2
Ntrim_n7_5s trimmed7_5s tap7_5s 0 0 nmos_rvt nfin=2
Ntrim_p8_5s trimmed8_5s tap8_5s vdd vdd pmos_rvt nfin=2
Ntrim_n8_5s trimmed8_5s tap8_5s 0 0 nmos_rvt nfin=2

* band 5, fast end
Rsource_5f source ref_5f 100
Xref_5f ref_5f high in_5f copy_5f vdd 0 ref_buffer
Xline_5f in_5f tap1_5f tap2_5f tap3_5f tap4_5f tap5_5f tap6_5f tap7_5f tap8_5f fb_5f vctrl_fast icp_rest low high low high vdd 0 delay_line
Ntrim_p1_5f trimmed1_5f tap1_5f vdd vdd pmos_rvt nfin=2
Ntrim_n1_5f trimmed1_5f tap1_5f 0 0 nmos_rvt nfin=2
Ntrim_p2_5f trimmed2_5f tap2_5f vdd vdd pmos_rvt nfin=2
Ntrim_n2_5f trimmed2_5f tap2_5f 0 0 nmos_rvt nfin=2
Ntrim_p3_5f trimmed3_5f tap3_5f vdd vdd pmos_rvt nfin=2
Ntrim_n3_5f trimmed3_5f tap3_5f 0 0 nmos_rvt nfin=2
Ntrim_p4_5f trimmed4_5f tap4_5f vdd vdd pmos_rvt nfin=2
Ntrim_n4_5f trimmed4_5f tap4_5f 0 0 nmos_rvt nfin=2
Ntrim_p5_5f trimmed5_5f tap5_5f vdd vdd pmos_rvt nfin=2
Ntrim_n5_5f trimmed5_5f tap5_5f 0 0 nmos_rvt nfin=2
Ntrim_p6_5f trimmed6_5f tap6_5f vdd vdd pmos_rvt nfin=2
Ntrim_n6_5f trimmed6_5f tap6_5f 0 0 nmos_rvt nfin=2
Ntrim_p7_5f trimmed7_5f tap7_5f vdd vdd pmos_rvt nfin=2
Ntrim_n7_5f trimmed7_5f tap7_5f 0 0 nmos_rvt nfin=2
Ntrim_p8_5f trimmed8_5f tap8_5f vdd vdd pmos_rvt nfin=2
Ntrim_n8_5f trimmed8_5f tap8_5f 0 0 nmos_rvt nfin=2

* band 6, slow end
Rsource_6s source ref_6s 100
Xref_6s ref_6s high in_6s copy_6s vdd 0 ref_buffer
Xline_6s in_6s tap1_6s tap2_6s tap3_6s tap4_6s tap5_6s tap6_6s tap7_6s tap8_6s fb_6s vctrl_slow icp_rest low high high low vdd 0 delay_line
Ntrim_p1_6s trimmed1_6s tap1_6s vdd vdd pmos_rvt nfin=2
Ntrim_n1_6s trimmed1_6s tap1_6s 0 0 nmos_rvt nfin=2
Ntrim_p2_6s trimmed2_6s tap2_6s vdd vdd pmos_rvt nfin=2
Ntrim_n2_6s trimmed2_6s tap2_6s 0 0 nmos_rvt nfin=2
Ntrim_p3_6s trimmed3_6s tap3_6s vdd vdd pmos_rvt nfin=2
Ntrim_n3_6s trimmed3_6s tap3_6s 0 0 nmos_rvt nfin=2
Ntrim_p4_6s trimmed4_6s tap4_6s vdd vdd pmos_rvt nfin=2
Ntrim_n4_6s trimmed4_6s tap4_6s 0 0 nmos_rvt nfin=2
Ntrim_p5_6s trimmed5_6s tap5_6s vdd vdd pmos_rvt nfin=2
Ntrim_n5_6s trimmed5_6s tap5_6s 0 0 nmos_rvt nfin=2
Ntrim_p6_6s trimmed6_6s tap6_6s vdd vdd pmos_rvt nfin=2
Ntrim_n6_6s trimmed6_6s tap6_6s 0 0 nmos_rvt nfin=2
Ntrim_p7_6s trimmed7_6s tap7_6s vdd vdd pmos_rvt nfin=2
Ntrim_n7_6s trimmed7_6s tap7_6s 0 0 nmos_rvt nfin=2
Ntrim_p8_6s trimmed8_6s tap8_6s vdd vdd pmos_rvt nfin=2
Ntrim_n8_6s trimmed8_6s tap8_6s 0 0 nmos_rvt nfin=2

* band 6, fast end
Rsource_6f source ref_6f 100
Xref_6f ref_6f high in_6f copy_6f vdd 0 ref_buffer
Xline_6f in_6f tap1_6f tap2_6f tap3_6f tap4_6f tap5_6f tap6_6f tap7_6f tap8_6f fb_6f vctrl_fast icp_rest low high high low vdd 0 delay_line
Ntrim_p1_6f trimmed1_6f tap1_6f vdd vdd pmos_rvt nfin=2
Ntrim_n1_6f trimmed1_6f tap1_6f 0 0 nmos_rvt nfin=2
Ntrim_p2_6f trimmed2_6f tap2_6f vdd vdd pmos_rvt nfin=2
Ntrim_n2_6f trimmed2_6f tap2_6f 0 0 nmos_rvt nfin=2
Ntrim_p3_6f trimmed3_6f tap3_6f vdd vdd pmos_rvt nfin=2
Ntrim_n3_6f trimmed3_6f tap3_6f 0 0 nmos_rvt nfin=2
Ntrim_p4_6f trimmed4_6f tap4_6f vdd vdd pmos_rvt nfin=2
Ntrim_n4_6f trimmed4_6f tap4_6f 0 0 nmos_rvt nfin=2
Ntrim_p5_6f trimmed5_6f tap5_6f vdd vdd pmos_rvt nfin=2
Ntrim_n5_6f trimmed5_6f tap5_6f 0 0 nmos_rvt nfin=2
Ntrim_p6_6f trimmed6_6f tap6_6f vdd vdd pmos_rvt nfin=2
Ntrim_n6_6f trimmed6_6f tap6_6f 0 0 nmos_rvt nfin=2
Ntrim_p7_6f trimmed7_6f tap7_6f vdd vdd pmos_rvt nfin=2
Ntrim_n7_6f trimmed7_6f tap7_6f 0 0 nmos_rvt nfin=2
Ntrim_p8_6f trimmed8_6f tap8_6f vdd vdd pmos_rvt nfin=2
Ntrim_n8_6f trimmed8_6f tap8_6f 0 0 nmos_rvt nfin=2

* band 7, slow end
Rsource_7s source ref_7s 100
Xref_7s ref_7s high in_7s copy_7s vdd 0 ref_buffer
Xline_7s in_7s tap1_7s tap2_7s tap3_7s tap4_7s tap5_7s tap6_7s tap7_7s tap8_7s fb_7s vctrl_slow icp_rest low high high high vdd 0 delay_line
Ntrim_p1_7s trimmed1_7s tap1_7s vdd vdd pmos_rvt nfin=2
Ntrim_n1_7s trimmed1_7s tap1_7s 0 0 nmos_rvt nfin=2
Ntrim_p2_7s trimmed2_7s tap2_7s vdd vdd pmos_rvt nfin=2
Ntrim_n2_7s trimmed2_7s tap2_7s 0 0 nmos_rvt nfin=2
Ntrim_p3_7s trimmed3_7s tap3_7s vdd vdd pmos_rvt nfin=2
Ntrim_n3_7s trimmed3_7s tap3_7s 0 0 nmos_rvt nfin=2
Ntrim_p4_7s trimmed4_7s tap4_7s vdd vdd pmos_rvt nfin=2
Ntrim_n4_7s trimmed4_7s tap4_7s 0 0 nmos_rvt nfin=2
Ntrim_p5_7s trimmed5_7s tap5_7s vdd vdd pmos_rvt nfin=2
Ntrim_n5_7s trimmed5_7s tap5_7s 0 0 nmos_rvt nfin=2
Ntrim_p6_7s trimmed6_7s tap6_7s vdd vdd pmos_rvt nfin=2
Ntrim_n6_7s trimmed6_7s tap6_7s 0 0 nmos_rvt nfin=2
Ntrim_p7_7s trimmed7_7s tap7_7s vdd vdd pmos_rvt nfin=2
Ntrim_n7_7s trimmed7_7s tap7_7s 0 0 nmos_rvt nfin=2
Ntrim_p8_7s trimmed8_7s tap8_7s vdd vdd pmos_rvt nfin=2
Ntrim_n8_7s trimmed8_7s tap8_7s 0 0 nmos_rvt nfin=2

* band 7, fast end
Rsource_7f source ref_7f 100
Xref_7f ref_7f high in_7f copy_7f vdd 0 ref_buffer
Xline_7f in_7f tap1_7f tap2_7f tap3_7f tap4_7f tap5_7f tap6_7f tap7_7f tap8_7f fb_7f vctrl_fast icp_rest low high high high vdd 0 delay_line
Ntrim_p1_7f trimmed1_7f tap1_7f vdd vdd pmos_rvt nfin=2
Ntrim_n1_7f trimmed1_7f tap1_7f 0 0 nmos_rvt nfin=2
Ntrim_p2_7f trimmed2_7f tap2_7f vdd vdd pmos_rvt nfin=2
Ntrim_n2_7f trimmed2_7f tap2_7f 0 0 nmos_rvt nfin=2
Ntrim_p3_7f trimmed3_7f tap3_7f vdd vdd pmos_rvt nfin=2
Ntrim_n3_7f trimmed3_7f tap3_7f 0 0 nmos_rvt nfin=2
Ntrim_p4_7f trimmed4_7f tap4_7f vdd vdd pmos_rvt nfin=2
Ntrim_n4_7f trimmed4_7f tap4_7f 0 0 nmos_rvt nfin=2
Ntrim_p5_7f trimmed5_7f tap5_7f vdd vdd pmos_rvt nfin=2
Ntrim_n5_7f trimmed5_7f tap5_7f 0 0 nmos_rvt nfin=2
Ntrim_p6_7f trimmed6_7f tap6_7f vdd vdd pmos_rvt nfin=2
Ntrim_n6_7f trimmed6_7f tap6_7f 0 0 nmos_rvt nfin=2
Ntrim_p7_7f trimmed7_7f tap7_7f vdd vdd pmos_rvt nfin=2
Ntrim_n7_7f trimmed7_7f tap7_7f 0 0 nmos_rvt nfin=2
Ntrim_p8_7f trimmed8_7f tap8_7f vdd vdd pmos_rvt nfin=2
Ntrim_n8_7f trimmed8_7f tap8_7f 0 0 nmos_rvt nfin=2

* band 8, slow end
Rsource_8s source ref_8s 100
Xref_8s ref_8s high in_8s copy_8s vdd 0 ref_buffer
Xline_8s in_8s tap1_8s tap2_8s tap3_8s tap4_8s tap5_8s tap6_8s tap7_8s tap8_8s fb_8s vctrl_slow icp_rest high low low low vdd 0 delay_line
Ntrim_p1_8s trimmed1_8s tap1_8s vdd vdd pmos_rvt nfin=2
Ntrim_n1_8s trimmed1_8s tap1_8s 0 0 nmos_rvt nfin=2
Ntrim_p2_8s trimmed2_8s tap2_8s vdd vdd pmos_rvt nfin=2
Ntrim_n2_8s trimmed2_8s tap2_8s 0 0 nmos_rvt nfin=2
Ntrim_p3_8s trimmed3_8s tap3_8s vdd vdd pmos_rvt nfin=2
Ntrim_n3_8s trimmed3_8s tap3_8s 0 0 nmos_rvt nfin=2
Ntrim_p4_8s trimmed4_8s tap4_8s vdd vdd pmos_rvt nfin=2
Ntrim_n4_8s trimmed4_8s tap4_8s 0 0 nmos_rvt nfin=2
Ntrim_p5_8s trimmed5_8s tap5_8s vdd vdd pmos_rvt nfin=2
Ntrim_n5_8s trimmed5_8s tap5_8s 0 0 nmos_rvt nfin=2
Ntrim_p6_8s trimmed6_8s tap6_8s vdd vdd pmos_rvt nfin=2
Ntrim_n6_8s trimmed6_8s tap6_8s 0 0 nmos_rvt nfin=2
Ntrim_p7_8s trimmed7_8s tap7_8s vdd vdd pmos_rvt nfin=2
Ntrim_n7_8s trimmed7_8s tap7_8s 0 0 nmos_rvt nfin=2
Ntrim_p8_8s trimmed8_8s tap8_8s vdd vdd pmos_rvt nfin=2
Ntrim_n8_8s trimmed8_8s tap8_8s 0 0 nmos_rvt nfin=2

* band 8, fast end
Rsource_8f source ref_8f 100
Xref_8f ref_8f high in_8f copy_8f vdd 0 ref_buffer
Xline_8f in_8f tap1_8f tap2_8f tap3_8f tap4_8f tap5_8f tap6_8f tap7_8f tap8_8f fb_8f vctrl_fast icp_rest high low low low vdd 0 delay_line
Ntrim_p1_8f trimmed1_8f tap1_8f vdd vdd pmos_rvt nfin=2
Ntrim_n1_8f trimmed1_8f tap1_8f 0 0 nmos_rvt nfin=2
Ntrim_p2_8f trimmed2_8f tap2_8f vdd vdd pmos_rvt nfin=2
Ntrim_n2_8f trimmed2_8f tap2_8f 0 0 nmos_rvt nfin=2
Ntrim_p3_8f trimmed3_8f tap3_8f vdd vdd pmos_rvt nfin=2
Ntrim_n3_8f trimmed3_8f tap3_8f 0 0 nmos_rvt nfin=2
Ntrim_p4_8f trimmed4_8f tap4_8f vdd vdd pmos_rvt nfin=2
Ntrim_n4_8f trimmed4_8f tap4_8f 0 0 nmos_rvt nfin=2
Ntrim_p5_8f trimmed5_8f tap5_8f vdd vdd pmos_rvt nfin=2
Ntrim_n5_8f trimmed5_8f tap5_8f 0 0 nmos_rvt nfin=2
Ntrim_p6_8f trimmed6_8f tap6_8f vdd vdd pmos_rvt nfin=2
Ntrim_n6_8f trimmed6_8f tap6_8f 0 0 nmos_rvt nfin=2
Ntrim_p7_8f trimmed7_8f tap7_8f vdd vdd pmos_rvt nfin=2
Ntrim_n7_8f trimmed7_8f tap7_8f 0 0 nmos_rvt nfin=2
Ntrim_p8_8f trimmed8_8f tap8_8f vdd vdd pmos_rvt nfin=2
Ntrim_n8_8f trimmed8_8f tap8_8f 0 0 nmos_rvt nfin=2

* band 9, slow end
Rsource_9s source ref_9s 100
Xref_9s ref_9s high in_9s copy_9s vdd 0 ref_buffer
Xline_9s in_9s tap1_9s tap2_9s tap3_9s tap4_9s tap5_9s tap6_9s tap7_9s tap8_9s fb_9s vctrl_slow icp_rest high low low high vdd 0 delay_line
Ntrim_p1_9s trimmed1_9s tap1_9s vdd vdd pmos_rvt nfin=2
Ntrim_n1_9s trimmed1_9s tap1_9s 0 0 nmos_rvt nfin=2
Ntrim_p2_9s trimmed2_9s tap2_9s vdd vdd pmos_rvt nfin=2
Ntrim_n2_9s trimmed2_9s tap2_9s 0 0 nmos_rvt nfin=2
Ntrim_p3_9s trimmed3_9s tap3_9s vdd vdd pmos_rvt nfin=2
Ntrim_n3_9s trimmed3_9s tap3_9s 0 0 nmos_rvt nfin=2
Ntrim_p4_9s trimmed4_9s tap4_9s vdd vdd pmos_rvt nfin=2
Ntrim_n4_9s trimmed4_9s tap4_9s 0 0 nmos_rvt nfin=2
Ntrim_p5_9s trimmed5_9s tap5_9s vdd vdd pmos_rvt nfin=2
Ntrim_n5_9s trimmed5_9s tap5_9s 0 0 nmos_rvt nfin=2
Ntrim_p6_9s trimmed6_9s tap6_9s vdd vdd pmos_rvt nfin=2
Ntrim_n6_9s trimmed6_9s tap6_9s 0 0 nmos_rvt nfin=2
Ntrim_p7_9s trimmed7_9s tap7_9s vdd vdd pmos_rvt nfin=2
Ntrim_n7_9s trimmed7_9s tap7_9s 0 0 nmos_rvt nfin=2
Ntrim_p8_9s trimmed8_9s tap8_9s vdd vdd pmos_rvt nfin=2
Ntrim_n8_9s trimmed8_9s tap8_9s 0 0 nmos_rvt nfin=2

* band 9, fast end
Rsource_9f source ref_9f 100
Xref_9f ref_9f high in_9f copy_9f vdd 0 ref_buffer
Xline_9f in_9f tap1_9f tap2_9f tap3_9f tap4_9f tap5_9f tap6_9f tap7_9f tap8_9f fb_9f vctrl_fast icp_rest high low low high vdd 0 delay_line
Ntrim_p1_9f trimmed1_9f tap1_9f vdd vdd pmos_rvt nfin=2
Ntrim_n1_9f trimmed1_9f tap1_9f 0 0 nmos_rvt nfin=2
Ntrim_p2_9f trimmed2_9f tap2_9f vdd vdd pmos_rvt nfin=2
Ntrim_n2_9f trimmed2_9f tap2_9f 0 0 nmos_rvt nfin=2
Ntrim_p3_9f trimmed3_9f tap3_9f vdd vdd pmos_rvt nfin=2
Ntrim_n3_9f trimmed3_9f tap3_9f 0 0 nmos_rvt nfin=2
Ntrim_p4_9f trimmed4_9f tap4_9f vdd vdd pmos_rvt nfin=2
Ntrim_n4_9f trimmed4_9f tap4_9f 0 0 nmos_rvt nfin=2
Ntrim_p5_9f trimmed5_9f tap5_9f vdd vdd pmos_rvt nfin=2
Ntrim_n5_9f trimmed5_9f tap5_9f 0 0 nmos_rvt nfin=2
Ntrim_p6_9f trimmed6_9f tap6_9f vdd vdd pmos_rvt nfin=2
Ntrim_n6_9f trimmed6_9f tap6_9f 0 0 nmos_rvt nfin=2
Ntrim_p7_9f trimmed7_9f tap7_9f vdd vdd pmos_rvt nfin=2
Ntrim_n7_9f trimmed7_9f tap7_9f 0 0 nmos_rvt nfin=2
Ntrim_p8_9f trimmed8_9f tap8_9f vdd vdd pmos_rvt nfin=2
Ntrim_n8_9f trimmed8_9f tap8_9f 0 0 nmos_rvt nfin=2

* band 10, slow end
Rsource_10s source ref_10s 100
Xref_10s ref_10s high in_10s copy_10s vdd 0 ref_buffer
Xline_10s in_10s tap1_10s tap2_10s tap3_10s tap4_10s tap5_10s tap6_10s tap7_10s tap8_10s fb_10s vctrl_slow icp_rest high low high low vdd 0 delay_line
Ntrim_p1_10s trimmed1_10s tap1_10s vdd vdd pmos_rvt nfin=2
Ntrim_n1_10s trimmed1_10s tap1_10s 0 0 nmos_rvt nfin=2
Ntrim_p2_10s trimmed2_10s tap2_10s vdd vdd pmos_rvt nfin=2
Ntrim_n2_10s trimmed2_10s tap2_10s 0 0 nmos_rvt nfin=2
Ntrim_p3_10s trimmed3_10s tap3_10s vdd vdd pmos_rvt nfin=2
Ntrim_n3_10s trimmed3_10s tap3_10s 0 0 nmos_rvt nfin=2
Ntrim_p4_10s trimmed4_10s tap4_10s vdd vdd pmos_rvt nfin=2
Ntrim_n4_10s trimmed4_10s tap4_10s 0 0 nmos_rvt nfin=2
Ntrim_p5_10s trimmed5_10s tap5_10s vdd vdd pmos_rvt nfin=2
Ntrim_n5_10s trimmed5_10s tap5_10s 0 0 nmos_rvt nfin=2
Ntrim_p6_10s trimmed6_10s tap6_10s vdd vdd pmos_rvt nfin=2
Ntrim_n6_10s trimmed6_10s tap6_10s 0 0 nmos_rvt nfin=2
Ntrim_p7_10s trimmed7_10s tap7_10s vdd vdd pmos_rvt nfin=2
Ntrim_n7_10s trimmed7_10s tap7_10s 0 0 nmos_rvt nfin=2
Ntrim_p8_10s trimmed8_10s tap8_10s vdd vdd pmos_rvt nfin=2
Ntrim_n8_10s trimmed8_10s tap8_10s 0 0 nmos_rvt nfin=2

* band 10, fast end
Rsource_10f source ref_10f 100
Xref_10f ref_10f high in_10f copy_10f vdd 0 ref_buffer
Xline_10f in_10f tap1_10f tap2_10f tap3_10f tap4_10f tap5_10f tap6_10f tap7_10f tap8_10f fb_10f vctrl_fast icp_rest high low high low vdd 0 delay_line
Ntrim_p1_10f trimmed1_10f tap1_10f vdd vdd pmos_rvt nfin=2
Ntrim_n1_10f trimmed1_10f tap1_10f 0 0 nmos_rvt nfin=2
Ntrim_p2_10f trimmed2_10f tap2_10f vdd vdd pmos_rvt nfin=2
Ntrim_n2_10f trimmed2_10f tap2_10f 0 0 nmos_rvt nfin=2
Ntrim_p3_10f trimmed3_10f tap3_10f vdd vdd pmos_rvt nfin=2
Ntrim_n3_10f trimmed3_10f tap3_10f 0 0 nmos_rvt nfin=2
Ntrim_p4_10f trimmed4_10f tap4_10f vdd vdd pmos_rvt nfin=2
Ntrim_n4_10f trimmed4_10f tap4_10f 0 0 nmos_rvt nfin=2
Ntrim_p5_10f trimmed5_10f tap5_10f vdd vdd pmos_rvt nfin=2
Ntrim_n5_10f trimmed5_10f tap5_10f 0 0 nmos_rvt nfin=2
Ntrim_p6_10f trimmed6_10f tap6_10f vdd vdd pmos_rvt nfin=2
Ntrim_n6_10f trimmed6_10f tap6_10f 0 0 nmos_rvt nfin=2
Ntrim_p7_10f trimmed7_10f tap7_10f vdd vdd pmos_rvt nfin=2
Ntrim_n7_10f trimmed7_10f tap7_10f 0 0 nmos_rvt nfin=2
Ntrim_p8_10f trimmed8_10f tap8_10f vdd vdd pmos_rvt nfin=2
Ntrim_n8_10f trimmed8_10f tap8_10f 0 0 nmos_rvt nfin=2

* band 11, slow end
Rsource_11s source ref_11s 100
Xref_11s ref_11s high in_11s copy_11s vdd 0 ref_buffer
Xline_11s in_11s tap1_11s tap2_11s tap3_11s tap4_11s tap5_11s tap6_11s tap7_11s tap8_11s fb_11s vctrl_slow icp_rest high low high high vdd 0 delay_line
Ntrim_p1_11s trimmed1_11s tap1_11s vdd vdd pmos_rvt nfin=2
Ntrim_n1_11s trimmed1_11s tap1_11s 0 0 nmos_rvt nfin=2
Ntrim_p2_11s trimmed2_11s tap2_11s vdd vdd pmos_rvt nfin=2
Ntrim_n2_11s trimmed2_11s tap2_11s 0 0 nmos_rvt nfin=2
Ntrim_p3_11s trimmed3_11s tap3_11s vdd vdd pmos_rvt nfin=2
Ntrim_n3_11s trimmed3_11s tap3_11s 0 0 nmos_rvt nfin=2
Ntrim_p4_11s trimmed4_11s tap4_11s vdd vdd pmos_rvt nfin=2
Ntrim_n4_11s trimmed4_11s tap4_11s 0 0 nmos_rvt nfin=2
Ntrim_p5_11s trimmed5_11s tap5_11s vdd vdd pmos_rvt nfin=2
Ntrim_n5_11s trimmed5_11s tap5_11s 0 0 nmos_rvt nfin=2
Ntrim_p6_11s trimmed6_11s tap6_11s vdd vdd pmos_rvt nfin=2
Ntrim_n6_11s trimmed6_11s tap6_11s 0 0 nmos_rvt nfin=2
Ntrim_p7_11s trimmed7_11s tap7_11s vdd vdd pmos_rvt nfin=2
Ntrim_n7_11s trimmed7_11s tap7_11s 0 0 nmos_rvt nfin=2
Ntrim_p8_11s trimmed8_11s tap8_11s vdd vdd pmos_rvt nfin=2
Ntrim_n8_11s trimmed8_11s tap8_11s 0 0 nmos_rvt nfin=2

* band 11, fast end
Rsource_11f source ref_11f 100
Xref_11f ref_11f high in_11f copy_11f vdd 0 ref_buffer
Xline_11f in_11f tap1_11f tap2_11f tap3_11f tap4_11f tap5_11f tap6_11f tap7_11f tap8_11f fb_11f vctrl_fast icp_rest high low high high vdd 0 delay_line
Ntrim_p1_11f trimmed1_11f tap1_11f vdd vdd pmos_rvt nfin=2
Ntrim_n1_11f trimmed1_11f tap1_11f 0 0 nmos_rvt nfin=2
Ntrim_p2_11f trimmed2_11f tap2_11f vdd vdd pmos_rvt nfin=2
Ntrim_n2_11f trimmed2_11f tap2_11f 0 0 nmos_rvt nfin=2
Ntrim_p3_11f trimmed3_11f tap3_11f vdd vdd pmos_rvt nfin=2
Ntrim_n3_11f trimmed3_11f tap3_11f 0 0 nmos_rvt nfin=2
Ntrim_p4_11f trimmed4_11f tap4_11f vdd vdd pmos_rvt nfin=2
Ntrim_n4_11f trimmed4_11f tap4_11f 0 0 nmos_rvt nfin=2
Ntrim_p5_11f trimmed5_11f tap5_11f vdd vdd pmos_rvt nfin=2
Ntrim_n5_11f trimmed5_11f tap5_11f 0 0 nmos_rvt nfin=2
Ntrim_p6_11f trimmed6_11f tap6_11f vdd vdd pmos_rvt nfin=2
Ntrim_n6_11f trimmed6_11f tap6_11f 0 0 nmos_rvt nfin=2
Ntrim_p7_11f trimmed7_11f tap7_11f vdd vdd pmos_rvt nfin=2
Ntrim_n7_11f trimmed7_11f tap7_11f 0 0 nmos_rvt nfin=2
Ntrim_p8_11f trimmed8_11f tap8_11f vdd vdd pmos_rvt nfin=2
Ntrim_n8_11f trimmed8_11f tap8_11f 0 0 nmos_rvt nfin=2

* band 12, slow end
Rsource_12s source ref_12s 100
Xref_12s ref_12s high in_12s copy_12s vdd 0 ref_buffer
Xline_12s in_12s tap1_12s tap2_12s tap3_12s tap4_12s tap5_12s tap6_12s tap7_12s tap8_12s fb_12s vctrl_slow icp_rest high high low low vdd 0 delay_line
Ntrim_p1_12s trimmed1_12s tap1_12s vdd vdd pmos_rvt nfin=2
Ntrim_n1_12s trimmed1_12s tap1_12s 0 0 nmos_rvt nfin=2
Ntrim_p2_12s trimmed2_12s tap2_12s vdd vdd pmos_rvt nfin=2
Ntrim_n2_12s trimmed2_12s tap2_12s 0 0 nmos_rvt nfin=2
Ntrim_p3_12s trimmed3_12s tap3_12s vdd vdd pmos_rvt nfin=2
Ntrim_n3_12s trimmed3_12s tap3_12s 0 0 nmos_rvt nfin=2
Ntrim_p4_12s trimmed4_12s tap4_12s vdd vdd pmos_rvt nfin=2
Ntrim_n4_12s trimmed4_12s tap4_12s 0 0 nmos_rvt nfin=2
Ntrim_p5_12s trimmed5_12s tap5_12s vdd vdd pmos_rvt nfin=2
Ntrim_n5_12s trimmed5_12s tap5_12s 0 0 nmos_rvt nfin=2
Ntrim_p6_12s trimmed6_12s tap6_12s vdd vdd pmos_rvt nfin=2
Ntrim_n6_12s trimmed6_12s tap6_12s 0 0 nmos_rvt nfin=2
Ntrim_p7_12s trimmed7_12s tap7_12s vdd vdd pmos_rvt nfin=2
Ntrim_n7_12s trimmed7_12s tap7_12s 0 0 nmos_rvt nfin=2
Ntrim_p8_12s trimmed8_12s tap8_12s vdd vdd pmos_rvt nfin=2
Ntrim_n8_12s trimmed8_12s tap8_12s 0 0 nmos_rvt nfin=2

* band 12, fast end
Rsource_12f source ref_12f 100
Xref_12f ref_12f high in_12f copy_12f vdd 0 ref_buffer
Xline_12f in_12f tap1_12f tap2_12f tap3_12f tap4_12f tap5_12f tap6_12f tap7_12f tap8_12f fb_12f vctrl_fast icp_rest high high low low vdd 0 delay_line
Ntrim_p1_12f trimmed1_12f tap1_12f vdd vdd pmos_rvt nfin=2
Ntrim_n1_12f trimmed1_12f tap1_12f 0 0 nmos_rvt nfin=2
Ntrim_p2_12f trimmed2_12f tap2_12f vdd vdd pmos_rvt nfin=2
Ntrim_n2_12f trimmed2_12f tap2_12f 0 0 nmos_rvt nfin=2
Ntrim_p3_12f trimmed3_12f tap3_12f vdd vdd pmos_rvt nfin=2
Ntrim_n3_12f trimmed3_12f tap3_12f 0 0 nmos_rvt nfin=2
Ntrim_p4_12f trimmed4_12f tap4_12f vdd vdd pmos_rvt nfin=2
Ntrim_n4_12f trimmed4_12f tap4_12f 0 0 nmos_rvt nfin=2
Ntrim_p5_12f trimmed5_12f tap5_12f vdd vdd pmos_rvt nfin=2
Ntrim_n5_12f trimmed5_12f tap5_12f 0 0 nmos_rvt nfin=2
Ntrim_p6_12f trimmed6_12f tap6_12f vdd vdd pmos_rvt nfin=2
Ntrim_n6_12f trimmed6_12f tap6_12f 0 0 nmos_rvt nfin=2
Ntrim_p7_12f trimmed7_12f tap7_12f vdd vdd pmos_rvt nfin=2
Ntrim_n7_12f trimmed7_12f tap7_12f 0 0 nmos_rvt nfin=2
Ntrim_p8_12f trimmed8_12f tap8_12f vdd vdd pmos_rvt nfin=2
Ntrim_n8_12f trimmed8_12f tap8_12f 0 0 nmos_rvt nfin=2

* band 13, slow end
Rsource_13s source ref_13s 100
Xref_13s ref_13s high in_13s copy_13s vdd 0 ref_buffer
Xline_13s in_13s tap1_13s tap2_13s tap3_13s tap4_13s tap5_13s tap6_13s tap7_13s tap8_13s fb_13s vctrl_slow icp_rest high high low high vdd 0 delay_line
Ntrim_p1_13s trimmed1_13s tap1_13s vdd vdd pmos_rvt nfin=2
Ntrim_n1_13s trimmed1_13s tap1_13s 0 0 nmos_rvt nfin=2
Ntrim_p2_13s trimmed2_13s tap2_13s vdd vdd pmos_rvt nfin=2
Ntrim_n2_13s trimmed2_13s tap2_13s 0 0 nmos_rvt nfin=2
Ntrim_p3_13s trimmed3_13s tap3_13s vdd vdd pmos_rvt nfin=2
Ntrim_n3_13s trimmed3_13s tap3_13s 0 0 nmos_rvt nfin=2
Ntrim_p4_13s trimmed4_13s tap4_13s vdd vdd pmos_rvt nfin=2
Ntrim_n4_13s trimmed4_13s tap4_13s 0 0 nmos_rvt nfin=2
Ntrim_p5_13s trimmed5_13s tap5_13s vdd vdd pmos_rvt nfin=2
Ntrim_n5_13s trimmed5_13s tap5_13s 0 0 nmos_rvt nfin=2
Ntrim_p6_13s trimmed6_13s tap6_13s vdd vdd pmos_rvt nfin=2
Ntrim_n6_13s trimmed6_13s tap6_13s 0 0 nmos_rvt nfin=2
Ntrim_p7_13s trimmed7_13s tap7_13s vdd vdd pmos_rvt nfin=2
Ntrim_n7_13s trimmed7_13s tap7_13s 0 0 nmos_rvt nfin=2
Ntrim_p8_13s trimmed8_13s tap8_13s vdd vdd pmos_rvt nfin=2
Ntrim_n8_13s trimmed8_13s tap8_13s 0 0 nmos_rvt nfin=2

* band 13, fast end
Rsource_13f source ref_13f 100
Xref_13f ref_13f high in_13f copy_13f vdd 0 ref_buffer
Xline_13f in_13f tap1_13f tap2_13f tap3_13f tap4_13f tap5_13f tap6_13f tap7_13f tap8_13f fb_13f vctrl_fast icp_rest high high low high vdd 0 delay_line
Ntrim_p1_13f trimmed1_13f tap1_13f vdd vdd pmos_rvt nfin=2
Ntrim_n1_13f trimmed1_13f tap1_13f 0 0 nmos_rvt nfin=2
Ntrim_p2_13f trimmed2_13f tap2_13f vdd vdd pmos_rvt nfin=2
Ntrim_n2_13f trimmed2_13f tap2_13f 0 0 nmos_rvt nfin=2
Ntrim_p3_13f trimmed3_13f tap3_13f vdd vdd pmos_rvt nfin=2
Ntrim_n3_13f trimmed3_13f tap3_13f 0 0 nmos_rvt nfin=2
Ntrim_p4_13f trimmed4_13f tap4_13f vdd vdd pmos_rvt nfin=2
Ntrim_n4_13f trimmed4_13f tap4_13f 0 0 nmos_rvt nfin=2
Ntrim_p5_13f trimmed5_13f tap5_13f vdd vdd pmos_rvt nfin=2
Ntrim_n5_13f trimmed5_13f tap5_13f 0 0 nmos_rvt nfin=2
Ntrim_p6_13f trimmed6_13f tap6_13f vdd vdd pmos_rvt nfin=2
Ntrim_n6_13f trimmed6_13f tap6_13f 0 0 nmos_rvt nfin=2
Ntrim_p7_13f trimmed7_13f tap7_13f vdd vdd pmos_rvt nfin=2
Ntrim_n7_13f trimmed7_13f tap7_13f 0 0 nmos_rvt nfin=2
Ntrim_p8_13f trimmed8_13f tap8_13f vdd vdd pmos_rvt nfin=2
Ntrim_n8_13f trimmed8_13f tap8_13f 0 0 nmos_rvt nfin=2

* band 14, slow end
Rsource_14s source ref_14s 100
Xref_14s ref_14s high in_14s copy_14s vdd 0 ref_buffer
Xline_14s in_14s tap1_14s tap2_14s tap3_14s tap4_14s tap5_14s tap6_14s tap7_14s tap8_14s fb_14s vctrl_slow icp_rest high high high low vdd 0 delay_line
Ntrim_p1_14s trimmed1_14s tap1_14s vdd vdd pmos_rvt nfin=2
Ntrim_n1_14s trimmed1_14s tap1_14s 0 0 nmos_rvt nfin=2
Ntrim_p2_14s trimmed2_14s tap2_14s vdd vdd pmos_rvt nfin=2
Ntrim_n2_14s trimmed2_14s tap2_14s 0 0 nmos_rvt nfin=2
Ntrim_p3_14s trimmed3_14s tap3_14s vdd vdd pmos_rvt nfin=2
Ntrim_n3_14s trimmed3_14s tap3_14s 0 0 nmos_rvt nfin=2
Ntrim_p4_14s trimmed4_14s tap4_14s vdd vdd pmos_rvt nfin=2
Ntrim_n4_14s trimmed4_14s tap4_14s 0 0 nmos_rvt nfin=2
Ntrim_p5_14s trimmed5_14s tap5_14s vdd vdd pmos_rvt nfin=2
Ntrim_n5_14s trimmed5_14s tap5_14s 0 0 nmos_rvt nfin=2
Ntrim_p6_14s trimmed6_14s tap6_14s vdd vdd pmos_rvt nfin=2
Ntrim_n6_14s trimmed6_14s tap6_14s 0 0 nmos_rvt nfin=2
Ntrim_p7_14s trimmed7_14s tap7_14s vdd vdd pmos_rvt nfin=2
Ntrim_n7_14s trimmed7_14s tap7_14s 0 0 nmos_rvt nfin=2
Ntrim_p8_14s trimmed8_14s tap8_14s vdd vdd pmos_rvt nfin=2
Ntrim_n8_14s trimmed8_14s tap8_14s 0 0 nmos_rvt nfin=2

* band 14, fast end
Rsource_14f source ref_14f 100
Xref_14f ref_14f high in_14f copy_14f vdd 0 ref_buffer
Xline_14f in_14f tap1_14f tap2_14f tap3_14f tap4_14f tap5_14f tap6_14f tap7_14f tap8_14f fb_14f vctrl_fast icp_rest high high high low vdd 0 delay_line
Ntrim_p1_14f trimmed1_14f tap1_14f vdd vdd pmos_rvt nfin=2
Ntrim_n1_14f trimmed1_14f tap1_14f 0 0 nmos_rvt nfin=2
Ntrim_p2_14f trimmed2_14f tap2_14f vdd vdd pmos_rvt nfin=2
Ntrim_n2_14f trimmed2_14f tap2_14f 0 0 nmos_rvt nfin=2
Ntrim_p3_14f trimmed3_14f tap3_14f vdd vdd pmos_rvt nfin=2
Ntrim_n3_14f trimmed3_14f tap3_14f 0 0 nmos_rvt nfin=2
Ntrim_p4_14f trimmed4_14f tap4_14f vdd vdd pmos_rvt nfin=2
Ntrim_n4_14f trimmed4_14f tap4_14f 0 0 nmos_rvt nfin=2
Ntrim_p5_14f trimmed5_14f tap5_14f vdd vdd pmos_rvt nfin=2
Ntrim_n5_14f trimmed5_14f tap5_14f 0 0 nmos_rvt nfin=2
Ntrim_p6_14f trimmed6_14f tap6_14f vdd vdd pmos_rvt nfin=2
Ntrim_n6_14f trimmed6_14f tap6_14f 0 0 nmos_rvt nfin=2
Ntrim_p7_14f trimmed7_14f tap7_14f vdd vdd pmos_rvt nfin=2
Ntrim_n7_14f trimmed7_14f tap7_14f 0 0 nmos_rvt nfin=2
Ntrim_p8_14f trimmed8_14f tap8_14f vdd vdd pmos_rvt nfin=2
Ntrim_n8_14f trimmed8_14f tap8_14f 0 0 nmos_rvt nfin=2

* band 15, slow end
Rsource_15s source ref_15s 100
Xref_15s ref_15s high in_15s copy_15s vdd 0 ref_buffer
Xline_15s in_15s tap1_15s tap2_15s tap3_15s tap4_15s tap5_15s tap6_15s tap7_15s tap8_15s fb_15s vctrl_slow icp_rest high high high high vdd 0 delay_line
Ntrim_p1_15s trimmed1_15s tap1_15s vdd vdd pmos_rvt nfin=2
Ntrim_n1_15s trimmed1_15s tap1_15s 0 0 nmos_rvt nfin=2
Ntrim_p2_15s trimmed2_15s tap2_15s vdd vdd pmos_rvt nfin=2
Ntrim_n2_15s trimmed2_15s tap2_15s 0 0 nmos_rvt nfin=2
Ntrim_p3_15s trimmed3_15s tap3_15s vdd vdd pmos_rvt nfin=2
Ntrim_n3_15s trimmed3_15s tap3_15s 0 0 nmos_rvt nfin=2
Ntrim_p4_15s trimmed4_15s tap4_15s vdd vdd pmos_rvt nfin=2
Ntrim_n4_15s trimmed4_15s tap4_15s 0 0 nmos_rvt nfin=2
Ntrim_p5_15s trimmed5_15s tap5_15s vdd vdd pmos_rvt nfin=2
Ntrim_n5_15s trimmed5_15s tap5_15s 0 0 nmos_rvt nfin=2
Ntrim_p6_15s trimmed6_15s tap6_15s vdd vdd pmos_rvt nfin=2
Ntrim_n6_15s trimmed6_15s tap6_15s 0 0 nmos_rvt nfin=2
Ntrim_p7_15s trimmed7_15s tap7_15s vdd vdd pmos_rvt nfin=2
Ntrim_n7_15s trimmed7_15s tap7_15s 0 0 nmos_rvt nfin=2
Ntrim_p8_15s trimmed8_15s tap8_15s vdd vdd pmos_rvt nfin=2
Ntrim_n8_15s trimmed8_15s tap8_15s 0 0 nmos_rvt nfin=2

* band 15, fast end
Rsource_15f source ref_15f 100
Xref_15f ref_15f high in_15f copy_15f vdd 0 ref_buffer
Xline_15f in_15f tap1_15f tap2_15f tap3_15f tap4_15f tap5_15f tap6_15f tap7_15f tap8_15f fb_15f vctrl_fast icp_rest high high high high vdd 0 delay_line
Ntrim_p1_15f trimmed1_15f tap1_15f vdd vdd pmos_rvt nfin=2
Ntrim_n1_15f trimmed1_15f tap1_15f 0 0 nmos_rvt nfin=2
Ntrim_p2_15f trimmed2_15f tap2_15f vdd vdd pmos_rvt nfin=2
Ntrim_n2_15f trimmed2_15f tap2_15f 0 0 nmos_rvt nfin=2
Ntrim_p3_15f trimmed3_15f tap3_15f vdd vdd pmos_rvt nfin=2
Ntrim_n3_15f trimmed3_15f tap3_15f 0 0 nmos_rvt nfin=2
Ntrim_p4_15f trimmed4_15f tap4_15f vdd vdd pmos_rvt nfin=2
Ntrim_n4_15f trimmed4_15f tap4_15f 0 0 nmos_rvt nfin=2
Ntrim_p5_15f trimmed5_15f tap5_15f vdd vdd pmos_rvt nfin=2
Ntrim_n5_15f trimmed5_15f tap5_15f 0 0 nmos_rvt nfin=2
Ntrim_p6_15f trimmed6_15f tap6_15f vdd vdd pmos_rvt nfin=2
Ntrim_n6_15f trimmed6_15f tap6_15f 0 0 nmos_rvt nfin=2
Ntrim_p7_15f trimmed7_15f tap7_15f vdd vdd pmos_rvt nfin=2
Ntrim_n7_15f trimmed7_15f tap7_15f 0 0 nmos_rvt nfin=2
Ntrim_p8_15f trimmed8_15f tap8_15f vdd vdd pmos_rvt nfin=2
Ntrim_n8_15f trimmed8_15f tap8_15f 0 0 nmos_rvt nfin=2

* interval and skew copies

* band 0, fast end, trim lines and pfd-side loads
Rsource_lock_fast source ref_lock_fast 100
Xref_lock_fast ref_lock_fast high in_lock_fast copy_lock_fast vdd 0 ref_buffer
Xline_lock_fast in_lock_fast tap1_lock_fast tap2_lock_fast tap3_lock_fast tap4_lock_fast tap5_lock_fast tap6_lock_fast tap7_lock_fast tap8_lock_fast fb_lock_fast vctrl_fast icp_lock_fast low low low low vdd 0 delay_line
Xtrim1_lock_fast tap1_lock_fast trimmed1_lock_fast high low low low low vdd 0 trim_line
Xtrim2_lock_fast tap2_lock_fast trimmed2_lock_fast high low low low low vdd 0 trim_line
Xtrim3_lock_fast tap3_lock_fast trimmed3_lock_fast high low low low low vdd 0 trim_line
Xtrim4_lock_fast tap4_lock_fast trimmed4_lock_fast high low low low low vdd 0 trim_line
Xtrim5_lock_fast tap5_lock_fast trimmed5_lock_fast high low low low low vdd 0 trim_line
Xtrim6_lock_fast tap6_lock_fast trimmed6_lock_fast high low low low low vdd 0 trim_line
Xtrim7_lock_fast tap7_lock_fast trimmed7_lock_fast high low low low low vdd 0 trim_line
Xtrim8_lock_fast tap8_lock_fast trimmed8_lock_fast high low low low low vdd 0 trim_line
Vpump_lock_fast vdd pump_lock_fast 0
Npump_lock_fast icp_lock_fast icp_lock_fast pump_lock_fast vdd pmos_slvt nfin=20 l=40n
Xsense_lock_fast copy_lock_fast pfd_ref_lock_fast vdd 0 sense_buffer
Xload0_pfd_ref_lock_fast 0 vdd pfd_ref_lock_fast pfd_ref_load0_lock_fast INVx1_ASAP7_75t_R
Xload1_pfd_ref_lock_fast 0 vdd pfd_ref_lock_fast pfd_ref_load1_lock_fast INVx1_ASAP7_75t_R
Xload2_pfd_ref_lock_fast 0 vdd pfd_ref_lock_fast pfd_ref_load2_lock_fast INVx1_ASAP7_75t_R
Xload0_fb_lock_fast 0 vdd fb_lock_fast fb_load0_lock_fast INVx1_ASAP7_75t_R
Xload1_fb_lock_fast 0 vdd fb_lock_fast fb_load1_lock_fast INVx1_ASAP7_75t_R
Xload2_fb_lock_fast 0 vdd fb_lock_fast fb_load2_lock_fast INVx1_ASAP7_75t_R

* band 15, slow end, trim lines and pfd-side loads
Rsource_lock_slow source ref_lock_slow 100
Xref_lock_slow ref_lock_slow high in_lock_slow copy_lock_slow vdd 0 ref_buffer
Xline_lock_slow in_lock_slow tap1_lock_slow tap2_lock_slow tap3_lock_slow tap4_lock_slow tap5_lock_slow tap6_lock_slow tap7_lock_slow tap8_lock_slow fb_lock_slow vctrl_slow icp_lock_slow high high high high vdd 0 delay_line
Xtrim1_lock_slow tap1_lock_slow trimmed1_lock_slow high low low low low vdd 0 trim_line
Xtrim2_lock_slow tap2_lock_slow trimmed2_lock_slow high low low low low vdd 0 trim_line
Xtrim3_lock_slow tap3_lock_slow trimmed3_lock_slow high low low low low vdd 0 trim_line
Xtrim4_lock_slow tap4_lock_slow trimmed4_lock_slow high low low low low vdd 0 trim_line
Xtrim5_lock_slow tap5_lock_slow trimmed5_lock_slow high low low low low vdd 0 trim_line
Xtrim6_lock_slow tap6_lock_slow trimmed6_lock_slow high low low low low vdd 0 trim_line
Xtrim7_lock_slow tap7_lock_slow trimmed7_lock_slow high low low low low vdd 0 trim_line
Xtrim8_lock_slow tap8_lock_slow trimmed8_lock_slow high low low low low vdd 0 trim_line
Vpump_lock_slow vdd pump_lock_slow 0
Npump_lock_slow icp_lock_slow icp_lock_slow pump_lock_slow vdd pmos_slvt nfin=20 l=40n
Xsense_lock_slow copy_lock_slow pfd_ref_lock_slow vdd 0 sense_buffer
Xload0_pfd_ref_lock_slow 0 vdd pfd_ref_lock_slow pfd_ref_load0_lock_slow INVx1_ASAP7_75t_R
Xload1_pfd_ref_lock_slow 0 vdd pfd_ref_lock_slow pfd_ref_load1_lock_slow INVx1_ASAP7_75t_R
Xload2_pfd_ref_lock_slow 0 vdd pfd_ref_lock_slow pfd_ref_load2_lock_slow INVx1_ASAP7_75t_R
Xload0_fb_lock_slow 0 vdd fb_lock_slow fb_load0_lock_slow INVx1_ASAP7_75t_R
Xload1_fb_lock_slow 0 vdd fb_lock_slow fb_load1_lock_slow INVx1_ASAP7_75t_R
Xload2_fb_lock_slow 0 vdd fb_lock_slow fb_load2_lock_slow INVx1_ASAP7_75t_R

.option method=trap
.tran 0.2p 2.9n 0 1p

* line delays
.meas tran d0s trig v(in_0s) val='vdd/2' td=300p rise=1 targ v(tap8_0s) val='vdd/2' td=300p rise=1
.meas tran d0f trig v(in_0f) val='vdd/2' td=300p rise=1 targ v(tap8_0f) val='vdd/2' td=300p rise=1
.meas tran d1s trig v(in_1s) val='vdd/2' td=300p rise=1 targ v(tap8_1s) val='vdd/2' td=300p rise=1
.meas tran d1f trig v(in_1f) val='vdd/2' td=300p rise=1 targ v(tap8_1f) val='vdd/2' td=300p rise=1
.meas tran d2s trig v(in_2s) val='vdd/2' td=300p rise=1 targ v(tap8_2s) val='vdd/2' td=300p rise=1
.meas tran d2f trig v(in_2f) val='vdd/2' td=300p rise=1 targ v(tap8_2f) val='vdd/2' td=300p rise=1
.meas tran d3s trig v(in_3s) val='vdd/2' td=300p rise=1 targ v(tap8_3s) val='vdd/2' td=300p rise=1
.meas tran d3f trig v(in_3f) val='vdd/2' td=300p rise=1 targ v(tap8_3f) val='vdd/2' td=300p rise=1
.meas tran d4s trig v(in_4s) val='vdd/2' td=300p rise=1 targ v(tap8_4s) val='vdd/2' td=300p rise=1
.meas tran d4f trig v(in_4f) val='vdd/2' td=300p rise=1 targ v(tap8_4f) val='vdd/2' td=300p rise=1
.meas tran d5s trig v(in_5s) val='vdd/2' td=300p rise=1 targ v(tap8_5s) val='vdd/2' td=300p rise=1
.meas tran d5f trig v(in_5f) val='vdd/2' td=300p rise=1 targ v(tap8_5f) val='vdd/2' td=300p rise=1
.meas tran d6s trig v(in_6s) val='vdd/2' td=300p rise=1 targ v(tap8_6s) val='vdd/2' td=300p rise=1
.meas tran d6f trig v(in_6f) val='vdd/2' td=300p rise=1 targ v(tap8_6f) val='vdd/2' td=300p rise=1
.meas tran d7s trig v(in_7s) val='vdd/2' td=300p rise=1 targ v(tap8_7s) val='vdd/2' td=300p rise=1
.meas tran d7f trig v(in_7f) val='vdd/2' td=300p rise=1 targ v(tap8_7f) val='vdd/2' td=300p rise=1
.meas tran d8s trig v(in_8s) val='vdd/2' td=300p rise=1 targ v(tap8_8s) val='vdd/2' td=300p rise=1
.meas tran d8f trig v(in_8f) val='vdd/2' td=300p rise=1 targ v(tap8_8f) val='vdd/2' td=300p rise=1
.meas tran d9s trig v(in_9s) val='vdd/2' td=300p rise=1 targ v(tap8_9s) val='vdd/2' td=300p rise=1
.meas tran d9f trig v(in_9f) val='vdd/2' td=300p rise=1 targ v(tap8_9f) val='vdd/2' td=300p rise=1
.meas tran d10s trig v(in_10s) val='vdd/2' td=300p rise=1 targ v(tap8_10s) val='vdd/2' td=300p rise=1
.meas tran d10f trig v(in_10f) val='vdd/2' td=300p rise=1 targ v(tap8_10f) val='vdd/2' td=300p rise=1
.meas tran d11s trig v(in_11s) val='vdd/2' td=300p rise=1 targ v(tap8_11s) val='vdd/2' td=300p rise=1
.meas tran d11f trig v(in_11f) val='vdd/2' td=300p rise=1 targ v(tap8_11f) val='vdd/2' td=300p rise=1
.meas tran d12s trig v(in_12s) val='vdd/2' td=300p rise=1 targ v(tap8_12s) val='vdd/2' td=300p rise=1
.meas tran d12f trig v(in_12f) val='vdd/2' td=300p rise=1 targ v(tap8_12f) val='vdd/2' td=300p rise=1
.meas tran d13s trig v(in_13s) val='vdd/2' td=300p rise=1 targ v(tap8_13s) val='vdd/2' td=300p rise=1
.meas tran d13f trig v(in_13f) val='vdd/2' td=300p rise=1 targ v(tap8_13f) val='vdd/2' td=300p rise=1
.meas tran d14s trig v(in_14s) val='vdd/2' td=300p rise=1 targ v(tap8_14s) val='vdd/2' td=300p rise=1
.meas tran d14f trig v(in_14f) val='vdd/2' td=300p rise=1 targ v(tap8_14f) val='vdd/2' td=300p rise=1
.meas tran d15s trig v(in_15s) val='vdd/2' td=300p rise=1 targ v(tap8_15s) val='vdd/2' td=300p rise=1
.meas tran d15f trig v(in_15f) val='vdd/2' td=300p rise=1 targ v(tap8_15f) val='vdd/2' td=300p rise=1

* output range
.meas tran d_longest param='max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(d0s,d0f),d1s),d1f),d2s),d2f),d3s),d3f),d4s),d4f),d5s),d5f),d6s),d6f),d7s),d7f),d8s),d8f),d9s),d9f),d10s),d10f),d11s),d11f),d12s),d12f),d13s),d13f),d14s),d14f),d15s),d15f)'
.meas tran d_shortest param='min(min(min(min(min(min(min(min(min(min(min(min(min(min(min(min(min(min(min(min(min(min(min(min(min(min(min(min(min(min(min(d0s,d0f),d1s),d1f),d2s),d2f),d3s),d3f),d4s),d4f),d5s),d5f),d6s),d6f),d7s),d7f),d8s),d8f),d9s),d9f),d10s),d10f),d11s),d11f),d12s),d12f),d13s),d13f),d14s),d14f),d15s),d15f)'
.meas tran fout_min_ghz param='4e-9/d_longest'
.meas tran fout_max_ghz param='4e-9/d_shortest'

* band span and overlap
.meas tran band_span_max_ratio param='max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(d0s/d0f,d1s/d1f),d2s/d2f),d3s/d3f),d4s/d4f),d5s/d5f),d6s/d6f),d7s/d7f),d8s/d8f),d9s/d9f),d10s/d10f),d11s/d11f),d12s/d12f),d13s/d13f),d14s/d14f),d15s/d15f)'
.meas tran band_overlap_min_pct param='100*(min(min(min(min(min(min(min(min(min(min(min(min(min(min(d0s/d1f,d1s/d2f),d2s/d3f),d3s/d4f),d4s/d5f),d5s/d6f),d6s/d7f),d7s/d8f),d8s/d9f),d9s/d10f),d10s/d11f),d11s/d12f),d12s/d13f),d13s/d14f),d14s/d15f)-1)'

* tap intervals at lock
.meas tran i1_lock_fast trig v(in_lock_fast) val='vdd/2' td=300p rise=1 targ v(tap1_lock_fast) val='vdd/2' td=300p fall=1
.meas tran i2_lock_fast trig v(tap1_lock_fast) val='vdd/2' td=300p fall=1 targ v(tap2_lock_fast) val='vdd/2' td=300p rise=1
.meas tran i3_lock_fast trig v(tap2_lock_fast) val='vdd/2' td=300p rise=1 targ v(tap3_lock_fast) val='vdd/2' td=300p fall=1
.meas tran i4_lock_fast trig v(tap3_lock_fast) val='vdd/2' td=300p fall=1 targ v(tap4_lock_fast) val='vdd/2' td=300p rise=1
.meas tran i5_lock_fast trig v(tap4_lock_fast) val='vdd/2' td=300p rise=1 targ v(tap5_lock_fast) val='vdd/2' td=300p fall=1
.meas tran i6_lock_fast trig v(tap5_lock_fast) val='vdd/2' td=300p fall=1 targ v(tap6_lock_fast) val='vdd/2' td=300p rise=1
.meas tran i7_lock_fast trig v(tap6_lock_fast) val='vdd/2' td=300p rise=1 targ v(tap7_lock_fast) val='vdd/2' td=300p fall=1
.meas tran i8_lock_fast trig v(tap7_lock_fast) val='vdd/2' td=300p fall=1 targ v(tap8_lock_fast) val='vdd/2' td=300p rise=1
.meas tran spread_lock_fast param='max(max(max(max(max(max(max(i1_lock_fast,i2_lock_fast),i3_lock_fast),i4_lock_fast),i5_lock_fast),i6_lock_fast),i7_lock_fast),i8_lock_fast)-min(min(min(min(min(min(min(i1_lock_fast,i2_lock_fast),i3_lock_fast),i4_lock_fast),i5_lock_fast),i6_lock_fast),i7_lock_fast),i8_lock_fast)'
.meas tran offset8_lock_fast param='abs(i8_lock_fast-(i2_lock_fast+i4_lock_fast+i6_lock_fast)/3)'
.meas tran skew_lock_fast trig v(in_lock_fast) val='vdd/2' td=300p rise=1 targ v(copy_lock_fast) val='vdd/2' td=300p rise=1
.meas tran i1_lock_slow trig v(in_lock_slow) val='vdd/2' td=300p rise=1 targ v(tap1_lock_slow) val='vdd/2' td=300p fall=1
.meas tran i2_lock_slow trig v(tap1_lock_slow) val='vdd/2' td=300p fall=1 targ v(tap2_lock_slow) val='vdd/2' td=300p rise=1
.meas tran i3_lock_slow trig v(tap2_lock_slow) val='vdd/2' td=300p rise=1 targ v(tap3_lock_slow) val='vdd/2' td=300p fall=1
.meas tran i4_lock_slow trig v(tap3_lock_slow) val='vdd/2' td=300p fall=1 targ v(tap4_lock_slow) val='vdd/2' td=300p rise=1
.meas tran i5_lock_slow trig v(tap4_lock_slow) val='vdd/2' td=300p rise=1 targ v(tap5_lock_slow) val='vdd/2' td=300p fall=1
.meas tran i6_lock_slow trig v(tap5_lock_slow) val='vdd/2' td=300p fall=1 targ v(tap6_lock_slow) val='vdd/2' td=300p rise=1
.meas tran i7_lock_slow trig v(tap6_lock_slow) val='vdd/2' td=300p rise=1 targ v(tap7_lock_slow) val='vdd/2' td=300p fall=1
.meas tran i8_lock_slow trig v(tap7_lock_slow) val='vdd/2' td=300p fall=1 targ v(tap8_lock_slow) val='vdd/2' td=300p rise=1
.meas tran spread_lock_slow param='max(max(max(max(max(max(max(i1_lock_slow,i2_lock_slow),i3_lock_slow),i4_lock_slow),i5_lock_slow),i6_lock_slow),i7_lock_slow),i8_lock_slow)-min(min(min(min(min(min(min(i1_lock_slow,i2_lock_slow),i3_lock_slow),i4_lock_slow),i5_lock_slow),i6_lock_slow),i7_lock_slow),i8_lock_slow)'
.meas tran offset8_lock_slow param='abs(i8_lock_slow-(i2_lock_slow+i4_lock_slow+i6_lock_slow)/3)'
.meas tran skew_lock_slow trig v(in_lock_slow) val='vdd/2' td=300p rise=1 targ v(copy_lock_slow) val='vdd/2' td=300p rise=1
.meas tran tap_interval_spread_ps param='1e12*max(spread_lock_fast,spread_lock_slow)'
.meas tran stage8_offset_ps param='1e12*max(offset8_lock_fast,offset8_lock_slow)'
.meas tran ref_skew_ps param='1e12*max(abs(skew_lock_fast),abs(skew_lock_slow))'

* pump bias current
.meas tran icp_slow avg i(Vpump_0s) from=300p to=390p
.meas tran icp_fast avg i(Vpump_0f) from=300p to=390p
.meas tran icp_slow_ua param='icp_slow*1e6'
.meas tran icp_fast_ua param='icp_fast*1e6'

.end
