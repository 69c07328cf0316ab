`timescale 1ns / 1ps

module therm_tb;

  localparam real CLK_PERIOD  = 31.25;
  localparam real STAGE_DELAY = 0.45;
  localparam real PULSE_WIDTH = 2100.0;

  logic clk = 1'b0, rst_n = 1'b1, start = 1'b0, test_mode = 1'b0, test_gate = 1'b0;
  logic cmp;
  logic ramp_run, window_en, test_sel, test_window, ring_hold, done, busy, timeout, phase_error, overflow;
  logic [15:0] count_sense, count_window;

  int failures = 0;
  int unknown_outputs = 0;
  int dones = 0;

  // ring and comparator models, with gro_core's gating
  logic en, ring_gate;
  logic [2:0] nodes;

  assign en = test_sel ? test_window : ((ramp_run && !cmp) || window_en);
  assign ring_gate = test_sel ? test_window : (ramp_run || window_en);

  ring_model #(.STAGE_DELAY(STAGE_DELAY)) ring (.en, .nodes);

  comparator_model #(.PULSE_WIDTH(PULSE_WIDTH)) comparator (.ramp_run, .cmp);

  always #(CLK_PERIOD / 2) clk = !clk;

  // Away from the one clk edge where a snapshot may be taken, qa and qb are driven equal to qc, so
  // the decoder reads 000 or 111 and a snapshot there sets phase_error. The counter sees qc alone.
  logic poison = 1'b1;
  logic qa_in, qb_in;

  assign qa_in = poison ? nodes[0] : nodes[2];
  assign qb_in = poison ? nodes[0] : nodes[1];

  therm_digital dut (
    .clk, .rst_n, .start, .test_mode, .test_gate, .cmp,
    .qa(qa_in), .qb(qb_in), .qc(nodes[0]),
    .ramp_run, .window_en, .test_sel, .test_window, .ring_hold, .count_sense, .count_window,
    .done, .busy, .timeout, .phase_error, .overflow
  );

  always @(posedge done) dones++;

  // cases, each with its own failure count
  localparam int CASES = 24;
  string case_name = "";
  string case_names[CASES];
  int case_failures[CASES];
  int case_count = 0;
  int case_now = 0;

  task automatic begin_case(string name);
    case_name = name;
    case_now = case_count;
    case_names[case_count] = name;
    case_failures[case_count] = 0;
    case_count++;
  endtask

  task automatic check(string what, bit condition);
    if (!condition) begin
      failures++;
      case_failures[case_now]++;
      $display("FAIL %s: %s at %0t", case_name, what, $time);
    end
  endtask

  // spacing faults are counted when seen and reported under their own case at the end
  int spacing_misses = 0;

  // unknown outputs, on every clk edge once reset has been asserted
  bit reset_seen = 1'b0;

  always @(negedge rst_n) reset_seen = 1'b1;

  always @(posedge clk)
    if (reset_seen &&
        (^{ramp_run, window_en, test_sel, test_window, ring_hold, done, busy, timeout, phase_error, overflow,
           count_sense, count_window}) === 1'bx) begin
      unknown_outputs++;
      $display("UNKNOWN outputs at %0t", $time);
    end

  // clk edges at which the ring's gate closes and opens, counted from the start
  int edge_index = 0;
  int last_close = -100;
  int allowed_edge = -1;
  int phase_seen[6];
  int snapshot_cycles = -1;
  bit wrap_seen = 1'b0;
  int qc_rises = 0;

  always @(posedge nodes[0] or negedge rst_n)
    if (!rst_n)
      qc_rises = 0;
    else
      qc_rises++;

  always @(negedge rst_n) snapshot_cycles = -1;

  function automatic int phase_of(logic [2:0] abc);
    case (abc)
      3'b101:  return 0;
      3'b001:  return 1;
      3'b011:  return 2;
      3'b010:  return 3;
      3'b110:  return 4;
      3'b100:  return 5;
      default: return -1;
    endcase
  endfunction

  always @(posedge clk) begin : track_edges
    int index;
    bit gate_before, gate_after;
    edge_index++;
    index = edge_index;
    gate_before = ring_gate;

    // the state that a snapshot on this edge reads
    if (index == allowed_edge && rst_n) begin
      if (phase_of(nodes) >= 0)
        phase_seen[phase_of(nodes)]++;
      if (snapshot_cycles >= 0 && (qc_rises % 16384) < snapshot_cycles)
        wrap_seen = 1'b1;
      snapshot_cycles = qc_rises % 16384;
    end

    #1 gate_after = ring_gate;
    if (gate_before && !gate_after && rst_n) begin
      last_close = index;
      allowed_edge = index + 2;
    end
    if (!gate_before && gate_after && index < last_close + 3) begin
      spacing_misses++;
      $display("FAIL snapshot spacing: gate opened on edge %0d, closed on edge %0d, at %0t", index, last_close, $time);
    end
  end

  always @(negedge clk) poison = edge_index + 1 != allowed_edge;

  // The ring model never stops in 000 or 111, so a phase error, or a count a few stages off the ring's,
  // is a snapshot on a poisoned edge. A wrong gate length shows as a whole clk cycle of stages instead.
  always @(posedge done) #1
    if (phase_error) begin
      spacing_misses++;
      $display("FAIL snapshot spacing: phase_error with done at %0t", $time);
    end

  task automatic check_poison(int count, int ring_count);
    if (count != ring_count && count - ring_count <= 5 && ring_count - count <= 5) begin
      spacing_misses++;
      $display("FAIL snapshot spacing: count %0d against %0d ring transitions at %0t", count, ring_count, $time);
    end
  endtask

  // ring transitions in each gate, and the length of each window
  int open_mark = 0, last_interval = 0;
  real window_rise = 0.0, window_length = 0.0, test_rise = 0.0, test_length = 0.0;
  int gates_opened = 0;

  always @(posedge en) begin
    open_mark = ring.transitions;
    gates_opened++;
  end
  always @(negedge en) last_interval = ring.transitions - open_mark;

  // ring transitions in the sense gate, taken when the window opens
  int ring_sense = 0;
  always @(posedge window_en) if (!test_sel) ring_sense = last_interval;
  always @(posedge en) #1 check("ring released while it runs", ring_hold === 1'b0);
  always @(posedge window_en) window_rise = $realtime;
  always @(negedge window_en) window_length = $realtime - window_rise;
  always @(posedge test_window) test_rise = $realtime;
  always @(negedge test_window) test_length = $realtime - test_rise;

  // gated-clock edges while idle, from the fall of done outside test mode to the next start or reset
  // the gated clock's net keeps its name through the flow, escaped once flattened
`ifdef GATE_LEVEL
  wire gated_clock = dut.\logic_core.gclk ;
