`timescale 1ns / 1ps

module therm_tb;

  localparam real CLK_PERIOD  = 31.25;
  localparam real STAGE_DELAY = 0.45;
  localparam real PULSE_WIDTH = 2100.0;

  logic clk = 1'b0, rst_n = 1'b1, start = 1'b0, test_mode = 1'b0, test_gate = 1'b0;
  logic cmp;
  logic ramp_run, window_en, test_sel, ring_hold, done, busy, timeout, phase_error, overflow;
  logic [15:0] count_sense, count_window;

  int failures = 0;
  int unknown_outputs = 0;
  int dones = 0;

  // ring and comparator models
  logic en;
  logic [2:0] nodes;

  assign en = test_sel ? test_gate : ((ramp_run && !cmp) || window_en);

  ring_model #(.STAGE_DELAY(STAGE_DELAY)) ring (.en, .nodes);

  comparator_model #(.PULSE_WIDTH(PULSE_WIDTH)) comparator (.ramp_run, .cmp);

  always #(CLK_PERIOD / 2) clk = !clk;

  therm_digital dut (
    .clk, .rst_n, .start, .test_mode, .test_gate, .cmp,
    .qa(nodes[2]), .qb(nodes[1]), .qc(nodes[0]),
    .ramp_run, .window_en, .test_sel, .ring_hold, .count_sense, .count_window,
    .done, .busy, .timeout, .phase_error, .overflow
  );

  always @(posedge done) dones++;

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
  always @(negedge done) if (!test_mode && test_sel === 1'b0 && rst_n === 1'b1 && dones > 0) idle_watch = 1'b1;
  always @(posedge start or negedge rst_n or posedge test_mode) idle_watch = 1'b0;
  always @(posedge gated_clock) begin
    gated_edges++;
    if (idle_watch)
      idle_edges++;
  end
  always @(posedge clk) if (idle_watch) idle_cycles++;

  // ring transitions at the start of each gate of a conversion
  int gate_marks[$];
  always @(posedge en) gate_marks.push_back(ring.transitions);
  always @(posedge en) #1 check("ring released while it runs", ring_hold === 1'b0);

  task automatic check(string what, bit condition);
    if (!condition) begin
      failures++;
      $display("FAIL %s at %0t", what, $time);
    end
  endtask

  task automatic check_known(string what);
    if ((^{ramp_run, window_en, test_sel, ring_hold, done, busy, timeout, phase_error, overflow,
           count_sense, count_window}) === 1'bx) begin
      unknown_outputs++;
      $display("UNKNOWN outputs %s at %0t", what, $time);
    end
  endtask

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

  task automatic convert(string name, output int sense, output int window);
    bit seen;
    gate_marks.delete();
    pulse_start();
    wait_done(600, seen);
    check({name, ": done"}, seen);
    check({name, ": three gates"}, gate_marks.size() == 3);
    sense = gate_marks.size() == 3 ? gate_marks[2] - gate_marks[1] : -1;
    window = gate_marks.size() == 3 ? ring.transitions - gate_marks[2] : -1;
    check({name, ": count_sense"}, count_sense == sense);
    check({name, ": count_window"}, count_window == window);
    check({name, ": flags"}, !timeout && !phase_error && !overflow);
    $display("%s: count_sense %0d (ring %0d) count_window %0d (ring %0d) ratio %f",
             name, count_sense, sense, count_window, window, real'(count_sense) / real'(count_window));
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

  task automatic tester_window(string name, real width, int expect_overflow);
    bit seen;
    int first_transition;
    @(negedge clk);
    first_transition = ring.transitions;
    #7.3 test_gate = 1'b1;
    #(width) test_gate = 1'b0;
    wait_done(10, seen);
    check({name, ": done"}, seen);
    if (!expect_overflow)
      check({name, ": count_sense"}, count_sense == ring.transitions - first_transition);
    check({name, ": overflow"}, overflow == expect_overflow);
    $display("%s: count_sense %0d (ring %0d) overflow %0d", name, count_sense, ring.transitions - first_transition, overflow);
  endtask

  int sense, window, first_dones;
  bit seen;

  initial begin
    // reset test: power-on reset pulse from time 5 ns
    #5 rst_n = 1'b0;
    #1 check_known("in reset");
    #100 check_known("in reset");
    @(negedge clk) rst_n = 1'b1;
    cycles(4);
    check_known("after reset");
    check("busy during hold-off", busy === 1'b1);

    // start during the hold-off is ignored
    cycles(100);
    pulse_start();
    cycles(2100);
    check_known("after hold-off");
    check("start in hold-off ignored", dones == 0 && !ramp_run && !window_en);
    check("idle after hold-off", busy === 1'b0);
    check("ring held until its first gate", ring_hold === 1'b1);

    convert("conversion", sense, window);
    check("ring released", ring_hold === 1'b0);
    check("conversion ratio", real'(sense) / real'(window) > 0.5 && real'(sense) / real'(window) < 0.55);
    cycles(300);
    convert("second conversion", sense, window);

    // start while busy is ignored
    first_dones = dones;
    pulse_start();
    cycles(50);
    pulse_start();
    cycles(600);
    check("start while busy ignored", dones == first_dones + 1);

    // timeout
    comparator.pulse_width = 1.0e6;
    pulse_start();
    wait_done(600, seen);
    check("timeout: done", seen);
    check("timeout: flag", timeout === 1'b1);
    cycles(2);
    check("timeout: busy cleared", busy === 1'b0);
    comparator.pulse_width = PULSE_WIDTH;
    cycles(20);
    convert("conversion after timeout", sense, window);

    // test mode after a conversion (R1), then two windows without leaving it
    enter_test_mode("test mode after a conversion");
    tester_window("tester window", 4000.0, 0);
    cycles(5);
    tester_window("second tester window", 4000.0, 0);
    cycles(5);
    tester_window("long tester window", 40000.0, 1);
    cycles(5);
    tester_window("window after overflow", 1000.0, 0);
    test_mode = 1'b0;
    cycles(8);
    check("test mode left", test_sel === 1'b0 && busy === 1'b0);

    convert("conversion after test mode", sense, window);

    // a second power-on reset, then test mode straight after the hold-off
    @(negedge clk) rst_n = 1'b0;
    cycles(4);
    check("ring held in reset", ring_hold === 1'b1);
    @(negedge clk) rst_n = 1'b1;
    cycles(2060);
    check("ring held after the hold-off", ring_hold === 1'b1);
    enter_test_mode("test mode after the hold-off");
    tester_window("window after the hold-off", 4000.0, 0);
    test_mode = 1'b0;
    check_known("end");

    $display("idle: %0d gated-clock edges in %0d clk cycles, %0d in all", idle_edges, idle_cycles, gated_edges);
    check("idle stretches watched", idle_cycles > 500);
    check("gated clock seen", gated_edges > 1000);
    check("clock gate closed while idle", idle_edges == 0);

    $display("failures = %0d", failures);
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

  // watchdog by cycle count
  initial begin
    repeat (20000) @(posedge clk);
    failures++;
    $display("FAIL watchdog");
    $display("failures = %0d", failures);
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

endmodule
