// Model testbench: measurement conversions of one addr word, or normal-mode conversions read from a file.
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
  real         vin = 0.0;
  logic [2:0]  code = 3'd3;
  real         group_coupling [4];
  real         gain_square;
  real         gain_cube;
  real         settle_fn;
  real         settle_damping;
  real         slew_rate;
  real         settle_delay;

  initial begin
    clk = 1'b1;
    forever #50 clk = ~clk;
  end

  tutsa_model stage (
    .clk, .rst_n, .cal, .addr, .unit_size, .top_parasitic, .open_loop_gain, .vref, .offset, .noise_rms,
    .noise_seed, .q, .residue, .vin, .code, .group_coupling, .gain_square, .gain_cube, .settle_fn,
    .settle_damping, .slew_rate, .settle_delay
  );

  function automatic real optional_real(input string name, input real fallback);
    real value;
    if (!$value$plusargs({name, "=%f"}, value))
      return fallback;
    return value;
  endfunction

  // NORMAL MODE
  // One conversion a line of the file: differential input (V), sub-ADC code, Vref at the DAC pins (V).
  task automatic convert_file(input string path);
    int  file, count, number;
    real level, reference;
    int  value;
    file = $fopen(path, "r");
    if (file == 0)
      $fatal(1, "cannot open %s", path);
    number = 0;
    while (!$feof(file)) begin
      count = $fscanf(file, "%f %d %f\n", level, value, reference);
      if (count == -1)
        break;
      if (count != 3 || value < 0 || value > 6 || !(reference > 0.0 && reference < 1.0))
        $fatal(1, "%s: conversion %0d is not 'vin code vref'", path, number);
      @(posedge clk);
      #1;
      vin  = level;
      code = 3'(value);
      vref = reference;
      @(negedge clk);
      @(posedge clk);
      #1;
      $display("vout_%0d = %.9f", number, stage.vout);
      number++;
    end
    $fclose(file);
    if (number == 0)
      $fatal(1, "%s holds no conversion", path);
    $display("conversions = %0d", number);
  endtask

  initial begin
    string path, problem, conversions;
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
    for (int bus = 0; bus < 4; bus++)
      group_coupling[bus] = optional_real($sformatf("coupling%0d_ff", bus), 0.0) * 1e-15;
    gain_square    = optional_real("gain_square", 0.0);
    gain_cube      = optional_real("gain_cube", 0.0);
    settle_fn      = optional_real("fn_mhz", 0.0) * 1e6;
    settle_damping = optional_real("damping", 1.0);
    slew_rate      = optional_real("slew_v_per_us", 1e6) * 1e6;
    settle_delay   = optional_real("delay_ns", 0.0) * 1e-9;
    if (!(settle_damping > 0.0 && slew_rate > 0.0 && settle_fn >= 0.0 && settle_delay >= 0.0))
      $fatal(1, "a settling setting is out of range");

    repeat (2) @(negedge clk);
    rst_n = 1'b1;
    if ($value$plusargs("conversions=%s", conversions)) begin
      convert_file(conversions);
      $finish;
    end

    // MEASUREMENT CONVERSIONS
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
