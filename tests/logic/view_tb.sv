`timescale 1ns / 1ps

module view_tb;

  localparam real CLK_PERIOD = 31.25;

  // test-mode count of the extracted core at ss in the speed bench's 4 us window
  localparam real SLOW_STAGE_DELAY = 4000.0 / 5998;

  logic vdd = 1'b0, vss = 1'b0;
  logic clk = 1'b0, rst_n = 1'b1, start = 1'b0, test_mode = 1'b0, test_gate = 1'b0;
  logic [15:0] count_sense, count_window;
  logic done, busy, timeout, phase_error, overflow;

  int failures = 0;
  int unknown_outputs = 0;
  int readings = 0;
  string case_name = "";

  therm #(.TEMPERATURE(27.0)) dut (.*);

  always #(CLK_PERIOD / 2) clk = !clk;

  task automatic check(string what, bit condition);
    if (!condition) begin
      failures++;
      $display("FAIL %s: %s at %0t", case_name, what, $time);
    end
  endtask

  // unknown outputs, on every clk edge once powered and reset
  bit watching = 1'b0;

  always @(posedge clk)
    if (watching && (^{count_sense, count_window, done, busy, timeout, phase_error, overflow}) === 1'bx) begin
      unknown_outputs++;
      $display("UNKNOWN outputs at %0t", $time);
    end

  // clk edges at which the tester's window is sampled high
  int gate_edges = 0;

  always @(posedge clk) if (test_gate === 1'b1) gate_edges++;

  task automatic wait_done(int limit, output bit seen);
    seen = 1'b0;
    for (int i = 0; i < limit && !seen; i++) begin
      @(posedge clk);
      #1 seen = done === 1'b1;
    end
  endtask

  // one conversion at a set temperature; run.py reads the counts back through the model's trim
  task automatic convert(real temperature);
    bit seen;
    real pulse;
    case_name = $sformatf("conversion at %0.1f C", temperature);
    dut.temperature = temperature;
    pulse = dut.front_end.pulse_at(temperature);
    @(negedge clk) start = 1'b1;
    @(negedge clk) start = 1'b0;
    wait_done(600, seen);
    check("done", seen);
    check("flags", timeout === 1'b0 && phase_error === 1'b0 && overflow === 1'b0);
    check("count_sense within a count of the pulse", count_sense > pulse / dut.stage_delay - 1.0 &&
                                                     count_sense < pulse / dut.stage_delay + 1.0);
    check("count_window within a count of 128 clk periods",
          count_window > 128 * CLK_PERIOD / dut.stage_delay - 1.0 && count_window < 128 * CLK_PERIOD / dut.stage_delay + 1.0);
    $display("reading %0.3f %0d %0d", temperature, count_sense, count_window);
    readings++;
    repeat (40) @(posedge clk);
  endtask

  // one tester window; the count must match the whole clk cycles sampled high
  task automatic tester_window(real width);
    bit seen;
    int first;
    real expected;
    case_name = $sformatf("test window at a stage delay of %0.4f ns", dut.stage_delay);
    first = gate_edges;
    @(negedge clk);
    #7.3 test_gate = 1'b1;
    #(width) test_gate = 1'b0;
    wait_done(10, seen);
    check("done", seen);
    expected = (gate_edges - first) * CLK_PERIOD / dut.stage_delay;
    check("count_sense within a count of the window", count_sense > expected - 1.0 && count_sense < expected + 1.0);
    check("flags", phase_error === 1'b0 && overflow === 1'b0);
    $display("test window: %0d clk cycles, count_sense %0d against %0.2f", gate_edges - first, count_sense, expected);
    repeat (8) @(posedge clk);
  endtask

  initial begin
    bit seen;
    int waited;

    case_name = "no supply";
    #10 check("outputs unknown", done === 1'bx && busy === 1'bx && count_sense === 16'hxxxx);
    vdd = 1'b1;

    case_name = "reset";
    #5 rst_n = 1'b0;
    #100 @(negedge clk) rst_n = 1'b1;
    watching = 1'b1;
    repeat (4) @(posedge clk);
    check("busy in the hold-off", busy === 1'b1);
    repeat (2060) @(posedge clk);
    check("idle after the hold-off", busy === 1'b0);

    convert(27.0);
    convert(-20.0);
    convert(85.0);
    convert(-7.5);

    case_name = "test mode";
    test_mode = 1'b1;
    waited = 0;
    repeat (4) @(posedge clk);
    while (busy !== 1'b0 && waited < 40) begin
      @(posedge clk);
      waited++;
    end
    check("armed", busy === 1'b0);
    tester_window(2500.0);
    dut.stage_delay = SLOW_STAGE_DELAY;
    tester_window(3000.0);

    finish();
  end

  task automatic finish;
    $display("readings = %0d", readings);
    $display("failures = %0d", failures);
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  endtask

  // watchdog by cycle count
  initial begin
    repeat (6000) @(posedge clk);
    failures++;
    $display("FAIL watchdog in %s", case_name);
    finish();
  end

endmodule
