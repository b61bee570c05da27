.subckt cycle_window clk clkb align select1 select0 mode1 mode0 charge_selected charge_mean window steer_selected steer_selectedb steer_mean steer_meanb vdd vss

* clock buffers
* clk and clkb each feed two matched buffers, so clk_out and clk_outb see the same load, and the
* two window clocks carry nothing but their mux legs
* 1 fin, matched to the clkb side
Nwindowclkinn windowclkb clk vss vss nmos_rvt nfin=1
* 1 fin, matched to the clkb side
Nwindowclkinp windowclkb clk vdd vdd pmos_rvt nfin=1
* 2 fins, two mux legs
Nwindowclkn windowclock windowclkb vss vss nmos_rvt nfin=2
* 2 fins, two mux legs
Nwindowclkp windowclock windowclkb vdd vdd pmos_rvt nfin=2
* 1 fin, matched to the clk side
Nwindowclkbinn windowclkbb clkb vss vss nmos_rvt nfin=1
* 1 fin, matched to the clk side
Nwindowclkbinp windowclkbb clkb vdd vdd pmos_rvt nfin=1
* 2 fins, two mux legs
Nwindowclkboutn windowclockb windowclkbb vss vss nmos_rvt nfin=2
* 2 fins, two mux legs
Nwindowclkboutp windowclockb windowclkbb vdd vdd pmos_rvt nfin=2
* 1 fin, matched to the clkb side
Nriseclkinn riseclkb clk vss vss nmos_rvt nfin=1
* 1 fin, matched to the clkb side
Nriseclkinp riseclkb clk vdd vdd pmos_rvt nfin=1
* 4 fins, nine flop clocks
Nriseclkn riseclock riseclkb vss vss nmos_rvt nfin=4
* 4 fins, nine flop clocks
Nriseclkp riseclock riseclkb vdd vdd pmos_rvt nfin=4
* 1 fin, matched to the clk side
Nfallclkinn fallclkb clkb vss vss nmos_rvt nfin=1
* 1 fin, matched to the clk side
Nfallclkinp fallclkb clkb vdd vdd pmos_rvt nfin=1
* 3 fins, five flop clocks
Nfallclkn fallclock fallclkb vss vss nmos_rvt nfin=3
* 3 fins, five flop clocks
Nfallclkp fallclock fallclkb vdd vdd pmos_rvt nfin=3

* logic inputs sampled on clk_outb
* The logic's outputs change near rise 3, so the fall of clk_out samples them a quarter cycle clear
* of the change. Every signal that crosses between the fall and the rise leaves a flop with at
* most one gate after it, because the counter's own delay is near half a cycle at 5 GHz.
* 1 fin, input stage
Nalignfloppd alignflopup align vdd vdd pmos_rvt nfin=1
* 1 fin, input stage
Nalignfloppc alignflopfirst fallclock alignflopup vdd pmos_rvt nfin=1
* 1 fin, input stage
Nalignflopnd alignflopfirst align vss vss nmos_rvt nfin=1
* 1 fin, precharge
Nalignfloppp alignflopsecond fallclock vdd vdd pmos_rvt nfin=1
* 1 fin, evaluate stack
Nalignflopne alignflopsecond alignflopfirst alignflopfoot vss nmos_rvt nfin=1
* 1 fin, evaluate stack
Nalignflopnc alignflopfoot fallclock vss vss nmos_rvt nfin=1
* 1 fin, output pull-up
Nalignfloppo alignb alignflopsecond vdd vdd pmos_rvt nfin=1
* 1 fin, output stack
Nalignflopnk alignb fallclock alignfloptail vss nmos_rvt nfin=1
* 1 fin, output stack
Nalignflopno alignfloptail alignflopsecond vss vss nmos_rvt nfin=1
* 1 fin, input stage
Nselectedfloppd selectedflopup charge_selected vdd vdd pmos_rvt nfin=1
* 1 fin, input stage
Nselectedfloppc selectedflopfirst fallclock selectedflopup vdd pmos_rvt nfin=1
* 1 fin, input stage
Nselectedflopnd selectedflopfirst charge_selected vss vss nmos_rvt nfin=1
* 1 fin, precharge
Nselectedfloppp selectedflopsecond fallclock vdd vdd pmos_rvt nfin=1
* 1 fin, evaluate stack
Nselectedflopne selectedflopsecond selectedflopfirst selectedflopfoot vss nmos_rvt nfin=1
* 1 fin, evaluate stack
Nselectedflopnc selectedflopfoot fallclock vss vss nmos_rvt nfin=1
* 1 fin, output pull-up
Nselectedfloppo selectedb selectedflopsecond vdd vdd pmos_rvt nfin=1
* 1 fin, output stack
Nselectedflopnk selectedb fallclock selectedfloptail vss nmos_rvt nfin=1
* 1 fin, output stack
Nselectedflopno selectedfloptail selectedflopsecond vss vss nmos_rvt nfin=1
* 1 fin, input stage
Nmeanfloppd meanflopup charge_mean vdd vdd pmos_rvt nfin=1
* 1 fin, input stage
Nmeanfloppc meanflopfirst fallclock meanflopup vdd pmos_rvt nfin=1
* 1 fin, input stage
Nmeanflopnd meanflopfirst charge_mean vss vss nmos_rvt nfin=1
* 1 fin, precharge
Nmeanfloppp meanflopsecond fallclock vdd vdd pmos_rvt nfin=1
* 1 fin, evaluate stack
Nmeanflopne meanflopsecond meanflopfirst meanflopfoot vss nmos_rvt nfin=1
* 1 fin, evaluate stack
Nmeanflopnc meanflopfoot fallclock vss vss nmos_rvt nfin=1
* 1 fin, output pull-up
Nmeanfloppo meanb meanflopsecond vdd vdd pmos_rvt nfin=1
* 1 fin, output stack
Nmeanflopnk meanb fallclock meanfloptail vss nmos_rvt nfin=1
* 1 fin, output stack
Nmeanflopno meanfloptail meanflopsecond vss vss nmos_rvt nfin=1

