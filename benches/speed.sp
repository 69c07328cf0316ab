test-mode count of a 4 us tester window straight after the hold-off

.include cells/therm.spice
.include benches/logic_cosim.spice
.include benches/whole_chip.spice

* ring and its interface without the reference, ramp and comparator, which are idle in test mode
* and would double the cost of every time point; the comparator's output is held low
.subckt tester_view vdd vss ramp_run_in window_en_in test_sel_in test_window_in ring_hold_in cmp_out qa_out qb_out qc_out
xring vdd vss ramp_run_in window_en_in test_sel_in test_window_in ring_hold_in cmp ramp_run qa_out qb_out qc_out therm_ring
xidle vss vss vss vdd vdd cmp sky130_fd_sc_hd__buf_2
xbuf_cmp cmp vss vss vdd vdd cmp_out sky130_fd_sc_hd__buf_2
.ends

xtherm vdd vss ramp_run_in window_en_in test_sel_in test_window_in ring_hold_in cmp_out qa_out qb_out qc_out tester_view

* test mode once the hold-off has ended, then the tester's 4 us window
vstart start_src 0 0
vmode test_mode_src 0 pwl(0 0 65.02u 0 65.0202u {vdd})
vgate test_gate_src 0 pwl(0 0 65.52u 0 65.5202u {vdd} 69.52u {vdd} 69.5202u 0)

* the count is a raw count, so the deck runs at a reltol of 2e-4; the default 1e-3 left the ring
* 0.07 % to 0.08 % slow at ss and ff, 4 and 7 counts short of a run at 2e-4
.option reltol=2e-4
.tran 0.1n 70u 0 20n
.end
