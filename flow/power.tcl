# Power of the routed sequencer from the activity of a gate-level run, in OpenSTA alone at one
# Liberty corner. Environment: LIB (Liberty file), NETLIST (6_final.v), SPEF (6_final.spef), SDC
# (flow/constraint.sdc), VCD (an activity window of tests/rtl/tb_chebbiref_seq.sv run on NETLIST,
# every signal under the instance dut), CORNER and MODE (names for the printout).
# Every pin of the netlist takes its activity from the VCD; the printout's "Unannotated pins" must
# list none. Prints "power: <corner> <mode>" and then the report_power table.
source [file join [file dirname [info script]] load.tcl]
read_vcd -scope tb_chebbiref_seq/dut $::env(VCD)
report_activity_annotation -report_unannotated
puts "power: $::env(CORNER) $::env(MODE)"
report_power -digits 4
exit
