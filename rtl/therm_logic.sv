`timescale 1ns / 1ps

module therm_logic #(
  parameter int HOLDOFF_CYCLES = 2048,
  parameter int PRIME_CYCLES   = 8,
  parameter int ARM_CYCLES     = 3,
  parameter int SENSE_LIMIT    = 256,
  parameter int SETTLE_CYCLES  = 3,
  parameter int WINDOW_CYCLES  = 128,
  parameter int TEST_LIMIT     = 640
) (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        start,
  input  logic        test_mode,
  input  logic        test_gate,
  input  logic        cmp,
  input  logic        qa,
  input  logic        qb,
  input  logic        qc,
  input  logic [13:0] cycles,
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

  typedef enum logic [3:0] {
    IDLE, PRIME, ARM, SENSE, SETTLE_SENSE, WINDOW, SETTLE_WINDOW,
    TEST_PRIME, TEST_ARM, TEST_WAIT, TEST_WINDOW, TEST_SETTLE
  } state_t;

  typedef struct packed {
    logic [13:0] cycles;
    logic [2:0]  phase;
  } snapshot_t;

  state_t     state;
  logic [11:0] holdoff;
  logic [8:0]  timer;
  logic [9:0]  test_timer;
  logic        holdoff_active;
  logic        start_held;
  logic        rst_meta, rst_sync_n;
  logic        mode_meta, mode_sync;
  logic        cmp_meta, cmp_sync;
  logic        gate_meta, gate_sync;
  logic        gate_enable, gate_latched, gclk;
  logic [2:0]  phase;
  logic        phase_valid;
  snapshot_t   p0, p1, p2, now;
  logic        sense_timeout, sense_phase_error, test_phase_error;
  logic [16:0] delta_sense, delta_window, delta_test;
  logic        sequencing, take_p0, take_p1, take_p2, finish_sense, finish_test;
  logic        p0_clock, p1_clock, p2_clock, result_clock;

  // reset: asserted at once, released on the gated clock, which the hold-off keeps open
  always_ff @(posedge gclk or negedge rst_n)
    if (!rst_n) {rst_sync_n, rst_meta} <= 2'b00;
    else        {rst_sync_n, rst_meta} <= {rst_meta, 1'b1};

  always_ff @(posedge gclk or negedge rst_sync_n)
    if (!rst_sync_n) {mode_sync, mode_meta} <= 2'b00;
    else             {mode_sync, mode_meta} <= {mode_meta, test_mode};

  // clock gate, enable latched while clk is low
  // The raw test_mode opens the gate, so that no flop stays on the free clock. A runt that its
  // asynchronous edge may cut is harmless, because in IDLE only the synchronisers' inputs differ
  // from their outputs.
  assign holdoff_active = holdoff != 12'(HOLDOFF_CYCLES);
  assign gate_enable = start || done || holdoff_active || test_mode || mode_sync || state != IDLE;
  assign busy = holdoff_active || (state >= PRIME && state <= SETTLE_WINDOW) ||
                state == TEST_PRIME || state == TEST_ARM;

  always_latch
    if (!clk) gate_latched = gate_enable;

  assign gclk = clk & gate_latched;

  // asynchronous inputs of the gated domain
  always_ff @(posedge gclk or negedge rst_sync_n)
    if (!rst_sync_n) begin
      {cmp_sync, cmp_meta}   <= 2'b00;
      {gate_sync, gate_meta} <= 2'b00;
    end else begin
      {cmp_sync, cmp_meta}   <= {cmp_meta, cmp};
      {gate_sync, gate_meta} <= {gate_meta, test_gate};
    end

  // the ring is frozen whenever a snapshot is taken, so qa, qb, qc and cycles are stable here
  phase_decode decode (.qa, .qb, .qc, .phase, .valid(phase_valid));
  assign now = {cycles, phase};

  function automatic logic [16:0] span(snapshot_t first, snapshot_t last);
    logic [13:0]        turns;
    logic signed [18:0] count;
    turns = last.cycles - first.cycles;
    count = 19'sd6 * $signed({5'd0, turns}) + $signed({16'd0, last.phase}) - $signed({16'd0, first.phase});
    if (count < 0)
      return 17'd0;
    else if (count > 19'sd65535)
      return 17'h1_0000;
    else
      return count[16:0];
  endfunction

  function automatic logic [15:0] saturate(logic [16:0] count);
    return count[16] ? 16'hffff : count[15:0];
  endfunction

  // the spans see registered snapshots only, so their adders stay still while the ring counts
  assign delta_sense  = span(p0, p1);
  assign delta_window = span(p1, p2);
  assign delta_test   = span(p0, p2);

  // Snapshots and results are written a few times a conversion, so each group has a clock gate of its
  // own on gclk and stays still through the other cycles. The enables come from gclk-domain flops, so
  // they settle while gclk is low.
  assign sequencing   = mode_sync == (state >= TEST_PRIME);
  assign take_p0      = sequencing && timer == 9'd1 && (state == ARM || state == TEST_ARM);
  assign take_p1      = sequencing && timer == 9'd1 && state == SETTLE_SENSE;
  assign take_p2      = sequencing && timer == 9'd1 && (state == SETTLE_WINDOW || state == TEST_SETTLE);
  assign finish_sense = sequencing && timer == 9'(SETTLE_CYCLES - 1) && state == SETTLE_WINDOW;
  assign finish_test  = sequencing && timer == 9'(SETTLE_CYCLES - 1) && state == TEST_SETTLE;

  // the kit's clock gate keeps synthesis from folding gclk's own gate into each group's
`ifdef SYNTHESIS
  OPENROAD_CLKGATE p0_gate (.CK(gclk), .E(take_p0 || finish_test), .GCK(p0_clock));
  OPENROAD_CLKGATE p1_gate (.CK(gclk), .E(take_p1), .GCK(p1_clock));
  OPENROAD_CLKGATE p2_gate (.CK(gclk), .E(take_p2), .GCK(p2_clock));
  OPENROAD_CLKGATE result_gate (.CK(gclk), .E(finish_sense || finish_test), .GCK(result_clock));
