`timescale 1ns / 1ps

// Reset test of selftest_seq under random inputs

module tb_selftest_reset;

  localparam realtime HALF = 12.5;
  localparam int RESETS = 400;
  localparam int MAX_RUN_CLOCKS = 320;
  localparam int STATES = 8;

  // Inputs are unknown until the first reset
  logic clk = 1'b0;
  logic rst_n = 1'bx;
  logic start = 1'bx;
  logic [2:0] repeats = 'x;
  logic [1:0] reg_x = 'x;
  logic [1:0] reg_y = 'x;

  logic busy;
  logic done;
  logic error;
  logic frame_b;
  logic frame_a;
  logic [3:0] en;
  logic [3:0] b;
  logic [3:0] sc;
  logic [3:0] sf;
  logic [3:0] sr;
  logic ld;
  logic rd;
  logic ron;

  selftest_seq dut (
      .clk    (clk),
      .rst_n  (rst_n),
      .start  (start),
      .repeats(repeats),
      .reg_x  (reg_x),
      .reg_y  (reg_y),
      .busy   (busy),
      .done   (done),
      .error  (error),
      .frame_b(frame_b),
      .frame_a(frame_a),
      .en     (en),
      .b      (b),
      .sc     (sc),
      .sf     (sf),
      .sr     (sr),
      .ld     (ld),
      .rd     (rd),
      .ron    (ron)
  );

  always #(HALF) clk = ~clk;

  // Random numbers from a fixed seed
  integer seed = 1;

  function automatic int random_below(input int limit);
    return {$random(seed)} % limit;
  endfunction

  // Results
  int unknown_outputs = 0;
  int lines_up = 0;
  int checks = 0;
  int reported = 0;

  task automatic check_outputs(input string when);
    int unknown;
    bit up;
    unknown = $isunknown(busy) + $isunknown(done) + $isunknown(error) + $isunknown(frame_b)
        + $isunknown(frame_a) + $isunknown(en) + $isunknown(b) + $isunknown(sc)
        + $isunknown(sf) + $isunknown(sr) + $isunknown(ld) + $isunknown(rd) + $isunknown(ron);
    checks++;
    unknown_outputs += unknown;
    up = en !== 4'b0 || b !== 4'b0 || sc !== 4'b0 || sf !== 4'b0 || sr !== 4'b0 || ld !== 1'b0
        || rd !== 1'b0 || frame_b !== 1'b0 || frame_a !== 1'b0 || ron !== 1'b1;
    if (up) lines_up++;
    if ((unknown != 0 || up) && reported < 10) begin
      reported++;
      $display("%0t %s: %0d outputs unknown, en %b b %b sc %b sf %b sr %b ld %b rd %b ron %b",
               $realtime, when, unknown, en, b, sc, sf, sr, ld, rd, ron);
    end
  endtask

  // Random operation, with a start now and then and some of them refused
  task automatic run_for(input int clocks);
    repeat (clocks) begin
      @(negedge clk);
      start = random_below(6) == 0;
      repeats = random_below(8) == 0 ? 3'(random_below(8)) : 3'(1 + random_below(6));
      reg_x = 2'(random_below(4));
      reg_y = 2'(random_below(4));
    end
  endtask

  task automatic unknown_inputs();
    start = 1'bx;
    repeats = 'x;
    reg_x = 'x;
    reg_y = 'x;
  endtask

  // Coverage of the reset points
  bit [15:0] slots_hit = '0;
  bit [STATES-1:0] states_hit = '0;
  int unknown_before = 0;

  task automatic note_reset_point();
    if ($isunknown(dut.slot) || $isunknown(dut.state)) unknown_before++;
    else begin
      slots_hit[dut.slot] = 1'b1;
      states_hit[dut.state] = 1'b1;
    end
  endtask

  // One reset at a random point of the clock period, checked at once and one
  // clock later
  task automatic reset_once(input int number);
    string name;
    name = $sformatf("reset %0d", number);
    if (number > 0) @(posedge clk);
    #(random_below(250) * 0.1);
    note_reset_point();
    rst_n = 1'b0;
    #1;
    check_outputs({name, " after 1 ns"});
    if (random_below(4) == 0) begin
      // Short pulse
      #(1 + random_below(100) * 0.1);
      rst_n = 1'b1;
      @(posedge clk);
      #1;
      check_outputs({name, " one clock on, pulse released"});
    end else begin
      if (random_below(2) == 0) unknown_inputs();
      @(posedge clk);
      #1;
      check_outputs({name, " one clock on"});
      repeat (random_below(4)) @(posedge clk);
      #(random_below(250) * 0.1);
      check_outputs({name, " before release"});
      rst_n = 1'b1;
    end
    start = 1'b0;
    repeats = 3'd1;
    reg_x = 2'd0;
    reg_y = 2'd1;
  endtask

  initial begin
    $timeformat(-9, 2, " ns", 0);

    // Power-up with every input unknown. The first reset comes before the first
    // clock edge, because on an edge with rst_n unknown Icarus takes a flop's
    // clocked branch, which can give a flop left out of the reset a known value.
    reset_once(0);

    for (int k = 1; k <= RESETS; k++) begin
      run_for(random_below(MAX_RUN_CLOCKS));

      // Half of the resets come with unknown inputs
      if (random_below(2) == 0) begin
        @(negedge clk);
        unknown_inputs();
        repeat (random_below(3)) @(negedge clk);
      end
      reset_once(k);
    end

    $display("%0d resets, %0d checks, slots hit %b, states hit %b, %0d found the state unknown",
             RESETS + 1, checks, slots_hit, states_hit, unknown_before);
    $display("lines_up = %0d", lines_up);
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

endmodule
