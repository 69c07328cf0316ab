gro_core frozen across rising edges of c, counter and decoder against the ring transitions

.include cells/gro_core.spice

* sequencer timing, set by the calibration below
.param arm_start=25n arm_width=10n arm_spacing=20n
.param delay_1=0.3n delay_2=0.3n delay_3=0.3n delay_4=0.3n delay_5=0.3n delay_6=0.3n
.param delay_7=0.3n delay_8=0.3n delay_9=0.3n delay_10=0.3n delay_11=0.3n delay_12=0.3n

* supply
vsupply supply 0 {vdd}
rsupply supply vdd 1
vground vss 0 0

* freeze slot: the first falling edge of c that arrives, delayed by delay, while the slot is armed
* closes the window until the arm window ends; the slots are timed from the ring itself, so an
* instant keeps its place on the c edge however earlier freezes moved the ring
.subckt freeze_slot c_low_d one_d hold_d delay=1n start=10n width=5n
vdisarm disarm 0 pwl(0 1 {start} 1 {start+10p} 0 {start+width} 0 {start+width+10p} 1)
abridge [disarm] [disarm_d] unit_level
alate c_low_d late_d slot_delay
ahold one_d late_d null disarm_d hold_d hold_n hold
.model slot_delay d_buffer(rise_delay={delay} fall_delay={delay})
.ends

* window control
vone one 0 1
vclosed closed 0 pwl(0 1 5n 1 5.01n 0)
abridge_fixed [one closed] [one_d closed_d] unit_level
abridge_c [xdut.c] [c_d] half_level
ac_low c_d c_low_d inverter
xslot_1 c_low_d one_d hold_1 freeze_slot delay={delay_1} start={arm_start} width={arm_width}
xslot_2 c_low_d one_d hold_2 freeze_slot delay={delay_2} start={arm_start+arm_spacing} width={arm_width}
xslot_3 c_low_d one_d hold_3 freeze_slot delay={delay_3} start={arm_start+2*arm_spacing} width={arm_width}
xslot_4 c_low_d one_d hold_4 freeze_slot delay={delay_4} start={arm_start+3*arm_spacing} width={arm_width}
xslot_5 c_low_d one_d hold_5 freeze_slot delay={delay_5} start={arm_start+4*arm_spacing} width={arm_width}
xslot_6 c_low_d one_d hold_6 freeze_slot delay={delay_6} start={arm_start+5*arm_spacing} width={arm_width}
xslot_7 c_low_d one_d hold_7 freeze_slot delay={delay_7} start={arm_start+6*arm_spacing} width={arm_width}
xslot_8 c_low_d one_d hold_8 freeze_slot delay={delay_8} start={arm_start+7*arm_spacing} width={arm_width}
xslot_9 c_low_d one_d hold_9 freeze_slot delay={delay_9} start={arm_start+8*arm_spacing} width={arm_width}
xslot_10 c_low_d one_d hold_10 freeze_slot delay={delay_10} start={arm_start+9*arm_spacing} width={arm_width}
xslot_11 c_low_d one_d hold_11 freeze_slot delay={delay_11} start={arm_start+10*arm_spacing} width={arm_width}
xslot_12 c_low_d one_d hold_12 freeze_slot delay={delay_12} start={arm_start+11*arm_spacing} width={arm_width}
awindow [closed_d hold_1 hold_2 hold_3 hold_4 hold_5 hold_6 hold_7 hold_8 hold_9 hold_10 hold_11 hold_12]
+ window_d window
abridge_window [window_d] [window_src] to_supply
.model unit_level adc_bridge(in_low=0.5 in_high=0.5 rise_delay=1e-12 fall_delay=1e-12)
.model half_level adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1e-12 fall_delay=1e-12)
.model inverter d_inverter(rise_delay=1e-12 fall_delay=1e-12)
.model hold d_dff(clk_delay=1e-12 set_delay=1e-12 reset_delay=1e-12 rise_delay=1e-12 fall_delay=1e-12)
.model window d_nor(rise_delay=1e-12 fall_delay=1e-12)
.model to_supply dac_bridge(out_low=0 out_high={vdd} t_rise=150e-12 t_fall=150e-12)

