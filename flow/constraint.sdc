# Band-select logic constraints

current_design pqo_bandsel

# Clocks
create_clock -name clk_ref -period 25.0 [get_ports clk_ref]
create_clock -name div_clk -period 3.0 [get_ports div_clk]

# The count enable, its return and the frozen count are the only crossings, each through
# two flip-flops or read only while the counter is held, so the domains are never timed
# against each other.
set_clock_groups -name reference_divider -asynchronous -group [get_clocks clk_ref] -group [get_clocks div_clk]

# Clocks propagate once the tree is built
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [all_clocks]
}

# Port drive and load
set data_inputs [get_ports {rst_n start channel window[*] target[*]}]
set data_outputs [get_ports {band[*] busy done fault}]
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [get_ports {clk_ref div_clk}]
set_driving_cell -lib_cell sg13g2_buf_4 -pin X $data_inputs
set_load 0.01 $data_outputs

# Port delays, a fifth of the reference period
set_input_delay -clock clk_ref -max 5.0 $data_inputs
set_input_delay -clock clk_ref -min 0.0 $data_inputs
set_output_delay -clock clk_ref -max 5.0 $data_outputs
set_output_delay -clock clk_ref -min 0.0 $data_outputs

# Derates
set_timing_derate -late 1.05 -cell_delay
set_timing_derate -late 1.05 -net_delay
set_timing_derate -early 0.95 -cell_delay
set_timing_derate -early 0.95 -net_delay
