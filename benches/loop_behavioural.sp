sendclock loop on behavioural blocks
.param vdd=0.7
.param cstage=50f kline=875u vt=0.15 icp=19u cint=0.5p
.param tref=800p

* reference behind 100 ohm, 20 ps edges
Vref ref_source 0 pulse(0 {vdd} 0 20p 20p {tref/2-20p} {tref})
Rref ref_source ref 100
Cref ref 0 2f

* starved stage: the output slews at a current set by vctrl
.subckt stage in out vctrl
Bstage 0 out I={kline}*max(v(vctrl)-{vt},1e-3)*(0.5*(1-tanh(40*(v(in)-{vdd}/2)))*tanh(30*({vdd}-v(out))) - 0.5*(1+tanh(40*(v(in)-{vdd}/2)))*tanh(30*v(out)))
Cstage out 0 {cstage}
.ends

Xs1 ref tap1 vctrl stage
Xs2 tap1 tap2 vctrl stage
Xs3 tap2 tap3 vctrl stage
Xs4 tap3 tap4 vctrl stage
Xs5 tap4 tap5 vctrl stage
Xs6 tap5 tap6 vctrl stage
Xs7 tap6 tap7 vctrl stage
Xs8 tap7 fb vctrl stage

* flip-flop phase detector, enabled once the line has filled
Asample [ref fb ensource tap2 tap3 tap4 tap5] [dref dfb den d2 d3 d4 d5] sampler
.model sampler adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p)
Aone one high
.model high d_pullup(load=0)
Aup one dref NULL reset dup dupb upflop
Adn one dfb NULL reset ddn ddnb dnflop
.model upflop d_dff(clk_delay=5p set_delay=5p reset_delay=5p rise_delay=5p fall_delay=5p)
.model dnflop d_dff(clk_delay=5p set_delay=5p reset_delay=5p rise_delay=5p fall_delay=5p)
Aboth [dup ddn] both resetand
.model resetand d_and(rise_delay=40p fall_delay=5p)
Adisable den denb disable
.model disable d_inverter(rise_delay=5p fall_delay=5p)
Areset [both denb] reset resetor
.model resetor d_or(rise_delay=5p fall_delay=5p)
Venable ensource 0 pwl(0 0 4.4n 0 4.42n {vdd})
Adrive [dup ddn] [up dn] driver
.model driver dac_bridge(out_low=0 out_high={vdd} t_rise=10p t_fall=10p)

* pump into the integrating capacitor
Bpump 0 vctrl I={icp}*(v(up)-v(dn))/{vdd}
Cint vctrl 0 {cint}
.ic v(vctrl)=0.335

* four output cycles from taps 2 to 5
Ax23 [d2 d3] x23 exclusive
Ax45 [d4 d5] x45 exclusive
Aout [x23 x45] dout exclusive
.model exclusive d_xor(rise_delay=5p fall_delay=5p)
Aclock [dout] [clk_out] driver

.options method=trap
.tran 0.5p 48n 0 1p uic
.control
set wr_singlescale
set wr_vecnames
run
wrdata loop.txt v(ref) v(fb) v(clk_out) v(vctrl)
.endc
.end
