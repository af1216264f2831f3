// Stand-in modulator

module modulator_model (
  input  logic clk,
  input  real  dcap,
  input  logic test,
  input  logic tpol,
  output logic bitstream
);

  real cfb1, test_dcap, density, state;

  // Read the loop parameters
  initial begin
    if (!$value$plusargs("cfb1=%f", cfb1)) $fatal(1, "modulator_model: +cfb1 is missing");
    if (!$value$plusargs("test_dcap=%f", test_dcap)) $fatal(1, "modulator_model: +test_dcap is missing");
    state = 0.0;
    bitstream = 1'b0;
  end

  // Balance a first-order loop on the input density
  always @(posedge clk) begin
    if (test) density = 0.5 + (tpol ? -test_dcap : test_dcap) / (2.0 * cfb1);
    else      density = 0.5 + dcap / (2.0 * cfb1);
    state = state + density - (bitstream ? 1.0 : 0.0);
    bitstream <= (state >= 0.0);
  end

endmodule
