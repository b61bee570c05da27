current_design sendclock_logic

# times in ps, loads in fF
set period 3200
set port_budget [expr {0.2 * $period}]
set async_bound 1000

create_clock -name clk_logic -period $period [get_ports clk_logic]

# the divider's jitter, plus estimated skew until the tree is built
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [all_clocks]
    set_clock_uncertainty -setup 50 [all_clocks]
} else {
    set_clock_uncertainty -setup 100 [all_clocks]
}
set_clock_uncertainty -hold 20 [all_clocks]

set_timing_derate -early 0.95
set_timing_derate -late 1.05

set_driving_cell -lib_cell BUFx2_ASAP7_75t_R -pin Y [all_inputs]
set_load 4 [all_outputs]

# register port
set register_inputs [get_ports {reg_addr[*] reg_wdata[*] reg_write}]
set_input_delay $port_budget -clock clk_logic $register_inputs
set_output_delay $port_budget -clock clk_logic [get_ports {reg_rdata[*]}]

# controls to the analog blocks
set analog_outputs [get_ports {en arm pfd_en hold_fast hold_slow band[*] codes[*] apply
    align select[*] mode[*] detector_resetb charge_selected charge_mean strobe range[*] offset[*]
    locked loss_of_lock no_band cal_done cal_fail}]
set_output_delay $port_budget -clock clk_logic $analog_outputs

# rst_n asserts the reset without a clock and is released through reset_synchronizer. late, window,
# lost and decision enter two-flop synchronizers, and lost also sets the lost latch. their phase against
# clk_logic is arbitrary, so only the wire delay is bounded and hold is not checked. the path from lost
# through the latch's set pin to the outputs stays untimed, as OpenSTA does not search preset arcs.
set async_inputs [get_ports {rst_n late window lost decision}]
set_input_delay 0 -clock clk_logic $async_inputs
set_max_delay -ignore_clock_latency $async_bound -from $async_inputs
set_false_path -hold -from $async_inputs
