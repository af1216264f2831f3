// First integrator leak run

module leak_run;
  import plusargs::*;

  logic clk;
  real start, cint1, cx1, cx1_test, cg1, cl1, int1_tau, int1_gm, int1_sr;
  real t_phase2, fclk, temp_c, cx, v1, v1_held;
  real ota1_vout [0:63];
  real ota1_inverse [0:63];
  int ota1_points, cycles;

  integrator #(.STREAM(1)) first (
    .clk(clk), .noise(1'b0), .seed(1), .start(start), .charge(0.0), .cx(cx),
    .cint(cint1), .cg(cg1), .cl(cl1), .tau(int1_tau), .gm(int1_gm), .slew(int1_sr),
    .t_phase(t_phase2), .noise_white(0.0), .noise_flicker(0.0), .fclk(fclk),
    .temperature(temp_c + 273.15), .points(ota1_points), .gain_vout(ota1_vout),
    .gain_inverse(ota1_inverse), .integrated(v1), .held(v1_held)
  );

  initial begin
    clk = 1'b0;

    // Read the first integrator and the preload
    cint1 = positive("cint1");
    cx1 = required("cx1");
    cx1_test = required("cx1_test");
    cg1 = required("cg1");
    cl1 = required("cl1");
    int1_tau = positive("int1_tau");
    int1_gm = positive("int1_gm");
    int1_sr = positive("int1_sr");
    t_phase2 = positive("t_phase2");
    fclk = positive("fclk");
    temp_c = required("temp_c");
    ota1_points = staircase_points("ota1");
    for (int i = 0; i < ota1_points; i++) begin
      ota1_vout[i] = staircase_vout("ota1", i, i > 0 ? ota1_vout[i-1] : 0.0);
      ota1_inverse[i] = staircase_inverse("ota1", i);
    end
    start = required("leak_v0");
    cycles = required_count("leak_cycles");
    cx = (optional("test", 0.0) != 0.0) ? cx1_test : cx1;
    $display("leak_run: %0d held cycles from %.6f V", cycles, start);

    // Hold the bottom plates and keep switching the top plates
    for (int k = 1; k <= cycles; k++) begin
      #1 clk = 1'b1;
      #1 clk = 1'b0;
      #1 $display("leak_v_%0d=%.12e", k, v1);
    end
    $finish;
  end

endmodule
