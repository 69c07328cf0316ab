`timescale 1ns / 1ps

// fires pulse_width after ramp_run rises, released with it
module comparator_model #(
  parameter real PULSE_WIDTH = 2000.0
) (
  input  logic ramp_run,
  output logic cmp
);

  real pulse_width = PULSE_WIDTH;
  logic fired = 1'b0;

  assign cmp = fired;

  always @(posedge ramp_run) begin : wait_fire
    fork
      begin : fire
        #(pulse_width) fired = 1'b1;
      end
      begin
        @(negedge ramp_run);
        disable fire;
      end
    join_any
    disable fork;
  end
  always @(negedge ramp_run) fired = 1'b0;

endmodule
