`timescale 1ns / 1ps

// the logic for d_cosim: the first node of a port list is the vector's msb, and the
// icarus shim passes at most 32 bits a port, so the outputs are split in two
module therm_cosim (
  input  logic [7:0]  in,
  output logic [9:0]  flags,
  output logic [31:0] counts
);

  logic clk = 1'b0;
  logic rst_n, start, test_mode, test_gate, cmp, qa, qb, qc;
  logic ramp_run, window_en, test_sel, test_window, ring_hold, done, busy, timeout, phase_error, overflow;
  logic [15:0] count_sense, count_window;

  // 32 MHz reference clock, rising at 15.625 ns + k * 31.25 ns. It is made here rather than
  // in the deck because every event into d_cosim cuts ngspice's time step, and the clock
  // reaches nothing but the logic.
  always #15.625 clk = !clk;

  // Until the deck's power-on reset pulse arrives the flops are unknown, and the shim passes an
  // unknown as a high level, which opened the ring for 4 ns at 17 ns. The analog side sees the flops'
  // reset values until then, as it would from a reset held from power-up.
  logic reset_seen = 1'b0;

  always @(negedge rst_n) reset_seen = 1'b1;

  assign {rst_n, start, test_mode, test_gate, cmp, qa, qb, qc} = in;
  assign flags  = reset_seen ? {ramp_run, window_en, test_sel, test_window, ring_hold, done, busy, timeout,
                                phase_error, overflow}
                             : 10'b00001_01000;
  assign counts = reset_seen ? {count_sense, count_window} : '0;

  therm_digital digital (.*);

endmodule