* inputs through kit buffers, normal mode with the window gating the ring
xbuf_window window_src vss vss vdd vdd window_en sky130_fd_sc_hd__buf_2
xbuf_run vss vss vss vdd vdd ramp_run sky130_fd_sc_hd__buf_2
xbuf_cmp vss vss vss vdd vdd cmp sky130_fd_sc_hd__buf_2
xbuf_mode vss vss vss vdd vdd test_mode sky130_fd_sc_hd__buf_2
xbuf_gate vss vss vss vdd vdd test_gate sky130_fd_sc_hd__buf_2
xbuf_hold vss vss vss vdd vdd ring_hold sky130_fd_sc_hd__buf_2

xdut vdd vss ramp_run cmp window_en test_mode test_gate ring_hold qa qb qc gro_core

* interface buffers
xbuf_qa qa vss vss vdd vdd qa_out sky130_fd_sc_hd__buf_2
xbuf_qb qb vss vss vdd vdd qb_out sky130_fd_sc_hd__buf_2
xbuf_qc qc vss vss vdd vdd qc_out sky130_fd_sc_hd__buf_2

* logic inputs switch at 0.3 vdd and 0.7 vdd with hysteresis between; a plain adc_bridge with that
* band sends x to Icarus on every edge, and posedge fires on both 0 to x and x to 1
vreset reset_src 0 pwl(0 {vdd} 1n {vdd} 1.15n 0 3n 0 3.15n {vdd})
aband_reset reset_src reset_mark logic_band
aband_qa qa_out qa_mark logic_band
aband_qb qb_out qb_mark logic_band
aband_qc qc_out qc_mark logic_band
.model logic_band hyst(in_low={vdd/2-1m} in_high={vdd/2+1m} hyst={0.2*vdd} out_lower_limit=0
+ out_upper_limit=1 input_domain=1m fraction=false)

* counter and decoder: Icarus runs once a process and cannot restart after a reset, so the
* calibration runs go without these and the final run loads them from a second deck
.model probe d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/gro_probe.vvp"] delay=1e-12
.model to_unit dac_bridge(out_low=0 out_high=1 out_undef=0.5 t_rise=1e-12 t_fall=1e-12)

* ring transitions at vdd/2 with 10 % hysteresis, and qc edges that pass one of the logic levels only
* the smoothing band of ring_band is kept to a microvolt, because a node that freezes inside
* it and creeps back moves the output part way and back, which would count as transitions
aring_a xdut.a ring_a ring_band
aring_b xdut.b ring_b ring_band
aring_c xdut.c ring_c ring_band
.model ring_band hyst(in_low={vdd/2-1m} in_high={vdd/2+1m} hyst={0.1*vdd} out_lower_limit=0
+ out_upper_limit=1 input_domain=1u fraction=false)
alow_qc qc_out low_qc low_band
ahigh_qc qc_out high_qc high_band
.model low_band hyst(in_low={0.3*vdd-1m} in_high={0.3*vdd+1m} hyst={0.02*vdd} out_lower_limit=0
+ out_upper_limit=1 input_domain=1m fraction=false)
.model high_band hyst(in_low={0.7*vdd-1m} in_high={0.7*vdd+1m} hyst={0.02*vdd} out_lower_limit=0
+ out_upper_limit=1 input_domain=1m fraction=false)

* start frozen at phase 0 (a, b, c = 1, 0, 1) with the latches agreeing
.ic v(xdut.a)={vdd} v(xdut.b)=0 v(xdut.c)={vdd}
+ v(xdut.a_x)=0 v(xdut.a_y)={vdd} v(xdut.b_x)={vdd} v(xdut.b_y)=0 v(xdut.c_x)=0 v(xdut.c_y)={vdd}

.control
set num_threads=1

