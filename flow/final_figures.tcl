# ============================================================================
# final_figures.tcl  slack of each corner and unrouted nets
# ============================================================================
# The stock final report gives only the worse of the two corners, so each
# corner is reported here from the same routed and extracted design.
set report [open $::env(REPORTS_DIR)/6_figures.rpt w]
foreach corner $::env(CORNERS) {
  puts $report "corner $corner"
  puts $report "setup [format %.4f [sta::worst_slack -corner $corner -max]]"
  puts $report "hold [format %.4f [sta::worst_slack -corner $corner -min]]"
}

# signal nets with two or more pins and no wire
set unrouted 0
foreach net [[ord::get_db_block] getNets] {
  if { [$net isSpecial] || [$net getSigType] in {POWER GROUND} } {
    continue
  }
  set pins [expr {[llength [$net getITerms]] + [llength [$net getBTerms]]}]
  if { $pins >= 2 && [$net getWire] eq "NULL" } {
    incr unrouted
  }
}
puts $report "unrouted_nets $unrouted"
close $report
