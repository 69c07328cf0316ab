`timescale 1ns / 1ps

// the ring runs a -> b -> c -> a with one inversion a stage, and the
// counter steps on the rising edge of qc, so phase 0 is the state just after it
module phase_decode (
  input  logic       qa,
  input  logic       qb,
  input  logic       qc,
  output logic [2:0] phase,
  output logic       valid
);

  always_comb begin
    valid = 1'b1;
    case ({qa, qb, qc})
      3'b101:  phase = 3'd0;
      3'b001:  phase = 3'd1;
      3'b011:  phase = 3'd2;
      3'b010:  phase = 3'd3;
      3'b110:  phase = 3'd4;
      3'b100:  phase = 3'd5;
      default: begin
        phase = 3'd0;
        valid = 1'b0;
      end
    endcase
  end

endmodule
