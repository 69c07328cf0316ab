`timescale 1ns / 1ps

module gro_counter (
  input  logic        qc,
  input  logic        rst_n,
  output logic [13:0] cycles
);

  always_ff @(posedge qc or negedge rst_n)
    if (!rst_n)
      cycles <= '0;
    else
      cycles <= cycles + 14'd1;

endmodule
