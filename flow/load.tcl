# The routed sequencer as OpenSTA loads it at one Liberty corner, for flow/sta.tcl and flow/power.tcl.
# Environment: LIB (Liberty file), NETLIST (6_final.v), SPEF (6_final.spef), SDC (flow/constraint.sdc).
# The clock tree is built, so the SDC takes the propagated clock.
read_liberty $::env(LIB)
read_verilog $::env(NETLIST)
link_design chebbiref_seq
read_spef $::env(SPEF)
set ::clock_tree_built 1
read_sdc $::env(SDC)