* frame counter
* Two Johnson pairs count the cycle (count1, count0) and the period (period1, period0) in Gray code,
* one position ahead of the cycle on clk_out. While align is sampled high every rise loads 0, so
* during cycle n of the frame that follows the counter holds n + 1 and decodes the cycle that the
* next rise starts. The flops hold complements and take the next state.
* 1 fin, four gate loads
Naligninn aligned alignb vss vss nmos_rvt nfin=1
* 1 fin, four gate loads
Naligninp aligned alignb vdd vdd pmos_rvt nfin=1
* 2 fins, stack of two
Nnextcount0pa nextcount0stack count1 vdd vdd pmos_rvt nfin=2
* 2 fins, stack of two
Nnextcount0pb count0next aligned nextcount0stack vdd pmos_rvt nfin=2
* 1 fin, light load
Nnextcount0na count0next count1 vss vss nmos_rvt nfin=1
* 1 fin, light load
Nnextcount0nb count0next aligned vss vss nmos_rvt nfin=1
* 2 fins, stack of two
Nnextcount1pa nextcount1stack count0b vdd vdd pmos_rvt nfin=2
* 2 fins, stack of two
Nnextcount1pb count1next aligned nextcount1stack vdd pmos_rvt nfin=2
* 1 fin, light load
Nnextcount1na count1next count0b vss vss nmos_rvt nfin=1
* 1 fin, light load
Nnextcount1nb count1next aligned vss vss nmos_rvt nfin=1
* 1 fin, input stage
Ncount0floppd count0flopup count0next vdd vdd pmos_rvt nfin=1
* 1 fin, input stage
Ncount0floppc count0flopfirst riseclock count0flopup vdd pmos_rvt nfin=1
* 1 fin, input stage
Ncount0flopnd count0flopfirst count0next vss vss nmos_rvt nfin=1
* 1 fin, precharge
Ncount0floppp count0flopsecond riseclock vdd vdd pmos_rvt nfin=1
* 1 fin, evaluate stack
Ncount0flopne count0flopsecond count0flopfirst count0flopfoot vss nmos_rvt nfin=1
* 1 fin, evaluate stack
Ncount0flopnc count0flopfoot riseclock vss vss nmos_rvt nfin=1
* 1 fin, output pull-up
Ncount0floppo count0b count0flopsecond vdd vdd pmos_rvt nfin=1
* 1 fin, output stack
Ncount0flopnk count0b riseclock count0floptail vss nmos_rvt nfin=1
* 1 fin, output stack
Ncount0flopno count0floptail count0flopsecond vss vss nmos_rvt nfin=1
* 1 fin, input stage
Ncount1floppd count1flopup count1next vdd vdd pmos_rvt nfin=1
* 1 fin, input stage
Ncount1floppc count1flopfirst riseclock count1flopup vdd pmos_rvt nfin=1
* 1 fin, input stage
Ncount1flopnd count1flopfirst count1next vss vss nmos_rvt nfin=1
* 1 fin, precharge
Ncount1floppp count1flopsecond riseclock vdd vdd pmos_rvt nfin=1
* 1 fin, evaluate stack
Ncount1flopne count1flopsecond count1flopfirst count1flopfoot vss nmos_rvt nfin=1
* 1 fin, evaluate stack
Ncount1flopnc count1flopfoot riseclock vss vss nmos_rvt nfin=1
* 1 fin, output pull-up
Ncount1floppo count1b count1flopsecond vdd vdd pmos_rvt nfin=1
* 1 fin, output stack
Ncount1flopnk count1b riseclock count1floptail vss nmos_rvt nfin=1
* 1 fin, output stack
Ncount1flopno count1floptail count1flopsecond vss vss nmos_rvt nfin=1
* 1 fin, three gate loads
Ncount0invn count0 count0b vss vss nmos_rvt nfin=1
* 1 fin, three gate loads
Ncount0invp count0 count0b vdd vdd pmos_rvt nfin=1
* 1 fin, four gate loads
Ncount1invn count1 count1b vss vss nmos_rvt nfin=1
* 1 fin, four gate loads
Ncount1invp count1 count1b vdd vdd pmos_rvt nfin=1
* 2 fins, stack of two
Nwrapbna carryb count1 wrapbstack vss nmos_rvt nfin=2
* 2 fins, stack of two
Nwrapbnb wrapbstack count0b vss vss nmos_rvt nfin=2
* 1 fin, light load
Nwrapbpa carryb count1 vdd vdd pmos_rvt nfin=1
* 1 fin, light load
Nwrapbpb carryb count0b vdd vdd pmos_rvt nfin=1
* 1 fin, two gate loads
Nwrapn carry carryb vss vss nmos_rvt nfin=1
* 1 fin, two gate loads
Nwrapp carry carryb vdd vdd pmos_rvt nfin=1
* 2 fins, stack of two
Nholdperiod1na1 period1keepb carry holdperiod1stacka vss nmos_rvt nfin=2
* 2 fins, stack of two
Nholdperiod1na2 holdperiod1stacka period0 vss vss nmos_rvt nfin=2
* 2 fins, stack of two
Nholdperiod1nb1 period1keepb carryb holdperiod1stackb vss nmos_rvt nfin=2
* 2 fins, stack of two
Nholdperiod1nb2 holdperiod1stackb period1 vss vss nmos_rvt nfin=2
* 2 fins, stack of two
Nholdperiod1pa1 holdperiod1top carry vdd vdd pmos_rvt nfin=2
* 2 fins, stack of two
Nholdperiod1pa2 holdperiod1top period0 vdd vdd pmos_rvt nfin=2
* 2 fins, stack of two
Nholdperiod1pb1 period1keepb carryb holdperiod1top vdd pmos_rvt nfin=2
* 2 fins, stack of two
Nholdperiod1pb2 period1keepb period1 holdperiod1top vdd pmos_rvt nfin=2
* 2 fins, stack of two
Nnextperiod1pa nextperiod1stack aligned vdd vdd pmos_rvt nfin=2
* 2 fins, stack of two
Nnextperiod1pb period1next period1keepb nextperiod1stack vdd pmos_rvt nfin=2
* 1 fin, light load
Nnextperiod1na period1next aligned vss vss nmos_rvt nfin=1
* 1 fin, light load
Nnextperiod1nb period1next period1keepb vss vss nmos_rvt nfin=1
* 2 fins, stack of two
Nholdperiod0na1 period0keepb carry holdperiod0stacka vss nmos_rvt nfin=2
* 2 fins, stack of two
Nholdperiod0na2 holdperiod0stacka period1b vss vss nmos_rvt nfin=2
* 2 fins, stack of two
Nholdperiod0nb1 period0keepb carryb holdperiod0stackb vss nmos_rvt nfin=2
* 2 fins, stack of two
Nholdperiod0nb2 holdperiod0stackb period0 vss vss nmos_rvt nfin=2
* 2 fins, stack of two
Nholdperiod0pa1 holdperiod0top carry vdd vdd pmos_rvt nfin=2
* 2 fins, stack of two
Nholdperiod0pa2 holdperiod0top period1b vdd vdd pmos_rvt nfin=2
* 2 fins, stack of two
Nholdperiod0pb1 period0keepb carryb holdperiod0top vdd pmos_rvt nfin=2
* 2 fins, stack of two
Nholdperiod0pb2 period0keepb period0 holdperiod0top vdd pmos_rvt nfin=2
* 2 fins, stack of two
Nnextperiod0pa nextperiod0stack aligned vdd vdd pmos_rvt nfin=2
* 2 fins, stack of two
Nnextperiod0pb period0next period0keepb nextperiod0stack vdd pmos_rvt nfin=2
* 1 fin, light load
Nnextperiod0na period0next aligned vss vss nmos_rvt nfin=1
* 1 fin, light load
Nnextperiod0nb period0next period0keepb vss vss nmos_rvt nfin=1
* 1 fin, input stage
Nperiod0floppd period0flopup period0next vdd vdd pmos_rvt nfin=1
* 1 fin, input stage
Nperiod0floppc period0flopfirst riseclock period0flopup vdd pmos_rvt nfin=1
* 1 fin, input stage
Nperiod0flopnd period0flopfirst period0next vss vss nmos_rvt nfin=1
* 1 fin, precharge
Nperiod0floppp period0flopsecond riseclock vdd vdd pmos_rvt nfin=1
* 1 fin, evaluate stack
Nperiod0flopne period0flopsecond period0flopfirst period0flopfoot vss nmos_rvt nfin=1
* 1 fin, evaluate stack
Nperiod0flopnc period0flopfoot riseclock vss vss nmos_rvt nfin=1
* 1 fin, output pull-up
Nperiod0floppo period0b period0flopsecond vdd vdd pmos_rvt nfin=1
* 1 fin, output stack
Nperiod0flopnk period0b riseclock period0floptail vss nmos_rvt nfin=1
* 1 fin, output stack
Nperiod0flopno period0floptail period0flopsecond vss vss nmos_rvt nfin=1
* 1 fin, input stage
Nperiod1floppd period1flopup period1next vdd vdd pmos_rvt nfin=1
* 1 fin, input stage
Nperiod1floppc period1flopfirst riseclock period1flopup vdd pmos_rvt nfin=1
* 1 fin, input stage
Nperiod1flopnd period1flopfirst period1next vss vss nmos_rvt nfin=1
* 1 fin, precharge
Nperiod1floppp period1flopsecond riseclock vdd vdd pmos_rvt nfin=1
* 1 fin, evaluate stack
Nperiod1flopne period1flopsecond period1flopfirst period1flopfoot vss nmos_rvt nfin=1
* 1 fin, evaluate stack
Nperiod1flopnc period1flopfoot riseclock vss vss nmos_rvt nfin=1
* 1 fin, output pull-up
Nperiod1floppo period1b period1flopsecond vdd vdd pmos_rvt nfin=1
* 1 fin, output stack
Nperiod1flopnk period1b riseclock period1floptail vss nmos_rvt nfin=1
* 1 fin, output stack
Nperiod1flopno period1floptail period1flopsecond vss vss nmos_rvt nfin=1
* 1 fin, four gate loads
Nperiod0invn period0 period0b vss vss nmos_rvt nfin=1
* 1 fin, four gate loads
Nperiod0invp period0 period0b vdd vdd pmos_rvt nfin=1
* 1 fin, four gate loads
Nperiod1invn period1 period1b vss vss nmos_rvt nfin=1
* 1 fin, four gate loads
Nperiod1invp period1 period1b vdd vdd pmos_rvt nfin=1

