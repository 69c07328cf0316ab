`timescale 1ns / 1ps

// counter and decoder of the ring for the gro_core benches, one vector each way for d_cosim
module gro_probe (
  input  logic [3:0]  in,
  output logic [17:0] out
);

  logic       rst_n, qa, qb, qc;
  logic [13:0] cycles;
  logic [2:0]  phase;
  logic        valid;

  assign {rst_n, qa, qb, qc} = in;
  assign out = {valid, phase, cycles};

  gro_counter counter (.qc, .rst_n, .cycles);
  phase_decode decode (.qa, .qb, .qc, .phase, .valid);

endmodule
