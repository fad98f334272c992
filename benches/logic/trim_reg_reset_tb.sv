// Trim register reset test
`timescale 1ns / 1ps

module trim_reg_reset_tb;

  localparam time PERIOD = 100ns;
  localparam int OUTPUT_BITS = 14;
  localparam int CHECKPOINTS = 4;

  // Power up with every input unknown
  logic clk = 1'bx;
  logic rst_n = 1'bx;
  logic sdi = 1'bx;
  logic latch = 1'bx;
  logic sdo;
  logic [3:0] trim;
  logic test;
  logic alc_en;
  logic [6:0] alc;

  int x_outputs = 0;
  int checkpoints = 0;

  trim_reg dut (
      .clk(clk),
      .rst_n(rst_n),
      .sdi(sdi),
      .latch(latch),
      .sdo(sdo),
      .trim(trim),
      .test(test),
      .alc_en(alc_en),
      .alc(alc)
  );

  // Count the output bits that are x or z
  function automatic void count_unknown(string when);
    logic [OUTPUT_BITS-1:0] outputs = {sdo, alc_en, alc, test, trim};
    int unknown = 0;
    for (int bit_index = 0; bit_index < OUTPUT_BITS; bit_index++) begin
      if (outputs[bit_index] !== 1'b0 && outputs[bit_index] !== 1'b1) unknown++;
    end
    if (unknown != 0)
      $display("%0d unknown output bits %s: sdo %b alc_en %b alc %b test %b trim %b", unknown, when, sdo, alc_en, alc,
               test, trim);
    x_outputs += unknown;
    checkpoints++;
  endfunction

  initial begin
    // Assert reset while the clock is still unknown
    #(PERIOD / 2) rst_n = 1'b0;
    #(PERIOD / 4);
    count_unknown("in reset with clk unknown");

    // Run the clock in reset with sdi and latch unknown
    repeat (3) begin
      #(PERIOD / 2) clk = 1'b1;
      #(PERIOD / 2) clk = 1'b0;
    end
    #(PERIOD / 4);
    count_unknown("in reset with clk running");

    // Release reset with clk idle low
    rst_n = 1'b1;
    #(PERIOD / 4);
    count_unknown("just after the release, clk idle");
    #(10 * PERIOD);
    count_unknown("ten periods after the release, clk idle");

    $finish;
  end

  // A checkpoint that was not reached counts all its bits as unknown
  final begin
    if (checkpoints < CHECKPOINTS) begin
      $display("%0d of %0d checkpoints reached", checkpoints, CHECKPOINTS);
      x_outputs += OUTPUT_BITS * (CHECKPOINTS - checkpoints);
    end
    $display("x_outputs = %0d", x_outputs);
  end

endmodule
