foreach library $::env(FLOW_LIBRARIES) {
    read_liberty $library
}
read_db $::env(FLOW_ODB)
read_sdc $::env(FLOW_SDC)
read_spef $::env(FLOW_SPEF)

# the clock tree is built
set_propagated_clock [all_clocks]

write_sdc -no_timestamp $::env(FLOW_SDC_HELD)
set report [open $::env(FLOW_REPORT) w]

# Every driver with a load must have its extracted parasitics; a dangling output has none.
report_parasitic_annotation -report_unannotated > $::env(FLOW_ANNOTATION)
set annotation [open $::env(FLOW_ANNOTATION)]
set unannotated 0
foreach line [split [read $annotation] "\n"] {
    if {[regexp {^\s+(\S+)$} $line -> name]} {
        set net [get_nets -quiet -of_objects [get_pins $name]]
        if {$net in {"" NULL}} {
            continue
        }
        set loads [get_pins -quiet -of_objects $net -filter "direction == input"]
        if {[llength $loads] + [llength [get_ports -quiet -of_objects $net -filter "direction == output"]] > 0} {
            incr unannotated
        }
    }
}
close $annotation
puts $report "unannotated_loaded_drivers $unannotated"

# Slacks are in seconds, as the timer keeps them. A top with no constrained path gives 1e30.
if {$::env(FLOW_MODE) eq "timing"} {
    puts $report "setup_slack_seconds [sta::worst_slack_cmd max]"
    puts $report "hold_slack_seconds [sta::worst_slack_cmd min]"
    report_checks -path_delay max -group_path_count 3 -fields {slew cap fanout} -digits 3
    report_checks -path_delay min -group_path_count 3 -fields {slew cap fanout} -digits 3
    check_setup -verbose -unconstrained_endpoints -multiple_clock -no_clock -loops -generated_clocks
    check_setup -verbose -no_input_delay -no_output_delay > $::env(FLOW_PORTS)
}

# Power is vectorless: every data input makes 0.1 transitions a word clock cycle, and the timer
# carries the activity through the logic.
if {$::env(FLOW_MODE) eq "power"} {
    set_power_activity -input -activity 0.1 -clock [get_clocks clk1]
    report_power > $::env(FLOW_POWER)

    set block [ord::get_db_block]
    set micron [[ord::get_db_tech] getDbUnitsPerMicron]
    set cells 0
    set area 0.0
    foreach instance [$block getInsts] {
        set master [$instance getMaster]
        if {[$master getType] in {CORE_SPACER CORE_WELLTAP} || [string match ENDCAP* [$master getType]]} {
            continue
        }
        incr cells
        set area [expr {$area + double([$master getWidth]) * [$master getHeight] / $micron / $micron}]
    }
    puts $report "cells $cells"
    puts $report "area_um2 $area"
}

close $report
