// Real-number model of the TUTSA stage: the measurement conversion under cal and the normal-mode residue.
module tutsa_model (
  input  logic        clk,
  input  logic        rst_n,                 // restarts the noise sequence from noise_seed
  input  logic        cal,
  input  logic [31:0] addr,
  input  real         unit_size [16],        // (C_p,u + C_n,u) / 2, F
  input  real         top_parasitic,         // each top plate, F
  input  real         open_loop_gain,
  input  real         vref,                  // at the DAC pins, V
  input  real         offset,                // at the output, V
  input  real         noise_rms,             // at the output, V
  input  logic [63:0] noise_seed,
  output logic [11:0] q,
  output real         residue,               // last converted output, V
  input  real         vin = 0.0,             // differential input, sampled at the falling clk edge, V
  input  logic [2:0]  code = 3'd3,           // sub-ADC code of that sample
  input  real         group_coupling [4] = '{0.0, 0.0, 0.0, 0.0},  // each bus to the top plates beyond its units, F
  input  real         gain_square = 0.0,     // amplifier input at swing: v / A + a2 v^2 + a3 v^3, 1/V
  input  real         gain_cube = 0.0,       // 1/V^2
  input  real         settle_fn = 0.0,       // natural frequency of the amplify loop, Hz; 0 is settled
  input  real         settle_damping = 1.0,
  input  real         slew_rate = 1e12,      // V/s
  input  real         settle_delay = 0.0     // from the phi2 rise to the start of the step, s
);

  // QUANTIZER
  localparam real CODES = 4096.0;            // 1 V differential over the 12-bit range

  function automatic logic [11:0] quantize(input real value);
    real scaled;
    scaled = $floor((value + 0.5) * CODES);
    if (scaled < 0.0)
      return 12'd0;
    if (scaled > CODES - 1.0)
      return 12'd4095;
    return 12'($rtoi(scaled));
  endfunction

  // NOISE
  // splitmix64 and Box-Muller, so a seed gives the same sequence in every simulator
  logic [63:0] state;

  function automatic logic [63:0] mix(input logic [63:0] value);
    logic [63:0] z;
    z = value;
    z = (z ^ (z >> 30)) * 64'hbf58_476d_1ce4_e5b9;
    z = (z ^ (z >> 27)) * 64'h94d0_49bb_1331_11eb;
    return z ^ (z >> 31);
  endfunction

  // in (0, 1], so the logarithm below is finite
  function automatic real uniform(input logic [63:0] value);
    return (real'(value >> 11) + 1.0) / 9007199254740992.0;
  endfunction

  function automatic real gaussian(input logic [63:0] first, input logic [63:0] second);
    return $sqrt(-2.0 * $ln(uniform(first))) * $cos(6.283185307179586 * uniform(second));
  endfunction

  // MEASUREMENT CONVERSION
  // Bus 0 is the feedback group and bus 1 the compared group. Bus 0 was charged to +Vref in phi1 and bus 1
  // goes to +Vref in phi2, so the finite gain shares the top-plate charge over every unit and the parasitic.
  function automatic real measured_residue();
    real feedback, compared, total;
    feedback = 0.0;
    compared = 0.0;
    total    = top_parasitic;
    for (int unit = 0; unit < 16; unit++) begin
      total += unit_size[unit];
      if (addr[2*unit +: 2] == 2'd0)
        feedback += unit_size[unit];
      else if (addr[2*unit +: 2] == 2'd1)
        compared += unit_size[unit];
    end
    if (feedback <= 0.0)
      return 1.0;                            // open loop, the output sits at a rail
    return vref * (feedback - compared) / (feedback + total / open_loop_gain);
  endfunction

  // NORMAL-MODE CONVERSION
  localparam real JUDGE_TIME = 45e-9;        // after the phi2 rise
  localparam real STEP       = 10e-12;       // of the settling integration

  function automatic real group_capacitance(input int bus);
    real sum;
    sum = group_coupling[bus];
    for (int unit = 0; unit < 16; unit++)
      if (addr[2*unit +: 2] == 2'(bus))
        sum += unit_size[unit];
    return sum;
  endfunction

  // tri-level decoder of tutsa_dacdec: +1 is the bus on the references, -1 reversed, 0 on vcm
  function automatic int bus_level(input int bus, input logic [2:0] value);
    int above, below;
    above = 3 + bus;
    below = 3 - bus;
    return int'(value >= 3'(above)) - int'(value <= 3'(below));
  endfunction

  // The amplifier holds output v with the input x(v) = v / A + a2 v^2 + a3 v^3 between its top plates, so the
  // charge balance C_0 v + (C_T + C_par) x(v) = Q is solved by iteration from the linear answer.
  function automatic real static_residue(input real sample, input logic [2:0] value);
    real feedback, total, charge, linear, level;
    feedback = group_capacitance(0);
    total    = feedback;
    charge   = sample * feedback;
    for (int bus = 1; bus < 4; bus++) begin
      real size;
      size    = group_capacitance(bus);
      total  += size;
      charge += (sample - vref * real'(bus_level(bus, value))) * size;
    end
    if (feedback <= 0.0)
      return 1.0;                            // open loop, the output sits at a rail
    linear = feedback + (total + top_parasitic) / open_loop_gain;
    level  = charge / linear;
    for (int iteration = 0; iteration < 8; iteration++)
      level = (charge - (total + top_parasitic) * (gain_square * level * level + gain_cube * level * level * level))
              / linear;
    return level;
  endfunction

  // Two poles from the phi1e short (output 0, at rest), with the rate held to the slew rate. The bench fit of
  // the settling parameters runs the same integration, so the step and the order of updates must match it.
  function automatic real settled(input real target, input real duration);
    real omega, level, rate, acceleration;
    if (settle_fn <= 0.0)
      return target;
    omega = 6.283185307179586 * settle_fn;
    level = 0.0;
    rate  = 0.0;
    for (int step = 0; step < $rtoi(duration / STEP + 0.5); step++) begin
      acceleration = omega * omega * (target - level) - 2.0 * settle_damping * omega * rate;
      rate += acceleration * STEP;
      if (rate > slew_rate)
        rate = slew_rate;
      else if (rate < -slew_rate)
        rate = -slew_rate;
      level += rate * STEP;
    end
    return level;
  endfunction

  function automatic real normal_residue(input real sample, input logic [2:0] value);
    return settled(static_residue(sample, value), JUDGE_TIME - settle_delay) + offset;
  endfunction

  // vout is read by hierarchy, because an output port would be a missing pin in the testbenches built before it
  real         vout;                         // normal-mode residue judged 45 ns after phi2 rises, V
  real         sampled_vin;
  logic [2:0]  sampled_code;

  always_ff @(negedge clk or negedge rst_n)
    if (!rst_n) begin
      sampled_vin  <= 0.0;
      sampled_code <= 3'd3;
    end else begin
      sampled_vin  <= vin;
      sampled_code <= code;
    end

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n)
      vout <= 0.0;
    else if (!cal)
      vout <= normal_residue(sampled_vin, sampled_code);

  // CONVERSION
  // The quantizer samples 45 ns into phi2, just before the rising clk edge, so a conversion is taken with the
  // addr and cal of the cycle that this edge ends. Without cal the code is held, and the normal-mode residue
  // goes to vout only.
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      state   <= noise_seed;
      q       <= 12'd2048;
      residue <= 0.0;
    end else if (cal) begin
      real value;
      value = measured_residue() + offset
              + noise_rms * gaussian(mix(state + 64'h9e37_79b9_7f4a_7c15), mix(state + 64'h3c6e_f372_fe94_f82a));
      state   <= state + 64'h3c6e_f372_fe94_f82a;
      residue <= value;
      q       <= quantize(value);
    end

endmodule
