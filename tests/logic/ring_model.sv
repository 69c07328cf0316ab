`timescale 1ns / 1ps

// a -> b -> c -> a, one inversion a stage, phase carried across freezes
module ring_model #(
  parameter real STAGE_DELAY = 0.5
) (
  input  logic       en,
  output logic [2:0] nodes
);

  logic [2:0] state = 3'b101;
  int  transitions = 0;
  real running = 0.0;
  real progress = 0.0;

  assign nodes = state;

  function automatic logic [2:0] step_ring(logic [2:0] abc);
    case (abc)
      3'b101:  return 3'b001;
      3'b001:  return 3'b011;
      3'b011:  return 3'b010;
      3'b010:  return 3'b110;
      3'b110:  return 3'b100;
      default: return 3'b101;
    endcase
  endfunction

  initial forever begin
    real began;
    wait (en === 1'b1);
    began = $realtime;
    fork
      begin : step
        #(STAGE_DELAY - progress);
        state = step_ring(state);
        transitions++;
        progress = 0.0;
        running = running + ($realtime - began);
      end
      begin
        wait (en !== 1'b1);
        progress = progress + ($realtime - began);
        running = running + ($realtime - began);
        disable step;
      end
    join_any
    disable fork;
  end

endmodule