`else
  wire gated_clock = dut.logic_core.gclk;
`endif
  bit idle_watch = 1'b0;
  int idle_edges = 0;
  int idle_cycles = 0;
  int gated_edges = 0;
  always @(negedge done)
    if (!test_mode && test_sel === 1'b0 && busy === 1'b0 && start === 1'b0 && rst_n === 1'b1)
      idle_watch = 1'b1;
  always @(posedge start or negedge rst_n or posedge test_mode) idle_watch = 1'b0;
  always @(posedge gated_clock) begin
    gated_edges++;
    if (idle_watch)
      idle_edges++;
  end
  always @(posedge clk) if (idle_watch) idle_cycles++;

  task automatic cycles(int count);
    repeat (count) @(posedge clk);
  endtask

  task automatic pulse_start;
    @(negedge clk) start = 1'b1;
    @(negedge clk) start = 1'b0;
  endtask

  task automatic wait_done(int limit, output bit seen);
    seen = 1'b0;
    for (int i = 0; i < limit && !seen; i++) begin
      @(posedge clk);
      #1 seen = done === 1'b1;
    end
  endtask

  // counts of the conversion that ends with the next done; first is the gate count before its start
  task automatic finish_conversion(string name, int first);
    bit seen;
    int sense, window;
    wait_done(600, seen);
    check({name, ": done"}, seen);
    check({name, ": three gates"}, gates_opened - first == 3);
    sense = ring_sense;
    window = last_interval;
    check({name, ": count_sense"}, count_sense == sense);
    check({name, ": count_window"}, count_window == window);
    check_poison(count_sense, sense);
    check_poison(count_window, window);
    check({name, ": flags"}, !timeout && !phase_error && !overflow);
    check({name, ": window of 128 clk periods"}, window_length > 128 * CLK_PERIOD - 0.01 &&
                                                  window_length < 128 * CLK_PERIOD + 0.01);
    $display("%s: count_sense %0d (ring %0d) count_window %0d (ring %0d) ratio %f", name, count_sense, sense,
             count_window, window, real'(count_sense) / real'(window));
  endtask

  task automatic convert(string name);
    int first;
    first = gates_opened;
    pulse_start();
    finish_conversion(name, first);
  endtask

  // test mode primes the ring, takes P0 and drops busy before the tester opens its gate
  task automatic enter_test_mode(string name);
    int first, waited;
    first = ring.transitions;
    test_mode = 1'b1;
    cycles(4);
    check({name, ": busy while arming"}, busy === 1'b1);
    waited = 0;
    while (busy !== 1'b0 && waited < 40) begin
      @(posedge clk);
      waited++;
    end
    #1 check({name, ": armed"}, busy === 1'b0 && test_sel === 1'b1 && ring_hold === 1'b0);
    check({name, ": primed"}, ring.transitions > first);
  endtask

  // the count must match the ring's own window, which lasts a whole number of clk cycles
  task automatic check_window(string name, int expect_overflow);
    real periods;
    periods = test_length / CLK_PERIOD;
    if (!expect_overflow) begin
      check({name, ": count_sense"}, count_sense == last_interval);
      check_poison(count_sense, last_interval);
    end
    check({name, ": overflow"}, overflow == expect_overflow);
    check({name, ": phase_error"}, phase_error === 1'b0);
    check({name, ": whole clk cycles"}, periods - $floor(periods + 0.5) < 1e-4 && $floor(periods + 0.5) - periods < 1e-4);
    $display("%s: count_sense %0d (ring %0d) in %0.0f clk cycles, overflow %0d", name, count_sense, last_interval,
             periods, overflow);
  endtask

  task automatic tester_window(string name, real width, int expect_overflow);
    bit seen;
    @(negedge clk);
    #7.3 test_gate = 1'b1;
    #(width) test_gate = 1'b0;
    wait_done(10, seen);
    check({name, ": done"}, seen);
    check_window(name, expect_overflow);
  endtask

  bit seen;
  int first_dones, first_gates;
  real width;

  initial begin
    begin_case("reset");
    #5 rst_n = 1'b0;
    #100 @(negedge clk) rst_n = 1'b1;
    cycles(4);
    check("busy during hold-off", busy === 1'b1);
    check("ring held in reset", ring_hold === 1'b1);

    begin_case("start in hold-off ignored");
    cycles(100);
    pulse_start();
    cycles(2100);
    check("no conversion", dones == 0 && !ramp_run && !window_en);
    check("idle after hold-off", busy === 1'b0);
    check("ring held until its first gate", ring_hold === 1'b1);

    begin_case("conversion");
    convert("first");
    check("ring released", ring_hold === 1'b0);
    check("ratio", real'(count_sense) / real'(count_window) > 0.5 && real'(count_sense) / real'(count_window) < 0.55);
    cycles(300);
    convert("second");

    // each pulse moves the frozen phase by one stage, so the snapshots meet every state
    begin_case("back-to-back from done");
    for (int i = 1; i <= 6; i++) begin
      first_gates = gates_opened;
      comparator.pulse_width = PULSE_WIDTH + i * STAGE_DELAY * 1.3;
      if (i == 1) begin
        pulse_start();
      end else begin
        @(negedge clk) start = 1'b1;
        check("start in the cycle of done", done === 1'b1);
        @(negedge clk) start = 1'b0;
      end
      finish_conversion($sformatf("back-to-back %0d", i), first_gates);
    end
    comparator.pulse_width = PULSE_WIDTH;

    begin_case("start while busy ignored");
    cycles(20);
    first_dones = dones;
    pulse_start();
    cycles(50);
    pulse_start();
    cycles(600);
    check("one done", dones == first_dones + 1);

    begin_case("timeout");
    comparator.pulse_width = 1.0e6;
    pulse_start();
    wait_done(600, seen);
    check("done", seen);
    check("flag", timeout === 1'b1);
    cycles(2);
    check("busy cleared", busy === 1'b0);
    comparator.pulse_width = PULSE_WIDTH;
    cycles(20);
    convert("after timeout");

    begin_case("test mode after a conversion");
    enter_test_mode("entry");
    tester_window("first window", 4000.0, 0);
    cycles(5);
    tester_window("second window", 4000.0, 0);
    cycles(5);

    begin_case("test_gate raised on the P0 edge");
    test_mode = 1'b0;
    cycles(8);
    test_mode = 1'b1;
    wait (allowed_edge > edge_index);
    while (edge_index + 1 != allowed_edge)
      @(posedge clk);
    @(posedge clk) test_gate = 1'b1;
    #4000.0 test_gate = 1'b0;
    wait_done(10, seen);
    check("done", seen);
    check_window("window", 0);

    begin_case("windows one cycle apart");
    cycles(5);
    @(negedge clk);
    #7.3 test_gate = 1'b1;
    #2000.0 test_gate = 1'b0;
    #(CLK_PERIOD) test_gate = 1'b1;
    wait_done(10, seen);
    check("first done", seen);
    check_window("first", 0);
    #2000.0 test_gate = 1'b0;
    wait_done(10, seen);
    check("second done", seen);
    check_window("second", 0);
    cycles(5);

    begin_case("long window saturates");
    tester_window("40 us", 40000.0, 1);
    check("saturated", count_sense == 16'hffff);
    cycles(5);

    // 100000 transitions is 16666 ring cycles, past 16384, so the 14-bit difference alone reads low
    begin_case("window wraps the cycle difference");
    width = 100000 * STAGE_DELAY;
    tester_window("45 us", width, 1);
    check("wrapped below saturation", count_sense < 16'hffff && last_interval > 6 * 16384);
    cycles(5);

    begin_case("window after overflow");
    tester_window("1 us", 1000.0, 0);

    begin_case("start right after test mode");
    first_gates = gates_opened;
    @(negedge clk) test_mode = 1'b0;
    start = 1'b1;
    @(negedge clk) start = 1'b0;
    finish_conversion("start as test_mode falls", first_gates);
    check("test mode left", test_sel === 1'b0);
    test_mode = 1'b1;
    cycles(60);
    pulse_start();
    cycles(20);
    first_dones = dones;
    first_gates = gates_opened;
    test_mode = 1'b0;
    finish_conversion("start held through test mode", first_gates);
    check("held start ran once", dones == first_dones + 1);
    cycles(600);
    check("no second run", dones == first_dones + 1);

    begin_case("test mode during a conversion");
    pulse_start();
    cycles(40);
    check("sensing", ramp_run === 1'b1);
    first_dones = dones;
    enter_test_mode("entry");
    check("conversion abandoned", dones == first_dones && ramp_run === 1'b0);
    tester_window("window", 4000.0, 0);
    test_mode = 1'b0;
    cycles(8);
    check("test mode left", test_sel === 1'b0 && busy === 1'b0);
    convert("after test mode");

    begin_case("reset during a conversion");
    pulse_start();
    cycles(30);
    check("sensing", ramp_run === 1'b1);
    @(negedge clk) rst_n = 1'b0;
    #1 check("gates closed", ramp_run === 1'b0 && window_en === 1'b0 && test_window === 1'b0 && done === 1'b0);
    check("ring held", ring_hold === 1'b1);
    cycles(4);
    @(negedge clk) rst_n = 1'b1;
    cycles(4);
    check("busy through the hold-off", busy === 1'b1);
    cycles(2060);
    check("idle", busy === 1'b0);
    first_dones = dones;
    convert("after reset");

    begin_case("test mode after the hold-off");
    @(negedge clk) rst_n = 1'b0;
    cycles(4);
    check("ring held in reset", ring_hold === 1'b1);
    @(negedge clk) rst_n = 1'b1;
    cycles(2060);
    check("ring held after the hold-off", ring_hold === 1'b1);
    enter_test_mode("entry");
    tester_window("window", 4000.0, 0);
    test_mode = 1'b0;
    cycles(8);

    begin_case("snapshot spacing");
    check("snapshots on the second edge after a close, gates opened an edge later", spacing_misses == 0);

    begin_case("every phase and a counter wrap at a snapshot");
    for (int phase = 0; phase < 6; phase++)
      check($sformatf("phase %0d seen", phase), phase_seen[phase] > 0);
    check("counter wrap between snapshots", wrap_seen);
    $display("snapshot phases %0d %0d %0d %0d %0d %0d", phase_seen[0], phase_seen[1], phase_seen[2], phase_seen[3],
             phase_seen[4], phase_seen[5]);

    begin_case("clock gate closed while idle");
    $display("idle: %0d gated-clock edges in %0d clk cycles, %0d in all", idle_edges, idle_cycles, gated_edges);
    check("idle stretches watched", idle_cycles > 500);
    check("gated clock seen", gated_edges > 1000);
    check("no edge while idle", idle_edges == 0);

    finish();
  end

  task automatic finish;
    for (int i = 0; i < case_count; i++)
      if (case_failures[i] == 0)
        $display("case %s: pass", case_names[i]);
      else
        $display("case %s: miss (%0d)", case_names[i], case_failures[i]);
    $display("failures = %0d", failures);
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  endtask

  // watchdog by cycle count
  initial begin
    repeat (40000) @(posedge clk);
    failures++;
    $display("FAIL watchdog in %s", case_name);
    finish();
  end

endmodule
