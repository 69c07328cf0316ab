gro_core through a gate, 1 ms idle, the prime and the sense gate, counter and decoder against the ring transitions

.include cells/gro_core.spice

* conversion timing, clk period 31.25 ns
.param gate_start=5n gate_stop=42.3n
.param prime_start={gate_stop+1m} prime_stop={prime_start+250n}
.param sense_start={prime_stop+62.5n} sense_stop={sense_start+125.37n}
.param run_stop={sense_stop+93.75n} edge=150p
.csparam gate_start={gate_start} gate_stop={gate_stop} prime_start={prime_start} sense_start={sense_start}
.csparam run_stop={run_stop} supply_level={vdd}

* supply
vsupply supply 0 {vdd}
rsupply supply vdd 1
vground vss 0 0

* window_en carries the first gate and the prime, ramp_run and cmp the sense gate
vwindow window_src 0 pwl(0 0 {gate_start} 0 {gate_start+edge} {vdd} {gate_stop} {vdd} {gate_stop+edge} 0
+ {prime_start} 0 {prime_start+edge} {vdd} {prime_stop} {vdd} {prime_stop+edge} 0)
vrun run_src 0 pwl(0 0 {sense_start} 0 {sense_start+edge} {vdd} {run_stop} {vdd} {run_stop+edge} 0)
vcmp cmp_src 0 pwl(0 0 {sense_stop} 0 {sense_stop+edge} {vdd} {run_stop+5n} {vdd} {run_stop+5n+edge} 0)
xbuf_window window_src vss vss vdd vdd window_en sky130_fd_sc_hd__buf_2
xbuf_run run_src vss vss vdd vdd ramp_run sky130_fd_sc_hd__buf_2
xbuf_cmp cmp_src vss vss vdd vdd cmp sky130_fd_sc_hd__buf_2
xbuf_mode vss vss vss vdd vdd test_mode sky130_fd_sc_hd__buf_2
xbuf_gate vss vss vss vdd vdd test_gate sky130_fd_sc_hd__buf_2
xbuf_hold vss vss vss vdd vdd ring_hold sky130_fd_sc_hd__buf_2

xdut vdd vss ramp_run cmp window_en test_mode test_gate ring_hold qa qb qc gro_core

* interface buffers
xbuf_qa qa vss vss vdd vdd qa_out sky130_fd_sc_hd__buf_2
xbuf_qb qb vss vss vdd vdd qb_out sky130_fd_sc_hd__buf_2
xbuf_qc qc vss vss vdd vdd qc_out sky130_fd_sc_hd__buf_2

* logic inputs switch at vdd/2 with 20 % hysteresis, so a slow edge sends no x to Icarus
vreset reset_src 0 pwl(0 {vdd} 1n {vdd} 1.15n 0 3n 0 3.15n {vdd})
aband_reset reset_src reset_mark logic_band
aband_qa qa_out qa_mark logic_band
aband_qb qb_out qb_mark logic_band
aband_qc qc_out qc_mark logic_band
.model logic_band hyst(in_low={vdd/2-1m} in_high={vdd/2+1m} hyst={0.2*vdd} out_lower_limit=0
+ out_upper_limit=1 input_domain=1m fraction=false)

* counter and decoder
abridge_logic [reset_mark qa_mark qb_mark qc_mark] [rst_n_d qa_d qb_d qc_d] unit_level
aprobe [rst_n_d qa_d qb_d qc_d] [valid_d p2_d p1_d p0_d c13_d c12_d c11_d c10_d c9_d c8_d
+ c7_d c6_d c5_d c4_d c3_d c2_d c1_d c0_d] probe
abridge_out [valid_d p2_d p1_d p0_d c13_d c12_d c11_d c10_d c9_d c8_d c7_d c6_d c5_d c4_d
+ c3_d c2_d c1_d c0_d] [valid p2 p1 p0 c13 c12 c11 c10 c9 c8 c7 c6 c5 c4 c3 c2 c1 c0] to_unit
bcount count 0 v=6*(v(c0)+2*v(c1)+4*v(c2)+8*v(c3)+16*v(c4)+32*v(c5)+64*v(c6)+128*v(c7)
+ +256*v(c8)+512*v(c9)+1024*v(c10)+2048*v(c11)+4096*v(c12)+8192*v(c13))
+ +4*v(p2)+2*v(p1)+v(p0)
.model probe d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/gro_probe.vvp"] delay=1e-12
.model unit_level adc_bridge(in_low=0.5 in_high=0.5 rise_delay=1e-12 fall_delay=1e-12)
.model to_unit dac_bridge(out_low=0 out_high=1 out_undef=0.5 t_rise=1e-12 t_fall=1e-12)

