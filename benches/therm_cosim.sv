`timescale 1ns / 1ps

// the logic for d_cosim, one vector each way; the first node of a port list is the vector's msb
module therm_cosim (
  input  logic [8:0]  in,
  output logic [39:0] out
);

  logic clk, rst_n, start, test_mode, test_gate, cmp, qa, qb, qc;
  logic ramp_run, window_en, test_sel, done, busy, timeout, phase_error, overflow;
  logic [15:0] count_sense, count_window;

  assign {clk, rst_n, start, test_mode, test_gate, cmp, qa, qb, qc} = in;
  assign out = {ramp_run, window_en, test_sel, done, busy, timeout, phase_error, overflow,
                count_sense, count_window};

  therm_digital digital (.*);

endmodule
