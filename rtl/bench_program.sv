// Fixed instruction sequences for the analog testbenches, selected by prog. An
// entry is issued for count transfers in a row, and the last entry of a program
// (count 0) holds IDLE for ever. We step one cycle after ctrl_phase has sampled the
// instruction, so the inputs hold for a full cycle after its sampling edge.
// prog must stay constant while a program runs.

module bench_program (
    input  logic       clk,
    input  logic       rst_n,
    input  logic [2:0] prog,
    input  logic [3:0] slot,
    output logic [2:0] op,
    output logic [2:0] src,
    output logic [2:0] dst,
    output logic       go
);

  localparam logic [2:0] OP_IDLE = 3'd0;
  localparam logic [2:0] OP_LOAD = 3'd1;
  localparam logic [2:0] OP_COPY = 3'd2;
  localparam logic [2:0] OP_READ = 3'd3;
  localparam logic [2:0] OP_WAKE = 3'd4;
  localparam logic [2:0] OP_SLEEP = 3'd5;

  localparam logic [2:0] PROG_PATTERN = 3'd0;
  localparam logic [2:0] PROG_COPY = 3'd1;
  localparam logic [2:0] PROG_GAIN = 3'd2;
  localparam logic [2:0] PROG_HOLD = 3'd3;
  localparam logic [2:0] PROG_FPN = 3'd4;
  localparam logic [2:0] PROG_REPEATS = 3'd5;
  localparam logic [2:0] PROG_REPEATS_CHECK = 3'd6;
  localparam logic [2:0] PROG_WAKE = 3'd7;

  // ctrl_phase samples on the edge leaving cycle 7
  localparam logic [3:0] STEP_CYCLE = 4'd8;

  localparam logic [2:0] INPUT_CELL = 3'd4;
  localparam logic [2:0] NOTHING = 3'd5;

  typedef struct packed {
    logic [7:0] count;
    logic [2:0] op;
    logic [2:0] src;
    logic [2:0] dst;
  } entry_t;

  // Entry builders
  function automatic entry_t idle(input logic [7:0] count);
    return {count, OP_IDLE, 3'd0, 3'd0};
  endfunction

  function automatic entry_t stop();
    return {8'd0, OP_IDLE, 3'd0, 3'd0};
  endfunction

  function automatic entry_t wake();
    return {8'd1, OP_WAKE, 3'd0, 3'd0};
  endfunction

  function automatic entry_t sleep();
    return {8'd1, OP_SLEEP, 3'd0, 3'd0};
  endfunction

  function automatic entry_t load(input logic [2:0] to);
    return {8'd1, OP_LOAD, 3'd0, to};
  endfunction

  function automatic entry_t copy(input logic [2:0] from, input logic [2:0] to);
    return {8'd1, OP_COPY, from, to};
  endfunction

  function automatic entry_t read(input logic [2:0] from);
    return {8'd1, OP_READ, from, 3'd0};
  endfunction

  // Program table. The trailing numbers are the program slots (transfers after
  // the start) that each entry covers, which the SPICE decks use for timing.
  function automatic entry_t program_entry(input logic [2:0] number, input logic [7:0] index);
    entry_t e;
    logic [7:0] position;
    logic [7:0] check_position;
    logic [7:0] rotation;
    // place within a code's 20 entries of PROG_REPEATS, 18 of PROG_REPEATS_CHECK,
    // and within the three copies of PROG_HOLD's busy hold
    position = (index - 8'd2) % 8'd20;
    check_position = (index - 8'd2) % 8'd18;
    rotation = (index - 8'd17) % 8'd3;
    e = stop();
    case (number)
      PROG_PATTERN:
        case (index)
          6'd0: e = idle(2);                     // 0-1
          6'd1: e = read(NOTHING);               // 2     V0
          6'd2: e = idle(1);                     // 3
          6'd3: e = read(INPUT_CELL);            // 4     code 255
          6'd4: e = read(INPUT_CELL);            // 5     code 255 again
          6'd5: e = read(INPUT_CELL);            // 6     code a, one transfer after 255
          6'd6: e = load(0);                     // 7
          6'd7: e = copy(0, 1);                  // 8
          6'd8: e = idle(1);                     // 9
          6'd9: e = read(INPUT_CELL);            // 10    code b
          6'd10: e = load(0);                    // 11
          6'd11: e = idle(1);                    // 12
          6'd12: e = read(INPUT_CELL);           // 13    code c
          6'd13: e = load(2);                    // 14
          6'd14: e = copy(2, 3);                 // 15
          6'd15: e = idle(1);                    // 16
          6'd16: e = read(INPUT_CELL);           // 17    code d
          6'd17: e = load(2);                    // 18
          6'd18: e = read(0);                    // 19
          6'd19: e = read(1);                    // 20
          6'd20: e = read(2);                    // 21
          6'd21: e = read(3);                    // 22
          default: e = stop();                   // 23-
        endcase

      PROG_COPY:
        case (index)
          6'd0: e = read(INPUT_CELL);            // 0     code 255
          6'd1: e = read(NOTHING);               // 1     V0, code settles
          6'd2: e = load(0);                     // 2
          6'd3: e = read(0);                     // 3     frame B
          6'd4: e = copy(0, 1);                  // 4     iteration 1
          6'd5: e = copy(1, 0);                  // 5
          6'd6: e = read(0);                     // 6     frame A1
          6'd7: e = copy(0, 1);                  // 7     iteration 2
          6'd8: e = copy(1, 0);                  // 8
          6'd9: e = copy(0, 1);                  // 9     iteration 3
          6'd10: e = copy(1, 0);                 // 10
          6'd11: e = copy(0, 1);                 // 11    iteration 4
          6'd12: e = copy(1, 0);                 // 12
          6'd13: e = copy(0, 1);                 // 13    iteration 5
          6'd14: e = copy(1, 0);                 // 14
          6'd15: e = copy(0, 1);                 // 15    iteration 6
          6'd16: e = copy(1, 0);                 // 16
          6'd17: e = read(0);                    // 17    frame A6
          default: e = stop();                   // 18-
        endcase

      // The readout sleeps over passes 2 to 4 and wakes nine transfers before
      // the last reads.
      PROG_GAIN:
        case (index)
          6'd0: e = idle(2);                     // 0-1
          6'd1: e = load(0);                     // 2
          6'd2: e = idle(1);                     // 3
          6'd3: e = load(2);                     // 4
          6'd4: e = copy(0, 1);                  // 5     pass 1
          6'd5: e = copy(1, 0);                  // 6
          6'd6: e = copy(2, 3);                  // 7
          6'd7: e = copy(3, 2);                  // 8
          6'd8: e = read(0);                     // 9
          6'd9: e = read(2);                     // 10
          6'd10: e = sleep();                    // 11
          6'd11: e = copy(0, 1);                 // 12    pass 2
          6'd12: e = copy(1, 0);                 // 13
          6'd13: e = copy(2, 3);                 // 14
          6'd14: e = copy(3, 2);                 // 15
          6'd15: e = copy(0, 1);                 // 16    pass 3
          6'd16: e = copy(1, 0);                 // 17
          6'd17: e = copy(2, 3);                 // 18
          6'd18: e = copy(3, 2);                 // 19
          6'd19: e = copy(0, 1);                 // 20    pass 4
          6'd20: e = copy(1, 0);                 // 21
          6'd21: e = copy(2, 3);                 // 22
          6'd22: e = copy(3, 2);                 // 23
          6'd23: e = wake();                     // 24
          6'd24: e = copy(0, 1);                 // 25    pass 5
          6'd25: e = copy(1, 0);                 // 26
          6'd26: e = copy(2, 3);                 // 27
          6'd27: e = copy(3, 2);                 // 28
          6'd28: e = copy(0, 1);                 // 29    pass 6
          6'd29: e = copy(1, 0);                 // 30
          6'd30: e = copy(2, 3);                 // 31
          6'd31: e = copy(3, 2);                 // 32
          6'd32: e = read(0);                    // 33
          6'd33: e = read(2);                    // 34
          default: e = stop();                   // 35-
        endcase

      PROG_HOLD:
        case (index)
          6'd0: e = idle(2);                     // 0-1
          6'd1: e = read(NOTHING);               // 2     V0
          6'd2: e = idle(1);                     // 3
          6'd3: e = read(INPUT_CELL);            // 4     code 255
          6'd4: e = idle(1);                     // 5
          6'd5: e = load(0);                     // 6     code 0
          6'd6: e = idle(1);                     // 7
          6'd7: e = load(2);                     // 8     code 255
          6'd8: e = read(0);                     // 9
          6'd9: e = read(2);                     // 10
          6'd10: e = idle(123);                  // 11-133
          6'd11: e = read(0);                    // 134   50 us after slot 9
          6'd12: e = read(2);                    // 135
          6'd13: e = load(0);                    // 136   code 255
          6'd14: e = copy(0, 1);                 // 137
          6'd15: e = copy(1, 0);                 // 138
          6'd16: e = read(0);                    // 139
          default:
            // the other three copy in turn while reg0 holds
            if (index < 8'd141)                  // 140-263
              case (rotation)
                8'd0: e = copy(2, 3);
                8'd1: e = copy(3, 1);
                default: e = copy(1, 2);
              endcase
            else if (index == 8'd141) e = read(0); // 264  50 us after slot 139
            else e = stop();                     // 265-
        endcase

      PROG_FPN:
        case (index)
          6'd0: e = read(INPUT_CELL);            // 0     code 255
          6'd1: e = read(NOTHING);               // 1     V0, code settles
          6'd2: e = load(0);                     // 2
          6'd3: e = copy(0, 1);                  // 3     iteration 1
          6'd4: e = copy(1, 0);                  // 4
          6'd5: e = read(0);                     // 5     frame A1
          6'd6: e = copy(0, 1);                  // 6     iteration 2
          6'd7: e = copy(1, 0);                  // 7
          6'd8: e = read(0);                     // 8     frame A2
          default: e = stop();                   // 9-
        endcase

      // Frame pairs at R = 1 and R = 6 at five codes in a row, the self-test
      // sequencer's program: load, frame B, R iterations, frame A
      PROG_REPEATS:
        if (index == 8'd0) e = read(INPUT_CELL); // 0     code 255
        else if (index == 8'd1) e = read(NOTHING); // 1   V0, first code settles
        else if (index < 8'd102)
          case (position)                        // 2 + 20k ...
            8'd0: e = load(0);                   //       code k
            8'd1: e = read(0);                   //       frame B, R = 1
            8'd2: e = copy(0, 1);
            8'd3: e = copy(1, 0);
            8'd4: e = read(0);                   //       frame A, R = 1
            8'd5: e = load(0);
            8'd6: e = read(0);                   //       frame B, R = 6
            8'd19: e = read(0);                  //       frame A, R = 6, next code settles
            default:
              e = position[0] ? copy(0, 1) : copy(1, 0);
          endcase

      // The same at R = 2 and R = 4, which the model bench compares the
      // register model with
      PROG_REPEATS_CHECK:
        if (index == 8'd0) e = read(INPUT_CELL); // 0     code 255
        else if (index == 8'd1) e = read(NOTHING); // 1   V0, first code settles
        else if (index < 8'd92)
          case (check_position)                  // 2 + 18k ...
            8'd0: e = load(0);                   //       code k
            8'd1: e = read(0);                   //       frame B, R = 2
            8'd6: e = read(0);                   //       frame A, R = 2
            8'd7: e = load(0);
            8'd8: e = read(0);                   //       frame B, R = 4
            8'd17: e = read(0);                  //       frame A, R = 4, next code settles
            default:
              if (check_position < 8'd6) e = check_position[0] ? copy(1, 0) : copy(0, 1);
              else e = check_position[0] ? copy(0, 1) : copy(1, 0);
          endcase

      // V0 and the input cell's code 255 read with the readout on since reset,
      // then after it has slept for one transfer and for ten, each time woken
      // eight transfers before the reads. Each pair of reads follows idle
      // transfers, so the three pairs differ only in the readout's history.
      PROG_WAKE:
        case (index)
          6'd0: e = idle(12);                    // 0-11
          6'd1: e = read(NOTHING);               // 12    V0, always on
          6'd2: e = read(INPUT_CELL);            // 13    code 255, always on
          6'd3: e = sleep();                     // 14
          6'd4: e = wake();                      // 15
          6'd5: e = idle(7);                     // 16-22
          6'd6: e = read(NOTHING);               // 23    V0 after 0.4 us asleep
          6'd7: e = read(INPUT_CELL);            // 24    code 255 after 0.4 us
          6'd8: e = sleep();                     // 25
          6'd9: e = idle(9);                     // 26-34
          6'd10: e = wake();                     // 35
          6'd11: e = idle(7);                    // 36-42
          6'd12: e = read(NOTHING);              // 43    V0 after 4 us asleep
          6'd13: e = read(INPUT_CELL);           // 44    code 255 after 4 us
          default: e = stop();                   // 45-
        endcase

      default: e = stop();
    endcase
    return e;
  endfunction

  // Sequencing
  logic [7:0] index;
  logic [7:0] repeats;
  entry_t entry;

  assign entry = program_entry(prog, index);

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      index <= '0;
      repeats <= '0;
    end else if (slot == STEP_CYCLE && entry.count != 8'd0) begin
      if (repeats + 8'd1 >= entry.count) begin
        index <= index + 8'd1;
        repeats <= '0;
      end else begin
        repeats <= repeats + 8'd1;
      end
    end
  end

  assign op = entry.op;
  assign src = entry.src;
  assign dst = entry.dst;
  assign go = entry.count != 8'd0;

endmodule
