current_design therm_digital

# qc runs at the ring's period: 4.607 ns at ss (1.7 V, -20 C, extracted core), 2.0 ns at ff
if {![info exists ::qc_period]} {
  set ::qc_period 4.607
}
set clk_period 31.25

create_clock -name clk -period $clk_period [get_ports clk]
create_clock -name qc -period $::qc_period [get_ports qc]

# snapshots of the counter and of qa, qb and qc are taken only while the ring is frozen
set_clock_groups -asynchronous -group [get_clocks clk] -group [get_clocks qc]

set clk_inputs [list start test_mode test_gate cmp rst_n qa qb]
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
