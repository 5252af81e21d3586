// Phase sequencer of the hop-ramp stage, with its clock gated in sleep.
`timescale 1ns / 1ps

module sequencer #(
  parameter int WAKE_TICKS = 50
) (
  input  logic clk,
  input  logic rst_n,
  input  logic run,
  input  logic done,
  output logic phi1,
  output logic strobe,
  output logic preset,
  output logic ramp,
  output logic pd,
  output logic ready,
  output logic late
);

  localparam int LAST_TICK   = 19;
  localparam int STROBE_TICK = 9;
  localparam int PRESET_TICK = 10;
  localparam int READ_TICK   = 2;
  localparam int WAKE_WIDTH  = WAKE_TICKS > 1 ? $clog2(WAKE_TICKS + 1) : 1;

  typedef enum logic [1:0] {
    SLEEP   = 2'd0,
    CONVERT = 2'd1,
    DRAIN   = 2'd2
  } state_t;

  // RESET SYNCHRONISER
  logic [1:0] reset_pipe;
  logic       reset_n_sync;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) reset_pipe <= 2'b00;
    else        reset_pipe <= {reset_pipe[0], 1'b1};

  assign reset_n_sync = reset_pipe[1];

  // RUN SYNCHRONISER
  logic [1:0] run_pipe;
  logic       run_sync;

  always_ff @(posedge clk or negedge reset_n_sync)
    if (!reset_n_sync) run_pipe <= 2'b00;
    else               run_pipe <= {run_pipe[0], run};

  assign run_sync = run_pipe[1];

  // CLOCK GATE
  state_t state;
  logic   gclk;
  logic   clock_enable;

  // The free-running clock only reaches the two synchronisers above.
  assign clock_enable = run_sync || state != SLEEP;

  sg13g2_lgcp_1 clock_gate (
    .GCLK (gclk),
    .CLK  (clk),
    .GATE (clock_enable)
  );

  // DONE SYNCHRONISER
  logic [1:0] done_pipe;
  logic       done_sync;

  always_ff @(posedge gclk or negedge reset_n_sync)
    if (!reset_n_sync) done_pipe <= 2'b00;
    else               done_pipe <= {done_pipe[0], done};

  assign done_sync = done_pipe[1];

  // NEXT STATE
  logic [4:0] tick;
  logic [4:0] tick_next;
  state_t     state_next;
  logic       converting;

  always_comb begin
    state_next = state;
    tick_next  = tick + 5'd1;
    case (state)
      SLEEP: begin
        tick_next = 5'd0;
        if (run_sync) state_next = CONVERT;
      end
      CONVERT: begin
        if (tick == 5'(LAST_TICK)) begin
          tick_next = 5'd0;
          if (!run_sync) state_next = DRAIN;
        end
      end
      DRAIN: begin
        if (tick == 5'(READ_TICK - 1)) begin
          tick_next  = 5'd0;
          state_next = SLEEP;
        end
      end
      default: begin
        tick_next  = 5'd0;
        state_next = SLEEP;
      end
    endcase
  end

  assign converting = state_next == CONVERT;

  // PHASES
  logic strobe_arm;  // high through tick 9, retimed onto the falling edge

  always_ff @(posedge gclk or negedge reset_n_sync)
    if (!reset_n_sync) begin
      state      <= SLEEP;
      tick       <= 5'd0;
      phi1       <= 1'b0;
      strobe_arm <= 1'b0;
      preset     <= 1'b0;
      ramp       <= 1'b0;
      pd         <= 1'b1;
    end else begin
      state      <= state_next;
      tick       <= tick_next;
      phi1       <= converting && tick_next < 5'(PRESET_TICK);
      strobe_arm <= converting && tick_next == 5'(STROBE_TICK);
      preset     <= converting && tick_next == 5'(PRESET_TICK);
      ramp       <= converting && tick_next > 5'(PRESET_TICK);
      pd         <= state_next != CONVERT;
    end

  always_ff @(negedge gclk or negedge reset_n_sync)
    if (!reset_n_sync) strobe <= 1'b0;
    else               strobe <= strobe_arm;

  // WAKE COUNT
  logic [WAKE_WIDTH-1:0] wake_count;

  always_ff @(posedge gclk or negedge reset_n_sync)
    if (!reset_n_sync) begin
      wake_count <= '0;
      ready      <= 1'b0;
    end else if (state_next != CONVERT) begin
      wake_count <= '0;
      ready      <= 1'b0;
    end else if (state == SLEEP) begin
      wake_count <= '0;
      ready      <= WAKE_TICKS == 0;
    end else if (!ready) begin
      wake_count <= wake_count + 1'b1;
      ready      <= wake_count == WAKE_WIDTH'(WAKE_TICKS - 1);
    end

  // LATE FLAG
  // The read comes two ticks after tick 20, so done_sync then holds done as
  // sampled on the tick-20 edge. The conversion before a sleep is read in DRAIN.
  logic read_pending;

  always_ff @(posedge gclk or negedge reset_n_sync)
    if (!reset_n_sync) begin
      read_pending <= 1'b0;
      late         <= 1'b0;
    end else if (state == CONVERT && tick == 5'(LAST_TICK)) begin
      read_pending <= 1'b1;
    end else if (state != SLEEP && tick == 5'(READ_TICK - 1) && read_pending) begin
      read_pending <= 1'b0;
      late         <= !done_sync;
    end

endmodule
