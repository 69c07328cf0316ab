`timescale 1ns / 1ps

module therm_digital (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        start,
  input  logic        test_mode,
  input  logic        test_gate,
  input  logic        cmp,
  input  logic        qa,
  input  logic        qb,
  input  logic        qc,
  output logic        ramp_run,
  output logic        window_en,
  output logic        test_sel,
  output logic        test_window,
  output logic        ring_hold,
  output logic [15:0] count_sense,
  output logic [15:0] count_window,
  output logic        done,
  output logic        busy,
  output logic        timeout,
  output logic        phase_error,
  output logic        overflow
);

  logic [13:0] cycles;

  gro_counter counter (.qc, .rst_n, .cycles);

  therm_logic logic_core (
    .clk, .rst_n, .start, .test_mode, .test_gate, .cmp, .qa, .qb, .qc, .cycles,
    .ramp_run, .window_en, .test_sel, .test_window, .ring_hold, .count_sense, .count_window,
    .done, .busy, .timeout, .phase_error, .overflow
  );

endmodule
