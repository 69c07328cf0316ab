* top netlist of the monitor: analog blocks and the kit cells between them and the logic

.include ptat_ref.spice
.include ramp.spice
.include cmp.spice
.include gro_core.spice

.subckt therm vdd vss ramp_run_in window_en_in test_sel_in test_window_in ring_hold_in cmp_out qa_out qb_out qc_out

* reference, ramp and comparator
xref vdd vss v_ramp i_thr i_load i_cmp ptat_ref
xramp v_ramp ramp_reset vss ramp
xcmp vdd vss v_ramp i_thr i_load i_cmp ramp_run cmp cmp
xinv_reset ramp_run_in vss vss vdd vdd ramp_reset sky130_fd_sc_hd__inv_2
xbuf_cmp cmp vss vss vdd vdd cmp_out sky130_fd_sc_hd__buf_2

* ring with its logic interface
xring vdd vss ramp_run_in window_en_in test_sel_in test_window_in ring_hold_in cmp ramp_run qa_out qb_out qc_out therm_ring

* estimated wiring between the blocks
cw_v_ramp v_ramp vss 4f
cw_i_thr i_thr vss 3f
cw_i_load i_load vss 3f
cw_i_cmp i_cmp vss 3f
cw_ramp_reset ramp_reset vss 3f
cw_cmp cmp vss 5f

.ends therm

.subckt therm_ring vdd vss ramp_run_in window_en_in test_sel_in test_window_in ring_hold_in cmp ramp_run qa_out qb_out qc_out

xgro vdd vss ramp_run cmp window_en test_sel test_gate ring_hold qa qb qc gro_core

* logic to ring
* In test mode the ring's test gate is the logic's test_window flop, which follows the tester's
* test_gate a whole clk cycle at a time, so the tester's own pin never reaches the ring.
xbuf_run ramp_run_in vss vss vdd vdd ramp_run sky130_fd_sc_hd__buf_2
xbuf_window window_en_in vss vss vdd vdd window_en sky130_fd_sc_hd__buf_2
xbuf_test test_sel_in vss vss vdd vdd test_sel sky130_fd_sc_hd__buf_2
xbuf_gate test_window_in vss vss vdd vdd test_gate sky130_fd_sc_hd__buf_2
xbuf_hold ring_hold_in vss vss vdd vdd ring_hold sky130_fd_sc_hd__buf_2

* ring to logic
xbuf_qa qa vss vss vdd vdd qa_out sky130_fd_sc_hd__buf_2
xbuf_qb qb vss vss vdd vdd qb_out sky130_fd_sc_hd__buf_2
xbuf_qc qc vss vss vdd vdd qc_out sky130_fd_sc_hd__buf_2

* estimated wiring
cw_ramp_run ramp_run vss 6f
cw_window_en window_en vss 3f
cw_test_sel test_sel vss 3f
cw_test_gate test_gate vss 3f
cw_ring_hold ring_hold vss 3f
cw_qa qa vss 3f
cw_qb qb vss 3f
cw_qc qc vss 3f

.ends therm_ring
