// Switched-capacitor integrator

module integrator #(
  parameter int STREAM = 1
) (
  input  logic clk,
  input  logic noise,
  input  int   seed,
  input  real  start,
  input  real  charge,
  input  real  cx,
  input  real  cint,
  input  real  cg,
  input  real  cl,
  input  real  tau,
  input  real  gm,
  input  real  slew,
  input  real  t_phase,
  input  real  noise_white,
  input  real  noise_flicker,
  input  real  fclk,
  input  real  temperature,
  input  int   points,
  input  real  gain_vout [0:63],
  input  real  gain_inverse [0:63],
  output real  integrated,
  output real  held
);

  localparam real BOLTZMANN = 1.380649e-23;
  localparam real PI = 3.14159265358979323846;
  localparam int FLICKER_POLES = 12;

  real output_value;
  real node;
  bit started;
  bit armed;
  bit [63:0] state;
  bit spare_ready;
  real spare;
  int flicker_count;
  real flicker_decay [0:FLICKER_POLES-1];
  real flicker_drive [0:FLICKER_POLES-1];
  real flicker_state [0:FLICKER_POLES-1];

  initial begin
    integrated = 0.0;
    held = 0.0;
    started = 1'b0;
    armed = 1'b0;
  end

  // Mix a seed into a generator state
  function automatic bit [63:0] mix(bit [63:0] value);
    bit [63:0] z;
    z = value + 64'h9E3779B97F4A7C15;
    z = (z ^ (z >> 30)) * 64'hBF58476D1CE4E5B9;
    z = (z ^ (z >> 27)) * 64'h94D049BB133111EB;
    return z ^ (z >> 31);
  endfunction

  // Draw a uniform number in (0, 1]
  function automatic real uniform();
    state = state ^ (state << 13);
    state = state ^ (state >> 7);
    state = state ^ (state << 17);
    return (real'(state >> 11) + 1.0) / 9007199254740992.0;
  endfunction

  // Draw a unit normal number by Box-Muller
  function automatic real gaussian();
    real radius;
    real angle;
    if (spare_ready) begin
      spare_ready = 1'b0;
      return spare;
    end
    radius = $sqrt(-2.0 * $ln(uniform()));
    angle = 2.0 * PI * uniform();
    spare = radius * $sin(angle);
    spare_ready = 1'b1;
    return radius * $cos(angle);
  endfunction

  // Look up 1/A against the output on the staircase
  function automatic real inverse_gain(real value);
    real magnitude;
    real slope;
    magnitude = (value < 0.0) ? -value : value;
    for (int i = 1; i < points; i++)
      if (magnitude <= gain_vout[i])
        return gain_inverse[i-1] + (gain_inverse[i] - gain_inverse[i-1])
               * (magnitude - gain_vout[i-1]) / (gain_vout[i] - gain_vout[i-1]);
    slope = (gain_inverse[points-1] - gain_inverse[points-2])
            / (gain_vout[points-1] - gain_vout[points-2]);
    if (slope < 0.0)
      slope = 0.0;
    return gain_inverse[points-1] + slope * (magnitude - gain_vout[points-1]);
  endfunction

  // Solve v (1 + 1/(A(v) beta)) = known by iterating the gain
  // A steep staircase can make the gain iteration oscillate. The left side
  // rises with v for any amplifier, so bisection then finishes the search.
  function automatic real fixed_point(real known, real beta);
    real value;
    real next;
    real low;
    real high;
    value = known;
    for (int n = 0; n < 40; n++) begin
      next = known / (1.0 + inverse_gain(value) / beta);
      if ((next - value) * (next - value) <= 1.0e-30 + 1.0e-24 * next * next)
        return next;
      value = next;
    end
    low = (known < 0.0) ? known : 0.0;
    high = (known < 0.0) ? 0.0 : known;
    for (int n = 0; n < 100; n++) begin
      value = 0.5 * (low + high);
      if (value * (1.0 + inverse_gain(value) / beta) < known)
        low = value;
      else
        high = value;
    end
    return 0.5 * (low + high);
  endfunction

  // Set up the generator and the flicker poles
  task automatic begin_run();
    real corner;
    real variance;
    state = mix({32'(seed), 32'(STREAM)});
    if (state == 64'd0)
      state = 64'd1;
    spare_ready = 1'b0;

    // Place one first-order process a decade from 0.1 Hz up to fclk/2
    // Each pole carries K ln(10), so that the sum follows K/f within 6 %.
    variance = noise_flicker * $ln(10.0);
    flicker_count = 0;
    corner = 0.1;
    while (corner <= 0.5 * fclk && flicker_count < FLICKER_POLES) begin
      flicker_decay[flicker_count] = $exp(-2.0 * PI * corner / fclk);
      flicker_drive[flicker_count] = $sqrt(variance
        * (1.0 - flicker_decay[flicker_count] * flicker_decay[flicker_count]));
      flicker_state[flicker_count] = noise ? $sqrt(variance) * gaussian() : 0.0;
      flicker_count++;
      corner = corner * 10.0;
    end

    output_value = start;
    node = start * inverse_gain(start);
    started = 1'b1;
  endtask

  // Draw the OTA noise at the summing node, thermal and flicker
  function automatic real node_noise();
    real sum;
    sum = $sqrt(noise_white / (4.0 * tau)) * gaussian();
    for (int i = 0; i < flicker_count; i++) begin
      flicker_state[i] = flicker_decay[i] * flicker_state[i] + flicker_drive[i] * gaussian();
      sum = sum + flicker_state[i];
    end
    return sum;
  endfunction

  // Count falling edges only after a rising one
  // A clock that starts low falls from X at time 0 in some simulators, which
  // must not count as a phase 2.
  always @(posedge clk)
    armed <= 1'b1;

  always @(negedge clk)
    if (armed)
      integrate();

  // Integrate in phase 2
  task automatic integrate();
    real transfer;
    real leak;
    real beta;
    real error;
    real known;
    real target;
    real load;
    real begin_value;
    real remaining;
    real direction;
    real linear_range;
    real slewing;
    real after_slew;

    if (!started)
      begin_run();

    // Take the charge of the phase and its kT/C noise
    transfer = charge / cint;
    error = 0.0;
    if (noise) begin
      transfer = transfer + $sqrt(4.0 * BOLTZMANN * temperature * cx) * gaussian() / cint;
      error = node_noise();
    end

    // Balance the charge at the summing node with 1/A from the staircase
    // Unlike equation 5.1 of Low Voltage Analog to Digital Converter Design in
    // 90nm CMOS (section 5.4.3), the whole capacitance that is reset at the
    // summing node leaks, not the sampling capacitor alone.
    leak = cx / cint;
    beta = 1.0 / (1.0 + cg / cint + leak);
    known = output_value + (1.0 + cg / cint) * node + transfer - error / beta;
    target = fixed_point(known, beta);

    // Jump by the feedthrough of CINT into the load
    load = cl + (1.0 - beta) * cint;
    begin_value = output_value - (target - output_value) * beta * cint / load;
    remaining = target - begin_value;
    direction = (remaining < 0.0) ? -1.0 : 1.0;

    // Slew while the summing-node error exceeds the linear range
    linear_range = slew * load / gm;
    slewing = (beta * remaining * direction - linear_range) / (beta * slew);
    if (slewing < 0.0)
      slewing = 0.0;

    // Settle on a single pole for the rest of the phase
    if (slewing >= t_phase) begin
      integrated = begin_value + direction * slew * t_phase;
    end else begin
      after_slew = begin_value + direction * slew * slewing;
      integrated = target - (target - after_slew) * $exp(-(t_phase - slewing) / tau);
    end
    node = beta * (output_value + (1.0 + cg / cint) * node + transfer - integrated);

    // Let the output settle in phase 1 on the charge of the floating node
    // The remaining error of phase 2 is small and the feedback factor is
    // higher there, so the output is taken as settled when CS2 samples it.
    held = fixed_point(integrated + (1.0 + cg / cint) * node, 1.0 / (1.0 + cg / cint));
    output_value = held;
    node = held * inverse_gain(held);
  endtask

endmodule
