// Wrapper of tutsa_config for ngspice d_cosim, with the controller's pins packed into vectors.
module tutsa_config_cosim #(
  parameter int unsigned LOG2_COUNT     = 0,
  parameter int unsigned REFRESH_PERIOD = 0,
  parameter int unsigned TRIAL_LIMIT    = 3,
  parameter int unsigned WAKE_COUNT     = 2,
  parameter logic [15:0] SEED           = 16'h1d2b
) (
  input  logic [15:0] din,     // {rst_n, pd, start, clk, q[11:0]}
  output logic [4:0]  status,  // {cal, done, decision, kept, refresh}
  output logic [31:0] addr
);

  // The shim of vlnggen shifts a plain int when it packs a port, so no port may be wider than 32 bits. Two
  // output ports are used, and Verilator lists the 8-bit class (status) ahead of the 32-bit class (addr).
  tutsa_config #(
    .LOG2_COUNT    (LOG2_COUNT),
    .REFRESH_PERIOD(REFRESH_PERIOD),
    .TRIAL_LIMIT   (TRIAL_LIMIT),
    .WAKE_COUNT    (WAKE_COUNT),
    .SEED          (SEED)
  ) controller (
    .clk     (din[12]),
    .rst_n   (din[15]),
    .pd      (din[14]),
    .start   (din[13]),
    .q       (din[11:0]),
    .addr    (addr),
    .cal     (status[4]),
    .done    (status[3]),
    .decision(status[2]),
    .kept    (status[1]),
    .refresh (status[0])
  );

endmodule
