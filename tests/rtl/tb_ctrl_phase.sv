`timescale 1ns / 1ps

// Testbench for ctrl_phase and bench_program against the phase timing table

module tb_ctrl_phase;

  localparam realtime HALF = 12.5;
  localparam int START_EDGES = 3;  // rising edges from reset release to h = 0 of transfer 0
  localparam int MAX_PLAN = 512;

  localparam logic [2:0] IDLE = 3'd0;
  localparam logic [2:0] LOAD = 3'd1;
  localparam logic [2:0] COPY = 3'd2;
  localparam logic [2:0] READ = 3'd3;
  localparam logic [2:0] WAKE = 3'd4;
  localparam logic [2:0] SLEEP = 3'd5;

  // Edges from the timing table, in half periods from the start of a transfer
  localparam int H_SC_ON = 1;
  localparam int H_SC_OFF = 7;
  localparam int H_SR_OFF = 9;
  localparam int H_SF_ON = 8;
  localparam int H_FRAME_ON = 24;
  localparam int H_SF_OFF = 30;
  localparam int H_B_OFF = 31;
  localparam int H_RON = 16;

  typedef struct packed {
    logic       go;
    logic [2:0] op;
    logic [2:0] src;
    logic [2:0] dst;
  } instr_t;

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

  // Who takes part in a transfer; -1 for nobody
  typedef struct packed {
    int source;
    int dest;
    bit ld;
    bit rd;
    bit frame;
  } roles_t;

  // DUT
  logic clk = 1'b0;
  logic rst_n = 1'b0;
  logic use_program = 1'b0;
  logic [2:0] prog = 3'd0;
  instr_t drive = '0;

  logic [2:0] program_op;
  logic [2:0] program_src;
  logic [2:0] program_dst;
  logic program_go;

  logic [2:0] op;
  logic [2:0] src;
  logic [2:0] dst;
  logic go;
  lines_t lines;
  logic ron;
  logic [3:0] slot;

  assign op = use_program ? program_op : drive.op;
  assign src = use_program ? program_src : drive.src;
  assign dst = use_program ? program_dst : drive.dst;
  assign go = use_program ? program_go : drive.go;

  bench_program program_driver (
      .clk  (clk),
      .rst_n(rst_n),
      .prog (prog),
      .slot (slot),
      .op   (program_op),
      .src  (program_src),
      .dst  (program_dst),
      .go   (program_go)
  );

  ctrl_phase dut (
      .clk  (clk),
      .rst_n(rst_n),
      .op   (op),
      .src  (src),
      .dst  (dst),
      .go   (go),
      .en   (lines.en),
      .b    (lines.b),
      .sc   (lines.sc),
      .sf   (lines.sf),
      .sr   (lines.sr),
      .ld   (lines.ld),
      .rd   (lines.rd),
      .frame(lines.frame),
      .ron  (ron),
      .slot (slot)
  );

  always #(HALF) clk = ~clk;

  // Results
  int passed = 0;
  int failed = 0;
  int reported = 0;

  task automatic check(input bit ok, input string what);
    if (ok) begin
      passed++;
    end else begin
      failed++;
      $display("FAIL %0t: %s", $realtime, what);
    end
  endtask

  // Plan of the current run, one instruction per transfer; plan[0] is always IDLE
  instr_t plan[MAX_PLAN];
  int plan_length = 0;
  int run = 0;
  string run_name = "";

  function automatic instr_t plan_at(input int k);
    if (k < 0 || k >= plan_length) return '0;
    return plan[k];
  endfunction

  task automatic new_plan(input string name);
    plan_length = 1;
    plan[0] = '0;
    run++;
    run_name = name;
  endtask

  task automatic add(input logic go_in, input logic [2:0] op_in, input logic [2:0] src_in,
                     input logic [2:0] dst_in);
    plan[plan_length] = {go_in, op_in, src_in, dst_in};
    plan_length++;
  endtask

  task automatic idle(input int count);
    repeat (count) add(1'b1, IDLE, 3'd0, 3'd0);
  endtask

  task automatic load(input int to);
    add(1'b1, LOAD, 3'd0, to[2:0]);
  endtask

  task automatic copy(input int from, input int to);
    add(1'b1, COPY, from[2:0], to[2:0]);
  endtask

  task automatic read(input int from);
    add(1'b1, READ, from[2:0], 3'd0);
  endtask

  task automatic wake();
    add(1'b1, WAKE, 3'd0, 3'd0);
  endtask

  task automatic sleep();
    add(1'b1, SLEEP, 3'd0, 3'd0);
  endtask

  // Reference model
  function automatic roles_t roles_of(input instr_t i);
    roles_t r;
    r.source = -1;
    r.dest = -1;
    r.ld = 0;
    r.rd = 0;
    r.frame = 0;
    if (i.go) begin
      if (i.op == LOAD && i.dst <= 3) begin
        r.ld = 1;
        r.dest = i.dst;
      end
      if (i.op == COPY && i.src <= 3 && i.dst <= 3 && i.src != i.dst) begin
        r.source = i.src;
        r.dest = i.dst;
      end
      if (i.op == READ && i.src <= 5) begin
        r.rd = 1;
        r.frame = 1;
        if (i.src <= 3) r.source = i.src;
        if (i.src == 4) r.ld = 1;
      end
    end
    return r;
  endfunction

  function automatic lines_t expected_lines(input int k, input int h);
    roles_t now;
    roles_t next;
    lines_t w;
    logic [3:0] en_want;
    logic [3:0] b_want;
    logic [3:0] sr_want;
    logic [3:0] sc_want;
    logic [3:0] sf_want;
    bit used;
    bit used_next;
    now = roles_of(plan_at(k));
    next = roles_of(plan_at(k + 1));
    en_want = '0;
    b_want = '0;
    sr_want = '0;
    sc_want = '0;
    sf_want = '0;
    for (int r = 0; r < 4; r++) begin
      used = now.source == r || now.dest == r;
      used_next = next.source == r || next.dest == r;
      en_want[r] = h < H_B_OFF ? used : used_next;
      b_want[r] = used && h < H_B_OFF;
      if (now.dest == r) begin
        sr_want[r] = h < H_SR_OFF;
        sc_want[r] = h >= H_SC_ON && h < H_SC_OFF;
        sf_want[r] = h >= H_SF_ON && h < H_SF_OFF;
      end
    end
    w.en = en_want;
    w.b = b_want;
    w.sr = sr_want;
    w.sc = sc_want;
    w.sf = sf_want;
    w.ld = now.ld && h < H_B_OFF;
    w.rd = now.rd && h < H_B_OFF;
    w.frame = now.frame && h >= H_FRAME_ON;
    return w;
  endfunction

  // The readout is on after reset, and WAKE or SLEEP moves it at h = 16
  function automatic logic expected_ron(input int k, input int h);
    logic level;
    instr_t i;
    level = 1'b1;
    for (int j = 0; j <= k; j++) begin
      i = plan_at(j);
      if (i.go && (j < k || h >= H_RON)) begin
        if (i.op == WAKE) level = 1'b1;
        if (i.op == SLEEP) level = 1'b0;
      end
    end
    return level;
  endfunction

  function automatic string line_names(input lines_t diff);
    string s;
    string names[23];
    names = '{"en0", "en1", "en2", "en3", "b0", "b1", "b2", "b3", "sc0", "sc1", "sc2", "sc3",
              "sf0", "sf1", "sf2", "sf3", "sr0", "sr1", "sr2", "sr3", "ld", "rd", "frame"};
    s = "";
    for (int i = 0; i < 23; i++) if (diff[i]) s = {s, " ", names[i]};
    return s;
  endfunction

  // Timeline, counted by the testbench itself
  int edges = 0;

  always @(posedge clk or negedge rst_n) begin
    if (!rst_n) edges <= 0;
    else edges <= edges + 1;
  end

  // Per-transfer comparison. A transfer (or a stretch of reset) counts as one check.
  int unit_id = -1;
  bit unit_ok = 1;
  string unit_name = "";

  task automatic close_unit();
    if (unit_id >= 0) begin
      if (unit_ok) passed++;
      else begin
        failed++;
        $display("FAIL %s", unit_name);
      end
    end
    unit_id = -1;
  endtask

  task automatic check_half();
    int half;
    int k;
    int h;
    int id;
    instr_t instr;
    lines_t want;
    logic [3:0] want_slot;
    logic want_ron;

    if (!rst_n || edges < START_EDGES) begin
      k = -1;
      h = 0;
      want = '0;
      want_slot = 4'd15;
      want_ron = 1'b1;
    end else begin
      half = 2 * (edges - START_EDGES) + (clk ? 0 : 1);
      k = half / 32;
      h = half % 32;
      want = expected_lines(k, h);
      want_slot = h / 2;
      want_ron = expected_ron(k, h);
    end

    id = run * 1000 + k + 1;
    if (id != unit_id) begin
      close_unit();
      unit_id = id;
      unit_ok = 1;
      if (k < 0) unit_name = $sformatf("%s: lines low in reset", run_name);
      else begin
        instr = plan_at(k);
        unit_name = $sformatf("%s: transfer %0d (go %b op %0d src %0d dst %0d)", run_name, k,
                              instr.go, instr.op, instr.src, instr.dst);
      end
    end

    if (lines !== want || slot !== want_slot || ron !== want_ron) begin
      unit_ok = 0;
      if (reported < 20) begin
        reported++;
        $display("  mismatch %0t %s h=%0d: wrong%s, slot %0d want %0d, ron %b want %b", $realtime,
                 run_name, h, line_names(lines ^ want), slot, want_slot, ron, want_ron);
      end
    end
  endtask

  always begin
    @(clk);
    #(HALF / 2);
    check_half();
  end

  // Glitch monitor. The asynchronous drop at reset is the only edge allowed off the grid.
  localparam longint HALF_PS = 12500;
  longint last_toggle[23];
  lines_t previous = '0;
  int glitches = 0;
  int off_grid = 0;

  initial for (int i = 0; i < 23; i++) last_toggle[i] = -HALF_PS;

  // ron must never move on an en edge, because the readout's cascode gates
  // take charge from vcasn as a register's do
  longint ron_toggle = -1;
  longint en_toggle = -2;
  int ron_on_en = 0;
  logic previous_ron = 1'b1;

  always @(ron) begin
    if (rst_n && ron !== previous_ron) begin
      ron_toggle = longint'($realtime * 1000.0);
      if (ron_toggle % HALF_PS != 0) off_grid++;
      if (ron_toggle == en_toggle) ron_on_en++;
    end
    previous_ron = ron;
  end

  always @(lines) begin
    longint now_ps;
    now_ps = longint'($realtime * 1000.0);
    if (lines.en !== previous.en) begin
      en_toggle = now_ps;
      if (rst_n && now_ps == ron_toggle) ron_on_en++;
    end
    for (int i = 0; i < 23; i++) begin
      if (lines[i] !== previous[i]) begin
        if (rst_n) begin
          if (now_ps % HALF_PS != 0) begin
            off_grid++;
            if (off_grid <= 5) $display("  off-grid edge on%s at %0t", line_names(1 << i), $realtime);
          end
          if (now_ps / HALF_PS == last_toggle[i] / HALF_PS) begin
            glitches++;
            if (glitches <= 5) $display("  glitch on%s at %0t", line_names(1 << i), $realtime);
          end
        end
        last_toggle[i] = now_ps;
      end
    end
    previous = lines;
  end

  // Direct drive. Each instruction is shown only in h = 15 of the transfer before its
  // own, and replaced by noise from h = 17 on, to pin down the sampling edge at h = 16.
  instr_t noise;

  always @(negedge clk) begin
    int half;
    int h;
    if (!use_program && rst_n && edges >= START_EDGES) begin
      half = 2 * (edges - START_EDGES) + 1;
      h = half % 32;
      if (h == 15) drive <= plan_at(half / 32 + 1);
      else if (h == 17) begin
        noise = $urandom;
        drive <= noise;
      end
    end
  end

  task automatic run_transfers(input int count);
    repeat (count * 16) @(posedge clk);
  endtask

  task automatic start_run(input realtime offset);
    rst_n = 1'b0;
    repeat (3) @(posedge clk);
    #(offset);
    rst_n = 1'b1;
  endtask

  // Program drive
  // R of the two frame pairs of REPEATS and REPEATS_CHECK
  int pair_repeats[2][2] = '{'{1, 6}, '{2, 4}};

  task automatic run_program(input int number, input string name);
    rst_n = 1'b0;
    use_program = 1'b1;
    prog = number[2:0];
    start_run(4.1);
    new_plan(name);
    case (number)
      0: begin
        idle(2); read(5); idle(1); read(4); read(4); read(4); load(0); copy(0, 1); idle(1);
        read(4); load(0); idle(1); read(4); load(2); copy(2, 3); idle(1); read(4); load(2);
        read(0); read(1); read(2); read(3);
      end
      1: begin
        read(4); read(5); load(0); read(0);
        for (int iteration = 1; iteration <= 6; iteration++) begin
          copy(0, 1); copy(1, 0);
          if (iteration == 1 || iteration == 6) read(0);
        end
      end
      2: begin
        idle(2); load(0); idle(1); load(2);
        for (int pass = 1; pass <= 6; pass++) begin
          if (pass == 5) wake();
          copy(0, 1); copy(1, 0); copy(2, 3); copy(3, 2);
          if (pass == 1) begin
            read(0); read(2); sleep();
          end
        end
        read(0); read(2);
      end
      3: begin
        idle(2); read(5); idle(1); read(4); idle(1); load(0); idle(1); load(2);
        read(0); read(2); idle(123); read(0); read(2);
        load(0); copy(0, 1); copy(1, 0); read(0);
        for (int k = 0; k < 124; k++)
          case (k % 3)
            0: copy(2, 3);
            1: copy(3, 1);
            default: copy(1, 2);
          endcase
        read(0);
      end
      4: begin
        read(4); read(5); load(0);
        repeat (2) begin
          copy(0, 1); copy(1, 0); read(0);
        end
      end
      7: begin
        idle(12); read(5); read(4);
        sleep(); wake(); idle(7); read(5); read(4);
        sleep(); idle(9); wake(); idle(7); read(5); read(4);
      end
      5, 6: begin
        read(4); read(5);
        repeat (5)
          for (int k = 0; k < 2; k++) begin
            load(0); read(0);
            repeat (pair_repeats[number - 5][k]) begin
              copy(0, 1); copy(1, 0);
            end
            read(0);
          end
      end
      default: ;
    endcase
    run_transfers(plan_length + 3);
  endtask

  initial begin
    $timeformat(-9, 2, " ns", 0);

    // Direct instructions
    start_run(7.3);
    new_plan("direct");
    load(0);
    read(0);          // r0 back to back, en0 held
    copy(0, 1);
    copy(1, 2);
    copy(2, 3);
    read(3);
    idle(1);
    read(4);
    read(5);
    read(5);          // rd back to back
    add(1, LOAD, 3'd7, 3'd3);  // src is ignored for LOAD
    load(3);
    add(1, COPY, 3'd2, 3'd2);  // refused from here on
    add(1, LOAD, 3'd5, 3'd4);
    add(1, LOAD, 3'd0, 3'd7);
    add(1, COPY, 3'd5, 3'd1);
    add(1, COPY, 3'd1, 3'd6);
    add(1, READ, 3'd6, 3'd0);
    add(1, READ, 3'd7, 3'd2);
    add(0, COPY, 3'd0, 3'd1);  // go low
    add(0, READ, 3'd4, 3'd0);
    load(1);          // en1 drops at h = 31, the next COPY is refused
    add(1, COPY, 3'd1, 3'd1);
    add(1, IDLE, 3'd3, 3'd2);  // stray fields on IDLE
    copy(3, 0);
    read(2);
    add(1, LOAD, 3'd2, 3'd2);
    read(4);
    sleep();
    read(4);          // a READ does not wake the readout
    add(1, SLEEP, 3'd3, 3'd6);  // stray fields, already asleep
    add(0, WAKE, 3'd0, 3'd0);   // go low
    add(1, 3'd6, 3'd0, 3'd1);   // unused op codes are empty transfers
    add(1, 3'd7, 3'd1, 3'd0);
    wake();
    copy(0, 1);       // straight after a WAKE
    wake();           // already awake
    add(1, WAKE, 3'd5, 3'd1);
    sleep();
    load(0);          // ld back to back
    copy(0, 3);
    copy(3, 0);

    run_transfers(plan_length - 1);

    // Reset in the middle of the last COPY, h = 13
    repeat (9) @(posedge clk);
    @(negedge clk);
    #3.1;
    check(lines.en == 4'b1001 && lines.b == 4'b1001 && lines.sf == 4'b0001 && ron === 1'b0,
          "lines active and the readout asleep before reset");
    rst_n = 1'b0;
    #1;
    check(lines === '0 && ron === 1'b1, "every line low and ron high 1 ns after reset");
    repeat (23) @(posedge clk);
    check(lines === '0 && ron === 1'b1, "lines stay at their reset levels while reset is held");
    #7.3;
    rst_n = 1'b1;

    new_plan("after reset");
    load(1);
    copy(1, 2);
    read(2);
    read(4);
    run_transfers(plan_length + 2);

    // Programs
    run_program(0, "PATTERN");
    run_program(1, "COPY");
    run_program(2, "GAIN");
    run_program(3, "HOLD");
    run_program(4, "FPN");
    run_program(5, "REPEATS");
    run_program(6, "REPEATS_CHECK");
    run_program(7, "WAKE");

    close_unit();
    check(glitches == 0, $sformatf("%0d glitches", glitches));
    check(off_grid == 0, $sformatf("%0d edges off the half-period grid", off_grid));
    check(ron_on_en == 0, $sformatf("ron moved on an en edge %0d times", ron_on_en));

    $display("%0d passed, %0d failed", passed, failed);
    if (failed != 0) $fatal(1, "tb_ctrl_phase: %0d checks failed", failed);
    $finish;
  end

endmodule
