# ==============================================================================
# post_route.tcl  unrouted net count after detailed routing
# ==============================================================================

# The flow stops on an unrouted net but never counts them, so the count is
# logged here with the same rule as design_is_routed: a signal net with two
# or more pins and no wire.
set unrouted {}
foreach net [[ord::get_db_block] getNets] {
    if {[$net isSpecial]} continue
    set pins [expr {[llength [$net getITerms]] + [llength [$net getBTerms]]}]
    if {$pins < 2} continue
    if {[$net getWire] eq "NULL"} { lappend unrouted [$net getName] }
}

set report [open $::env(REPORTS_DIR)/5_route_unrouted.rpt w]
foreach name $unrouted { puts $report $name }
close $report
puts "Unrouted nets: [llength $unrouted]"
