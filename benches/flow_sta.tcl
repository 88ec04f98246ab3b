# Timing, antenna and power of the routed band-select logic at one corner

foreach name {FLOW_RESULTS STA_CORNER STA_LIBERTY STA_SDC STA_FIGURES} {
    if {![info exists ::env($name)]} {
        error "flow_sta.tcl: $name is not set"
    }
}
set results $::env(FLOW_RESULTS)

# Design, Liberty and parasitics
read_liberty $::env(STA_LIBERTY)
read_db $results/6_final.odb
set ::clock_tree_built 1
read_sdc $::env(STA_SDC)
read_spef $results/6_final.spef

# Derate again, in case the constraints lose it
set_timing_derate -late 1.05 -cell_delay
set_timing_derate -late 1.05 -net_delay
set_timing_derate -early 0.95 -cell_delay
set_timing_derate -early 0.95 -net_delay

# Worst paths for the log
report_checks -path_delay max -group_path_count 1 -digits 3
report_checks -path_delay min -group_path_count 1 -digits 3

# Logic cells, leaving out fill
set cells 0
set area 0.0
set block [ord::get_db_block]
set dbu [$block getDefUnits]
foreach inst [$block getInsts] {
    set master [$inst getMaster]
    if {[$master getType] == "CORE_SPACER"} {
        continue
    }
    incr cells
    set area [expr {$area + double([$master getWidth]) * [$master getHeight] / $dbu / $dbu}]
}

# Antenna check on the routed nets
set antenna_nets [check_antennas]

# Figures
set setup [worst_slack -max]
set hold [worst_slack -min]
set power [lindex [sta::design_power [sta::cmd_scene]] 3]
set out [open $::env(STA_FIGURES) w]
puts $out "corner = $::env(STA_CORNER)"
puts $out [format "setup_slack_ns = %.4f" $setup]
puts $out [format "hold_slack_ns = %.4f" $hold]
puts $out "antenna_violations = $antenna_nets"
puts $out "cells = $cells"
puts $out [format "area_um2 = %.1f" $area]
puts $out [format "power_uw = %.2f" [expr {$power * 1e6}]]
close $out
puts "flow_sta.tcl: figures of $::env(STA_CORNER) in $::env(STA_FIGURES)"
