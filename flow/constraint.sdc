current_design lockctl

# port budgets follow the mean clock arrival once the tree is built
source /opt/signoff/sdc.tcl

# clocks
create_clock -name CLK -period 1000 [get_ports CLK]
create_clock -name CI -period 25000 [get_ports CI]
set_clock_uncertainty -setup 0.2 [all_clocks]
set_clock_uncertainty -hold 0.05 [all_clocks]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [all_clocks]
}

# CI comes from the tone, so it has no phase relation to CLK; the logic synchronises each decision
set_clock_groups -asynchronous -group [get_clocks CLK] -group [get_clocks CI]

# drivers and loads
set_driving_cell -lib_cell sky130_fd_sc_hd__inv_2 -pin Y [all_inputs]
set_load 0.02 [all_outputs]

# the chip's own logic on CLK drives the controls and reads the outputs
set control_inputs [get_ports {RST_N LOCK LOAD CODE_IN[*]}]
set outside [at_mean_arrival CLK]
set_input_delay {*}$outside -max 200 $control_inputs
set_input_delay {*}$outside -min 0 $control_inputs
set_output_delay {*}$outside -max 200 [all_outputs]
set_output_delay {*}$outside -min 0 [all_outputs]

# CO moves with the tone and is sampled at CI's rising edge, so it has no hold; its bound keeps
# the port-to-flop delay small beside the 0.8 us of 1% of f0
set_input_delay 0 -clock CI [get_ports CO]
set_max_delay 5 -ignore_clock_latency -from [get_ports CO]
set_false_path -hold -from [get_ports CO]

# 5% on cells and nets, early and late
set_timing_derate -early 0.95
set_timing_derate -late 1.05
