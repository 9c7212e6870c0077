`timescale 1ns / 1ps

// Real-number model of the S2I registers of one processing element and of a
// 16 by 16 array of them (copy_array with ROWS = COLS = 1 is one element). A
// transfer follows the error model of the register-copy error
// characterisation paper (section II, equation (2)),
// written per transfer in frame levels l (% of full scale, sign restored):
//
//   l_dst = G_t l_src + E0_t(c) + delta_ij,dst + eps_ij(t)
//
// G_t = sqrt(G) and E0_t(c) = E0(c) / (1 + G_t), so that one iteration (two
// transfers, Y <- X and X <- Y) has the per-iteration gain G and offset E0(c)
// that the transistors show. A load and the first iteration after it (the
// content's first two hops) take G_1 and E0_1(c) in their place, because the
// transistors lose more there than in later iterations. c is the code of
// l_src. delta is a fixed draw for each element and register, eps a fresh
// draw for every transfer, each from one seeded generator; their per-transfer
// sigmas are the per-iteration figures over sqrt(1 + G). The phase lines come
// from ctrl_phase: a register stores when its sf falls what was on the bus
// when its sf rose (the input cell if ld was high, otherwise the register
// whose bus switch was on), and a frame is taken when frame rises.

// Parameters from the model bench, one "name value..." line each, and comment
// lines that start with "# "
module copy_parameters #(
    parameter PARAMS = "model_params.txt"
) ();
  localparam integer MAX_CODES = 17;

  real gain;
  real gain_first;
  real offset_pct[0:MAX_CODES-1];
  real offset_first_pct[0:MAX_CODES-1];
  logic first_given;
  logic first_offsets_given;
  real offset_code[0:MAX_CODES-1];
  integer offset_points;
  real fpn_sigma_pct;
  real noise_pct;
  integer seed;

  real gain_t;
  real gain_first_t;
  real sigma_delta_t;
  real sigma_eps_t;

  // Level of code c on the bus, and the code of a level
  function automatic real code_of(input real level);
    return level * 2.55;
  endfunction

  // E0_t(c), linear between the measured codes and flat beyond them
  function automatic real offset_at(input integer k, input logic first);
    return first ? offset_first_pct[k] : offset_pct[k];
  endfunction

  function automatic real offset_t(input real level, input logic first);
    real c;
    real e;
    integer k;
    c = code_of(level);
    e = offset_at(0, first);
    if (c >= offset_code[offset_points-1]) e = offset_at(offset_points - 1, first);
    else
      for (k = 0; k < offset_points - 1; k = k + 1)
        if (c >= offset_code[k] && c < offset_code[k+1])
          e = offset_at(k, first) + (offset_at(k + 1, first) - offset_at(k, first))
              * (c - offset_code[k]) / (offset_code[k+1] - offset_code[k]);
    return e / (1.0 + (first ? gain_first_t : gain_t));
  endfunction

  // One transfer without its draws, for a content that has made hops hops
  // since it left the input cell (a load is hop 0)
  function automatic real transfer_level(input real level, input integer hops);
    logic first;
    first = hops <= 2;
    return (first ? gain_first_t : gain_t) * level + offset_t(level, first);
  endfunction

  // Read
  initial begin : read_file
    integer fd;
    integer status;
    integer k;
    reg [8*32-1:0] name;
    reg [8*200-1:0] comment;
    gain = 1.0;
    fpn_sigma_pct = 0.0;
    noise_pct = 0.0;
    seed = 1;
    offset_points = 1;
    offset_code[0] = 0.0;
    offset_pct[0] = 0.0;
    first_given = 1'b0;
    first_offsets_given = 1'b0;
    fd = $fopen(PARAMS, "r");
    if (fd == 0) begin
      $fatal(1, "copy_parameters: cannot open %0s", PARAMS);
    end
    while (!$feof(fd)) begin
      status = $fscanf(fd, "%s", name);
      if (status == 1) begin
        if (name == "#") status = ($fgets(comment, fd) > 0);
        else if (name == "gain") status = $fscanf(fd, "%f", gain);
        else if (name == "gain_first") begin
          status = $fscanf(fd, "%f", gain_first);
          first_given = 1'b1;
        end
        else if (name == "fpn_sigma_pct") status = $fscanf(fd, "%f", fpn_sigma_pct);
        else if (name == "noise_pct") status = $fscanf(fd, "%f", noise_pct);
        else if (name == "seed") status = $fscanf(fd, "%d", seed);
        else if (name == "offset_points") begin
          status = $fscanf(fd, "%d", offset_points);
          if (offset_points < 1 || offset_points > MAX_CODES) begin
            $fatal(1, "copy_parameters: offset_points %0d out of range", offset_points);
          end
        end else if (name == "offset_code")
          for (k = 0; k < offset_points; k = k + 1) status = $fscanf(fd, "%f", offset_code[k]);
        else if (name == "offset_pct")
          for (k = 0; k < offset_points; k = k + 1) status = $fscanf(fd, "%f", offset_pct[k]);
        else if (name == "offset_first_pct") begin
          for (k = 0; k < offset_points; k = k + 1) status = $fscanf(fd, "%f", offset_first_pct[k]);
          first_offsets_given = 1'b1;
        end
        else begin
          $fatal(1, "copy_parameters: unknown name %0s in %0s", name, PARAMS);
        end
        if (status != 1) begin
          $fatal(1, "copy_parameters: no value for %0s in %0s", name, PARAMS);
        end
      end
    end
    $fclose(fd);

    // without a first iteration of its own, every iteration is a steady one
    if (first_given != first_offsets_given) begin
      $fatal(1, "copy_parameters: gain_first and offset_first_pct come together in %0s", PARAMS);
    end
    if (!first_given) begin
      gain_first = gain;
      for (k = 0; k < MAX_CODES; k = k + 1) offset_first_pct[k] = offset_pct[k];
    end
    gain_t = $sqrt(gain);
    gain_first_t = $sqrt(gain_first);
    sigma_delta_t = fpn_sigma_pct / $sqrt(1.0 + gain);
    sigma_eps_t = noise_pct / $sqrt(1.0 + gain);
  end

endmodule

// Four registers in each of ROWS x COLS elements. Every element gets the same
// phase lines and code, as in the characterisation, and frame_pct holds the
// last frame read.
module copy_array #(
    parameter integer ROWS = 16,
    parameter integer COLS = 16,
    parameter PARAMS = "model_params.txt"
) (
    input logic [3:0] en,
    input logic [3:0] b,
    input logic [3:0] sr,
    input logic [3:0] sf,
    input logic       ld,
    input logic       rd,
    input logic       frame,
    input logic [7:0] code
);
  localparam integer ELEMENTS = ROWS * COLS;
  localparam integer INPUT_CELL = 4;
  localparam integer NOTHING = 5;

  copy_parameters #(.PARAMS(PARAMS)) params ();

  // State, register r of element e at e * 4 + r
  real level[0:4*ELEMENTS-1];
  real delta[0:4*ELEMENTS-1];
  integer mismatch_state;
  integer noise_state;
  logic [3:0] inverted;
  integer hops[0:3];

  real frame_pct[0:ELEMENTS-1];
  integer frames_taken;
  integer misuse_count;

  // The transfer equation, in frame levels
  function automatic real transfer(input real l_src, input integer hops_dst, input real delta_dst,
                                   input real normal);
    return params.transfer_level(l_src, hops_dst) + delta_dst + params.sigma_eps_t * normal;
  endfunction

  // Unit normal draws at a resolution of 1e-6. One generator serves the whole
  // array, because generators started from neighbouring seeds give
  // correlated draws (0.76 for the sigma of the first draws of 1024 of them).
  `define UNIT_NORMAL(state) ($dist_normal(state, 0, 1000000) / 1.0e6)

  initial begin : start
    integer k;
    frames_taken = 0;
    misuse_count = 0;
    inverted = 4'b0;
    for (k = 0; k < 4; k = k + 1) hops[k] = 0;
    for (k = 0; k < 4 * ELEMENTS; k = k + 1) level[k] = 0.0;
    // after copy_parameters has read its file
    #1;
    mismatch_state = 2 * params.seed;
    noise_state = 2 * params.seed + 1;
    for (k = 0; k < 4 * ELEMENTS; k = k + 1)
      delta[k] = params.sigma_delta_t * `UNIT_NORMAL(mismatch_state);
  end

  // A destination stays off the bus from sr on until its bus switch opens
  logic [3:0] stored = 4'b0;
  integer source_of[0:3];

  // The one source on the bus, or NOTHING; misuse counts two or more
  function automatic integer bus_source();
    integer source;
    integer drivers;
    source = NOTHING;
    drivers = 0;
    if (ld) begin
      source = INPUT_CELL;
      drivers = 1;
    end
    for (int r = 0; r < 4; r++)
      if (b[r] && !(sr[r] || sf[r] || stored[r])) begin
        source = r;
        drivers = drivers + 1;
      end
    if (drivers > 1) misuse_count = misuse_count + 1;
    return drivers > 1 ? NOTHING : source;
  endfunction

  // A register stores what was on the bus when its sf rose
  task automatic store(input integer r);
    integer e;
    integer hops_dst;
    real l_src;
    hops_dst = (source_of[r] < 4) ? hops[source_of[r]] + 1 : 0;
    for (e = 0; e < ELEMENTS; e = e + 1) begin
      if (source_of[r] == INPUT_CELL) l_src = code * 100.0 / 255.0;
      else if (source_of[r] == NOTHING) l_src = 0.0;
      else l_src = level[4*e+source_of[r]];
      level[4*e+r] = transfer(l_src, hops_dst, delta[4*e+r], `UNIT_NORMAL(noise_state));
    end
    hops[r] = hops_dst;
    // the input cell reads inverted, like a register after an even count
    inverted[r] = (source_of[r] < 4) ? ~inverted[source_of[r]] : 1'b0;
  endtask

  // Checked where the sample starts, so a reset that drops every line at
  // once still stores without a misuse. stored also tells a real sample from
  // sf leaving x at the first clock edge.
  for (genvar r = 0; r < 4; r++) begin : sample
    always @(posedge sf[r]) begin
      stored[r] = 1'b1;
      source_of[r] = bus_source();
      if (!en[r] || source_of[r] == NOTHING) misuse_count = misuse_count + 1;
    end
    always @(negedge sf[r]) if (stored[r]) store(r);
    always @(negedge b[r]) stored[r] = 1'b0;
  end

  // Readout in frame units
  always @(posedge frame) begin : read
    integer source;
    integer e;
    frames_taken = frames_taken + 1;
    if (!rd) misuse_count = misuse_count + 1;
    source = bus_source();
    for (e = 0; e < ELEMENTS; e = e + 1)
      if (source == INPUT_CELL) frame_pct[e] = -code * 100.0 / 255.0;
      else if (source == NOTHING) frame_pct[e] = 0.0;
      else frame_pct[e] = inverted[source] ? -level[4*e+source] : level[4*e+source];
  end

  // One frame as a line of the error-separation frame file
  task automatic write_frame(input integer fd, input integer code_value, input integer repeats,
                             input integer pair, input logic is_a);
    integer k;
    $fwrite(fd, "%0d %0d %0d %s", code_value, repeats, pair, is_a ? "A" : "B");
    for (k = 0; k < ELEMENTS; k = k + 1) $fwrite(fd, " %.6f", frame_pct[k]);
    $fwrite(fd, "\n");
  endtask

endmodule
