// Decimator testbench

`timescale 1ns / 1ps

module decimator_bench;

  localparam real HALF_PERIOD = 976.5625;
  localparam int RATIO = 256;
  localparam int TAPS = 3 * RATIO - 2;
  localparam longint FULL_SCALE = 64'd1 << 24;
  localparam int MAX_BITS = 1 << 16;

  logic        clk = 1'b0;
  logic        reset_n = 1'b0;
  logic        pattern_bit = 1'b0;
  logic        use_model = 1'b0;
  logic        test = 1'b0;
  logic        tpol = 1'b0;
  real         dcap = 0.0;
  logic        model_clock;
  logic        model_bit;
  logic        bitstream;
  logic [15:0] word;
  logic        valid;

  longint weight [TAPS];
  logic   history [MAX_BITS];
  int     bit_count = 0;
  logic   strobe_due = 1'b0;
  logic [15:0] held_word = 16'd0;
  int     failures = 0;
  int     words_checked = 0;
  int     stream_failures;
  int     stream_words;
  int     settled_word = -1;

  always #(HALF_PERIOD) clk = ~clk;

  // Step the model on the falling edge, so its bit is settled at the rising one
  assign model_clock = ~clk;
  assign bitstream = use_model ? model_bit : pattern_bit;

  modulator_model model (
    .clk(model_clock),
    .dcap(dcap),
    .test(test),
    .tpol(tpol),
    .bitstream(model_bit)
  );

  decimator dut (
    .clk(clk),
    .reset_n(reset_n),
    .bitstream(bitstream),
    .word(word),
    .valid(valid)
  );

  // Build the sinc-cubed weights by convolving three boxcars
  function automatic void build_weights();
    longint box [TAPS];
    longint twice [TAPS];
    longint total = 0;
    for (int k = 0; k < TAPS; k++) box[k] = (k < RATIO) ? 1 : 0;
    for (int k = 0; k < TAPS; k++) begin
      twice[k] = 0;
      for (int j = 0; j <= k; j++) twice[k] += box[j] * box[k - j];
    end
    for (int k = 0; k < TAPS; k++) begin
      weight[k] = 0;
      for (int j = 0; j <= k; j++) weight[k] += twice[j] * box[k - j];
      total += weight[k];
    end
    if (total != FULL_SCALE || weight[0] != 1 || weight[TAPS - 1] != 1)
      $fatal(1, "bench: the sinc-cubed weights sum to %0d", total);
  endfunction

  // Weigh the last 766 bits, counting bits before the reset as zeros
  function automatic logic [15:0] reference_word(int newest);
    longint sum = 0;
    longint scaled;
    for (int k = 0; k < TAPS && k <= newest; k++)
      if (history[newest - k]) sum += weight[k];
    scaled = (sum * 65535) >> 24;
    return (sum >= FULL_SCALE) ? 16'hffff : scaled[15:0];
  endfunction

  // Record the bit that the decimator takes at each rising edge
  always @(posedge clk) begin
    if (!reset_n) begin
      bit_count = 0;
      strobe_due = 1'b0;
      held_word = 16'd0;
    end else begin
      if (bit_count >= MAX_BITS) $fatal(1, "bench: the bit history is full");
      history[bit_count] = bitstream;
      bit_count++;
      strobe_due = (bit_count % RATIO == 0);
    end
  end

  // Check the outputs between rising edges
  always @(negedge clk) begin
    logic [15:0] expected;
    if (strobe_due) begin
      expected = reference_word(bit_count - 1);
      words_checked++;
      stream_words++;
      if (valid !== 1'b1 || word !== expected) begin
        failures++;
        stream_failures++;
        if (failures <= 20)
          $display("bench: word %0d after %0d bits reads %h with valid %b, expected %h",
                   stream_words, bit_count, word, valid, expected);
      end
      if (settled_word >= 0 && stream_words >= 3 && expected !== settled_word[15:0]) begin
        failures++;
        stream_failures++;
        $display("bench: the reference gives %0d for word %0d, the settled value is %0d",
                 expected, stream_words, settled_word);
      end
      // Hold the word read, so a wrong word counts once
      held_word = word;
    end else if (valid !== 1'b0 || word !== held_word) begin
      failures++;
      stream_failures++;
      if (failures <= 20)
        $display("bench: after %0d bits the outputs read %h with valid %b, expected %h held",
                 bit_count, word, valid, held_word);
    end
  end

  // Wait for the next falling edge
  // Inputs change 1 ns after it, so the checker above always sees the word
  // of the stream that made it.
  task automatic next_cycle();
    @(negedge clk);
    #1;
  endtask

  // Reset for a few clocks
  task automatic apply_reset(int cycles);
    next_cycle();
    reset_n = 1'b0;
    repeat (cycles) next_cycle();
    reset_n = 1'b1;
  endtask

  // Start and close the report of one stream
  task automatic begin_stream();
    stream_failures = 0;
    stream_words = 0;
  endtask

  task automatic end_stream(string name);
    $display("bench: %s, %0d words checked, %0d failures", name, stream_words, stream_failures);
  endtask

  // Drive a repeating pattern of bits
  task automatic drive_pattern(string pattern, int bits);
    for (int i = 0; i < bits; i++) begin
      pattern_bit = (pattern[i % pattern.len()] == "1");
      next_cycle();
    end
  endtask

  // Hold every word from the third, the first full window, to its settled value
  task automatic run_pattern(string name, string pattern, int words, int settled);
    begin_stream();
    settled_word = settled;
    use_model = 1'b0;
    apply_reset(3);
    drive_pattern(pattern, words * RATIO);
    settled_word = -1;
    end_stream(name);
  endtask

  // Drive the modulator model at one input
  task automatic run_model(string name, real input_dcap, logic test_mode, logic polarity, int words);
    begin_stream();
    use_model = 1'b1;
    dcap = input_dcap;
    test = test_mode;
    tpol = polarity;
    apply_reset(3);
    repeat (words * RATIO) next_cycle();
    end_stream(name);
  endtask

  initial begin
    logic [15:0] lfsr;

    build_weights();
    $display("bench: sinc-cubed weights built, %0d taps", TAPS);

    // Run the directed streams
    run_pattern("all zeros", "0", 6, 0);
    run_pattern("all ones", "1", 6, 65535);
    run_pattern("density 0.75", "1110", 6, 49151);
    run_pattern("density 0.25", "1000", 6, 16383);
    run_pattern("density 0.5", "10", 6, 32767);

    // Step from 0.25 to 0.75 in the middle of a word
    begin_stream();
    use_model = 1'b0;
    apply_reset(3);
    drive_pattern("1000", 3 * RATIO + 77);
    drive_pattern("1110", 5 * RATIO - 77);
    end_stream("step 0.25 to 0.75");

    // Step from zeros to ones one bit before a word ends
    begin_stream();
    apply_reset(3);
    drive_pattern("0", 2 * RATIO - 1);
    drive_pattern("1", 5 * RATIO + 1);
    end_stream("step 0 to 1");

    // Reset in the middle of a word and start again
    begin_stream();
    apply_reset(3);
    drive_pattern("1", 2 * RATIO + 130);
    apply_reset(2);
    drive_pattern("1110", 4 * RATIO);
    end_stream("reset inside a word");

    // Drive a pseudo-random stream
    begin_stream();
    apply_reset(3);
    lfsr = 16'hace1;
    for (int i = 0; i < 8 * RATIO; i++) begin
      pattern_bit = lfsr[0];
      lfsr = {lfsr[0] ^ lfsr[2] ^ lfsr[3] ^ lfsr[5], lfsr[15:1]};
      next_cycle();
    end
    end_stream("pseudo-random");

    // Run the modulator model across the input range and in TEST mode
    run_model("model at -0.5 pF", -0.5e-12, 1'b0, 1'b0, 8);
    run_model("model at 0 pF", 0.0, 1'b0, 1'b0, 8);
    run_model("model at +0.25 pF", 0.25e-12, 1'b0, 1'b0, 8);
    run_model("model at +0.5 pF", 0.5e-12, 1'b0, 1'b0, 8);
    run_model("model in TEST with TPOL low", 0.0, 1'b1, 1'b0, 8);
    run_model("model in TEST with TPOL high", 0.0, 1'b1, 1'b1, 8);

    // Sweep the model input across full scale
    begin_stream();
    use_model = 1'b1;
    test = 1'b0;
    apply_reset(3);
    for (int i = 0; i < 16 * RATIO; i++) begin
      dcap = -0.5e-12 + 1.0e-12 * i / (16 * RATIO);
      next_cycle();
    end
    end_stream("model on a ramp from -0.5 to +0.5 pF");

    $display("bench: %0d words checked in all", words_checked);
    $display("bench_failures = %0d", failures);
    $finish;
  end

endmodule
