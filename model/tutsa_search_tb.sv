// Search testbench: tutsa_config with N = 64 and 500 trials on the model's measurement conversions.
module tutsa_search_tb;
  import tutsa_model_pkg::*;

  localparam int unsigned LOG2_COUNT  = 6;
  localparam int unsigned TRIAL_LIMIT = 500;
  localparam int unsigned COUNT       = 1 << LOG2_COUNT;
  localparam int unsigned CYCLE_LIMIT = (TRIAL_LIMIT + 1) * (4 * COUNT + 1) + 200;  // watchdog, in cycles

  // STAGE SETTINGS
  real         unit_size [16];
  real         top_parasitic;
  real         open_loop_gain;
  real         vref;
  real         offset;
  real         noise_rms;
  logic [63:0] noise_seed;

  // PINS
  logic        clk;
  logic        rst_n = 1'b0;
  logic        pd = 1'b0;
  logic        start = 1'b0;
  logic [11:0] q;
  logic [31:0] addr;
  logic        cal, done, decision, kept, refresh;
  real         residue;

  initial begin
    clk = 1'b1;
    forever #50 clk = ~clk;                  // high is phi1, low is phi2
  end

  tutsa_config #(
    .LOG2_COUNT (LOG2_COUNT),
    .TRIAL_LIMIT(TRIAL_LIMIT)
  ) controller (
    .clk, .rst_n, .pd, .start, .q, .addr, .cal, .done, .decision, .kept, .refresh
  );

  tutsa_model stage (
    .clk, .rst_n, .cal, .addr, .unit_size, .top_parasitic, .open_loop_gain, .vref, .offset, .noise_rms,
    .noise_seed, .q, .residue
  );

  // DECISIONS
  int unsigned decisions, keeps, drops, refreshes, discards;
  real         first_spread_codes;

  always @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      decisions          <= 0;
      keeps              <= 0;
      drops              <= 0;
      refreshes          <= 0;
      discards           <= 0;
      first_spread_codes <= 0.0;
    end else if (decision) begin
      decisions <= decisions + 1;
      if (refresh)
        refreshes <= refreshes + 1;
      if (controller.clipped)
        discards <= discards + 1;
      else if (!refresh && kept)
        keeps <= keeps + 1;
      else if (!refresh)
        drops <= drops + 1;
      if (decisions == 0)
        first_spread_codes <= real'(controller.best_spread) / (4.0 * COUNT);
    end

  // SETTINGS FROM PLUSARGS
  function automatic real required_real(input string name);
    real value;
    if (!$value$plusargs({name, "=%f"}, value))
      $fatal(1, "plusarg +%s is missing", name);
    return value;
  endfunction

  function automatic real optional_real(input string name, input real fallback);
    real value;
    if (!$value$plusargs({name, "=%f"}, value))
      return fallback;
    return value;
  endfunction

  initial begin
    string path, problem;
    longint unsigned seed;
    int unsigned cycles;

    if (!$value$plusargs("sizes=%s", path))
      $fatal(1, "plusarg +sizes is missing");
    problem = read_unit_sizes(path, unit_size);
    if (problem != "")
      $fatal(1, "%s", problem);
    if (!$value$plusargs("seed=%d", seed))
      $fatal(1, "plusarg +seed is missing");
    noise_seed     = 64'(seed);
    noise_rms      = required_real("noise_uv") * 1e-6;
    offset         = optional_real("offset_mv", 0.0) * 1e-3;
    vref           = optional_real("vref", 0.5);
    top_parasitic  = optional_real("parasitic_ff", 150.0) * 1e-15;
    open_loop_gain = $pow(10.0, optional_real("gain_db", 66.0) / 20.0);
    if (!(noise_rms >= 0.0 && vref > 0.0 && open_loop_gain > 1.0 && top_parasitic >= 0.0))
      $fatal(1, "a setting is out of range");

    // RESET AND START
    repeat (2) @(negedge clk);
    rst_n = 1'b1;
    @(negedge clk);
    start = 1'b1;
    @(negedge clk);
    start = 1'b0;

    // SEARCH
    cycles = 0;
    while (!done) begin
      @(negedge clk);
      cycles++;
      if (cycles > CYCLE_LIMIT)
        $fatal(1, "no done after %0d cycles", cycles);
    end
    @(negedge clk);                          // the last decision is counted on the edge after done

    if (decisions != TRIAL_LIMIT)
      $fatal(1, "%0d decisions for a trial limit of %0d", decisions, TRIAL_LIMIT);
    if (!valid_grouping(addr))
      $fatal(1, "final addr %08h does not give every group four units", addr);

    $display("addr = 0x%08h", addr);
    $display("decisions = %0d", decisions);
    $display("keeps = %0d", keeps);
    $display("drops = %0d", drops);
    $display("refreshes = %0d", refreshes);
    $display("discards = %0d", discards);
    $display("cycles = %0d", cycles);
    $display("first_spread_codes = %.4f", first_spread_codes);
    $display("measured_spread_codes = %.4f", real'(controller.best_spread) / (4.0 * COUNT));
    $display("reset_spread_pct = %.5f", spread_pct(unit_size, RESET_GROUPING));
    $display("configured_spread_pct = %.5f", spread_pct(unit_size, addr));
    $display("SEARCH DONE");
    $finish;
  end

endmodule
