// Real-number model of the TUTSA stage, so far its measurement conversion under cal.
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
  output real         residue                // last converted output, V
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

  // CONVERSION
  // The quantizer samples 45 ns into phi2, just before the rising clk edge, so a conversion is taken with the
  // addr and cal of the cycle that this edge ends. Without cal the code is held, because the normal-mode
  // residue is not modelled yet.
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