if $?counter_loaded
  * final run, counter and decoder in circuit
  save v(vdd) v(count) v(valid) v(ring_a) v(ring_b) v(ring_c) v(low_qc) v(high_qc) v(xdut.a) v(xdut.b)
  save v(xdut.c)
  tran 20p $stop

  * counts against ring transitions at the end of every frozen stretch
  let n = length(v(ring_a))
  let moves = abs(v(ring_a)[1,n-1] - v(ring_a)[0,n-2]) + abs(v(ring_b)[1,n-1] - v(ring_b)[0,n-2])
  let moves = moves + abs(v(ring_c)[1,n-1] - v(ring_c)[0,n-2])
  let later = time[1,n-1]
  let moves = moves * (later gt 4e-9)
  let worst = 0
  let invalid = 0
  let slot = 0
  repeat 12
    let sample = $start + slot * $spacing + $width - 0.5e-9
    meas tran count_now find v(count) at=$&sample
    meas tran valid_now find v(valid) at=$&sample
    meas tran a_now find v(xdut.a) at=$&sample
    meas tran b_now find v(xdut.b) at=$&sample
    meas tran c_now find v(xdut.c) at=$&sample
    let ring_now = floor(mean(moves * (later le sample)) * length(moves) + 0.5)
    let error = abs(count_now - ring_now)
    echo "freeze $&slot: count $&count_now, ring transitions $&ring_now, valid $&valid_now, a b c $&a_now $&b_now $&c_now"
    if error gt worst
      let worst = error
    end
    if valid_now lt 0.5
      let invalid = invalid + 1
    end
    let slot = slot + 1
  end
  let low_edges = mean(abs(v(low_qc)[1,n-1] - v(low_qc)[0,n-2])) * (n - 1)
  let high_edges = mean(abs(v(high_qc)[1,n-1] - v(high_qc)[0,n-2])) * (n - 1)
  let qc_runts = abs(low_edges - high_edges) + $runts
  if $bracket = 0
    echo "the bisection had no bracket, so the instants do not straddle the latch threshold"
    let worst = 1e6
  end
  * a runt on qc could clock a real counter flop once, so each one counts as an error
  let count_error = worst + qc_runts
  let phase_errors = invalid
  print count_error phase_errors qc_runts