`else
  logic [3:0] group_latched;

  always_latch
    if (!gclk) group_latched = {finish_sense || finish_test, take_p2, take_p1, take_p0 || finish_test};

  assign {result_clock, p2_clock, p1_clock, p0_clock} = {4{gclk}} & group_latched;
`endif

  // a second tester window starts from the end of the one before, so counts never add up across windows
  always_ff @(posedge p0_clock or negedge rst_sync_n)
    if (!rst_sync_n)
      p0 <= '0;
    else
      p0 <= state == TEST_SETTLE ? p2 : now;

  always_ff @(posedge p1_clock or negedge rst_sync_n)
    if (!rst_sync_n)
      p1 <= '0;
    else
      p1 <= now;

  always_ff @(posedge p2_clock or negedge rst_sync_n)
    if (!rst_sync_n)
      p2 <= '0;
    else
      p2 <= now;

  always_ff @(posedge result_clock or negedge rst_sync_n)
    if (!rst_sync_n) begin
      count_sense  <= '0;
      count_window <= '0;
      timeout      <= 1'b0;
      phase_error  <= 1'b0;
      overflow     <= 1'b0;
    end else if (state == TEST_SETTLE) begin
      count_sense <= saturate(delta_test);
      timeout     <= 1'b0;
      phase_error <= test_phase_error;
      overflow    <= delta_test[16] || test_timer > 10'(TEST_LIMIT);
    end else begin
      count_sense  <= saturate(delta_sense);
      count_window <= saturate(delta_window);
      timeout      <= sense_timeout;
      phase_error  <= sense_phase_error;
      overflow     <= delta_sense[16] || delta_window[16];
    end

  always_ff @(posedge gclk or negedge rst_sync_n)
    if (!rst_sync_n) begin
      state             <= IDLE;
      holdoff           <= '0;
      timer             <= '0;
      test_timer        <= '0;
      start_held        <= 1'b0;
      ramp_run          <= 1'b0;
      window_en         <= 1'b0;
      test_sel          <= 1'b0;
      test_window       <= 1'b0;
      ring_hold         <= 1'b1;
      done              <= 1'b0;
      sense_timeout     <= 1'b0;
      sense_phase_error <= 1'b0;
      test_phase_error  <= 1'b0;
    end else begin
      done <= 1'b0;
      if (holdoff_active)
        holdoff <= holdoff + 12'd1;

      // test mode stops the sequencer wherever it is, then primes the ring through the test gate
      if (mode_sync && state < TEST_PRIME) begin
        state       <= TEST_PRIME;
        ramp_run    <= 1'b0;
        window_en   <= 1'b0;
        test_sel    <= 1'b1;
        test_window <= 1'b1;
        ring_hold   <= 1'b0;
        timer       <= '0;
        start_held  <= start && !busy;

      // a start seen in test mode, or in the two cycles that its synchroniser lags, runs on leaving it
      end else if (!mode_sync && state >= TEST_PRIME) begin
        test_sel    <= 1'b0;
        test_window <= 1'b0;
        start_held  <= 1'b0;
        if ((start && !busy) || start_held) begin
          state             <= PRIME;
          window_en         <= 1'b1;
          sense_timeout     <= 1'b0;
          sense_phase_error <= 1'b0;
        end else begin
          state <= IDLE;
        end
        timer <= '0;

      end else begin
        if (state >= TEST_PRIME && start && !busy)
          start_held <= 1'b1;

        case (state)
          IDLE:
            if (start && !holdoff_active) begin
              state             <= PRIME;
              window_en         <= 1'b1;
              ring_hold         <= 1'b0;
              timer             <= '0;
              sense_timeout     <= 1'b0;
              sense_phase_error <= 1'b0;
            end

          PRIME: begin
            timer <= timer + 9'd1;
            if (timer == 9'(PRIME_CYCLES - 1)) begin
              state     <= ARM;
              window_en <= 1'b0;
              timer     <= '0;
            end
          end

          // every snapshot is taken on the second edge after the gate closed and one edge before the
          // next opens, so the ring, its latches and the counter have settled and stay still
          ARM: begin
            timer <= timer + 9'd1;
            if (timer == 9'd1)
              sense_phase_error <= !phase_valid;
            if (timer == 9'(ARM_CYCLES - 1)) begin
              state    <= SENSE;
              ramp_run <= 1'b1;
              timer    <= '0;
            end
          end

          SENSE: begin
            timer <= timer + 9'd1;
            if (cmp_sync || timer == 9'(SENSE_LIMIT - 1)) begin
              state         <= SETTLE_SENSE;
              ramp_run      <= 1'b0;
              sense_timeout <= !cmp_sync;
              timer         <= '0;
            end
          end

          SETTLE_SENSE: begin
            timer <= timer + 9'd1;
            if (timer == 9'd1)
              sense_phase_error <= sense_phase_error || !phase_valid;
            if (timer == 9'(SETTLE_CYCLES - 1)) begin
              state     <= WINDOW;
              window_en <= 1'b1;
              timer     <= '0;
            end
          end

          WINDOW: begin
            timer <= timer + 9'd1;
            if (timer == 9'(WINDOW_CYCLES - 1)) begin
              state     <= SETTLE_WINDOW;
              window_en <= 1'b0;
              timer     <= '0;
            end
          end

          // done leaves the sequencer idle, so a start in the cycle of done is taken
          SETTLE_WINDOW: begin
            timer <= timer + 9'd1;
            if (timer == 9'd1)
              sense_phase_error <= sense_phase_error || !phase_valid;
            if (timer == 9'(SETTLE_CYCLES - 1)) begin
              state <= IDLE;
              done  <= 1'b1;
              timer <= '0;
            end
          end

          TEST_PRIME: begin
            timer <= timer + 9'd1;
            if (timer == 9'(PRIME_CYCLES - 1)) begin
              state       <= TEST_ARM;
              test_window <= 1'b0;
              timer       <= '0;
            end
          end

          TEST_ARM: begin
            timer <= timer + 9'd1;
            if (timer == 9'd1) begin
              state            <= TEST_WAIT;
              test_phase_error <= !phase_valid;
              timer            <= '0;
            end
          end

          // the ring follows the synchronised test_gate one edge later, and never on a snapshot edge
          TEST_WAIT:
            if (gate_sync) begin
              state       <= TEST_WINDOW;
              test_window <= 1'b1;
              test_timer  <= '0;
            end

          TEST_WINDOW: begin
            if (test_timer != 10'h3ff)
              test_timer <= test_timer + 10'd1;
            if (!gate_sync) begin
              state       <= TEST_SETTLE;
              test_window <= 1'b0;
              timer       <= '0;
            end
          end

          TEST_SETTLE: begin
            timer <= timer + 9'd1;
            if (timer == 9'd1)
              test_phase_error <= test_phase_error || !phase_valid;
            if (timer == 9'(SETTLE_CYCLES - 1)) begin
              state            <= TEST_WAIT;
              done             <= 1'b1;
              test_phase_error <= 1'b0;
              timer            <= '0;
            end
          end

          default:
            state <= IDLE;
        endcase
      end
    end

endmodule