* ring transitions at vdd/2 with 10 % hysteresis
* the smoothing band of ring_band is kept to a microvolt, because a node that freezes inside
* it and creeps back moves the output part way and back, which would count as transitions
aring_a xdut.a ring_a ring_band
aring_b xdut.b ring_b ring_band
aring_c xdut.c ring_c ring_band
.model ring_band hyst(in_low={vdd/2-1m} in_high={vdd/2+1m} hyst={0.1*vdd} out_lower_limit=0
+ out_upper_limit=1 input_domain=1u fraction=false)

* start frozen at phase 0 (a, b, c = 1, 0, 1) with the latches agreeing
.ic v(xdut.a)={vdd} v(xdut.b)=0 v(xdut.c)={vdd}
+ v(xdut.a_x)=0 v(xdut.a_y)={vdd} v(xdut.b_x)={vdd} v(xdut.b_y)=0 v(xdut.c_x)=0 v(xdut.c_y)={vdd}

.control
set num_threads=1
save v(count) v(valid) v(ring_a) v(ring_b) v(ring_c) v(xdut.a) v(xdut.b) v(xdut.c)

* the frozen millisecond takes long steps, while the gates are held to truncation error
tran 20p $&run_stop 0 2u
rusage time accept rejected traniter

* snapshots while frozen, taken from the last point before each instant because meas
* interpolates wrongly across the long steps of the idle
let settled = gate_stop + 20e-9
let idle_end = prime_start - 1e-9
let p0_time = sense_start - 1e-9
let p1_time = run_stop - 1e-9
let index_settled = floor(mean(time le settled) * length(time) + 0.5) - 1
let index_idle_end = floor(mean(time le idle_end) * length(time) + 0.5) - 1
let index_p0 = floor(mean(time le p0_time) * length(time) + 0.5) - 1
let index_p1 = floor(mean(time le p1_time) * length(time) + 0.5) - 1
let a_settled = v(xdut.a)[index_settled]
let b_settled = v(xdut.b)[index_settled]
let c_settled = v(xdut.c)[index_settled]
let a_idle_end = v(xdut.a)[index_idle_end]
let b_idle_end = v(xdut.b)[index_idle_end]
let c_idle_end = v(xdut.c)[index_idle_end]
let count_p0 = floor(v(count)[index_p0] + 0.5)
let count_p1 = floor(v(count)[index_p1] + 0.5)
let valid_p0 = v(valid)[index_p0]
let valid_p1 = v(valid)[index_p1]

* ring transitions in each stretch
let n = length(v(ring_a))
let moves = abs(v(ring_a)[1,n-1] - v(ring_a)[0,n-2]) + abs(v(ring_b)[1,n-1] - v(ring_b)[0,n-2])
let moves = moves + abs(v(ring_c)[1,n-1] - v(ring_c)[0,n-2])
let later = time[1,n-1]
let total = length(moves)
let gate_moves = floor(mean(moves * (later gt gate_start) * (later le settled)) * total + 0.5)
let idle_moves = floor(mean(moves * (later gt settled) * (later le idle_end)) * total + 0.5)
let prime_moves = floor(mean(moves * (later gt idle_end) * (later le p0_time)) * total + 0.5)
let sense_moves = floor(mean(moves * (later gt p0_time) * (later le p1_time)) * total + 0.5)

* the counter wraps at 6 * 2^14
let sense_count = count_p1 - count_p0
if sense_count lt 0
  let sense_count = sense_count + 98304
end
let count_error = abs(sense_count - sense_moves)

* a run without edges in every gate, or with an invalid snapshot, proves nothing
if gate_moves lt 6
  echo "the first gate made no full cycle"
  let count_error = 1e6
end
if prime_moves lt 6
  echo "the prime made no full cycle"
  let count_error = 1e6
end
if sense_moves lt 60
  echo "the sense gate made fewer than 10 cycles"
  let count_error = 1e6
end
if valid_p0 lt 0.5
  echo "invalid phase at p0"
  let count_error = 1e6
end
if valid_p1 lt 0.5
  echo "invalid phase at p1"
  let count_error = 1e6
end

* node swing over the idle, one stage being one node across the full supply
let swing = abs(a_idle_end - a_settled) + abs(b_idle_end - b_settled) + abs(c_idle_end - c_settled)
let drift_stages = swing / supply_level
echo "nodes a b c after the gate $&a_settled $&b_settled $&c_settled, before the prime $&a_idle_end $&b_idle_end $&c_idle_end"
echo "transitions: first gate $&gate_moves, idle $&idle_moves, prime $&prime_moves, sense gate $&sense_moves"
print count_error sense_count sense_moves drift_stages idle_moves
.endc
.end
