// Model testbench: measurement conversions of one addr word, for the known-answer tests.
module tutsa_model_tb;
  import tutsa_model_pkg::*;

  real         unit_size [16];
  real         top_parasitic;
  real         open_loop_gain;
  real         vref;
  real         offset;
  real         noise_rms;
  logic [63:0] noise_seed;

  logic        clk;
  logic        rst_n = 1'b0;
  logic        cal = 1'b0;
  logic [31:0] addr;
  logic [11:0] q;
  real         residue;

  initial begin
    clk = 1'b1;
    forever #50 clk = ~clk;
  end

  tutsa_model stage (
    .clk, .rst_n, .cal, .addr, .unit_size, .top_parasitic, .open_loop_gain, .vref, .offset, .noise_rms,
    .noise_seed, .q, .residue
  );

  function automatic real optional_real(input string name, input real fallback);
    real value;
    if (!$value$plusargs({name, "=%f"}, value))
      return fallback;
    return value;
  endfunction

  initial begin
    string path, problem;
    longint unsigned seed;
    int unsigned count;
    real sum, squares, mean;

    if (!$value$plusargs("sizes=%s", path))
      $fatal(1, "plusarg +sizes is missing");
    problem = read_unit_sizes(path, unit_size);
    if (problem != "")
      $fatal(1, "%s", problem);
    if (!$value$plusargs("addr=%h", addr))
      $fatal(1, "plusarg +addr is missing");
    if (!$value$plusargs("count=%d", count))
      count = 1;
    if (!$value$plusargs("seed=%d", seed))
      seed = 1;
    noise_seed     = 64'(seed);
    noise_rms      = optional_real("noise_uv", 0.0) * 1e-6;
    offset         = optional_real("offset_mv", 0.0) * 1e-3;
    vref           = optional_real("vref", 0.5);
    top_parasitic  = optional_real("parasitic_ff", 150.0) * 1e-15;
    open_loop_gain = $pow(10.0, optional_real("gain_db", 200.0) / 20.0);

    // CONVERSIONS
    repeat (2) @(negedge clk);
    rst_n = 1'b1;
    cal   = 1'b1;
    sum     = 0.0;
    squares = 0.0;
    for (int conversion = 0; conversion < int'(count); conversion++) begin
      @(negedge clk);
      if (conversion == 0) begin
        $display("code = %0d", q);
        $display("residue_mv = %.6f", residue * 1e3);
      end
      sum     += real'(q);
      squares += real'(q) * real'(q);
    end
    mean = sum / real'(count);
    $display("code_mean = %.4f", mean);
    $display("code_rms = %.4f", $sqrt(squares / real'(count) - mean * mean));
    $finish;
  end

endmodule