* frame flags
* selectedframe is high through the 16 cycles of the charge_selected frame and meanframe through
* those of the charge_mean frame, both taken from the fall samples at the rise
* 1 fin, input stage
Nselectedframefloppd selectedframeflopup selectedb vdd vdd pmos_rvt nfin=1
* 1 fin, input stage
Nselectedframefloppc selectedframeflopfirst riseclock selectedframeflopup vdd pmos_rvt nfin=1
* 1 fin, input stage
Nselectedframeflopnd selectedframeflopfirst selectedb vss vss nmos_rvt nfin=1
* 1 fin, precharge
Nselectedframefloppp selectedframeflopsecond riseclock vdd vdd pmos_rvt nfin=1
* 1 fin, evaluate stack
Nselectedframeflopne selectedframeflopsecond selectedframeflopfirst selectedframeflopfoot vss nmos_rvt nfin=1
* 1 fin, evaluate stack
Nselectedframeflopnc selectedframeflopfoot riseclock vss vss nmos_rvt nfin=1
* 1 fin, output pull-up
Nselectedframefloppo selectedframe selectedframeflopsecond vdd vdd pmos_rvt nfin=1
* 1 fin, output stack
Nselectedframeflopnk selectedframe riseclock selectedframefloptail vss nmos_rvt nfin=1
* 1 fin, output stack
Nselectedframeflopno selectedframefloptail selectedframeflopsecond vss vss nmos_rvt nfin=1
* 1 fin, input stage
Nmeanframefloppd meanframeflopup meanb vdd vdd pmos_rvt nfin=1
* 1 fin, input stage
Nmeanframefloppc meanframeflopfirst riseclock meanframeflopup vdd pmos_rvt nfin=1
* 1 fin, input stage
Nmeanframeflopnd meanframeflopfirst meanb vss vss nmos_rvt nfin=1
* 1 fin, precharge
Nmeanframefloppp meanframeflopsecond riseclock vdd vdd pmos_rvt nfin=1
* 1 fin, evaluate stack
Nmeanframeflopne meanframeflopsecond meanframeflopfirst meanframeflopfoot vss nmos_rvt nfin=1
* 1 fin, evaluate stack
Nmeanframeflopnc meanframeflopfoot riseclock vss vss nmos_rvt nfin=1
* 1 fin, output pull-up
Nmeanframefloppo meanframe meanframeflopsecond vdd vdd pmos_rvt nfin=1
* 1 fin, output stack
Nmeanframeflopnk meanframe riseclock meanframefloptail vss nmos_rvt nfin=1
* 1 fin, output stack
Nmeanframeflopno meanframefloptail meanframeflopsecond vss vss nmos_rvt nfin=1

* select and mode latched at rise 1
* The latches are open through cycle 0 of every period, and through align, and close on rise 1.
* They are refreshed every period, so they need no keeper.
* 1 fins, stack of two
Nlatchopenna1 latchenb count1b latchopenstack vss nmos_rvt nfin=1
* 1 fins, stack of two
Nlatchopenna2 latchopenstack count0 vss vss nmos_rvt nfin=1
* 1 fins, stack of two
Nlatchopennb latchenb aligned vss vss nmos_rvt nfin=1
* 2 fins, stack of two
Nlatchopenpa1 latchopentop count1b vdd vdd pmos_rvt nfin=2
* 2 fins, stack of two
Nlatchopenpa2 latchopentop count0 vdd vdd pmos_rvt nfin=2
* 2 fins, stack of two
Nlatchopenpb latchenb aligned latchopentop vdd pmos_rvt nfin=2
* 1 fin, four pass gates
Nlatchclosen latchen latchenb vss vss nmos_rvt nfin=1
* 1 fin, four pass gates
Nlatchclosep latchen latchenb vdd vdd pmos_rvt nfin=1
* 1 fin, one gate load
Nselect1passn select1held latchen select1 vss nmos_rvt nfin=1
* 1 fin, one gate load
Nselect1passp select1held latchenb select1 vdd pmos_rvt nfin=1
* 1 fin, light load
Nselect1invn select1b select1held vss vss nmos_rvt nfin=1
* 1 fin, light load
Nselect1invp select1b select1held vdd vdd pmos_rvt nfin=1
* 1 fin, light load
Nselect1bufn select1q select1b vss vss nmos_rvt nfin=1
* 1 fin, light load
Nselect1bufp select1q select1b vdd vdd pmos_rvt nfin=1
* 1 fin, one gate load
Nselect0passn select0held latchen select0 vss nmos_rvt nfin=1
* 1 fin, one gate load
Nselect0passp select0held latchenb select0 vdd pmos_rvt nfin=1
* 1 fin, light load
Nselect0invn select0b select0held vss vss nmos_rvt nfin=1
* 1 fin, light load
Nselect0invp select0b select0held vdd vdd pmos_rvt nfin=1
* 1 fin, light load
Nselect0bufn select0q select0b vss vss nmos_rvt nfin=1
* 1 fin, light load
Nselect0bufp select0q select0b vdd vdd pmos_rvt nfin=1
* 1 fin, one gate load
Nmode1passn mode1held latchen mode1 vss nmos_rvt nfin=1
* 1 fin, one gate load
Nmode1passp mode1held latchenb mode1 vdd pmos_rvt nfin=1
* 1 fin, light load
Nmode1invn mode1b mode1held vss vss nmos_rvt nfin=1
* 1 fin, light load
Nmode1invp mode1b mode1held vdd vdd pmos_rvt nfin=1
* 1 fin, light load
Nmode1bufn mode1q mode1b vss vss nmos_rvt nfin=1
* 1 fin, light load
Nmode1bufp mode1q mode1b vdd vdd pmos_rvt nfin=1
* 1 fin, one gate load
Nmode0passn mode0held latchen mode0 vss nmos_rvt nfin=1
* 1 fin, one gate load
Nmode0passp mode0held latchenb mode0 vdd pmos_rvt nfin=1
* 1 fin, light load
Nmode0invn mode0b mode0held vss vss nmos_rvt nfin=1
* 1 fin, light load
Nmode0invp mode0b mode0held vdd vdd pmos_rvt nfin=1
* 1 fin, light load
Nmode0bufn mode0q mode0b vss vss nmos_rvt nfin=1
* 1 fin, light load
Nmode0bufp mode0q mode0b vdd vdd pmos_rvt nfin=1

