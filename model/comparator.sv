// Loop comparator

module comparator (
  input  logic clk,
  input  real  v2,
  input  real  offset,
  output logic bitstream
);

  initial bitstream = 1'b0;

  // Strobe v2 at the start of phase 1
  always @(posedge clk)
    bitstream <= (v2 + offset > 0.0);

endmodule
