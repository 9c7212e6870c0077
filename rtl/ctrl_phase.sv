// Phase sequencer for the switched-current register bank. A transfer takes 16
// clock cycles starting on a rising edge, and the lines switch on both edges, so we
// count half periods h = {slot, ~clk}. Each line is the OR of a rising-edge flop and
// a falling-edge flop, and a flop is set only when the line stays high for both half
// periods it covers. Only one OR input can move at any edge, so the lines are
// glitch-free as long as no line is high for a single half period alone.
// The readout's bias (ron) is a level that the program sets. WAKE and SLEEP are
// idle transfers that move it at h = 16, where no other line has an edge.

module ctrl_phase (
    input  logic       clk,
    input  logic       rst_n,
    input  logic [2:0] op,
    input  logic [2:0] src,
    input  logic [2:0] dst,
    input  logic       go,
    output logic [3:0] en,
    output logic [3:0] b,
    output logic [3:0] sc,
    output logic [3:0] sf,
    output logic [3:0] sr,
    output logic       ld,
    output logic       rd,
    output logic       frame,
    output logic       ron,
    output logic [3:0] slot
);

  localparam logic [2:0] OP_IDLE = 3'd0;
  localparam logic [2:0] OP_LOAD = 3'd1;
  localparam logic [2:0] OP_COPY = 3'd2;
  localparam logic [2:0] OP_READ = 3'd3;
  localparam logic [2:0] OP_WAKE = 3'd4;
  localparam logic [2:0] OP_SLEEP = 3'd5;

  // Half-period edges
  // sf rises one half period before sr falls, so X and the bus are pulled to
  // vref along with the fine gate. The fine sample then starts with X and gf
  // at the same level, and the charge on the bus does not move gf.
  localparam logic [4:0] H_SC_ON = 5'd1;
  localparam logic [4:0] H_SC_OFF = 5'd7;
  localparam logic [4:0] H_SF_ON = 5'd8;
  localparam logic [4:0] H_SR_OFF = 5'd9;
  localparam logic [4:0] H_FRAME_ON = 5'd24;
  localparam logic [4:0] H_SF_OFF = 5'd30;
  localparam logic [4:0] H_LAST = 5'd31;

  // The next instruction is taken on the rising edge that ends this cycle
  // (the start of h = 16). en at h = 31 depends on it.
  localparam logic [3:0] SAMPLE_CYCLE = 4'd7;
  localparam logic [3:0] LAST_CYCLE = 4'd15;

  // ron moves on the rising edge that starts h = 16, in the middle of an idle
  // transfer, so the vcasn and vcasp charge of the readout's gates is back long
  // before the next en edge at h = 31
  localparam logic [3:0] RON_CYCLE = 4'd7;

  typedef struct packed {
    logic       wake;
    logic       sleep;
    logic       read;
    logic       rd;
    logic       ld;
    logic [3:0] dest;
    logic [3:0] source;
  } transfer_t;

  // Same bit order as the output vector of bank_cosim
  typedef struct packed {
    logic       frame;
    logic       rd;
    logic       ld;
    logic [3:0] sr;
    logic [3:0] sf;
    logic [3:0] sc;
    logic [3:0] b;
    logic [3:0] en;
  } lines_t;

  // Refused instructions decode to an empty transfer
  function automatic transfer_t decode(input logic [2:0] op_in, input logic [2:0] src_in,
                                       input logic [2:0] dst_in, input logic go_in);
    transfer_t t;
    t = '0;
    if (go_in) begin
      case (op_in)
        OP_LOAD:
          if (dst_in < 3'd4) begin
            t.ld = 1'b1;
            t.dest = 4'b0001 << dst_in[1:0];
          end
        OP_COPY:
          if (src_in < 3'd4 && dst_in < 3'd4 && src_in != dst_in) begin
            t.source = 4'b0001 << src_in[1:0];
            t.dest = 4'b0001 << dst_in[1:0];
          end
        OP_READ:
          if (src_in <= 3'd5) begin
            t.read = 1'b1;
            t.rd = 1'b1;
            if (src_in < 3'd4) t.source = 4'b0001 << src_in[1:0];
            else if (src_in == 3'd4) t.ld = 1'b1;
          end
        OP_WAKE: t.wake = 1'b1;
        OP_SLEEP: t.sleep = 1'b1;
        default: ;
      endcase
    end
    return t;
  endfunction

  // Wanted line levels in half period h of a transfer. next_used tells which
  // registers the following transfer addresses.
  function automatic lines_t lines_at(input transfer_t now, input logic [3:0] next_used,
                                      input logic [4:0] h);
    lines_t w;
    logic [3:0] used;
    used = now.source | now.dest;
    w = '0;
    // A register turns on in the last half period before its transfer,
    // because vcasn dips while its cascode gates charge, and the coarse
    // sample must not end before the line is back.
    w.en = (h == H_LAST) ? next_used : used;
    w.b = (h == H_LAST) ? 4'b0 : used;
    w.sr = (h < H_SR_OFF) ? now.dest : 4'b0;
    w.sc = (h >= H_SC_ON && h < H_SC_OFF) ? now.dest : 4'b0;
    w.sf = (h >= H_SF_ON && h < H_SF_OFF) ? now.dest : 4'b0;
    w.ld = now.ld && h != H_LAST;
    w.rd = now.rd && h != H_LAST;
    w.frame = now.read && h >= H_FRAME_ON;
    return w;
  endfunction

  // Reset synchronizer
  logic [1:0] reset_sync;
  logic reset_n;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) reset_sync <= 2'b00;
    else reset_sync <= {reset_sync[0], 1'b1};
  end

  assign reset_n = reset_sync[1];

  // Sequencer state
  logic [3:0] cycle;
  logic [3:0] cycle_next;
  logic last_cycle;
  transfer_t current;
  transfer_t upcoming;
  logic [3:0] upcoming_used;
  lines_t rise_target;
  lines_t fall_target;
  lines_t rise_half;
  lines_t fall_half;
  lines_t lines;

  assign cycle_next = cycle + 4'd1;
  assign last_cycle = cycle == LAST_CYCLE;

  // Next flop values
  assign upcoming_used = upcoming.source | upcoming.dest;
  assign rise_target = last_cycle
      ? lines_at(upcoming, 4'b0, 5'd0) & lines_at(upcoming, 4'b0, 5'd1)
      : lines_at(current, upcoming_used, {cycle_next, 1'b0})
        & lines_at(current, upcoming_used, {cycle_next, 1'b1});
  assign fall_target = last_cycle
      ? lines_at(current, upcoming_used, H_LAST) & lines_at(upcoming, 4'b0, 5'd0)
      : lines_at(current, upcoming_used, {cycle, 1'b1})
        & lines_at(current, upcoming_used, {cycle_next, 1'b0});

  // Readout bias, on after reset
  always_ff @(posedge clk or negedge reset_n) begin
    if (!reset_n) ron <= 1'b1;
    else if (cycle == RON_CYCLE && current.wake) ron <= 1'b1;
    else if (cycle == RON_CYCLE && current.sleep) ron <= 1'b0;
  end

  // Rising-edge half. cycle resets to 15 so that the first edge after release opens
  // a transfer. That transfer is always IDLE, and the first sampled instruction runs
  // in the one after it.
  always_ff @(posedge clk or negedge reset_n) begin
    if (!reset_n) begin
      cycle <= LAST_CYCLE;
      current <= '0;
      upcoming <= '0;
      rise_half <= '0;
    end else begin
      cycle <= cycle_next;
      if (last_cycle) current <= upcoming;
      if (cycle == SAMPLE_CYCLE) upcoming <= decode(op, src, dst, go);
      rise_half <= rise_target;
    end
  end

  // Falling-edge half
  always_ff @(negedge clk or negedge reset_n) begin
    if (!reset_n) fall_half <= '0;
    else fall_half <= fall_target;
  end

  // Outputs
  assign lines = rise_half | fall_half;
  assign en = lines.en;
  assign b = lines.b;
  assign sc = lines.sc;
  assign sf = lines.sf;
  assign sr = lines.sr;
  assign ld = lines.ld;
  assign rd = lines.rd;
  assign frame = lines.frame;
  assign slot = cycle;

endmodule
