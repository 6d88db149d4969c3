# Timing of the routed sequencer at one library corner, in OpenSTA alone (one corner loaded per
# session). Environment: LIB (Liberty file), NETLIST (6_final.v), SPEF (6_final.spef), SDC
# (flow/constraint.sdc), CORNER (a name for the printout).
# Prints "<corner>: setup_ws_ns = X", "<corner>: hold_ws_ns = X", and the worst paths.
source [file join [file dirname [info script]] load.tcl]

# Every endpoint constrained, every register clocked: anything else would time nothing and pass.
check_setup -verbose -unconstrained_endpoints -multiple_clock -no_clock -loops -generated_clocks
report_check_types -max_slew -max_capacitance -max_fanout -violators
report_checks -path_delay max -fields {slew cap input_pins} -digits 3
report_checks -path_delay min -fields {slew cap input_pins} -digits 3
set setup [sta::worst_slack_cmd max]
set hold [sta::worst_slack_cmd min]
puts "$::env(CORNER): setup_ws_ns = [format %.4f [expr {$setup * 1e9}]]"
puts "$::env(CORNER): hold_ws_ns = [format %.4f [expr {$hold * 1e9}]]"
exit
