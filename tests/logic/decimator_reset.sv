// Decimator reset test

`timescale 1ns / 1ps

module decimator_reset;

  localparam real HALF_PERIOD = 976.5625;
  localparam int RATIO = 256;
  localparam int WORDS = 4;

  logic        clk = 1'b0;
  logic        reset_n = 1'b0;
  logic        bitstream = 1'b0;
  logic [15:0] word;
  logic        valid;
  int          unknowns = 0;
  int          cycles = 0;
  int          strobes = 0;

  always #(HALF_PERIOD) clk = ~clk;

  decimator dut (
    .clk(clk),
    .reset_n(reset_n),
    .bitstream(bitstream),
    .word(word),
    .valid(valid)
  );

  // Count the unknown output bits after a clock
  task automatic count_unknowns();
    logic [16:0] outputs;
    outputs = {valid, word};
    for (int i = 0; i < $bits(outputs); i++)
      if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1) unknowns++;
    if (valid === 1'b1) strobes++;
    cycles++;
  endtask

  initial begin
    // Hold the reset over the first clocks
    $display("reset: reset asserted from time zero");
    repeat (4) begin
      @(posedge clk);
      #1 count_unknowns();
    end

    // Release it and run a few words of a known stream
    reset_n = 1'b1;
    $display("reset: reset released, running %0d words", WORDS);
    for (int i = 0; i < WORDS * RATIO + 8; i++) begin
      @(negedge clk);
      bitstream = (i % 4 != 3);
      @(posedge clk);
      #1 count_unknowns();
    end

    $display("reset: %0d cycles checked, %0d words strobed", cycles, strobes);
    $display("reset_unknowns = %0d", unknowns);
    $finish;
  end

endmodule
