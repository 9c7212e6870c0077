`timescale 1ns / 1ps

// Records the phase lines of one bench program as a d_source vector file. The
// clock, reset and output delay are those of the d_cosim drive: clock edges
// at 0.16 ns + k 12.5 ns, reset released at 212.5 ns, outputs 0.3 ns after
// the edge that moves them.
module record;
  parameter integer PROG = 1;
  parameter real STOP_NS = 120000.0;

  logic clk = 1'b0;
  logic rst_n = 1'b0;
  logic [23:0] lines;
  logic [23:0] written;

  initial begin
    #0.16;
    forever begin
      clk = 1'b1;
      #12.5;
      clk = 1'b0;
      #12.5;
    end
  end

  initial #212.5 rst_n = 1'b1;

  // the d_cosim top itself, so its output vector keeps its bit order
  bank_cosim logic_top (
      .in ({PROG[2:0], rst_n, clk}),
      .out(lines)
  );

  integer fd;

  task automatic put(input real time_ns, input logic [23:0] value);
    $fwrite(fd, "%.4fe-9", time_ns);
    for (int i = 23; i >= 0; i--) $fwrite(fd, "%s", value[i] ? " 1s" : " 0s");
    $fwrite(fd, "\n");
    written = value;
  endtask

  initial begin
    fd = $fopen("phases.vec", "w");
    $fdisplay(fd, "* phase lines of bench program %0d, written by benches/phases/record.sv", PROG);
    // reset levels: every line low, the readout biased
    put(0.0, 24'h800000);
    #(STOP_NS);
    $fclose(fd);
    $finish;
  end

  always @(lines)
    if (!$isunknown(lines) && lines != written) put($realtime + 0.3, lines);

endmodule
