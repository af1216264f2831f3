// Real-number modulator model

module modulator_model (
  input  logic clk,
  input  real  dcap,
  input  logic test,
  input  logic tpol,
  output logic bitstream
);
  import plusargs::*;

  real vrefp, vrefn, vcm, fclk, csen, cpar, temp_c;
  real cint1, cfb1, cx1, cx1_test, test_dcap, cg1, cl1;
  real cs2, cint2, cfb2, cx2, cg2, cl2;
  real int1_tau, int1_beta, int1_gm, int1_sr;
  real int2_tau, int2_beta, int2_gm, int2_sr;
  real ota1_noise_white, ota1_noise_flicker, ota2_noise_white, ota2_noise_flicker;
  real comp_offset, t_phase2;
  int ota1_points, ota2_points;
  real ota1_vout [0:63];
  real ota1_inverse [0:63];
  real ota2_vout [0:63];
  real ota2_inverse [0:63];
  real temperature;
  logic noise;
  int seed;

  real charge1, cx, charge2, v1, v1_held, v1_sample, v2, v2_held;

  // Read every parameter
  initial begin
    vrefp = required("vrefp");
    vrefn = required("vrefn");
    vcm = required("vcm");
    fclk = positive("fclk");
    csen = required("csen");
    cpar = required("cpar");
    temp_c = required("temp_c");
    cint1 = positive("cint1");
    cfb1 = required("cfb1");
    cx1 = required("cx1");
    cx1_test = required("cx1_test");
    test_dcap = required("test_dcap");
    cg1 = required("cg1");
    cl1 = required("cl1");
    cs2 = required("cs2");
    cint2 = positive("cint2");
    cfb2 = required("cfb2");
    cx2 = required("cx2");
    cg2 = required("cg2");
    cl2 = required("cl2");
    ota1_points = staircase_points("ota1");
    for (int i = 0; i < ota1_points; i++) begin
      ota1_vout[i] = staircase_vout("ota1", i, i > 0 ? ota1_vout[i-1] : 0.0);
      ota1_inverse[i] = staircase_inverse("ota1", i);
    end
    ota2_points = staircase_points("ota2");
    for (int i = 0; i < ota2_points; i++) begin
      ota2_vout[i] = staircase_vout("ota2", i, i > 0 ? ota2_vout[i-1] : 0.0);
      ota2_inverse[i] = staircase_inverse("ota2", i);
    end
    int1_tau = positive("int1_tau");
    int1_beta = required("int1_beta");
    int1_gm = positive("int1_gm");
    int1_sr = positive("int1_sr");
    int2_tau = positive("int2_tau");
    int2_beta = required("int2_beta");
    int2_gm = positive("int2_gm");
    int2_sr = positive("int2_sr");
    ota1_noise_white = required("ota1_noise_white");
    ota1_noise_flicker = required("ota1_noise_flicker");
    ota2_noise_white = required("ota2_noise_white");
    ota2_noise_flicker = required("ota2_noise_flicker");
    comp_offset = required("comp_offset");
    t_phase2 = positive("t_phase2");
    temperature = temp_c + 273.15;
    noise = (optional("noise", 1.0) != 0.0);
    seed = int'(optional("seed", 1.0));
    v1_sample = 0.0;
    $display("modulator_model: parameters read, noise %0d, seed %0d, beta %.3f and %.3f (measured %.3f and %.3f)",
             noise, seed, cint1 / (cint1 + cg1 + cx1), cint2 / (cint2 + cg2 + cx2), int1_beta, int2_beta);
  end

  // Sample v1 onto CS2 in phase 1
  always @(posedge clk)
    v1_sample <= v1_held;

  // Sensor, test pair and DAC charge of the first integrator
  sampler first_sampler (
    .bitstream(bitstream), .test(test), .tpol(tpol), .dcap(dcap),
    .vrefp(vrefp), .vrefn(vrefn), .cfb1(cfb1), .test_dcap(test_dcap),
    .cx1(cx1), .cx1_test(cx1_test), .charge(charge1), .cx(cx)
  );

  // Transfer of CS2 and the DAC charge of the second integrator
  always @*
    charge2 = cs2 * v1_sample - 2.0 * (vrefp - vrefn) * (bitstream ? cfb2 : -cfb2);

  integrator #(.STREAM(1)) first (
    .clk(clk), .noise(noise), .seed(seed), .start(0.0), .charge(charge1), .cx(cx),
    .cint(cint1), .cg(cg1), .cl(cl1), .tau(int1_tau), .gm(int1_gm), .slew(int1_sr),
    .t_phase(t_phase2), .noise_white(ota1_noise_white), .noise_flicker(ota1_noise_flicker),
    .fclk(fclk), .temperature(temperature), .points(ota1_points),
    .gain_vout(ota1_vout), .gain_inverse(ota1_inverse), .integrated(v1), .held(v1_held)
  );

  integrator #(.STREAM(2)) second (
    .clk(clk), .noise(noise), .seed(seed), .start(0.0), .charge(charge2), .cx(cx2),
    .cint(cint2), .cg(cg2), .cl(cl2), .tau(int2_tau), .gm(int2_gm), .slew(int2_sr),
    .t_phase(t_phase2), .noise_white(ota2_noise_white), .noise_flicker(ota2_noise_flicker),
    .fclk(fclk), .temperature(temperature), .points(ota2_points),
    .gain_vout(ota2_vout), .gain_inverse(ota2_inverse), .integrated(v2), .held(v2_held)
  );

  comparator strobe (.clk(clk), .v2(v2), .offset(comp_offset), .bitstream(bitstream));

endmodule
