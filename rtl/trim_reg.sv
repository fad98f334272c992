// Trim register
`timescale 1ns / 1ps

module trim_reg (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       sdi,
    input  logic       latch,
    output logic       sdo,
    output logic [3:0] trim,
    output logic       test
);

  // Reset word, code 8 with test low
  localparam logic [4:0] RESET_WORD = 5'b0_1000;

  logic [4:0] shift;

  // Shift the word in, test bit first and t0 last
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) shift <= RESET_WORD;
    else if (!latch) shift <= {shift[3:0], sdi};
  end

  // Apply the word while latch is high, so the outputs hold during shifting
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) {test, trim} <= RESET_WORD;
    else if (latch) {test, trim} <= shift;
  end

  assign sdo = shift[4];

endmodule
