`timescale 1ns / 1ps

// Ripple counter: each bit toggles on the fall of the bit below, so only the low bits switch at the
// ring's rate. The carry settles within 14 clock-to-output delays of the last qc edge, far inside the
// two clk edges that pass before a snapshot.
module gro_counter (
  input  logic        qc,
  input  logic        rst_n,
  output logic [13:0] cycles
);

  always_ff @(posedge qc or negedge rst_n)
    if (!rst_n)
      cycles[0] <= 1'b0;
    else
      cycles[0] <= !cycles[0];

  for (genvar i = 1; i < 14; i++) begin : ripple
    always_ff @(negedge cycles[i - 1] or negedge rst_n)
      if (!rst_n)
        cycles[i] <= 1'b0;
      else
        cycles[i] <= !cycles[i];
  end

endmodule
