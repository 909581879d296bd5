// Reset test of tutsa_config in Icarus: every output must be known from reset on.
module tutsa_config_reset_tb;

  localparam int CHECKED = 2;
  localparam int WIDTH   = 37;

  logic clk = 1'b0;
  logic rst_n, pd, start;
  logic [11:0] q;

  // the product's settings, and a short search that reaches done
  logic [WIDTH-1:0] outputs [CHECKED];

  tutsa_config product (
    .clk(clk), .rst_n(rst_n), .pd(pd), .start(start), .q(q), .addr(outputs[0][36:5]), .cal(outputs[0][4]),
    .done(outputs[0][3]), .decision(outputs[0][2]), .kept(outputs[0][1]), .refresh(outputs[0][0])
  );

  tutsa_config #(.LOG2_COUNT(0), .TRIAL_LIMIT(12), .WAKE_COUNT(3)) short_search (
    .clk(clk), .rst_n(rst_n), .pd(pd), .start(start), .q(q), .addr(outputs[1][36:5]), .cal(outputs[1][4]),
    .done(outputs[1][3]), .decision(outputs[1][2]), .kept(outputs[1][1]), .refresh(outputs[1][0])
  );

  // UNKNOWN OUTPUTS
  // An output bit counts once, however often it is unknown.
  logic [WIDTH-1:0] unknown [CHECKED];
  bit               checking = 0;
  int unsigned      checks = 0;

  task automatic check_outputs();
    for (int index = 0; index < CHECKED; index++)
      for (int bit_index = 0; bit_index < WIDTH; bit_index++)
        if (outputs[index][bit_index] !== 1'b0 && outputs[index][bit_index] !== 1'b1) begin
          if (!unknown[index][bit_index])
            $display("FAIL instance %0d output bit %0d is %b at %0t", index, bit_index,
                     outputs[index][bit_index], $time);
          unknown[index][bit_index] = 1'b1;
        end
    checks++;
  endtask

  // The clock starts only once reset is asserted, so no flop can leave X through an X-optimistic case or if
  // before it, and every register that reset misses stays unknown.
  bit running = 0;

  always begin
    #50;
    if (running)
      clk = ~clk;
  end

  always @(clk)
    if (checking) begin
      #1;
      check_outputs();
    end

  // STIMULUS
  logic [15:0] pattern = 16'hace1;

  always @(posedge clk)
    if (rst_n === 1'b1)
      pattern <= {pattern[14:0], pattern[15] ^ pattern[13] ^ pattern[12] ^ pattern[10]};

  initial begin
    int unsigned count;
    unknown[0] = '0;
    unknown[1] = '0;

    // Every input and register is unknown until reset is asserted.
    rst_n = 1'bx;
    pd    = 1'bx;
    start = 1'bx;
    q     = 12'bx;
    #230;
    rst_n = 1'b0;
    #1;
    checking = 1;
    running  = 1;
    check_outputs();
    #400;

    pd    = 1'b0;
    start = 1'b0;
    @(negedge clk);
    rst_n = 1'b1;
    @(negedge clk);
    start = 1'b1;
    @(negedge clk);
    start = 1'b0;

    // codes from the pattern, with 0 and 4095 now and then
    fork
      forever @(posedge clk) #3 q = pattern[3:0] == 4'd0 ? 12'd0 : pattern[3:0] == 4'd15 ? 12'hfff : pattern[11:0];
    join_none

    repeat (300) @(negedge clk);
    pd = 1'b1;
    repeat (7) @(negedge clk);
    pd = 1'b0;
    repeat (1200) @(negedge clk);

    // reset in the middle of a search, with the code unknown
    #20;
    q     = 12'bx;
    rst_n = 1'b0;
    #1;
    check_outputs();
    repeat (3) @(negedge clk);
    rst_n = 1'b1;
    start = 1'b1;
    @(negedge clk);
    start = 1'b0;
    repeat (400) @(negedge clk);

    count = 0;
    for (int index = 0; index < CHECKED; index++)
      for (int bit_index = 0; bit_index < WIDTH; bit_index++)
        count += unknown[index][bit_index];
    if (short_search.done !== 1'b1)
      $fatal(1, "the short search did not finish");
    $display("reset_checks = %0d", checks);
    $display("x_outputs = %0d", count);
    $display("RESET TEST DONE");
    $finish;
  end

endmodule