else
  save v(vdd) v(xdut.c) v(xdut.en) v(qc) v(low_qc) v(high_qc)

  * calibration: period, and the slot delay that puts the falling en on the vdd/2 crossing of c
  tran 20p 32n
  let half = v(vdd)[0] / 2
  meas tran fall_2 when v(xdut.c)=$&half fall=2
  meas tran fall_4 when v(xdut.c)=$&half fall=4
  meas tran rise_2 when v(xdut.c)=$&half rise=1 td=$&fall_2
  meas tran slot_fall when v(xdut.c)=$&half fall=1 td=24.7e-9
  meas tran slot_en when v(xdut.en)=$&half fall=1 td=25e-9
  let period = (fall_4 - fall_2) / 2
  let centre = rise_2 - fall_2 - (slot_en - slot_fall - 0.3e-9)

  * a slow en path can put the c edge before the slot's own delay; the slot then waits one period
  * more, so every instant keeps a positive delay
  if centre lt 0.4 * period + 0.7e-9
    let centre = centre + period
  end
  set period = $&period
  set centre = $&centre
  destroy all

  * bisection on the slot delay between a freeze that leaves qc low and one that latches c high;
  * the last steps come within femtoseconds of the metastable point, so their qc edges are checked
  let start = 5e-9 + 2 * $period
  set start = $&start
  alterparam arm_start=$start
  let low = $centre - 0.4 * $period
  let high = $centre + 0.4 * $period
  set low = $&low
  set high = $&high
  * within femtoseconds of the metastable point the latch takes several nanoseconds to resolve
  * after it closes, so each run stops at least 24 ns after its freeze, and the slot holds the ring
  * frozen past the stop of the latest trial; a qc still between 0.1 vdd and 0.9 vdd at the end has
  * not resolved, and counts as an error like a runt
  set settle = 24e-9
  let hold_width = $period + $high + $settle + 1e-9
  set hold_width = $&hold_width
  alterparam arm_width=$hold_width
  set bracket = 1
  set runts = 0
  set step = 0
  repeat 20
    if $step = 0
      set trial = $low
    end
    if $step = 1
      set trial = $high
    end
    if $step gt 1
      let middle = ($low + $high) / 2
      set trial = $&middle
    end
    alterparam delay_1=$trial
    reset
    let stop = $start + $period + $trial + $settle
    tran 20p $&stop
    let half = v(vdd)[0] / 2
    let last = length(v(qc)) - 1
    let state = v(qc)[last] gt half
    let unresolved = (v(qc)[last] gt 0.2 * half) * (v(qc)[last] lt 1.8 * half)
    let n = length(v(low_qc))
    let low_edges = mean(abs(v(low_qc)[1,n-1] - v(low_qc)[0,n-2])) * (n - 1)
    let high_edges = mean(abs(v(high_qc)[1,n-1] - v(high_qc)[0,n-2])) * (n - 1)
    let runts = $runts + abs(low_edges - high_edges) + unresolved
    set runts = $&runts
    echo "bisection step $step: slot delay $trial s, qc $&state, unresolved $&unresolved"
    if $step = 0
      if state = 1
        set bracket = 0
      end
    end
    if $step = 1
      if state = 0
        set bracket = 0
      end
    end
    if $step gt 1
      if state = 0
        set low = $trial
      else
        set high = $trial
      end
    end
    let next = $step + 1
    set step = $&next
    destroy all
  end
  let critical = ($low + $high) / 2
  set critical = $&critical

  * eleven instants across the c edge, finest near the latch threshold, then one at mid-cycle;
  * the counter's deck includes this one (signoff runs it as run.sp) and overrides the timing
  let width = $period + $critical + 7e-9
  let spacing = width + 2 * $period
  let stop = $start + 11 * spacing + width - 0.2e-9
  set width = $&width
  set spacing = $&spacing
  set stop = $&stop
  echo "* gro_core freeze with the counter and decoder" > counter.cir
  echo ".include run.sp" >> counter.cir
  echo ".param arm_start=$start arm_width=$width arm_spacing=$spacing" >> counter.cir
  set slot = 1
  foreach offset -600e-12 -300e-12 -120e-12 -40e-12 -12e-12 -3e-12 3e-12 12e-12 40e-12 150e-12 500e-12
    let delay = $critical + $offset
    echo ".param delay_$slot=$&delay" >> counter.cir
    let next = $slot + 1
    set slot = $&next
  end
  let delay = $critical + 0.5 * $period
  echo ".param delay_12=$&delay" >> counter.cir
  echo "abridge_logic [reset_mark qa_mark qb_mark qc_mark] [rst_n_d qa_d qb_d qc_d] unit_level" >> counter.cir
  echo "aprobe [rst_n_d qa_d qb_d qc_d] [valid_d p2_d p1_d p0_d c13_d c12_d c11_d c10_d c9_d c8_d" >> counter.cir
  echo "+ c7_d c6_d c5_d c4_d c3_d c2_d c1_d c0_d] probe" >> counter.cir
  echo "abridge_out [valid_d p2_d p1_d p0_d c13_d c12_d c11_d c10_d c9_d c8_d c7_d c6_d c5_d c4_d" >> counter.cir
  echo "+ c3_d c2_d c1_d c0_d] [valid p2 p1 p0 c13 c12 c11 c10 c9 c8 c7 c6 c5 c4 c3 c2 c1 c0] to_unit" >> counter.cir
  echo "bcount count 0 v=6*(v(c0)+2*v(c1)+4*v(c2)+8*v(c3)+16*v(c4)+32*v(c5)+64*v(c6)+128*v(c7)" >> counter.cir
  echo "+ +256*v(c8)+512*v(c9)+1024*v(c10)+2048*v(c11)+4096*v(c12)+8192*v(c13))" >> counter.cir
  echo "+ +4*v(p2)+2*v(p1)+v(p0)" >> counter.cir
  echo ".end" >> counter.cir
  set counter_loaded = 1
  source counter.cir
end
.endc
.end
