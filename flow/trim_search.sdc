# Trim search constraints

set period 10.0

# Clocks
create_clock -name clk -period $period [get_ports clk]

# The hit latch is clocked by the comparator output, which bears no relation
# to clk. The clock only times the latch's own pins; every path between the
# two domains is bounded below as a crossing.
create_clock -name hit -period $period [get_ports hit]

if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [all_clocks]
}
set_clock_uncertainty -setup 0.2 [all_clocks]
set_clock_uncertainty -hold 0.05 [all_clocks]

# Derates, drivers and loads
set_timing_derate -early 0.95
set_timing_derate -late 1.05
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# Port budgets from the mean clock arrival at the registers
source /opt/signoff/sdc.tcl
set outside [at_mean_arrival clk]
set inputs [get_ports {start rst_n}]
set outputs [get_ports {inj_req trim[*] done}]
set_input_delay {*}$outside -max 3.0 $inputs
set_input_delay {*}$outside -min 0.5 $inputs
set_output_delay {*}$outside -max 3.0 $outputs
set_output_delay {*}$outside -min 0.0 $outputs

# Crossing from the hit latch into its two-flop synchroniser: bounded to one
# clk period so that the first stage has a whole period to resolve, no hold
set latch_clock [get_pins hit_latch*/CLK]
set latch_sync [get_pins {hit_sync[0]*/D}]
set_max_delay -ignore_clock_latency $period -from $latch_clock -to $latch_sync
set_false_path -hold -from $latch_clock -to $latch_sync

# Asynchronous hit level into its own synchroniser, bounded the same way
set level_sync [get_pins {level_sync[0]*/D}]
set_max_delay -ignore_clock_latency $period -from [get_ports hit] -to $level_sync
set_false_path -hold -from [get_ports hit] -to $level_sync

# Latch clear and reset release from the clk domain: recovery bounded to one
# period, no removal check, because the latch is released long before a hit
set latch_reset [get_pins hit_latch*/RESET_B]
set_max_delay -ignore_clock_latency $period -from [get_clocks clk] -to $latch_reset
set_false_path -hold -from [get_clocks clk] -to $latch_reset
