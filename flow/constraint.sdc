current_design byte_receiver

set byte_period 1333.333
set lane_period 666.667
set lanes 8

# data change after clk_div falls, from the demultiplexer testbench (delay_min_ps and
# delay_max_ps): 28.79 to 34.08 ps at ff and 48.75 to 56.94 ps at ss
set data_change_min 28.79
set data_change_max 56.94

# clocks
create_clock -name clk -period $byte_period [get_ports clk]
for {set lane 0} {$lane < $lanes} {incr lane} {
    create_clock -name lane_clk_div_$lane -period $lane_period [get_ports "lane_clk_div\[$lane\]"]
}
set_clock_uncertainty -setup 10 [all_clocks]
set_clock_uncertainty -hold 5 [all_clocks]

# drivers and loads
set_driving_cell -lib_cell BUFx2_ASAP7_75t_R -pin Y [all_inputs]
set_driving_cell -lib_cell BUFx4_ASAP7_75t_R -pin Y [get_ports {clk lane_clk_div*}]
set_load 3 [all_outputs]

# 5% derate on cells and nets
set_timing_derate -early -cell_delay -net_delay 0.95
set_timing_derate -late -cell_delay -net_delay 1.05

# lane data against its own clk_div
for {set lane 0} {$lane < $lanes} {incr lane} {
    set bits {}
    for {set bit 0} {$bit < 8} {incr bit} {
        lappend bits "lane_data\[[expr {8 * $lane + $bit}]\]"
    }
    set_input_delay -clock lane_clk_div_$lane -clock_fall -min $data_change_min [get_ports $bits]
    set_input_delay -clock lane_clk_div_$lane -clock_fall -max $data_change_max [get_ports $bits]
}

# register bus and lane controls. The controller's registers share the byte clock's tree, so once
# the tree is built these budgets count from the mean clock arrival at this block's registers.
source /opt/signoff/sdc.tcl
set controller [at_mean_arrival clk]
set bus_inputs [get_ports {reg_write reg_read reg_address* reg_write_data*}]
set_input_delay {*}$controller -min 100 $bus_inputs
set_input_delay {*}$controller -max 400 $bus_inputs
set_output_delay {*}$controller -min 0 [all_outputs]
set_output_delay {*}$controller -max 400 [all_outputs]

# reset asserts at once and is released through a two-stage synchroniser in each clock domain,
# so its own arrival is not timed
set_false_path -from [get_ports reset_n]

# the lock flag comes from the DLL at any time and is synchronised, so only its setup into the
# first stage is timed
set_input_delay -clock clk 0 [get_ports locked]
set_false_path -hold -from [get_ports locked]

# mesochronous FIFO crossing into the byte clock. The write pointer reaches the reader in Gray
# code through a two-stage synchroniser and the reader starts at the first entry it sees, so it
# runs three entries behind the writer. Every path then has to arrive within one lane period
# whatever the phase between the clocks, and an entry is rewritten no sooner than one word period
# after its read, less the 162 ps that the interpolator can move clk_div over its codes.
set pi_range 162
for {set lane 0} {$lane < $lanes} {incr lane} {
    set_max_delay -ignore_clock_latency -from [get_clocks lane_clk_div_$lane] -to [get_clocks clk] $lane_period
    set_min_delay -ignore_clock_latency -from [get_clocks lane_clk_div_$lane] -to [get_clocks clk] \
        [expr {$pi_range - $byte_period}]
}