* window decode
* The counter is compared with a target: select in Gray code, or for the mean sequence the
* complement of the period, which takes cycles 3, 2, 1 and 0 at positions 3, 6, 9 and 12 of the
* frame. Selected windows of a period decision take positions 1 to 16, so a window of cycle 0
* closes on the next frame's first rise. Duty windows take periods 1 and 2 only, so the last low
* window closes by position 12, well ahead of the strobe.
* 2 fins, stack of two
Ngrayselna1 graysel0 select1q grayselstacka vss nmos_rvt nfin=2
* 2 fins, stack of two
Ngrayselna2 grayselstacka select0q vss vss nmos_rvt nfin=2
* 2 fins, stack of two
Ngrayselnb1 graysel0 select1b grayselstackb vss nmos_rvt nfin=2
* 2 fins, stack of two
Ngrayselnb2 grayselstackb select0b vss vss nmos_rvt nfin=2
* 2 fins, stack of two
Ngrayselpa1 grayseltop select1q vdd vdd pmos_rvt nfin=2
* 2 fins, stack of two
Ngrayselpa2 grayseltop select0q vdd vdd pmos_rvt nfin=2
* 2 fins, stack of two
Ngrayselpb1 graysel0 select1b grayseltop vdd pmos_rvt nfin=2
* 2 fins, stack of two
Ngrayselpb2 graysel0 select0b grayseltop vdd pmos_rvt nfin=2
* 1 fin, two pass gates
Ngrayselinvn graysel0b graysel0 vss vss nmos_rvt nfin=1
* 1 fin, two pass gates
Ngrayselinvp graysel0b graysel0 vdd vdd pmos_rvt nfin=1
* 2 fins, stack of two
Ndutydecodepa dutydecodestack mode1q vdd vdd pmos_rvt nfin=2
* 2 fins, stack of two
Ndutydecodepb duty mode0b dutydecodestack vdd pmos_rvt nfin=2
* 1 fin, light load
Ndutydecodena duty mode1q vss vss nmos_rvt nfin=1
* 1 fin, light load
Ndutydecodenb duty mode0b vss vss nmos_rvt nfin=1
* 1 fin, light load
Ndutyinvn notduty duty vss vss nmos_rvt nfin=1
* 1 fin, light load
Ndutyinvp notduty duty vdd vdd pmos_rvt nfin=1
* 2 fins, stack of two
Nsequencedecodena1 usesequenceb selectedframe sequencedecodestacka vss nmos_rvt nfin=2
* 2 fins, stack of two
Nsequencedecodena2 sequencedecodestacka mode1q vss vss nmos_rvt nfin=2
* 2 fins, stack of two
Nsequencedecodenb1 usesequenceb meanframe sequencedecodestackb vss nmos_rvt nfin=2
* 2 fins, stack of two
Nsequencedecodenb2 sequencedecodestackb notduty vss vss nmos_rvt nfin=2
* 2 fins, stack of two
Nsequencedecodepa1 sequencedecodetop selectedframe vdd vdd pmos_rvt nfin=2
* 2 fins, stack of two
Nsequencedecodepa2 sequencedecodetop mode1q vdd vdd pmos_rvt nfin=2
* 2 fins, stack of two
Nsequencedecodepb1 usesequenceb meanframe sequencedecodetop vdd pmos_rvt nfin=2
* 2 fins, stack of two
Nsequencedecodepb2 usesequenceb notduty sequencedecodetop vdd pmos_rvt nfin=2
* 1 fin, eight pass gates
Nsequenceinvn usesequence usesequenceb vss vss nmos_rvt nfin=1
* 1 fin, eight pass gates
Nsequenceinvp usesequence usesequenceb vdd vdd pmos_rvt nfin=1
* 1 fin, two gate loads
Ntarget1selectn target1 usesequenceb select1q vss nmos_rvt nfin=1
* 1 fin, two gate loads
Ntarget1selectp target1 usesequence select1q vdd pmos_rvt nfin=1
* 1 fin, two gate loads
Ntarget1periodn target1 usesequence period1b vss nmos_rvt nfin=1
* 1 fin, two gate loads
Ntarget1periodp target1 usesequenceb period1b vdd pmos_rvt nfin=1
* 1 fin, two gate loads
Ntarget1bselectn target1b usesequenceb select1b vss nmos_rvt nfin=1
* 1 fin, two gate loads
Ntarget1bselectp target1b usesequence select1b vdd pmos_rvt nfin=1
* 1 fin, two gate loads
Ntarget1bperiodn target1b usesequence period1 vss nmos_rvt nfin=1
* 1 fin, two gate loads
Ntarget1bperiodp target1b usesequenceb period1 vdd pmos_rvt nfin=1
* 1 fin, two gate loads
Ntarget0selectn target0 usesequenceb graysel0 vss nmos_rvt nfin=1
* 1 fin, two gate loads
Ntarget0selectp target0 usesequence graysel0 vdd pmos_rvt nfin=1
* 1 fin, two gate loads
Ntarget0periodn target0 usesequence period0 vss nmos_rvt nfin=1
* 1 fin, two gate loads
Ntarget0periodp target0 usesequenceb period0 vdd pmos_rvt nfin=1
* 1 fin, two gate loads
Ntarget0bselectn target0b usesequenceb graysel0b vss nmos_rvt nfin=1
* 1 fin, two gate loads
Ntarget0bselectp target0b usesequence graysel0b vdd pmos_rvt nfin=1
* 1 fin, two gate loads
Ntarget0bperiodn target0b usesequence period0b vss nmos_rvt nfin=1
* 1 fin, two gate loads
Ntarget0bperiodp target0b usesequenceb period0b vdd pmos_rvt nfin=1
* 2 fins, stack of two
Ncompare1na1 differ1 count1 compare1stacka vss nmos_rvt nfin=2
* 2 fins, stack of two
Ncompare1na2 compare1stacka target1 vss vss nmos_rvt nfin=2
* 2 fins, stack of two
Ncompare1nb1 differ1 count1b compare1stackb vss nmos_rvt nfin=2
* 2 fins, stack of two
Ncompare1nb2 compare1stackb target1b vss vss nmos_rvt nfin=2
* 2 fins, stack of two
Ncompare1pa1 compare1top count1 vdd vdd pmos_rvt nfin=2
* 2 fins, stack of two
Ncompare1pa2 compare1top target1 vdd vdd pmos_rvt nfin=2
* 2 fins, stack of two
Ncompare1pb1 differ1 count1b compare1top vdd pmos_rvt nfin=2
* 2 fins, stack of two
Ncompare1pb2 differ1 target1b compare1top vdd pmos_rvt nfin=2
* 2 fins, stack of two
Ncompare0na1 differ0 count0 compare0stacka vss nmos_rvt nfin=2
* 2 fins, stack of two
Ncompare0na2 compare0stacka target0 vss vss nmos_rvt nfin=2
* 2 fins, stack of two
Ncompare0nb1 differ0 count0b compare0stackb vss nmos_rvt nfin=2
* 2 fins, stack of two
Ncompare0nb2 compare0stackb target0b vss vss nmos_rvt nfin=2
* 2 fins, stack of two
Ncompare0pa1 compare0top count0 vdd vdd pmos_rvt nfin=2
* 2 fins, stack of two
Ncompare0pa2 compare0top target0 vdd vdd pmos_rvt nfin=2
* 2 fins, stack of two
Ncompare0pb1 differ0 count0b compare0top vdd pmos_rvt nfin=2
* 2 fins, stack of two
Ncompare0pb2 differ0 target0b compare0top vdd pmos_rvt nfin=2
* 2 fins, stack of two
Nmatchpa matchstack differ1 vdd vdd pmos_rvt nfin=2
* 2 fins, stack of two
Nmatchpb matched differ0 matchstack vdd pmos_rvt nfin=2
* 1 fin, light load
Nmatchna matched differ1 vss vss nmos_rvt nfin=1
* 1 fin, light load
Nmatchnb matched differ0 vss vss nmos_rvt nfin=1
* 2 fins, stack of two
Npositiondecodena positionok duty positiondecodestack vss nmos_rvt nfin=2
* 2 fins, stack of two
Npositiondecodenb positiondecodestack period0b vss vss nmos_rvt nfin=2
* 1 fin, light load
Npositiondecodepa positionok duty vdd vdd pmos_rvt nfin=1
* 1 fin, light load
Npositiondecodepb positionok period0b vdd vdd pmos_rvt nfin=1
* 2 fins, stack of two
Nframedecodepa framedecodestack selectedframe vdd vdd pmos_rvt nfin=2
* 2 fins, stack of two
Nframedecodepb noframe meanframe framedecodestack vdd pmos_rvt nfin=2
* 1 fin, light load
Nframedecodena noframe selectedframe vss vss nmos_rvt nfin=1
* 1 fin, light load
Nframedecodenb noframe meanframe vss vss nmos_rvt nfin=1
* 1 fin, light load
Nframeinvn inframe noframe vss vss nmos_rvt nfin=1
* 1 fin, light load
Nframeinvp inframe noframe vdd vdd pmos_rvt nfin=1
* 3 fins, stack of three
Nopendecodena openb matched opendecodestacka vss nmos_rvt nfin=3
* 3 fins, stack of three
Nopendecodenb opendecodestacka positionok opendecodestackb vss nmos_rvt nfin=3
* 3 fins, stack of three
Nopendecodenc opendecodestackb inframe vss vss nmos_rvt nfin=3
* 1 fin, light load
Nopendecodepa openb matched vdd vdd pmos_rvt nfin=1
* 1 fin, light load
Nopendecodepb openb positionok vdd vdd pmos_rvt nfin=1
* 1 fin, light load
Nopendecodepc openb inframe vdd vdd pmos_rvt nfin=1
* 1 fin, a pass gate and a flop
Nopeninvn opennext openb vss vss nmos_rvt nfin=1
* 1 fin, a pass gate and a flop
Nopeninvp opennext openb vdd vdd pmos_rvt nfin=1

