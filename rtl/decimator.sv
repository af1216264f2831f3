// Sinc-cubed decimator by 256

module decimator (
  input  logic        clk,
  input  logic        reset_n,
  input  logic        bitstream,
  output logic [15:0] word,
  output logic        valid
);

  localparam int WIDTH = 25;
  localparam logic [WIDTH-1:0] FULL_SCALE = 25'd1 << 24;

  logic [7:0]       phase;
  logic [WIDTH-1:0] integrator1, integrator2, integrator3;
  logic [WIDTH-1:0] delay1, delay2, delay3;
  logic [WIDTH-1:0] next1, next2, next3;
  logic [WIDTH-1:0] comb1, comb2, comb3;
  logic [15:0]      fraction;
  logic [15:0]      code;
  logic             last;

  // Integrate the new bit through all three stages
  // The sums wrap modulo 2^25, which the combs undo exactly.
  assign next1 = integrator1 + {{(WIDTH-1){1'b0}}, bitstream};
  assign next2 = integrator2 + next1;
  assign next3 = integrator3 + next2;

  // Difference at the word rate
  assign comb1 = next3 - delay1;
  assign comb2 = comb1 - delay2;
  assign comb3 = comb2 - delay3;

  // Scale to floor(sum * 65535 / 2^24)
  assign fraction = 16'(((40'(comb3) << 16) - 40'(comb3)) >> 24);

  // Clamp at full scale
  // A sum above 2^24 cannot arise from a reset state, so the clamp only guards
  // the output word against a corrupted register.
  assign code = (comb3 >= FULL_SCALE) ? 16'hffff : fraction;

  assign last = (phase == 8'hff);

  // Advance the phase and the integrators
  always_ff @(posedge clk) begin
    if (!reset_n) begin
      phase       <= '0;
      integrator1 <= '0;
      integrator2 <= '0;
      integrator3 <= '0;
    end else begin
      phase       <= phase + 8'd1;
      integrator1 <= next1;
      integrator2 <= next2;
      integrator3 <= next3;
    end
  end

  // Load the combs and the word on the last bit of each block
  always_ff @(posedge clk) begin
    if (!reset_n) begin
      delay1 <= '0;
      delay2 <= '0;
      delay3 <= '0;
      word   <= '0;
    end else if (last) begin
      delay1 <= next3;
      delay2 <= comb1;
      delay3 <= comb2;
      word   <= code;
    end
  end

  // Strobe each new word for one clock
  always_ff @(posedge clk) begin
    if (!reset_n) valid <= 1'b0;
    else          valid <= last;
  end

endmodule
