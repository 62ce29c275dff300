# Run by the stock flow before its final report (PRE_FINAL_REPORT_TCL), ahead of the final database,
# netlist and extraction.
#
# The clock tree builder names its buffers and nets after the clock's root net. rx_logic's lane
# clocks are bits of the port bus lane_clk2, so those names end in [n] (clkbuf_4_3_0_lane_clk2[11]).
# The extractor writes them escaped, and the timer reading the parasitics back finds no such
# instance or net (STA-1648), which leaves the lane clock trees without parasitics. The bit is
# written as _n instead: a change of names only.
set block [ord::get_db_block]
set renamed 0
foreach inst [$block getInsts] {
    set name [$inst getName]
    if {[regexp {^clkbuf_.*\[[0-9]+\]$} $name]} {
        $inst rename [string map {[ _ ] {}} $name]
        incr renamed
    }
}
foreach net [$block getNets] {
    set name [$net getName]
    if {[regexp {^clknet_.*\[[0-9]+\]$} $name]} {
        $net rename [string map {[ _ ] {}} $name]
        incr renamed
    }
}
puts "clock_names: $renamed instances and nets renamed"
