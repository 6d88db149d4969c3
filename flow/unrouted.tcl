# After the final report: list the signal nets of the final design that have two or more pins and
# no routed wire, and write their count to the flow's reports (6_unrouted.rpt), read by
# benches/flow.py. OpenROAD's design_is_routed must agree with the count.
set block [ord::get_db_block]
set unrouted {}
set checked 0
foreach net [$block getNets] {
  if {[$net isSpecial]} { continue }
  set type [$net getSigType]
  if {$type eq "POWER" || $type eq "GROUND"} { continue }
  set pins [expr {[llength [$net getITerms]] + [llength [$net getBTerms]]}]
  if {$pins < 2} { continue }
  incr checked
  if {[$net getWire] eq "NULL" || [$net getWire] eq ""} { lappend unrouted [$net getName] }
}
set routed [design_is_routed]
if {($routed && [llength $unrouted] > 0) || (!$routed && [llength $unrouted] == 0)} {
  error "unrouted.tcl: design_is_routed says $routed, the count [llength $unrouted]"
}
set fh [open $::env(REPORTS_DIR)/6_unrouted.rpt w]
puts $fh "nets_checked = $checked"
foreach name $unrouted { puts $fh "unrouted: $name" }
puts $fh "unrouted_nets = [llength $unrouted]"
close $fh
puts "unrouted.tcl: $checked nets of two or more pins, [llength $unrouted] unrouted"
