`timescale 1ns / 1ps

// Top level for ngspice d_cosim, which passes one input and one output vector
module bank_cosim (
    input  logic [4:0]  in,
    output logic [23:0] out
);

  logic clk;
  logic rst_n;
  logic [2:0] prog;
  logic [2:0] op;
  logic [2:0] src;
  logic [2:0] dst;
  logic go;
  logic [3:0] slot;

  assign clk = in[0];
  assign rst_n = in[1];
  assign prog = in[4:2];

  bench_program program_driver (
      .clk  (clk),
      .rst_n(rst_n),
      .prog (prog),
      .slot (slot),
      .op   (op),
      .src  (src),
      .dst  (dst),
      .go   (go)
  );

  ctrl_phase sequencer (
      .clk  (clk),
      .rst_n(rst_n),
      .op   (op),
      .src  (src),
      .dst  (dst),
      .go   (go),
      .en   (out[3:0]),
      .b    (out[7:4]),
      .sc   (out[11:8]),
      .sf   (out[15:12]),
      .sr   (out[19:16]),
      .ld   (out[20]),
      .rd   (out[21]),
      .frame(out[22]),
      .ron  (out[23]),
      .slot (slot)
  );

endmodule
