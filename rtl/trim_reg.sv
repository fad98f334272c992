// Trim register
`timescale 1ns / 1ps

module trim_reg (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       sdi,
    input  logic       latch,
    output logic       sdo,
    output logic [3:0] trim,
    output logic       test,
    output logic       alc_en,
    output logic [6:0] alc
);

  // Reset word, code 8 with test low and the DAC off at code 0
  localparam logic [12:0] RESET_WORD = 13'b0_0000000_0_1000;

  logic [12:0] shift;

  // Shift the word in, alc_en first and t0 last
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) shift <= RESET_WORD;
    else if (!latch) shift <= {shift[11:0], sdi};
  end

  // Apply the word while latch is high, so the outputs hold during shifting
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) {alc_en, alc, test, trim} <= RESET_WORD;
    else if (latch) {alc_en, alc, test, trim} <= shift;
  end

  assign sdo = shift[12];

endmodule
