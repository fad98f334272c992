// Trim register testbench
`timescale 1ns / 1ps

module trim_reg_tb;

  localparam time PERIOD = 100ns;
  localparam int WORD_BITS = 13;
  localparam logic [WORD_BITS-1:0] RESET_WORD = 13'b0_0000000_0_1000;
  localparam logic [WORD_BITS-1:0] PARTIAL_WORD = 13'b1_1010011_1_0110;
  localparam int CYCLE_LIMIT = 10000;

  logic clk = 1'b0;
  logic rst_n = 1'b1;
  logic sdi = 1'b0;
  logic latch = 1'b0;
  logic sdo;
  logic [3:0] trim;
  logic test;
  logic alc_en;
  logic [6:0] alc;

  int failures = 0;
  int checks = 0;
  bit finished = 1'b0;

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

  always #(PERIOD / 2) clk = ~clk;

  // Outputs in word order
  logic [WORD_BITS-1:0] outputs;
  assign outputs = {alc_en, alc, test, trim};

  // Reference model. The register is kept as the last thirteen bits
  // written, oldest first, so sdo is the head of the queue and a latched
  // word reads the queue from head (alc_en) to tail (t0).
  logic written[$];
  logic [WORD_BITS-1:0] model_word;

  function automatic void model_reset();
    written.delete();
    for (int bit_index = WORD_BITS - 1; bit_index >= 0; bit_index--) written.push_back(RESET_WORD[bit_index]);
    model_word = RESET_WORD;
  endfunction

  always @(posedge clk or negedge rst_n) begin
    if (rst_n !== 1'b1) begin
      model_reset();
    end else if (latch) begin
      for (int position = 0; position < WORD_BITS; position++) model_word[WORD_BITS-1-position] = written[position];
    end else begin
      written.push_back(sdi);
      void'(written.pop_front());
    end
  end

  // Compare a word or a bit with its expectation, including x and z
  function automatic void expect_bits(string what, logic [WORD_BITS-1:0] seen, logic [WORD_BITS-1:0] wanted);
    checks++;
    if (seen !== wanted) begin
      failures++;
      $display("mismatch at %0.1f ns: %s is %b, expected %b", $realtime, what, seen, wanted);
    end
  endfunction

  function automatic void expect_bit(string what, logic seen, logic wanted);
    checks++;
    if (seen !== wanted) begin
      failures++;
      $display("mismatch at %0.1f ns: %s is %b, expected %b", $realtime, what, seen, wanted);
    end
  endfunction

  // Check the outputs against the model on every falling edge
  always @(negedge clk) begin
    expect_bit("sdo against the model", sdo, written[0]);
    expect_bits("{alc_en, alc, test, trim} against the model", outputs, model_word);
  end

  logic [WORD_BITS-1:0] latched;
  logic [WORD_BITS-1:0] stored;

  // Each task below starts just after a falling edge and ends at a later one,
  // so the words follow each other without an idle shift between them

  // Shift a word in, alc_en first, and read the previous contents back
  task automatic shift_word(input logic [WORD_BITS-1:0] word, output logic [WORD_BITS-1:0] read_back);
    for (int bit_index = WORD_BITS - 1; bit_index >= 0; bit_index--) begin
      expect_bits("outputs while shifting", outputs, latched);
      read_back[bit_index] = sdo;
      sdi <= word[bit_index];
      latch <= 1'b0;
      @(negedge clk);
    end
  endtask

  // Latch the shifted word; sdi carries the opposite of t0, which must not shift in
  task automatic latch_word(input logic [WORD_BITS-1:0] word);
    expect_bits("outputs before the latch", outputs, latched);
    sdi <= ~word[0];
    latch <= 1'b1;
    @(negedge clk);
    latch <= 1'b0;
    expect_bits("latched word", outputs, word);
    latched = word;
    stored = word;
  endtask

  task automatic write_word(input logic [WORD_BITS-1:0] word);
    logic [WORD_BITS-1:0] read_back;
    shift_word(word, read_back);
    expect_bits("word read back on sdo", read_back, stored);
    latch_word(word);
  endtask

  // Stop a run that hangs, which the final report counts as a failure
  initial begin
    repeat (CYCLE_LIMIT) @(posedge clk);
    $display("stopped after %0d cycles without finishing", CYCLE_LIMIT);
    $finish;
  end

  initial begin
    // Reset between the clock edges and release it on a falling edge
    #(PERIOD / 4) rst_n = 1'b0;
    #(PERIOD / 8);
    expect_bits("outputs in reset", outputs, RESET_WORD);
    expect_bit("sdo in reset", sdo, RESET_WORD[12]);
    @(negedge clk);
    rst_n <= 1'b1;
    latched = RESET_WORD;
    stored = RESET_WORD;

    // Write every trim code with test low and high, the DAC off at code 0
    for (int test_bit = 0; test_bit <= 1; test_bit++) begin
      for (int code = 0; code <= 15; code++) begin
        write_word({1'b0, 7'd0, test_bit[0], code[3:0]});
      end
    end

    // Write every DAC code with its enable high and low. The trim and test
    // bits take the complement of the DAC code's low bits, so no field
    // repeats its neighbour.
    for (int code = 0; code <= 127; code++) begin
      for (int enable = 1; enable >= 0; enable--) begin
        write_word({enable[0], code[6:0], ~code[4:0]});
      end
    end

    // Walk a one and then a zero through every bit of the word
    for (int bit_index = 0; bit_index < WORD_BITS; bit_index++) begin
      write_word(13'b1 << bit_index);
    end
    for (int bit_index = 0; bit_index < WORD_BITS; bit_index++) begin
      write_word(~(13'b1 << bit_index));
    end

    // Shift three bits of a word, then assert reset between the clock edges
    for (int bit_index = WORD_BITS - 1; bit_index >= WORD_BITS - 3; bit_index--) begin
      sdi <= PARTIAL_WORD[bit_index];
      @(negedge clk);
    end
    latch <= 1'b1;
    sdi <= 1'b1;
    #(PERIOD / 4) rst_n = 1'b0;
    #1ns;
    expect_bits("outputs just after reset", outputs, RESET_WORD);
    expect_bit("sdo just after reset", sdo, RESET_WORD[12]);

    // Hold reset over a rising edge with latch high
    @(negedge clk);
    expect_bits("outputs in reset", outputs, RESET_WORD);
    expect_bit("sdo in reset", sdo, RESET_WORD[12]);
    latch <= 1'b0;
    rst_n <= 1'b1;
    latched = RESET_WORD;
    stored = RESET_WORD;

    // Read the reset word back while the next words shift in
    write_word(13'b1_0110101_1_0011);
    write_word(13'b0_1001010_0_1100);

    finished = 1'b1;
    $finish;
  end

  final begin
    if (!finished) begin
      failures++;
      $display("the sequence did not finish");
    end
    if (checks == 0) begin
      failures++;
      $display("nothing was checked");
    end
    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
  end

endmodule
