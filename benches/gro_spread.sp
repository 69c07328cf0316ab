gro_core stage delays of the free-running ring, both edges

.include cells/gro_core.spice

* supply
vsupply supply 0 {vdd}
rsupply supply vdd 1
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

xdut vdd vss ramp_run cmp window_en test_mode test_gate ring_hold qa qb qc gro_core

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
save v(vdd) v(xdut.a) v(xdut.b) v(xdut.c)

* tmax of 50 ps leaves the step to truncation-error control; fixed 0.5 ps steps gave the same
* stage delays within 0.1 % at tt and ff, at about 30 times the cost
tran 10p 150n 0 50p

* walk the edges a rise, b fall, c rise, a fall, b rise, c fall over eight periods after the first four
let half = v(vdd)[0] / 2
meas tran start when v(xdut.a)=$&half rise=5
let last = start
let sum_a = 0
let sum_b = 0
let sum_c = 0
let ok = 1
let cycle = 0
while cycle < 8
  let edge = -1
  meas tran edge when v(xdut.b)=$&half fall=1 td=$&last
  if edge <= last
    let ok = 0
  end
  let sum_b = sum_b + edge - last
  let last = edge
  let edge = -1
  meas tran edge when v(xdut.c)=$&half rise=1 td=$&last
  if edge <= last
    let ok = 0
  end
  let sum_c = sum_c + edge - last
  let last = edge
  let edge = -1
  meas tran edge when v(xdut.a)=$&half fall=1 td=$&last
  if edge <= last
    let ok = 0
  end
  let sum_a = sum_a + edge - last
  let last = edge
  let edge = -1
  meas tran edge when v(xdut.b)=$&half rise=1 td=$&last
  if edge <= last
    let ok = 0
  end
  let sum_b = sum_b + edge - last
  let last = edge
  let edge = -1
  meas tran edge when v(xdut.c)=$&half fall=1 td=$&last
  if edge <= last
    let ok = 0
  end
  let sum_c = sum_c + edge - last
  let last = edge
  let edge = -1
  meas tran edge when v(xdut.a)=$&half rise=1 td=$&last
  if edge <= last
    let ok = 0
  end
  let sum_a = sum_a + edge - last
  let last = edge
  let cycle = cycle + 1
end

* a failed measure keeps its old value, so a missing edge leaves the figures unprinted
if ok = 1
  let delay_a_ps = sum_a / 16 * 1e12
  let delay_b_ps = sum_b / 16 * 1e12
  let delay_c_ps = sum_c / 16 * 1e12
  let period_ns = (last - start) / 8 * 1e9
  let slowest = delay_a_ps
  if delay_b_ps > slowest
    let slowest = delay_b_ps
  end
  if delay_c_ps > slowest
    let slowest = delay_c_ps
  end
  let fastest = delay_a_ps
  if delay_b_ps < fastest
    let fastest = delay_b_ps
  end
  if delay_c_ps < fastest
    let fastest = delay_c_ps
  end
  let spread_pct = (slowest - fastest) / ((delay_a_ps + delay_b_ps + delay_c_ps) / 3) * 100
  print delay_a_ps delay_b_ps delay_c_ps period_ns spread_pct
else
  echo "error: an edge of the ring was missing"
end
.endc
.end
