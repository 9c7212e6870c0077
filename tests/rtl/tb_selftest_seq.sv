`timescale 1ns / 1ps

// Testbench for selftest_seq on the real-number register model

module tb_selftest_seq;

  parameter string PARAMS = "tests/cases/selftest/model_params.txt";
  localparam int ROWS = 16;
  localparam int COLS = 16;
  localparam realtime HALF = 12.5;
  localparam int TRANSFER_CYCLES = 16;
  localparam int FRAME_CYCLE = 12;
  localparam int MAX_REPEATS = 6;
  localparam real TOLERANCE_PCT = 1e-6;

  // Observed transfers, coded as kind * 100 + source * 10 + destination
  localparam int EMPTY = 0;
  localparam int LOAD = 100;
  localparam int COPY = 200;
  localparam int READ = 300;
  localparam int UNKNOWN = 900;

  // DUT and model
  logic clk = 1'b0;
  logic rst_n = 1'b0;
  logic start = 1'b0;
  logic [2:0] repeats = 3'd0;
  logic [1:0] reg_x = 2'd0;
  logic [1:0] reg_y = 2'd0;
  logic [7:0] code = 8'd0;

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

  copy_array #(
      .ROWS  (ROWS),
      .COLS  (COLS),
      .PARAMS(PARAMS)
  ) array (
      .en   (en),
      .b    (b),
      .sr   (sr),
      .sf   (sf),
      .ld   (ld),
      .rd   (rd),
      .frame(frame_b | frame_a),
      .code (code)
  );

  always #(HALF) clk = ~clk;

  // Results
  int checks = 0;
  int failures = 0;
  int frames_expected = 0;
  int pairs_run = 0;

  task automatic check(input bit ok, input string what);
    checks++;
    if (!ok) begin
      failures++;
      if (failures <= 40) $display("FAIL %0t: %s", $realtime, what);
    end
  endtask

  // Expected levels. The numbers of the parameter file are typed in again and
  // the transfer equation is written out here, apart from the model's own
  // arithmetic, so that a slip in the model (which hops take the first
  // iteration's map, for example) shows in the frames.
  localparam real GAIN = 0.995;
  localparam real GAIN_FIRST = 0.992;
  real offset_codes[3] = '{0.0, 128.0, 255.0};
  real offsets[3] = '{0.08, 0.03, 0.12};
  real offsets_first[3] = '{0.11, 0.05, 0.16};

  // a load and the first iteration after it are hops 0 to 2
  function automatic real transfer(input real level, input int hops);
    real code_value;
    real fraction;
    real e;
    real g;
    bit first;
    first = hops <= 2;
    g = $sqrt(first ? GAIN_FIRST : GAIN);
    code_value = level * 2.55;
    if (code_value <= offset_codes[0]) e = first ? offsets_first[0] : offsets[0];
    else if (code_value >= offset_codes[2]) e = first ? offsets_first[2] : offsets[2];
    else begin
      int k;
      k = code_value < offset_codes[1] ? 0 : 1;
      fraction = (code_value - offset_codes[k]) / (offset_codes[k + 1] - offset_codes[k]);
      e = first ? offsets_first[k] + fraction * (offsets_first[k + 1] - offsets_first[k])
                : offsets[k] + fraction * (offsets[k + 1] - offsets[k]);
    end
    return g * level + e / (1.0 + g);
  endfunction

  function automatic real loaded_level(input int code_value);
    return code_value * 100.0 / 255.0;
  endfunction

  function automatic string transfer_name(input int t);
    case (t / 100)
      0: return "empty";
      1: return $sformatf("LOAD %0d", t % 10);
      2: return $sformatf("COPY %0d to %0d", t / 10 % 10, t % 10);
      3: return $sformatf("READ %0d", t / 10 % 10);
      default: return "unknown";
    endcase
  endfunction

  // Classify a transfer from its lines in cycle 8, where every line of it is up
  // except sr and sc
  function automatic int index_of(input logic [3:0] onehot);
    for (int r = 0; r < 4; r++) if (onehot == 4'b0001 << r) return r;
    return -1;
  endfunction

  function automatic int classify();
    int source;
    int dest;
    if (en == 0 && b == 0 && sf == 0 && sc == 0 && sr == 0 && !ld && !rd) return EMPTY;
    if (sc != 0 || sr != 0 || en != b) return UNKNOWN;
    dest = index_of(sf);
    source = index_of(b & ~sf);
    if (ld && !rd && dest >= 0 && b == sf) return LOAD + dest;
    if (rd && !ld && sf == 0 && source >= 0 && b == 4'b0001 << source) return READ + 10 * source;
    if (!ld && !rd && source >= 0 && dest >= 0 && b == (sf | 4'b0001 << source))
      return COPY + 10 * source + dest;
    return UNKNOWN;
  endfunction

  // Pair under test
  bit in_pair = 0;
  int pair_x;
  int pair_repeats;
  real expect_b;
  real expect_a;
  int seen[$];
  int want[$];
  int strobes_b;
  int strobes_a;
  int done_pulses;
  int busy_gaps;
  int stores[4];

  task automatic clear_pair();
    seen.delete();
    strobes_b = 0;
    strobes_a = 0;
    done_pulses = 0;
    busy_gaps = 0;
    for (int r = 0; r < 4; r++) stores[r] = 0;
  endtask

  // Transfer log
  always @(negedge clk) begin
    int t;
    if (in_pair && dut.slot == 4'd8) begin
      t = classify();
      if (t != EMPTY) seen.push_back(t);
    end
  end

  // Stores per register
  for (genvar r = 0; r < 4; r++) begin : store_count
    always @(negedge sf[r]) if (in_pair) stores[r]++;
  end

  // Frame strobes, checked in the slot where they rise. The comparison is written
  // so that a NaN level fails.
  task automatic check_frame(input string which, input real level, input int position);
    int wrong;
    real difference;
    real first_value;
    wrong = 0;
    first_value = 0.0;
    check(dut.slot == FRAME_CYCLE, $sformatf("frame %s rises in slot %0d, want %0d", which,
                                             dut.slot, FRAME_CYCLE));
    check(seen.size() == position, $sformatf("frame %s in transfer %0d of the pair, want %0d",
                                             which, seen.size(), position));
    check(rd && b == 4'b0001 << pair_x, $sformatf("frame %s outside the READ of X", which));
    for (int k = 0; k < ROWS * COLS; k++) begin
      difference = array.frame_pct[k] - level;
      if (!(difference <= TOLERANCE_PCT && -difference <= TOLERANCE_PCT)) begin
        if (wrong == 0) first_value = array.frame_pct[k];
        wrong++;
      end
    end
    check(wrong == 0, $sformatf("frame %s off in %0d elements (%.6f, want %.6f)", which, wrong,
                                first_value, level));
  endtask

  always @(posedge frame_b) begin
    #1;
    if (in_pair) begin
      strobes_b++;
      check_frame("B", expect_b, 2);
    end else check(0, "frame_b outside a pair");
  end

  always @(posedge frame_a) begin
    #1;
    if (in_pair) begin
      strobes_a++;
      check_frame("A", expect_a, 3 + 2 * pair_repeats);
    end else check(0, "frame_a outside a pair");
  end

  // done and busy, sampled after each rising edge
  always @(posedge clk) begin
    #1;
    if (in_pair) begin
      if (done) begin
        done_pulses++;
        check(strobes_a == 1, "done before frame A");
      end else if (!busy && done_pulses == 0) busy_gaps++;
    end
  end

  // Line movement while no pair may run
  bit watching = 0;
  int moves = 0;

  always @(en or b or sc or sf or sr or ld or rd or frame_b or frame_a) if (watching) moves++;

  // Stimulus
  task automatic pulse_start(input int r, input int x, input int y, input bit opens_pair = 0);
    @(negedge clk);
    start = 1'b1;
    repeats = r[2:0];
    reg_x = x[1:0];
    reg_y = y[1:0];
    if (opens_pair) in_pair = 1;
    @(negedge clk);
    start = 1'b0;
    repeats = $urandom;
    reg_x = $urandom;
    reg_y = $urandom;
  endtask

  // One frame pair, checked whole. A start with refused settings can be sent
  // while it runs, which must be ignored.
  task automatic run_pair(input int r, input int x, input int y, input int code_value,
                          input bit poke = 0);
    int frames_before;
    int misuse_before;
    int cycles;
    int first_wrong;
    string name;
    string got_name;
    string want_name;

    name = $sformatf("R %0d, X %0d, Y %0d, code %0d", r, x, y, code_value);
    expect_b = transfer(loaded_level(code_value), 0);
    expect_a = expect_b;
    for (int hop = 1; hop <= 2 * r; hop++) expect_a = transfer(expect_a, hop);

    want.delete();
    want.push_back(LOAD + x);
    want.push_back(READ + 10 * x);
    repeat (r) begin
      want.push_back(COPY + 10 * x + y);
      want.push_back(COPY + 10 * y + x);
    end
    want.push_back(READ + 10 * x);

    clear_pair();
    pair_x = x;
    pair_repeats = r;
    frames_before = array.frames_taken;
    misuse_before = array.misuse_count;
    code = code_value;
    pulse_start(r, x, y, 1);
    check(busy && !error, {name, ": busy not set or error set after start"});

    cycles = 0;
    while (done_pulses == 0 && cycles < (2 * r + 8) * TRANSFER_CYCLES) begin
      @(posedge clk);
      cycles++;
      if (poke && cycles == 3 * TRANSFER_CYCLES) pulse_start(0, x, x);
    end
    check(done_pulses == 1, $sformatf("%s: no done in %0d transfers", name, 2 * r + 8));

    // Let a second done or stray transfer show up
    repeat (2 * TRANSFER_CYCLES) @(posedge clk);
    in_pair = 0;

    first_wrong = -1;
    for (int k = 0; k < seen.size() || k < want.size(); k++)
      if (first_wrong < 0 && (k >= seen.size() || k >= want.size() || seen[k] != want[k]))
        first_wrong = k;
    check(first_wrong < 0, $sformatf("%s: %0d transfers, want %0d", name, seen.size(),
                                     want.size()));
    if (first_wrong >= 0) begin
      got_name = "missing";
      want_name = "none";
      if (first_wrong < seen.size()) got_name = transfer_name(seen[first_wrong]);
      if (first_wrong < want.size()) want_name = transfer_name(want[first_wrong]);
      $display("  %s: transfer %0d is %s, want %s", name, first_wrong + 1, got_name, want_name);
    end
    check(strobes_b == 1, $sformatf("%s: %0d frame B strobes", name, strobes_b));
    check(strobes_a == 1, $sformatf("%s: %0d frame A strobes", name, strobes_a));
    check(done_pulses == 1, $sformatf("%s: done high for %0d clocks", name, done_pulses));
    check(busy_gaps == 0, $sformatf("%s: busy low for %0d clocks before done", name, busy_gaps));
    check(!busy && !error, {name, ": busy or error set after done"});
    pairs_run++;
    frames_expected += 2;
    check(array.frames_taken == frames_before + 2,
          $sformatf("%s: %0d frames taken", name, array.frames_taken - frames_before));
    check(array.misuse_count == misuse_before,
          $sformatf("%s: %0d misuses", name, array.misuse_count - misuse_before));
    for (int k = 0; k < 4; k++)
      check(stores[k] == (k == x ? r + 1 : k == y ? r : 0),
            $sformatf("%s: %0d stores into register %0d", name, stores[k], k));
  endtask

  // A refused start, watched for as long as the longest pair would run
  task automatic refused_start(input int r, input int x, input int y);
    string name;
    int busy_seen;
    name = $sformatf("refused start R %0d, X %0d, Y %0d", r, x, y);
    moves = 0;
    busy_seen = 0;
    watching = 1;
    pulse_start(r, x, y);
    check(error && !busy, {name, ": error not set or busy set"});
    repeat ((2 * MAX_REPEATS + 8) * TRANSFER_CYCLES) begin
      @(posedge clk);
      if (busy || done) busy_seen++;
    end
    watching = 0;
    check(moves == 0, $sformatf("%s: %0d line changes", name, moves));
    check(busy_seen == 0, $sformatf("%s: busy or done for %0d clocks", name, busy_seen));
    check(error, {name, ": error not held"});
  endtask

  // Reset clears a refusal
  task automatic reset_after_refusal();
    refused_start(7, 0, 1);
    @(negedge clk);
    #5.2;
    rst_n = 1'b0;
    #1;
    check(!error && !busy && !done, "error, busy or done set 1 ns after reset");
    repeat (4) @(posedge clk);
    #2.9;
    rst_n = 1'b1;
    repeat (3) @(posedge clk);
  endtask

  // Reset during the second copy of the second iteration, then a clean pair
  task automatic reset_mid_iteration();
    int misuse_before;
    int high_after;
    clear_pair();
    pair_x = 2;
    pair_repeats = 4;
    expect_b = transfer(loaded_level(201), 0);
    expect_a = 0.0;
    code = 8'd201;
    pulse_start(4, 2, 3, 1);
    while (seen.size() < 6) @(negedge clk);
    while (dut.slot != 4'd10) @(negedge clk);
    #3.1;
    check(en == 4'b1100 && b == 4'b1100 && sf == 4'b0100, "lines of COPY 3 to 2 before reset");
    in_pair = 0;
    frames_expected += strobes_b;
    check(strobes_b == 1 && strobes_a == 0, "frame strobes before reset");
    misuse_before = array.misuse_count;
    rst_n = 1'b0;
    #1;
    check(en == 0 && b == 0 && sc == 0 && sf == 0 && sr == 0 && !ld && !rd,
          "lines up 1 ns after reset");
    check(!busy && !done && !error && !frame_b && !frame_a, "status up 1 ns after reset");
    high_after = 0;
    repeat (10) begin
      @(clk);
      #1;
      if (en != 0 || b != 0 || sc != 0 || sf != 0 || sr != 0 || ld || rd || busy || frame_b
          || frame_a)
        high_after++;
    end
    check(high_after == 0, $sformatf("outputs up in %0d half periods of reset", high_after));
    check(array.misuse_count == misuse_before,
          $sformatf("%0d misuses at the reset", array.misuse_count - misuse_before));
    #4.7;
    rst_n = 1'b1;
    repeat (3) @(posedge clk);
    run_pair(3, 2, 3, 99);
  endtask

  initial begin
    int codes[7];
    int first[4];
    int second[4];
    int pair_count;
    $timeformat(-9, 2, " ns", 0);

    repeat (3) @(posedge clk);
    #3.3;
    rst_n = 1'b1;
    repeat (4) @(posedge clk);

    codes = '{0, 255, 128, 37, 1, 254, 200};
    first = '{0, 2, 1, 3};
    second = '{1, 3, 0, 2};
    pair_count = 0;

    // Every R on every pair, codes in turn
    for (int p = 0; p < 4; p++)
      for (int r = 1; r <= MAX_REPEATS; r++) begin
        run_pair(r, first[p], second[p], codes[pair_count % 7], r == 3);
        pair_count++;
      end

    // Refused starts, each cleared by the next good one
    refused_start(0, 0, 1);
    refused_start(7, 2, 3);
    refused_start(3, 1, 1);
    run_pair(2, 3, 0, 255);
    refused_start(6, 3, 3);
    run_pair(6, 1, 2, 0);

    // Resets
    reset_after_refusal();
    reset_mid_iteration();

    check(array.frames_taken == frames_expected,
          $sformatf("%0d frames taken, want %0d", array.frames_taken, frames_expected));
    check(array.misuse_count == 0, $sformatf("%0d misuses in the model", array.misuse_count));

    $display("pairs = %0d", pairs_run);
    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