* held decode for low windows
* A low window opens on clk_outb half a cycle after the rise, so its flop takes the decode held
* from that rise.
* 2 fins, input stage
Nheldfloppd heldflopup openb vdd vdd pmos_rvt nfin=2
* 2 fins, input stage
Nheldfloppc heldflopfirst riseclock heldflopup vdd pmos_rvt nfin=2
* 2 fins, input stage
Nheldflopnd heldflopfirst openb vss vss nmos_rvt nfin=2
* 2 fins, precharge
Nheldfloppp heldflopsecond riseclock vdd vdd pmos_rvt nfin=2
* 2 fins, evaluate stack
Nheldflopne heldflopsecond heldflopfirst heldflopfoot vss nmos_rvt nfin=2
* 2 fins, evaluate stack
Nheldflopnc heldflopfoot riseclock vss vss nmos_rvt nfin=2
* 2 fins, output pull-up
Nheldfloppo openheld heldflopsecond vdd vdd pmos_rvt nfin=2
* 2 fins, output stack
Nheldflopnk openheld riseclock heldfloptail vss nmos_rvt nfin=2
* 2 fins, output stack
Nheldflopno heldfloptail heldflopsecond vss vss nmos_rvt nfin=2

* steering
* The selected side steers from the fall in cycle 0 of its frame to the fall in cycle 1 of the
* next, and the mean side from the fall in cycle 2 to the fall in cycle 13 of its frame. Between
* them both sides are off for a cycle, while the integrator restores its common node.
* 1 fin, one gate load
Nselectedinvn selectedsampled selectedb vss vss nmos_rvt nfin=1
* 1 fin, one gate load
Nselectedinvp selectedsampled selectedb vdd vdd pmos_rvt nfin=1
* 2 fins, stack of two
Nsteerselectdecodepa steerselectdecodestack selectedsampled vdd vdd pmos_rvt nfin=2
* 2 fins, stack of two
Nsteerselectdecodepb steerselectnextb selectedframe steerselectdecodestack vdd pmos_rvt nfin=2
* 1 fin, light load
Nsteerselectdecodena steerselectnextb selectedsampled vss vss nmos_rvt nfin=1
* 1 fin, light load
Nsteerselectdecodenb steerselectnextb selectedframe vss vss nmos_rvt nfin=1
* 2 fins, input stage
Nsteerselectrisepd steerselectriseup steerselectnextb vdd vdd pmos_rvt nfin=2
* 2 fins, input stage
Nsteerselectrisepc steerselectrisefirst riseclock steerselectriseup vdd pmos_rvt nfin=2
* 2 fins, input stage
Nsteerselectrisend steerselectrisefirst steerselectnextb vss vss nmos_rvt nfin=2
* 2 fins, precharge
Nsteerselectrisepp steerselectrisesecond riseclock vdd vdd pmos_rvt nfin=2
* 2 fins, evaluate stack
Nsteerselectrisene steerselectrisesecond steerselectrisefirst steerselectrisefoot vss nmos_rvt nfin=2
* 2 fins, evaluate stack
Nsteerselectrisenc steerselectrisefoot riseclock vss vss nmos_rvt nfin=2
* 2 fins, output pull-up
Nsteerselectrisepo steerselectnext steerselectrisesecond vdd vdd pmos_rvt nfin=2
* 2 fins, output stack
Nsteerselectrisenk steerselectnext riseclock steerselectrisetail vss nmos_rvt nfin=2
* 2 fins, output stack
Nsteerselectriseno steerselectrisetail steerselectrisesecond vss vss nmos_rvt nfin=2
* 1 fin, four clock gates
Nsteerselectflopclockn steerselectflopclockb fallclock vss vss nmos_rvt nfin=1
* 1 fin, four clock gates
Nsteerselectflopclockp steerselectflopclockb fallclock vdd vdd pmos_rvt nfin=1
* 1 fin, master stack
Nsteerselectflopmpd steerselectflopma steerselectnext vdd vdd pmos_rvt nfin=1
* 1 fin, master stack
Nsteerselectflopmpc steerselectflopmaster fallclock steerselectflopma vdd pmos_rvt nfin=1
* 1 fin, master stack
Nsteerselectflopmnc steerselectflopmaster steerselectflopclockb steerselectflopmb vss nmos_rvt nfin=1
* 1 fin, master stack
Nsteerselectflopmnd steerselectflopmb steerselectnext vss vss nmos_rvt nfin=1
* 1 fin, slave stack
Nsteerselectflopspd steerselectflopsa steerselectflopmaster vdd vdd pmos_rvt nfin=1
* 1 fin, slave stack
Nsteerselectflopspc steerselectheld steerselectflopclockb steerselectflopsa vdd pmos_rvt nfin=1
* 1 fin, slave stack
Nsteerselectflopsnc steerselectheld fallclock steerselectflopsb vss nmos_rvt nfin=1
* 1 fin, slave stack
Nsteerselectflopsnd steerselectflopsb steerselectflopmaster vss vss nmos_rvt nfin=1
* 2 fins, pass gates and an inverter
Nsteerselectbinvn steer_selectedb steerselectheld vss vss nmos_rvt nfin=2
* 2 fins, pass gates and an inverter
Nsteerselectbinvp steer_selectedb steerselectheld vdd vdd pmos_rvt nfin=2
* 2 fins, pass gates and gates
Nsteerselectinvn steer_selected steer_selectedb vss vss nmos_rvt nfin=2
* 2 fins, pass gates and gates
Nsteerselectinvp steer_selected steer_selectedb vdd vdd pmos_rvt nfin=2
* the mean side is on for positions 2 to 12
* 2 fins, stack of two
Nfirstdecodepa firstdecodestack count1 vdd vdd pmos_rvt nfin=2
* 2 fins, stack of two
Nfirstdecodepb first count0 firstdecodestack vdd pmos_rvt nfin=2
* 1 fin, light load
Nfirstdecodena first count1 vss vss nmos_rvt nfin=1
* 1 fin, light load
Nfirstdecodenb first count0 vss vss nmos_rvt nfin=1
* 1 fin, light load
Nfirstinvn notfirst first vss vss nmos_rvt nfin=1
* 1 fin, light load
Nfirstinvp notfirst first vdd vdd pmos_rvt nfin=1
* 2 fins, stack of two
Nedgedecodena1 notedge period1 edgedecodestacka vss nmos_rvt nfin=2
* 2 fins, stack of two
Nedgedecodena2 edgedecodestacka notfirst vss vss nmos_rvt nfin=2
* 2 fins, stack of two
Nedgedecodenb1 notedge period1b edgedecodestackb vss nmos_rvt nfin=2
* 2 fins, stack of two
Nedgedecodenb2 edgedecodestackb count1b vss vss nmos_rvt nfin=2
* 2 fins, stack of two
Nedgedecodepa1 edgedecodetop period1 vdd vdd pmos_rvt nfin=2
* 2 fins, stack of two
Nedgedecodepa2 edgedecodetop notfirst vdd vdd pmos_rvt nfin=2
* 2 fins, stack of two
Nedgedecodepb1 notedge period1b edgedecodetop vdd pmos_rvt nfin=2
* 2 fins, stack of two
Nedgedecodepb2 notedge count1b edgedecodetop vdd pmos_rvt nfin=2
* 2 fins, stack of two
Nsteermeandecodena1 steermeandecodestack period0 vss vss nmos_rvt nfin=2
* 2 fins, stack of two
Nsteermeandecodena2 steermeandecodestack notedge vss vss nmos_rvt nfin=2
* 2 fins, stack of two
Nsteermeandecodenb steermeannextb meanframe steermeandecodestack vss nmos_rvt nfin=2
* 2 fins, stack of two
Nsteermeandecodepa1 steermeandecodetop period0 vdd vdd pmos_rvt nfin=2
* 2 fins, stack of two
Nsteermeandecodepa2 steermeannextb notedge steermeandecodetop vdd pmos_rvt nfin=2
* 2 fins, stack of two
Nsteermeandecodepb steermeannextb meanframe vdd vdd pmos_rvt nfin=2
* 2 fins, input stage
Nsteermeanrisepd steermeanriseup steermeannextb vdd vdd pmos_rvt nfin=2
* 2 fins, input stage
Nsteermeanrisepc steermeanrisefirst riseclock steermeanriseup vdd pmos_rvt nfin=2
* 2 fins, input stage
Nsteermeanrisend steermeanrisefirst steermeannextb vss vss nmos_rvt nfin=2
* 2 fins, precharge
Nsteermeanrisepp steermeanrisesecond riseclock vdd vdd pmos_rvt nfin=2
* 2 fins, evaluate stack
Nsteermeanrisene steermeanrisesecond steermeanrisefirst steermeanrisefoot vss nmos_rvt nfin=2
* 2 fins, evaluate stack
Nsteermeanrisenc steermeanrisefoot riseclock vss vss nmos_rvt nfin=2
* 2 fins, output pull-up
Nsteermeanrisepo steermeannext steermeanrisesecond vdd vdd pmos_rvt nfin=2
* 2 fins, output stack
Nsteermeanrisenk steermeannext riseclock steermeanrisetail vss nmos_rvt nfin=2
* 2 fins, output stack
Nsteermeanriseno steermeanrisetail steermeanrisesecond vss vss nmos_rvt nfin=2
* 1 fin, four clock gates
Nsteermeanflopclockn steermeanflopclockb fallclock vss vss nmos_rvt nfin=1
* 1 fin, four clock gates
Nsteermeanflopclockp steermeanflopclockb fallclock vdd vdd pmos_rvt nfin=1
* 1 fin, master stack
Nsteermeanflopmpd steermeanflopma steermeannext vdd vdd pmos_rvt nfin=1
* 1 fin, master stack
Nsteermeanflopmpc steermeanflopmaster fallclock steermeanflopma vdd pmos_rvt nfin=1
* 1 fin, master stack
Nsteermeanflopmnc steermeanflopmaster steermeanflopclockb steermeanflopmb vss nmos_rvt nfin=1
* 1 fin, master stack
Nsteermeanflopmnd steermeanflopmb steermeannext vss vss nmos_rvt nfin=1
* 1 fin, slave stack
Nsteermeanflopspd steermeanflopsa steermeanflopmaster vdd vdd pmos_rvt nfin=1
* 1 fin, slave stack
Nsteermeanflopspc steermeanheld steermeanflopclockb steermeanflopsa vdd pmos_rvt nfin=1
* 1 fin, slave stack
Nsteermeanflopsnc steermeanheld fallclock steermeanflopsb vss nmos_rvt nfin=1
* 1 fin, slave stack
Nsteermeanflopsnd steermeanflopsb steermeanflopmaster vss vss nmos_rvt nfin=1
* 2 fins, pass gates and an inverter
Nsteermeanbinvn steer_meanb steermeanheld vss vss nmos_rvt nfin=2
* 2 fins, pass gates and an inverter
Nsteermeanbinvp steer_meanb steermeanheld vdd vdd pmos_rvt nfin=2
* 2 fins, pass gates and gates
Nsteermeaninvn steer_mean steer_meanb vss vss nmos_rvt nfin=2
* 2 fins, pass gates and gates
Nsteermeaninvp steer_mean steer_meanb vdd vdd pmos_rvt nfin=2

