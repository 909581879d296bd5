// Self-checking testbench of tutsa_config on the model's measurement conversions.
module tutsa_config_tb;

  logic clk;

  initial begin
    clk = 1'b1;
    forever #50 clk = ~clk;                  // high is phi1, low is phi2
  end

  // CASES
  localparam int CASES = 6;

  int unsigned          failures [CASES];
  logic [CASES-1:0]     finished;

  tutsa_config_case #(.NAME("search"), .LOG2_COUNT(3), .TRIAL_LIMIT(150), .NOISE_SEED(11)) search (
    .clk(clk), .failures(failures[0]), .finished(finished[0]));

  tutsa_config_case #(.NAME("power"), .LOG2_COUNT(2), .REFRESH_PERIOD(4), .TRIAL_LIMIT(30), .NOISE_SEED(12)) power (
    .clk(clk), .failures(failures[1]), .finished(finished[1]));

  tutsa_config_case #(.NAME("wake"), .LOG2_COUNT(0), .REFRESH_PERIOD(0), .TRIAL_LIMIT(30), .WAKE_COUNT(5),
                      .NOISE_SEED(13)) wake (
    .clk(clk), .failures(failures[2]), .finished(finished[2]));

  tutsa_config_case #(.NAME("clip"), .LOG2_COUNT(1), .REFRESH_PERIOD(3), .TRIAL_LIMIT(20), .NOISE_SEED(14)) clip (
    .clk(clk), .failures(failures[3]), .finished(finished[3]));

  tutsa_config_case #(.NAME("reset"), .LOG2_COUNT(0), .REFRESH_PERIOD(2), .TRIAL_LIMIT(25), .WAKE_COUNT(3),
                      .NOISE_SEED(15)) reset (
    .clk(clk), .failures(failures[4]), .finished(finished[4]));

  tutsa_config_case #(.NAME("default"), .LOG2_COUNT(6), .TRIAL_LIMIT(4), .NOISE_SEED(16)) product (
    .clk(clk), .failures(failures[5]), .finished(finished[5]));

  // RESULT
  initial begin
    int unsigned total;
    wait (&finished);
    total = 0;
    for (int index = 0; index < CASES; index++)
      total += failures[index];
    $display("failures = %0d", total);
    $display("RTL TESTBENCH DONE");
    $finish;
  end

endmodule
