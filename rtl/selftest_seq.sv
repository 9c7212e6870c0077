// Self-test sequencer for the register bank. A start loads the input cell's code
// into register X, reads X as frame B, runs R copy iterations (Y <- X, then X <- Y)
// and reads X again as frame A, issuing one instruction per transfer to ctrl_phase.
// frame_b and frame_a pass on ctrl_phase's frame strobe during those two reads, and
// a start with R outside 1..6 or with X = Y is refused with error and issues nothing.
// The readout stays biased (ron high) from reset on, because frame B and frame A are
// only a few transfers apart.

module selftest_seq (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       start,
    input  logic [2:0] repeats,
    input  logic [1:0] reg_x,
    input  logic [1:0] reg_y,
    output logic       busy,
    output logic       done,
    output logic       error,
    output logic       frame_b,
    output logic       frame_a,
    output logic [3:0] en,
    output logic [3:0] b,
    output logic [3:0] sc,
    output logic [3:0] sf,
    output logic [3:0] sr,
    output logic       ld,
    output logic       rd,
    output logic       ron
);

  localparam logic [2:0] OP_IDLE = 3'd0;
  localparam logic [2:0] OP_LOAD = 3'd1;
  localparam logic [2:0] OP_COPY = 3'd2;
  localparam logic [2:0] OP_READ = 3'd3;

  // ctrl_phase takes an instruction on the edge leaving cycle 7 and starts it at
  // the next cycle 0. We step on the edge leaving cycle 8, as bench_program does.
  localparam logic [3:0] SAMPLE_CYCLE = 4'd7;
  localparam logic [3:0] STEP_CYCLE = 4'd8;
  localparam logic [3:0] LAST_CYCLE = 4'd15;

  localparam logic [2:0] MAX_REPEATS = 3'd6;

  typedef enum logic [2:0] {
    IDLE,
    STARTING,
    LOADING,
    READING_B,
    COPYING_TO_Y,
    COPYING_TO_X,
    READING_A,
    FINISHING
  } state_t;

  typedef enum logic [1:0] {
    NO_FRAME,
    FRAME_B,
    FRAME_A
  } frame_t;

  // Reset synchronizer, the same as the one in ctrl_phase so that both leave
  // reset on the same edge
  logic [1:0] reset_sync;
  logic reset_n;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) reset_sync <= 2'b00;
    else reset_sync <= {reset_sync[0], 1'b1};
  end

  assign reset_n = reset_sync[1];

  // Sequencer state
  state_t state;
  logic [2:0] repeat_count;
  logic [2:0] iteration;
  logic [1:0] register_x;
  logic [1:0] register_y;
  logic refused;
  logic [3:0] slot;
  logic step;
  frame_t sampled;
  frame_t running;

  assign refused = repeats == 3'd0 || repeats > MAX_REPEATS || reg_x == reg_y;
  assign step = slot == STEP_CYCLE;

  always_ff @(posedge clk or negedge reset_n) begin
    if (!reset_n) begin
      state <= IDLE;
      repeat_count <= '0;
      iteration <= '0;
      register_x <= '0;
      register_y <= '0;
      busy <= 1'b0;
      done <= 1'b0;
      error <= 1'b0;
    end else begin
      done <= 1'b0;
      case (state)
        IDLE:
          if (start) begin
            error <= refused;
            if (!refused) begin
              state <= STARTING;
              busy <= 1'b1;
              repeat_count <= repeats;
              register_x <= reg_x;
              register_y <= reg_y;
            end
          end
        STARTING: if (step) state <= LOADING;
        LOADING: if (step) state <= READING_B;
        READING_B:
          if (step) begin
            state <= COPYING_TO_Y;
            iteration <= 3'd1;
          end
        COPYING_TO_Y: if (step) state <= COPYING_TO_X;
        COPYING_TO_X:
          if (step) begin
            if (iteration == repeat_count) state <= READING_A;
            else begin
              state <= COPYING_TO_Y;
              iteration <= iteration + 3'd1;
            end
          end
        READING_A: if (step) state <= FINISHING;
        FINISHING:
          if (slot == LAST_CYCLE && running == FRAME_A) begin
            state <= IDLE;
            busy <= 1'b0;
            done <= 1'b1;
          end
        default: state <= IDLE;
      endcase
    end
  end

  // Instruction for ctrl_phase
  logic [2:0] op;
  logic [2:0] src;
  logic [2:0] dst;
  logic go;

  always_comb begin
    op = OP_IDLE;
    src = 3'd0;
    dst = 3'd0;
    go = 1'b1;
    case (state)
      LOADING: begin
        op = OP_LOAD;
        dst = {1'b0, register_x};
      end
      READING_B, READING_A: begin
        op = OP_READ;
        src = {1'b0, register_x};
      end
      COPYING_TO_Y: begin
        op = OP_COPY;
        src = {1'b0, register_x};
        dst = {1'b0, register_y};
      end
      COPYING_TO_X: begin
        op = OP_COPY;
        src = {1'b0, register_y};
        dst = {1'b0, register_x};
      end
      default: go = 1'b0;
    endcase
  end

  // Which read ctrl_phase has taken and which one it runs, tracked alongside its
  // own upcoming and current transfers
  always_ff @(posedge clk or negedge reset_n) begin
    if (!reset_n) begin
      sampled <= NO_FRAME;
      running <= NO_FRAME;
    end else begin
      if (slot == SAMPLE_CYCLE)
        case (state)
          READING_B: sampled <= FRAME_B;
          READING_A: sampled <= FRAME_A;
          default: sampled <= NO_FRAME;
        endcase
      if (slot == LAST_CYCLE) running <= sampled;
    end
  end

  // Phase lines
  logic frame;

  ctrl_phase phase (
      .clk  (clk),
      .rst_n(rst_n),
      .op   (op),
      .src  (src),
      .dst  (dst),
      .go   (go),
      .en   (en),
      .b    (b),
      .sc   (sc),
      .sf   (sf),
      .sr   (sr),
      .ld   (ld),
      .rd   (rd),
      .frame(frame),
      .ron  (ron),
      .slot (slot)
  );

  // A read is never followed straight by another read, so the strobes cannot
  // glitch when running changes at the end of a transfer
  assign frame_b = frame && running == FRAME_B;
  assign frame_a = frame && running == FRAME_A;

endmodule