* window clock mux
* Period windows clock both window flops from clk_out. A high window clocks the closing flop from
* clk_outb and a low window clocks the opening flop from it, so every window opens and closes on a
* rising edge and both duty windows pass the same two legs.
* 2 fins, stack of two
Nhighdecodena highb duty highdecodestack vss nmos_rvt nfin=2
* 2 fins, stack of two
Nhighdecodenb highdecodestack steer_selected vss vss nmos_rvt nfin=2
* 1 fin, light load
Nhighdecodepa highb duty vdd vdd pmos_rvt nfin=1
* 1 fin, light load
Nhighdecodepb highb steer_selected vdd vdd pmos_rvt nfin=1
* 1 fin, two pass gates
Nhighinvn high highb vss vss nmos_rvt nfin=1
* 1 fin, two pass gates
Nhighinvp high highb vdd vdd pmos_rvt nfin=1
* 2 fins, stack of two
Nlowdecodena lowb duty lowdecodestack vss nmos_rvt nfin=2
* 2 fins, stack of two
Nlowdecodenb lowdecodestack steer_mean vss vss nmos_rvt nfin=2
* 1 fin, light load
Nlowdecodepa lowb duty vdd vdd pmos_rvt nfin=1
* 1 fin, light load
Nlowdecodepb lowb steer_mean vdd vdd pmos_rvt nfin=1
* 1 fin, three pass gates
Nlowinvn low lowb vss vss nmos_rvt nfin=1
* 1 fin, three pass gates
Nlowinvp low lowb vdd vdd pmos_rvt nfin=1
* 2 fins, matched legs
Nopenclklegn openclock lowb windowclock vss nmos_rvt nfin=2
* 2 fins, matched legs
Nopenclklegp openclock low windowclock vdd pmos_rvt nfin=2
* 2 fins, matched legs
Nopenclkblegn openclock low windowclockb vss nmos_rvt nfin=2
* 2 fins, matched legs
Nopenclkblegp openclock lowb windowclockb vdd pmos_rvt nfin=2
* 2 fins, matched legs
Ncloseclklegn closeclock highb windowclock vss nmos_rvt nfin=2
* 2 fins, matched legs
Ncloseclklegp closeclock high windowclock vdd pmos_rvt nfin=2
* 2 fins, matched legs
Ncloseclkblegn closeclock high windowclockb vss nmos_rvt nfin=2
* 2 fins, matched legs
Ncloseclkblegp closeclock highb windowclockb vdd pmos_rvt nfin=2
* 1 fin, one flop input
Nopendirectn opendata lowb opennext vss nmos_rvt nfin=1
* 1 fin, one flop input
Nopendirectp opendata low opennext vdd pmos_rvt nfin=1
* 1 fin, one flop input
Nopenheldlegn opendata low openheld vss nmos_rvt nfin=1
* 1 fin, one flop input
Nopenheldlegp opendata lowb openheld vdd pmos_rvt nfin=1

