Vdd vdd 0 {vdd}

* clk_logic edges at 300 ps and 800 ps, D high for the first and low for the second
Vclock_source clock_source 0 pwl(0 {vdd} 300p {vdd} 320p 0 550p 0 570p {vdd} 800p {vdd} 820p 0)
Vdata_source data_source 0 pwl(0 0 500p 0 520p {vdd})
Rclock clock_source clock_in 100
Rdata data_source data_in 100
Xclock 0 vdd clock_in clock INVx1_ASAP7_75t_R
Xdata 0 vdd data_in data INVx1_ASAP7_75t_R
Xflop 0 vdd clock data output DFFHQNx1_ASAP7_75t_R

* fanout of four
Xload1 0 vdd output load1 INVx1_ASAP7_75t_R
Xload2 0 vdd output load2 INVx1_ASAP7_75t_R
Xload3 0 vdd output load3 INVx1_ASAP7_75t_R
Xload4 0 vdd output load4 INVx1_ASAP7_75t_R
Cclock clock 0 {cwire}
Cdata data 0 {cwire}
Coutput output 0 {cwire}

* 10 Gohm on every node lets the operating point converge at ff and -40 C
.options method=trap klu abstol=1e-10 rshunt=1e10
