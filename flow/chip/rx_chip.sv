// Receiver macro with its trim register
`timescale 1ns / 1ps

module rx_chip (
    input  logic clk,
    input  logic rst_n,
    input  logic sdi,
    input  logic latch,
    output logic sdo,
    input  wire  in,
    output wire  out,
    inout  wire  pad
);

  logic [3:0] trim;
  logic       test;
  logic       alc_en;
  logic [6:0] alc;

  trim_reg u_trim (
      .clk   (clk),
      .rst_n (rst_n),
      .sdi   (sdi),
      .latch (latch),
      .sdo   (sdo),
      .trim  (trim),
      .test  (test),
      .alc_en(alc_en),
      .alc   (alc)
  );

  rx u_rx (
      .in    (in),
      .out   (out),
      .pad   (pad),
      .t0    (trim[0]),
      .t1    (trim[1]),
      .t2    (trim[2]),
      .t3    (trim[3]),
      .test  (test),
      .alc_en(alc_en),
      .a0    (alc[0]),
      .a1    (alc[1]),
      .a2    (alc[2]),
      .a3    (alc[3]),
      .a4    (alc[4]),
      .a5    (alc[5]),
      .a6    (alc[6])
  );

endmodule

// Analog macro, read from its LEF and GDS. Its supplies vdd and vss have
// no ports here, because the power grid joins them by name.
(* blackbox *)
module rx (
    input  wire in,
    output wire out,
    inout  wire pad,
    input  wire t0,
    input  wire t1,
    input  wire t2,
    input  wire t3,
    input  wire test,
    input  wire alc_en,
    input  wire a0,
    input  wire a1,
    input  wire a2,
    input  wire a3,
    input  wire a4,
    input  wire a5,
    input  wire a6
);
endmodule