* window flops
* 1 fin, four clock gates
Nopenflopclockn openflopclockb openclock vss vss nmos_rvt nfin=1
* 1 fin, four clock gates
Nopenflopclockp openflopclockb openclock vdd vdd pmos_rvt nfin=1
* 1 fin, master stack
Nopenflopmpd openflopma opendata vdd vdd pmos_rvt nfin=1
* 1 fin, master stack
Nopenflopmpc openflopmaster openclock openflopma vdd pmos_rvt nfin=1
* 1 fin, master stack
Nopenflopmnc openflopmaster openflopclockb openflopmb vss nmos_rvt nfin=1
* 1 fin, master stack
Nopenflopmnd openflopmb opendata vss vss nmos_rvt nfin=1
* 1 fin, slave stack
Nopenflopspd openflopsa openflopmaster vdd vdd pmos_rvt nfin=1
* 1 fin, slave stack
Nopenflopspc opened openflopclockb openflopsa vdd pmos_rvt nfin=1
* 1 fin, slave stack
Nopenflopsnc opened openclock openflopsb vss nmos_rvt nfin=1
* 1 fin, slave stack
Nopenflopsnd openflopsb openflopmaster vss vss nmos_rvt nfin=1
* 1 fin, four clock gates
Ncloseflopclockn closeflopclockb closeclock vss vss nmos_rvt nfin=1
* 1 fin, four clock gates
Ncloseflopclockp closeflopclockb closeclock vdd vdd pmos_rvt nfin=1
* 1 fin, master stack
Ncloseflopmpd closeflopma opened vdd vdd pmos_rvt nfin=1
* 1 fin, master stack
Ncloseflopmpc closeflopmaster closeclock closeflopma vdd pmos_rvt nfin=1
* 1 fin, master stack
Ncloseflopmnc closeflopmaster closeflopclockb closeflopmb vss nmos_rvt nfin=1
* 1 fin, master stack
Ncloseflopmnd closeflopmb opened vss vss nmos_rvt nfin=1
* 1 fin, slave stack
Ncloseflopspd closeflopsa closeflopmaster vdd vdd pmos_rvt nfin=1
* 1 fin, slave stack
Ncloseflopspc closed closeflopclockb closeflopsa vdd pmos_rvt nfin=1
* 1 fin, slave stack
Ncloseflopsnc closed closeclock closeflopsb vss nmos_rvt nfin=1
* 1 fin, slave stack
Ncloseflopsnd closeflopsb closeflopmaster vss vss nmos_rvt nfin=1
* 1 fin, one nor input
Nopenedinvn openedb opened vss vss nmos_rvt nfin=1
* 1 fin, one nor input
Nopenedinvp openedb opened vdd vdd pmos_rvt nfin=1
* window switch gate and its inverter
Nwindowgatepa windowgatestack openedb vdd vdd pmos_rvt nfin=8
* window switch gate and its inverter
Nwindowgatepb window closed windowgatestack vdd pmos_rvt nfin=8
* window switch gate and its inverter
Nwindowgatena window openedb vss vss nmos_rvt nfin=4
* window switch gate and its inverter
Nwindowgatenb window closed vss vss nmos_rvt nfin=4

