`timescale 1ns / 1fs

module therm #(
  parameter real TEMPERATURE = 27.0,
  parameter real STAGE_DELAY = therm_view_pkg::STAGE_DELAY
) (
  input  wire         vdd,
  input  wire         vss,
  input  logic        clk,
  input  logic        rst_n,
  input  logic        start,
  input  logic        test_mode,
  input  logic        test_gate,
  output logic [15:0] count_sense,
  output logic [15:0] count_window,
  output logic        done,
  output logic        busy,
  output logic        timeout,
  output logic        phase_error,
  output logic        overflow
);

  // the testbench may write either while the view runs
  real temperature = TEMPERATURE;
  real stage_delay = STAGE_DELAY;

  logic powered;
  logic cmp, qa, qb, qc;
  logic ramp_run, window_en, test_sel, test_window, ring_hold;
  logic [15:0] sense, window;
  logic strobe, running, late, bad_phase, saturated;

  assign powered = vdd === 1'b1 && vss === 1'b0;

  therm_digital digital (
    .clk, .rst_n, .start, .test_mode, .test_gate, .cmp, .qa, .qb, .qc,
    .ramp_run, .window_en, .test_sel, .test_window, .ring_hold,
    .count_sense(sense), .count_window(window), .done(strobe), .busy(running), .timeout(late),
    .phase_error(bad_phase), .overflow(saturated)
  );

  therm_front_end_model front_end (.temperature, .ramp_run, .cmp);

  therm_gro_core_model ring (
    .stage_delay, .ramp_run, .cmp, .window_en, .test_mode(test_sel), .test_gate(test_window), .hold(ring_hold),
    .qa, .qb, .qc
  );

  // outputs unknown without a supply
  assign count_sense  = powered ? sense : 'x;
  assign count_window = powered ? window : 'x;
  assign done         = powered ? strobe : 1'bx;
  assign busy         = powered ? running : 1'bx;
  assign timeout      = powered ? late : 1'bx;
  assign phase_error  = powered ? bad_phase : 1'bx;
  assign overflow     = powered ? saturated : 1'bx;

endmodule

// reference, ramp and comparator
module therm_front_end_model (
  input  real  temperature,
  input  logic ramp_run,
  output logic cmp
);

  import therm_view_pkg::*;

  logic fired = 1'b0;
  bit   warned = 1'b0;

  assign cmp = fired;

  // Outside the table the pulse of its nearest end is used, so that a sweep past the range still converts.
  function automatic real pulse_at(real at);
    real position, share;
    int  index;
    position = (at - PULSE_COLDEST) / PULSE_STEP;
    if (position < 0.0 || position > PULSE_POINTS - 1) begin
      if (!warned)
        $warning("therm: %0.2f C lies outside the view's %0.1f C to %0.1f C", at, PULSE_COLDEST,
                 PULSE_COLDEST + (PULSE_POINTS - 1) * PULSE_STEP);
      warned = 1'b1;
      position = position < 0.0 ? 0.0 : PULSE_POINTS - 1;
    end
    index = $rtoi(position);
    if (index == PULSE_POINTS - 1)
      index--;
    share = position - index;
    return pulse_point(index) + share * (pulse_point(index + 1) - pulse_point(index));
  endfunction

  always @(posedge ramp_run) begin : trip
    real pulse;
    pulse = pulse_at(temperature);
    fork
      begin : fire
        #(pulse) fired = 1'b1;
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

// ring with its phase latches and gating
module therm_gro_core_model (
  input  real  stage_delay,
  input  logic ramp_run,
  input  logic cmp,
  input  logic window_en,
  input  logic test_mode,
  input  logic test_gate,
  input  logic hold,
  output logic qa,
  output logic qb,
  output logic qc
);

  localparam logic [2:0] HELD = 3'b010;

  logic       en;
  logic [2:0] nodes = HELD;
  real        progress = 0.0;

  assign en = test_mode ? test_gate : (ramp_run && !cmp) || window_en;
  assign {qa, qb, qc} = nodes;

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

  // node a is held low from reset until the first gate, which leaves a = 0, b = 1, c = 0
  always @(posedge hold) begin
    nodes = HELD;
    progress = 0.0;
  end

  // A gate that closes mid-stage keeps the time already spent, so the next gate finishes that stage first.
  initial forever begin
    real began;
    wait (en === 1'b1 && hold !== 1'b1);
    began = $realtime;
    fork
      begin : step
        #(stage_delay > progress ? stage_delay - progress : 0.0);
        nodes = step_ring(nodes);
        progress = 0.0;
      end
      begin
        wait (en !== 1'b1 || hold === 1'b1);
        if (hold !== 1'b1)
          progress = progress + ($realtime - began);
        disable step;
      end
    join_any
    disable fork;
  end

endmodule
