gro_core free-running ring with its latch and counter loads

.include cells/gro_core.spice

* supply
vsupply supply 0 {vdd}
rsupply supply vdd 1
vcore vdd vdd_core 0
vground vss 0 0

* inputs through kit buffers, test mode with the tester's gate opening at 2 ns
vmode mode_src 0 pwl 0 0 0.5n 0 0.65n {vdd}
vgate gate_src 0 pwl 0 0 2n 0 2.15n {vdd}
xbuf_mode mode_src vss vss vdd vdd test_mode sky130_fd_sc_hd__buf_2
xbuf_gate gate_src vss vss vdd vdd test_gate sky130_fd_sc_hd__buf_2
xbuf_run vss vss vss vdd vdd ramp_run sky130_fd_sc_hd__buf_2
xbuf_cmp vss vss vss vdd vdd cmp sky130_fd_sc_hd__buf_2
xbuf_window vss vss vss vdd vdd window_en sky130_fd_sc_hd__buf_2
xbuf_hold vss vss vss vdd vdd ring_hold sky130_fd_sc_hd__buf_2

xdut vdd_core vss ramp_run cmp window_en test_mode test_gate ring_hold qa qb qc gro_core

* interface buffers, with the first counter flop on qc
xbuf_qa qa vss vss vdd vdd qa_out sky130_fd_sc_hd__buf_2
xbuf_qb qb vss vss vdd vdd qb_out sky130_fd_sc_hd__buf_2
xbuf_qc qc vss vss vdd vdd qc_out sky130_fd_sc_hd__buf_2
xcount qc_out count_d vdd vss vss vdd vdd count_q sky130_fd_sc_hd__dfrtp_1
xtoggle count_q vss vss vdd vdd count_d sky130_fd_sc_hd__inv_1

* start frozen in a valid state (a, b, c = 1, 0, 1)
.ic v(xdut.a)={vdd} v(xdut.b)=0 v(xdut.c)={vdd}

.control
set num_threads=1
save v(vdd) v(xdut.a) i(vcore)
tran 10p 170n

* mean period over 20 cycles after the first four
let half = v(vdd)[0] / 2
meas tran t_first when v(xdut.a)=$&half rise=5
meas tran t_last when v(xdut.a)=$&half rise=25
meas tran charge integ i(vcore) from=$&t_first to=$&t_last
let period_ns = (t_last - t_first) / 20 * 1e9
let current_ua = charge / (t_last - t_first) * 1e6
print period_ns current_ua
.endc
.end