* wire loads
Cwindowclkb windowclkb vss {cwire}
Cwindowclock windowclock vss {cwire}
Cwindowclkbb windowclkbb vss {cwire}
Cwindowclockb windowclockb vss {cwire}
Criseclkb riseclkb vss {cwire}
Criseclock riseclock vss {cwire}
Cfallclkb fallclkb vss {cwire}
Cfallclock fallclock vss {cwire}
Calignflopup alignflopup vss {cwire}
Calignflopfirst alignflopfirst vss {cwire}
Calignflopsecond alignflopsecond vss {cwire}
Calignflopfoot alignflopfoot vss {cwire}
Calignb alignb vss {cwire}
Calignfloptail alignfloptail vss {cwire}
Cselectedflopup selectedflopup vss {cwire}
Cselectedflopfirst selectedflopfirst vss {cwire}
Cselectedflopsecond selectedflopsecond vss {cwire}
Cselectedflopfoot selectedflopfoot vss {cwire}
Cselectedb selectedb vss {cwire}
Cselectedfloptail selectedfloptail vss {cwire}
Cmeanflopup meanflopup vss {cwire}
Cmeanflopfirst meanflopfirst vss {cwire}
Cmeanflopsecond meanflopsecond vss {cwire}
Cmeanflopfoot meanflopfoot vss {cwire}
Cmeanb meanb vss {cwire}
Cmeanfloptail meanfloptail vss {cwire}
Caligned aligned vss {cwire}
Cnextcount0stack nextcount0stack vss {cwire}
Ccount1 count1 vss {cwire}
Ccount0next count0next vss {cwire}
Cnextcount1stack nextcount1stack vss {cwire}
Ccount0b count0b vss {cwire}
Ccount1next count1next vss {cwire}
Ccount0flopup count0flopup vss {cwire}
Ccount0flopfirst count0flopfirst vss {cwire}
Ccount0flopsecond count0flopsecond vss {cwire}
Ccount0flopfoot count0flopfoot vss {cwire}
Ccount0floptail count0floptail vss {cwire}
Ccount1flopup count1flopup vss {cwire}
Ccount1flopfirst count1flopfirst vss {cwire}
Ccount1flopsecond count1flopsecond vss {cwire}
Ccount1flopfoot count1flopfoot vss {cwire}
Ccount1b count1b vss {cwire}
Ccount1floptail count1floptail vss {cwire}
Ccount0 count0 vss {cwire}
Ccarryb carryb vss {cwire}
Cwrapbstack wrapbstack vss {cwire}
Ccarry carry vss {cwire}
Cperiod1keepb period1keepb vss {cwire}
Choldperiod1stacka holdperiod1stacka vss {cwire}
Cperiod0 period0 vss {cwire}
Choldperiod1stackb holdperiod1stackb vss {cwire}
Cperiod1 period1 vss {cwire}
Choldperiod1top holdperiod1top vss {cwire}
Cnextperiod1stack nextperiod1stack vss {cwire}
Cperiod1next period1next vss {cwire}
Cperiod0keepb period0keepb vss {cwire}
Choldperiod0stacka holdperiod0stacka vss {cwire}
Cperiod1b period1b vss {cwire}
Choldperiod0stackb holdperiod0stackb vss {cwire}
Choldperiod0top holdperiod0top vss {cwire}
Cnextperiod0stack nextperiod0stack vss {cwire}
Cperiod0next period0next vss {cwire}
Cperiod0flopup period0flopup vss {cwire}
Cperiod0flopfirst period0flopfirst vss {cwire}
Cperiod0flopsecond period0flopsecond vss {cwire}
Cperiod0flopfoot period0flopfoot vss {cwire}
Cperiod0b period0b vss {cwire}
Cperiod0floptail period0floptail vss {cwire}
Cperiod1flopup period1flopup vss {cwire}
Cperiod1flopfirst period1flopfirst vss {cwire}
Cperiod1flopsecond period1flopsecond vss {cwire}
Cperiod1flopfoot period1flopfoot vss {cwire}
Cperiod1floptail period1floptail vss {cwire}
Cselectedframeflopup selectedframeflopup vss {cwire}
Cselectedframeflopfirst selectedframeflopfirst vss {cwire}
Cselectedframeflopsecond selectedframeflopsecond vss {cwire}
Cselectedframeflopfoot selectedframeflopfoot vss {cwire}
Cselectedframe selectedframe vss {cwire}
Cselectedframefloptail selectedframefloptail vss {cwire}
Cmeanframeflopup meanframeflopup vss {cwire}
Cmeanframeflopfirst meanframeflopfirst vss {cwire}
Cmeanframeflopsecond meanframeflopsecond vss {cwire}
Cmeanframeflopfoot meanframeflopfoot vss {cwire}
Cmeanframe meanframe vss {cwire}
Cmeanframefloptail meanframefloptail vss {cwire}
Clatchenb latchenb vss {cwire}
Clatchopenstack latchopenstack vss {cwire}
Clatchopentop latchopentop vss {cwire}
Clatchen latchen vss {cwire}
Cselect1held select1held vss {cwire}
Cselect1b select1b vss {cwire}
Cselect1q select1q vss {cwire}
Cselect0held select0held vss {cwire}
Cselect0b select0b vss {cwire}
Cselect0q select0q vss {cwire}
Cmode1held mode1held vss {cwire}
Cmode1b mode1b vss {cwire}
Cmode1q mode1q vss {cwire}
Cmode0held mode0held vss {cwire}
Cmode0b mode0b vss {cwire}
Cmode0q mode0q vss {cwire}
Cgraysel0 graysel0 vss {cwire}
Cgrayselstacka grayselstacka vss {cwire}
Cgrayselstackb grayselstackb vss {cwire}
Cgrayseltop grayseltop vss {cwire}
Cgraysel0b graysel0b vss {cwire}
Cdutydecodestack dutydecodestack vss {cwire}
Cduty duty vss {cwire}
Cnotduty notduty vss {cwire}
Cusesequenceb usesequenceb vss {cwire}
Csequencedecodestacka sequencedecodestacka vss {cwire}
Csequencedecodestackb sequencedecodestackb vss {cwire}
Csequencedecodetop sequencedecodetop vss {cwire}
Cusesequence usesequence vss {cwire}
Ctarget1 target1 vss {cwire}
Ctarget1b target1b vss {cwire}
Ctarget0 target0 vss {cwire}
Ctarget0b target0b vss {cwire}
Cdiffer1 differ1 vss {cwire}
Ccompare1stacka compare1stacka vss {cwire}
Ccompare1stackb compare1stackb vss {cwire}
Ccompare1top compare1top vss {cwire}
Cdiffer0 differ0 vss {cwire}
Ccompare0stacka compare0stacka vss {cwire}
Ccompare0stackb compare0stackb vss {cwire}
Ccompare0top compare0top vss {cwire}
Cmatchstack matchstack vss {cwire}
Cmatched matched vss {cwire}
Cpositionok positionok vss {cwire}
Cpositiondecodestack positiondecodestack vss {cwire}
Cframedecodestack framedecodestack vss {cwire}
Cnoframe noframe vss {cwire}
Cinframe inframe vss {cwire}
Copenb openb vss {cwire}
Copendecodestacka opendecodestacka vss {cwire}
Copendecodestackb opendecodestackb vss {cwire}
Copennext opennext vss {cwire}
Cheldflopup heldflopup vss {cwire}
Cheldflopfirst heldflopfirst vss {cwire}
Cheldflopsecond heldflopsecond vss {cwire}
Cheldflopfoot heldflopfoot vss {cwire}
Copenheld openheld vss {cwire}
Cheldfloptail heldfloptail vss {cwire}
Cselectedsampled selectedsampled vss {cwire}
Csteerselectdecodestack steerselectdecodestack vss {cwire}
Csteerselectnextb steerselectnextb vss {cwire}
Csteerselectriseup steerselectriseup vss {cwire}
Csteerselectrisefirst steerselectrisefirst vss {cwire}
Csteerselectrisesecond steerselectrisesecond vss {cwire}
Csteerselectrisefoot steerselectrisefoot vss {cwire}
Csteerselectnext steerselectnext vss {cwire}
Csteerselectrisetail steerselectrisetail vss {cwire}
Csteerselectflopclockb steerselectflopclockb vss {cwire}
Csteerselectflopma steerselectflopma vss {cwire}
Csteerselectflopmaster steerselectflopmaster vss {cwire}
Csteerselectflopmb steerselectflopmb vss {cwire}
Csteerselectflopsa steerselectflopsa vss {cwire}
Csteerselectheld steerselectheld vss {cwire}
Csteerselectflopsb steerselectflopsb vss {cwire}
Cfirstdecodestack firstdecodestack vss {cwire}
Cfirst first vss {cwire}
Cnotfirst notfirst vss {cwire}
Cnotedge notedge vss {cwire}
Cedgedecodestacka edgedecodestacka vss {cwire}
Cedgedecodestackb edgedecodestackb vss {cwire}
Cedgedecodetop edgedecodetop vss {cwire}
Csteermeandecodestack steermeandecodestack vss {cwire}
Csteermeannextb steermeannextb vss {cwire}
Csteermeandecodetop steermeandecodetop vss {cwire}
Csteermeanriseup steermeanriseup vss {cwire}
Csteermeanrisefirst steermeanrisefirst vss {cwire}
Csteermeanrisesecond steermeanrisesecond vss {cwire}
Csteermeanrisefoot steermeanrisefoot vss {cwire}
Csteermeannext steermeannext vss {cwire}
Csteermeanrisetail steermeanrisetail vss {cwire}
Csteermeanflopclockb steermeanflopclockb vss {cwire}
Csteermeanflopma steermeanflopma vss {cwire}
Csteermeanflopmaster steermeanflopmaster vss {cwire}
Csteermeanflopmb steermeanflopmb vss {cwire}
Csteermeanflopsa steermeanflopsa vss {cwire}
Csteermeanheld steermeanheld vss {cwire}
Csteermeanflopsb steermeanflopsb vss {cwire}
Chighb highb vss {cwire}
Chighdecodestack highdecodestack vss {cwire}
Chigh high vss {cwire}
Clowb lowb vss {cwire}
Clowdecodestack lowdecodestack vss {cwire}
Clow low vss {cwire}
Copenclock openclock vss {cwire}
Ccloseclock closeclock vss {cwire}
Copendata opendata vss {cwire}
Copenflopclockb openflopclockb vss {cwire}
Copenflopma openflopma vss {cwire}
Copenflopmaster openflopmaster vss {cwire}
Copenflopmb openflopmb vss {cwire}
Copenflopsa openflopsa vss {cwire}
Copened opened vss {cwire}
Copenflopsb openflopsb vss {cwire}
Ccloseflopclockb closeflopclockb vss {cwire}
Ccloseflopma closeflopma vss {cwire}
Ccloseflopmaster closeflopmaster vss {cwire}
Ccloseflopmb closeflopmb vss {cwire}
Ccloseflopsa closeflopsa vss {cwire}
Cclosed closed vss {cwire}
Ccloseflopsb closeflopsb vss {cwire}
Copenedb openedb vss {cwire}
Cwindowgatestack windowgatestack vss {cwire}
Cwindow window vss {cwire}
Csteer_selected steer_selected vss {cwire}
Csteer_selectedb steer_selectedb vss {cwire}
Csteer_mean steer_mean vss {cwire}
Csteer_meanb steer_meanb vss {cwire}
.ends
