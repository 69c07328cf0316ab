offset comparator threshold less the ramp at the trip, from one ramp

.include cells/ptat_ref.spice
.include cells/ramp.spice
.include cells/cmp.spice

* supply
vsupply supply 0 {vdd}
rsupply supply vdd 1
vground vss 0 0

* reference and ramp
xref vdd vss v_ramp i_thr i_load i_cmp ptat_ref
xramp v_ramp ramp_reset vss ramp

* the transient starts from the operating point with ramp_run low, so the reference is settled
vrun run_src 0 pwl 0 0 0.2u 0 0.2002u {vdd}
xinv_reset run_src vss vss vdd vdd ramp_reset sky130_fd_sc_hd__inv_1
xbuf_run run_src vss vss vdd vdd ramp_run sky130_fd_sc_hd__buf_2

xdut vdd vss v_ramp i_thr i_load i_cmp ramp_run cmp cmp

* loads on the output
xbuf_cmp cmp vss vss vdd vdd cmp_out sky130_fd_sc_hd__buf_2
cload cmp vss 5f

* wiring between the blocks
cw_v_ramp v_ramp vss 4f
cw_i_thr i_thr vss 3f
cw_i_load i_load vss 3f
cw_i_cmp i_cmp vss 3f
cw_ramp_reset ramp_reset vss 3f
cw_ramp_run ramp_run vss 6f

.control
set num_threads=1
save v(supply) v(run_src) v(v_ramp) v(i_thr) v(cmp)
option reltol=1e-4
tran 1n 7u 0 2n

let half = v(supply)[0] / 2
meas tran t_run when v(run_src)=$&half rise=1
meas tran t_out when v(cmp)=$&half rise=1
meas tran vth find v(i_thr) at=0.1u

* the output edge kicks the ramp back through the sense device, so the ramp at the
* trip is extrapolated from the 50 ns before the edge
let t_near = t_out - 3n
let t_far = t_out - 53n
meas tran v_near find v(v_ramp) at=$&t_near
meas tran v_far find v(v_ramp) at=$&t_far
let slope = (v_near - v_far) / 50n
let v_trip = v_near + slope * 3n

let offset_mv = (vth - v_trip) * 1e3
let slope_v_us = slope * 1e-6
let pulse_us = (t_out - t_run) * 1e6
print offset_mv slope_v_us pulse_us
.endc
.end
