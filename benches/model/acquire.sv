`timescale 1ns / 1ps

// Frame acquisition on the register model, as the register-copy error
// characterisation paper's section III sets it out: for each of 17 codes and
// each R from 1 to 6, PAIRS frame pairs from the self-test sequencer on a
// 16 by 16 array. Frames go to frames.txt in the error-separation format.
module acquire;
  parameter integer PAIRS = 20;

  logic clk = 1'b0;
  logic rst_n = 1'b0;
  logic start = 1'b0;
  logic [2:0] repeats = 3'd1;
  logic [7:0] code = 8'd0;
  logic busy, done, error, frame_b, frame_a;
  logic [3:0] en, b, sc, sf, sr;
  logic ld, rd, ron;

  always #12.5 clk = ~clk;

  selftest_seq sequencer (
      .clk    (clk),
      .rst_n  (rst_n),
      .start  (start),
      .repeats(repeats),
      .reg_x  (2'd0),
      .reg_y  (2'd1),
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
      .ROWS  (16),
      .COLS  (16),
      .PARAMS("model_params.txt")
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

  integer fd;
  integer k;
  integer r;
  integer q;
  integer code_value;

  initial begin
    fd = $fopen("frames.txt", "w");
    $fdisplay(fd, "# register model frames, written by benches/model/acquire.sv");
    $fdisplay(fd, "frames rows 16 cols 16");
    #212.5 rst_n = 1'b1;

    for (k = 0; k < 17; k = k + 1) begin
      code_value = (k == 16) ? 255 : 16 * k;
      code = code_value[7:0];
      for (r = 1; r <= 6; r = r + 1)
        for (q = 1; q <= PAIRS; q = q + 1) begin
          @(negedge clk);
          repeats = r[2:0];
          start = 1'b1;
          wait (busy);
          @(negedge clk);
          start = 1'b0;
          @(negedge frame_b);
          array.write_frame(fd, code_value, r, q, 1'b0);
          @(negedge frame_a);
          array.write_frame(fd, code_value, r, q, 1'b1);
          wait (!busy);
        end
    end

    $fclose(fd);
    $display("frames = %0d", array.frames_taken);
    $display("misuse = %0d", array.misuse_count);
    $finish;
  end

endmodule
