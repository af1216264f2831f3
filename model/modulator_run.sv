// Modulator model record

module modulator_run;
  import plusargs::*;

  localparam real PI = 3.14159265358979323846;

  logic clk;
  real dcap;
  logic test;
  logic tpol;
  logic bitstream;
  real amplitude, frequency, offset, step_offset, fclk, largest_v1, largest_v2;
  int settle, samples, step_cycle, file, ones;
  string bits;

  modulator_model model (.clk(clk), .dcap(dcap), .test(test), .tpol(tpol), .bitstream(bitstream));

  initial begin
    clk = 1'b0;
    dcap = 0.0;

    // Read the stimulus
    amplitude = optional("amplitude", 0.0);
    frequency = optional("frequency", 0.0);
    offset = optional("offset", 0.0);
    step_cycle = int'(optional("step_cycle", -1.0));
    step_offset = optional("step_offset", 0.0);
    fclk = required("fclk");
    settle = required_count("settle");
    samples = required_count("samples");
    test = (optional("test", 0.0) != 0.0);
    tpol = (optional("tpol", 0.0) != 0.0);
    if (!$value$plusargs("bits=%s", bits))
      $fatal(1, "missing plusarg bits");
    file = $fopen(bits, "w");
    if (file == 0)
      $fatal(1, "cannot write %s", bits);
    $display("modulator_run: %0d settling and %0d recorded cycles into %s", settle, samples, bits);

    // Clock the model, one cycle a sample
    ones = 0;
    largest_v1 = 0.0;
    largest_v2 = 0.0;
    for (int n = 0; n < settle + samples; n++) begin
      #1 clk = 1'b1;

      // Change dcap with the rising edge, because the model takes it in phase 2
      // A step moves the input to step_offset from cycle step_cycle on.
      dcap = ((step_cycle >= 0 && n >= step_cycle) ? step_offset : offset)
             + amplitude * $sin(2.0 * PI * frequency * n / fclk);
      #1 clk = 1'b0;
      if (n >= settle) begin
        $fwrite(file, "%0d", bitstream);
        ones += int'(bitstream);
        largest_v1 = (model.v1 > largest_v1) ? model.v1 : (-model.v1 > largest_v1) ? -model.v1 : largest_v1;
        largest_v2 = (model.v2 > largest_v2) ? model.v2 : (-model.v2 > largest_v2) ? -model.v2 : largest_v2;
      end
      if (n > settle && (n - settle) % 16384 == 0)
        $display("modulator_run: %0d of %0d recorded", n - settle, samples);
    end

    $fclose(file);
    $display("modulator_run: done, ones density %.6f, largest v1 %.4f V and v2 %.4f V differential",
             samples > 0 ? real'(ones) / samples : 0.0, largest_v1, largest_v2);
    $finish;
  end

endmodule
