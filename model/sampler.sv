// First-stage sampling network

module sampler (
  input  logic bitstream,
  input  logic test,
  input  logic tpol,
  input  real  dcap,
  input  real  vrefp,
  input  real  vrefn,
  input  real  cfb1,
  input  real  test_dcap,
  input  real  cx1,
  input  real  cx1_test,
  output real  charge,
  output real  cx
);

  real sensor;
  real feedback;

  // Pick the sensor or the test pair by TPOL
  always @* begin
    if (test)
      sensor = tpol ? -test_dcap : test_dcap;
    else
      sensor = dcap;
    cx = test ? cx1_test : cx1;
  end

  // Add the excitation and DAC charge of phase 2
  // EXC rises by VR on CP and CN while CCM falls by VR, so the common part
  // cancels, and a ones bit drives DP down and DN up by VR.
  always @* begin
    feedback = bitstream ? cfb1 : -cfb1;
    charge = 2.0 * (vrefp - vrefn) * (sensor - feedback);
  end

endmodule
