`timescale 1ns / 1ps

module power_tb;

  localparam real CLK_PERIOD    = 31.25;
  localparam real STAGE_DELAY   = 3.37 / 6.0;
  localparam real PULSE_WIDTH   = 2140.0;
  localparam real SAMPLE_PERIOD = 1.0e6;

  logic clk = 1'b0, rst_n = 1'b1, start = 1'b0;
  logic cmp;
  logic ramp_run, window_en, test_sel, test_window, ring_hold, done, busy, timeout, phase_error, overflow;
  logic [15:0] count_sense, count_window;

  int failures = 0;
  int dones = 0;

  // ring at the extracted core's tt period, running only while its enable would be high
  logic en;
  logic [2:0] nodes;

  assign en = (ramp_run && !cmp) || window_en;

  ring_model #(.STAGE_DELAY(STAGE_DELAY)) ring (.en, .nodes);

  // pulse of the cmp bench at tt
  comparator_model #(.PULSE_WIDTH(PULSE_WIDTH)) comparator (.ramp_run, .cmp);

  always #(CLK_PERIOD / 2) clk = !clk;

  therm_digital dut (
    .clk, .rst_n, .start, .test_mode(1'b0), .test_gate(1'b0), .cmp,
    .qa(nodes[2]), .qb(nodes[1]), .qc(nodes[0]),
    .ramp_run, .window_en, .test_sel, .test_window, .ring_hold, .count_sense, .count_window,
    .done, .busy, .timeout, .phase_error, .overflow
  );

  always @(posedge done) dones++;

  string vcd_file;
  real opened;

  // one sample period from the start, dumped whole, so the trace's mean is the 1 kS/s mean
  initial begin
    if (!$value$plusargs("vcd=%s", vcd_file))
      vcd_file = "power.vcd";

    #5 rst_n = 1'b0;
    #100 @(negedge clk) rst_n = 1'b1;
    repeat (2100) @(posedge clk);
    if (busy !== 1'b0) begin
      failures++;
      $display("FAIL busy after the hold-off");
    end

    @(negedge clk);
    opened = $realtime;
    $dumpfile(vcd_file);
    $dumpvars(0, dut);
    start = 1'b1;
    @(negedge clk) start = 1'b0;
    #(SAMPLE_PERIOD - ($realtime - opened));
    $dumpflush;

    if (dones != 1 || timeout !== 1'b0 || phase_error !== 1'b0 || overflow !== 1'b0) begin
      failures++;
      $display("FAIL conversion: %0d done, flags %b%b%b", dones, timeout, phase_error, overflow);
    end
    if (count_window < 1000 || count_sense + count_window > ring.transitions ||
        ring.transitions - count_sense - count_window > 1000) begin
      failures++;
      $display("FAIL counts: sense %0d window %0d against %0d ring transitions", count_sense, count_window,
               ring.transitions);
    end
    $display("count_sense = %0d", count_sense);
    $display("count_window = %0d", count_window);
    $display("ring_running_us = %0.4f", ring.running / 1000.0);
    $display("trace_us = %0.4f", ($realtime - opened) / 1000.0);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
