gro_core frozen with ring node b held at mid-rail, supply current

.include cells/gro_core.spice

* supply
vsupply supply 0 {vdd}
rsupply supply vdd 1
vcore vdd vdd_core 0
vground vss 0 0

* inputs through kit buffers, all low, so en stays low
xbuf_run vss vss vss vdd vdd ramp_run sky130_fd_sc_hd__buf_2
xbuf_cmp vss vss vss vdd vdd cmp sky130_fd_sc_hd__buf_2
xbuf_window vss vss vss vdd vdd window_en sky130_fd_sc_hd__buf_2
xbuf_hold vss vss vss vdd vdd ring_hold sky130_fd_sc_hd__buf_2
xbuf_mode vss vss vss vdd vdd test_mode sky130_fd_sc_hd__buf_2
xbuf_gate vss vss vss vdd vdd test_gate sky130_fd_sc_hd__buf_2

xdut vdd_core vss ramp_run cmp window_en test_mode test_gate ring_hold qa qb qc gro_core

* interface buffers
xbuf_qa qa vss vss vdd vdd qa_out sky130_fd_sc_hd__buf_2
xbuf_qb qb vss vss vdd vdd qb_out sky130_fd_sc_hd__buf_2
xbuf_qc qc vss vss vdd vdd qc_out sky130_fd_sc_hd__buf_2

* node b pulled to vdd/2 through 1 Mohm, time constant near 20 ns
vmid mid 0 {vdd/2}
rmid mid xdut.b 1meg

* frozen at a, b, c = 1, 0, 1 with the latches agreeing and b already at mid-rail; starting b at 0
* would kick a and c above vdd through the gate overlaps of stages b and c as b is pulled up
.ic v(xdut.a)={vdd} v(xdut.b)={vdd/2} v(xdut.c)={vdd}
+ v(xdut.a_x)=0 v(xdut.a_y)={vdd} v(xdut.b_x)={vdd} v(xdut.b_y)=0 v(xdut.c_x)=0 v(xdut.c_y)={vdd}

.control
set num_threads=1
save v(vdd) v(xdut.b) i(vcore)
tran 1n 400n
let half = v(vdd)[0] / 2
meas tran node_b find v(xdut.b) at=390e-9
meas tran charge integ i(vcore) from=300e-9 to=400e-9
let current_na = charge / 100e-9 * 1e9
let offset_mv = (node_b - half) * 1e3
print current_na offset_mv
.endc
.end
