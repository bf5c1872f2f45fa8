current_design sar_logic

# clock
# 14 MHz in the normal mode. The timing sessions of flow/run.sh also read these constraints at
# 28 MHz, the fast mode, through SAR_LOGIC_CLOCK_MHZ.
set clock_mhz 14
if {[info exists ::env(SAR_LOGIC_CLOCK_MHZ)]} {
  set clock_mhz $::env(SAR_LOGIC_CLOCK_MHZ)
}
set period [expr {1000.0 / $clock_mhz}]
create_clock -name clk -period $period [get_ports clk]

# No jitter or duty cycle is given for the 14 MHz clock. 0.1 ns is taken for jitter, and 0.25 ns
# more where a path runs between opposite edges, for duty-cycle error. Hold needs only the skew
# that extraction misses.
set_clock_uncertainty -rise_from clk -rise_to clk -setup 0.1
set_clock_uncertainty -fall_from clk -fall_to clk -setup 0.1
set_clock_uncertainty -rise_from clk -fall_to clk -setup 0.35
set_clock_uncertainty -fall_from clk -rise_to clk -setup 0.35
set_clock_uncertainty -from clk -to clk -hold 0.05

if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [all_clocks]
}

# derates
set_timing_derate -early 0.95 -cell_delay
set_timing_derate -late 1.05 -cell_delay
set_timing_derate -early 0.95 -net_delay
set_timing_derate -late 1.05 -net_delay

# input drivers
# comp comes from its own buf_1 in sar10.spice, so that buffer's delay is timed here at the real load.
# clk, rst_n and pd come from the chip, taken as a buf_4 each.
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_1 -pin X [get_ports comp]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 -pin X [get_ports {clk rst_n pd}]

# port rule
# Every output that reaches the analog blocks must be valid there within 3 ns of the clock edge
# that launches it. Each passes one buffer of sar10.spice first, so the buffer's delay at the slow
# corner (ss_n40C_1v60, 0.3 ns input transition) is taken off the 3 ns, and the port carries the
# buffer's input capacitance. The buffer loads are estimates from the gate areas in spice/ plus
# the wire loads of sar10.spice:
#   buf_1 on a driver gate, 12 fF: 0.45 ns
#   buf_2 on a 16-unit driver, 35 fF: 0.55 ns
#   buf_16 on sample_top, 8 NMOS switch gates and Y_p, 540 fF: 1.04 ns
#   buf_16 on sample_top_b, 8 PMOS switch gates and Y_n, 630 fF: 1.17 ns
#   buf_4 on sample_bottom, 20 NMOS input switch gates, 110 fF: 0.75 ns
#   two buf_16 on sample_bottom_b, 10 PMOS input switch gates each, 370 fF: 0.8 ns
#   buf_4 on the StrongARM clock, 25 fF: 0.5 ns
set budget 3.0

# the buffer delays hold for a transition of at most 0.3 ns at their input
set port_transition 0.3
set_max_transition $port_transition [all_outputs]

proc port_rule {ports buffer_delay load args} {
  upvar 1 period period budget budget
  set_load $load $ports
  set_output_delay -max [expr {$period - $budget + $buffer_delay}] -clock clk {*}$args $ports
  set_output_delay -min 0.0 -clock clk {*}$args $ports
}

# driver gates
set buf_1_drivers {}
set buf_2_drivers {}
foreach side {p n} {
  foreach bit {5 6 7 8} {
    lappend buf_1_drivers "${side}_pg\[$bit\]" "${side}_ng\[$bit\]"
  }
  foreach bit {0 1 2 3} {
    lappend buf_1_drivers "${side}_d\[$bit\]"
  }
  lappend buf_1_drivers ${side}_pgt ${side}_ngt
  lappend buf_2_drivers "${side}_pg\[9\]" "${side}_ng\[9\]" "${side}_d\[4\]"
}
port_rule [get_ports $buf_1_drivers] 0.45 0.0023
port_rule [get_ports $buf_2_drivers] 0.55 0.0019

# sampling phases
port_rule [get_ports sample_top] 1.04 0.0123
port_rule [get_ports sample_top_b] 1.17 0.0123
port_rule [get_ports sample_bottom] 0.75 0.0026 -clock_fall
port_rule [get_ports sample_bottom_b] 0.8 0.0245 -clock_fall

# latch clock
# latch_clk rises after the falling edge of clk and falls after the rising edge, so each
# transition is held to the edge that causes it.
port_rule [get_ports latch_clk] 0.5 0.0026 -clock_fall -rise
set_output_delay -max [expr {$period - $budget + 0.5}] -clock clk -fall -add_delay [get_ports latch_clk]
set_output_delay -min 0.0 -clock clk -fall -add_delay [get_ports latch_clk]

# latch_clk is held low by clk while enable changes, so enable cannot raise it after the rising edge
set_false_path -rise_from [get_clocks clk] -rise_to [get_ports latch_clk]

# comparator decision
# comp settles at most 30 ns after latch_clk reaches the StrongARM (12 ns at 28 MHz), and
# latch_clk gets there within the 3 ns budget above, so comp is late by at most 33 ns after the
# falling edge (15 ns at 28 MHz). Its input buffer is the driving cell. It can change no earlier
# than the falling edge.
set latch_delay [dict get {14 30.0 28 12.0} $clock_mhz]
set_input_delay -max [expr {$budget + $latch_delay}] -clock clk -clock_fall [get_ports comp]
set_input_delay -min 0.0 -clock clk -clock_fall [get_ports comp]

# read-out
# data and valid go to the read-out, which takes them a cycle later. They keep the 3 ns rule at
# the port all the same, with no buffer in the way.
port_rule [get_ports {data[*] valid}] 0.0 0.0023

# reset
# rst_n sets the synchroniser, the wake-up count and the wake-up flag as pd does, and its release
# reaches the sequence only through them. It is released from a register of the read-out on the
# rising edge of clk, under the same 3 ns rule, so recovery and removal at those flops are timed.
set_input_delay -max $budget -clock clk [get_ports rst_n]
set_input_delay -min 0.0 -clock clk [get_ports rst_n]

# power-down
# pd is asynchronous to clk. It sets the synchroniser and the wake-up flag without a clock, and
# its release reaches the logic only through the two synchroniser stages, so no path from pd is
# timed. The release of the hold from the wake-up flag is timed as recovery and removal.
set_false_path -from [get_ports pd]
