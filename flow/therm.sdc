current_design therm_digital

# qc runs at the ring's period: 4.554 ns, the shortest at ss (extracted core, ring bench), 2.0 ns at ff
if {![info exists ::qc_period]} {
  set ::qc_period 4.554
}
set clk_period 31.25

create_clock -name clk -period $clk_period [get_ports clk]
create_clock -name qc -period $::qc_period [get_ports qc]

# Ripple counter: counter bit k is clocked by the fall of bit k - 1, so it gets a clock of its own at
# its clock pin, 2^k ring periods long. A generated clock on a divider's output loops back through its
# toggle input and stops the timer, and the source latency that it would add does not change the one
# path that each bit clocks, from its own output back to its input.
set ring_clocks [list qc]
for {set bit 1} {$bit < 14} {incr bit} {
  create_clock -name counter_$bit -period [expr {$::qc_period * (1 << $bit)}] \
    [get_pins "counter.cycles\[$bit\]\$_DFF_NN0_/CLK_N"]
  lappend ring_clocks counter_$bit
}

# The snapshots read qa, qb, qc and the counter on the second clk edge after the edge that closes a
# gate, and the next gate opens at least one edge later, so the ring and its carry are still then.
set_input_delay -clock qc 0.0 [get_ports {qa qb}]
set_false_path -from [get_clocks $ring_clocks] -to [get_clocks clk]

# rst_n clears the counter only while the ring is held or frozen, through the hold-off after reset
set_false_path -from [get_ports rst_n] -to [get_clocks $ring_clocks]

# start is synchronous to clk; test_mode, test_gate and cmp enter through two-flop synchronisers
set clk_inputs [list start test_mode test_gate cmp rst_n]
set_input_delay -clock clk -max 10.0 [get_ports $clk_inputs]
set_input_delay -clock clk -min 0.0 [get_ports $clk_inputs]
set_output_delay -clock clk -max 10.0 [all_outputs]
set_output_delay -clock clk -min 0.0 [all_outputs]
set_input_transition 0.2 [all_inputs]
set_load 0.02 [all_outputs]
set_max_transition 1.0 [current_design]

set_timing_derate -early 0.95
set_timing_derate -late 1.05

if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [all_clocks]
}
