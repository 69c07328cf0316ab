cmp comparator with its reference, ramp and loads

.include cells/ptat_ref.spice
.include cells/ramp.spice
.include cells/cmp.spice

* supply
vsupply supply 0 {vdd}
rsupply supply vdd 1
vcmp vdd vdd_cmp 0
vground vss 0 0

* reference and ramp
xref vdd vss v_ramp i_thr i_load i_cmp ptat_ref
xramp v_ramp ramp_reset vss ramp

* ramp_run after 40 us of settling, high for 6 us
vrun run_src 0 pwl 0 0 40u 0 40.0002u {vdd} 46u {vdd} 46.0002u 0
xinv_reset run_src vss vss vdd vdd ramp_reset sky130_fd_sc_hd__inv_1
xbuf_run run_src vss vss vdd vdd ramp_run sky130_fd_sc_hd__buf_2

xdut vdd_cmp vss v_ramp i_thr i_load i_cmp ramp_run cmp cmp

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
save v(supply) v(run_src) v(v_ramp) v(i_thr) v(cmp) i(vcmp)
* the regenerative edge needs 2 ns steps and a tight reltol, coarser settings move
* the delay by about a nanosecond
option reltol=1e-4
tran 1n 47u 0 2n

let half = v(supply)[0] / 2
meas tran t_run when v(run_src)=$&half rise=1
meas tran t_out when v(cmp)=$&half rise=1
meas tran t_drop when v(cmp)=$&half fall=1
meas tran vth find v(i_thr) at=39.9u

* the output edge kicks the ramp back through the sense device, so the
* crossing is extrapolated from the ramp just before the edge
let t_near = t_out - 3n
let t_far = t_out - 53n
meas tran v_near find v(v_ramp) at=$&t_near
meas tran v_far find v(v_ramp) at=$&t_far
let slope = (v_near - v_far) / 50n
let t_cross = t_near + (vth - v_near) / slope

let t_end = t_out + 94n
meas tran q_cmp integ i(vcmp) from=$&t_run to=$&t_end

let pulse_us = (t_out - t_run) * 1e6
let vth_mv = vth * 1e3
let delay_ns = (t_out - t_cross) * 1e9
let icmp_ua = q_cmp / (t_end - t_run) * 1e6

* out must fall again with ramp_run
let release_ns = (t_drop - 46u) * 1e9
print pulse_us vth_mv delay_ns icmp_ua release_ns
.endc
.end
