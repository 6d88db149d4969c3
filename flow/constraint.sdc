# chebbiref_seq: timing constraints for the stock flow (flow/config.mk) and for the OpenSTA runs of
# bench flow (flow/sta.tcl). Units: ns, pF.
#
# One clock, clk at 1 MHz (period 1000 ns, as the benches drive it). The asynchronous inputs,
# rst_n, cmp[3:0], zone[1:0] and recal_n, get a delay bound and no hold check (see the end).

set period 1000.0
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# The clock gate. Every flop but the two of TRIG's synchroniser runs on the output of the kit's
# integrated clock gate cg (sky130_fd_sc_hd__dlclkp_1), whose enable ~idle_q | t_s closes it in run
# mode; those two run on clk itself. Its Liberty view makes it
# a clock gating check: OpenSTA times the enable at GATE against the rising edge of CLK (setup, and
# hold after the edge) and carries clk through CLK to GCLK as the same clock, the gate's delay in
# the latency of the flops behind it. So no generated clock and no set_clock_gating_check: the gate
# is timed as it is built. The enable comes from a flop behind the gate and from t_s on clk, each a
# timed path to the gate's GATE pin; rst_n reaches it only by
# that flop's asynchronous clear, an arc OpenSTA does not trace (preset and clear arcs are off by
# default), as it traces no other asynchronous assertion: the latch takes it in the next low phase
# of clk (the RTL's header, "Clock gate").

# Ideal clock before the tree; the built tree's latency once it exists (post_cts.tcl and sta.tcl
# set ::clock_tree_built before reading this file).
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [get_clocks clk]
}

# 5 % derate, early and late, on cell and net delays.
set_timing_derate -early 0.95 -cell_delay
set_timing_derate -late 1.05 -cell_delay
set_timing_derate -early 0.95 -net_delay
set_timing_derate -late 1.05 -net_delay

# Ports. cmp[3:0] comes from the comparators' inverters, zone[1:0] from the watch's, clk, rst_n and
# recal_n from the part's pins through on-die logic: a kit buffer of size 1 drives each. The outputs
# drive the analog switches' gates (sel, and hold into the output hold's inverter), the comparators'
# enables and (ready, code, clkreq) the SoC's receivers: 10 fF each.
set inputs [get_ports {rst_n cmp[*] zone[*] recal_n}]
set outputs [all_outputs]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_1 -pin X $inputs
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_1 -pin X [get_ports clk]
set_load 0.010 $outputs
# The kit's Liberty allows 5 ns of transition at the slow corner; 1.5 ns makes the flow buffer the
# reset synchroniser's fan-out to 22 reset pins (2.4 ns from its flop alone at the slow corner).
set_max_transition 1.5 [current_design]

# Outputs: the analog switches settle over microseconds; 10 ns of the period is left outside the
# block, and 0 ns of hold.
set_output_delay -clock clk -max 10.0 $outputs
set_output_delay -clock clk -min 0.0 $outputs

# Asynchronous inputs. cmp[3:0], zone[1:0] and recal_n have no phase relation to clk and each enters
# a two-flop synchroniser; zone and recal_n also reach TRIG's synchroniser on clk, and clkreq through
# gates with no clock.
# rst_n clears every flop on its level and gates the outputs; its release is re-timed by the
# two-flop reset synchroniser rsync, whose second stage releases the other flops under timed
# recovery and removal checks. A setup or hold window against clk means nothing for either, but
# they are not left untimed: each keeps a 20 ns bound from its port to every endpoint it reaches
# (the synchronisers' D pins, rsync's reset pins, the output ports through the output gates), clock
# latency ignored, and loses only its hold checks.
set async_in [get_ports {rst_n cmp[*] zone[*] recal_n}]
set_input_delay -clock clk 0.0 $async_in
# a delay bound on each asynchronous input in place of the clock-relative setup check
set_max_delay 20.0 -ignore_clock_latency -from $async_in
# no hold check: these inputs have no phase relation to clk
set_false_path -hold -from $async_in
