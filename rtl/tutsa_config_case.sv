// One case of the controller testbench: tutsa_config on the model, with a reference checker and a stimulus.
module tutsa_config_case #(
  parameter string       NAME           = "search",
  parameter int unsigned LOG2_COUNT     = 0,
  parameter int unsigned REFRESH_PERIOD = 16,
  parameter int unsigned TRIAL_LIMIT    = 20,
  parameter int unsigned WAKE_COUNT     = 32,
  parameter longint      NOISE_SEED     = 1
) (
  input  logic        clk,
  output int unsigned failures,
  output logic        finished
);
  import tutsa_model_pkg::*;

  localparam int unsigned COUNT        = 1 << LOG2_COUNT;
  localparam int unsigned CONVERSIONS  = 4 * COUNT;                 // a trial
  localparam int unsigned TRIAL_CYCLES = CONVERSIONS + 1;
  localparam int unsigned CYCLE_LIMIT  = 4 * (TRIAL_LIMIT + 4) * TRIAL_CYCLES + 4000;

  // STAGE SETTINGS
  real         unit_size [16];
  real         top_parasitic  = 150e-15;
  real         open_loop_gain = 2000.0;
  real         vref           = 0.5;
  real         offset         = 0.0;
  real         noise_rms      = 430e-6;
  logic [63:0] noise_seed     = 64'(NOISE_SEED);

  // PINS
  logic        rst_n = 1'b0;
  logic        pd    = 1'b0;
  logic        start = 1'b0;
  logic [11:0] q;
  logic [31:0] addr;
  logic        cal, done, decision, kept, refresh;
  real         residue;

  tutsa_config #(
    .LOG2_COUNT    (LOG2_COUNT),
    .REFRESH_PERIOD(REFRESH_PERIOD),
    .TRIAL_LIMIT   (TRIAL_LIMIT),
    .WAKE_COUNT    (WAKE_COUNT)
  ) controller (
    .clk(clk), .rst_n(rst_n), .pd(pd), .start(start), .q(q), .addr(addr), .cal(cal), .done(done),
    .decision(decision), .kept(kept), .refresh(refresh)
  );

  tutsa_model stage (
    .clk(clk), .rst_n(rst_n), .cal(cal), .addr(addr), .unit_size(unit_size), .top_parasitic(top_parasitic),
    .open_loop_gain(open_loop_gain), .vref(vref), .offset(offset), .noise_rms(noise_rms),
    .noise_seed(noise_seed), .q(q), .residue(residue)
  );

  int unsigned errors = 0;
  assign failures = errors;

  function automatic void fail(input string message);
    errors++;
    $display("FAIL %s at %0d ns: %s", NAME, $time, message);
  endfunction

  // GROUPINGS
  function automatic logic [31:0] remap(input logic [31:0] grouping, input int unsigned group);
    logic [31:0] result;
    for (int unit = 0; unit < 16; unit++)
      result[2*unit +: 2] = grouping[2*unit +: 2] - 2'(group);
    return result;
  endfunction

  // two units of different groups exchanged, every other unit in place
  function automatic bit single_swap(input logic [31:0] from, input logic [31:0] to);
    int moved [$];
    for (int unit = 0; unit < 16; unit++)
      if (from[2*unit +: 2] != to[2*unit +: 2])
        moved.push_back(unit);
    if (moved.size() != 2)
      return 0;
    return to[2*moved[0] +: 2] == from[2*moved[1] +: 2] && to[2*moved[1] +: 2] == from[2*moved[0] +: 2];
  endfunction

  // REFERENCE CHECKER
  // Each conversion is read on the falling edge after the rising edge that took it, with the addr and cal of the
  // cycle that this edge ended. The checker recomputes every decision from these codes.
  logic [31:0] taken_addr [CONVERSIONS];
  int          taken_code [CONVERSIONS];
  int unsigned taken;
  bit          spoiled;
  bit          complete;

  logic        cycle_cal;
  bit          done_wrong, cal_wrong;
  logic [31:0] cycle_addr;
  bit          pd_this_cycle, pd_last_cycle;

  logic [31:0] best;
  longint      best_spread;
  bit          best_valid;
  int unsigned since_refresh;
  bit          refresh_next;

  int unsigned decisions, keeps, drops, discards, refreshes, dropped_trials;
  logic [31:0] trial_log [$];
  bit          kept_log [$];

  always @(posedge clk) begin
    pd_last_cycle = pd_this_cycle;
    pd_this_cycle = pd;
  end

  always @(posedge pd)
    pd_this_cycle = 1'b1;

  task automatic clear_checker();
    taken         = 0;
    done_wrong    = 0;
    cal_wrong     = 0;
    spoiled       = 0;
    complete      = 0;
    cycle_cal     = 1'b0;
    cycle_addr    = RESET_GROUPING;
    best          = RESET_GROUPING;
    best_spread   = 0;
    best_valid    = 0;
    since_refresh = 0;
    refresh_next  = 1;
    decisions     = 0;
    keeps         = 0;
    drops         = 0;
    discards      = 0;
    refreshes     = 0;
    trial_log.delete();
    kept_log.delete();
  endtask

  initial begin
    dropped_trials = 0;
    clear_checker();
  end

  task automatic end_trial();
    if (taken > CONVERSIONS)
      fail($sformatf("a trial of %0d conversions, expected %0d", taken, CONVERSIONS));
    if (!valid_grouping(taken_addr[0]))
      fail($sformatf("trial %08h does not give every group four units", taken_addr[0]));
    for (int unsigned index = 0; index < taken && index < CONVERSIONS; index++)
      if (taken_addr[index] !== remap(taken_addr[0], index / COUNT))
        fail($sformatf("conversion %0d of trial %08h used addr %08h, expected group %0d", index, taken_addr[0],
                       taken_addr[index], index / COUNT));
    if (taken == CONVERSIONS && !spoiled)
      complete = 1;
    else begin
      if (!spoiled)
        fail($sformatf("a trial ended after %0d conversions without pd", taken));
      dropped_trials++;
    end
  endtask

  task automatic decide();
    longint sums [4], total, size [4], largest, smallest, spread;
    bit     clipped, expect_kept;
    logic [31:0] trial;

    trial   = taken_addr[0];
    clipped = 0;
    for (int group = 0; group < 4; group++) begin
      sums[group] = 0;
      for (int unsigned index = 0; index < COUNT; index++) begin
        sums[group] += longint'(taken_code[group * COUNT + index]);
        clipped |= taken_code[group * COUNT + index] == 0 || taken_code[group * COUNT + index] == 4095;
      end
    end
    total = sums[0] + sums[1] + sums[2] + sums[3];
    size[0] = 0;
    for (int group = 1; group < 4; group++)
      size[group] = size[group-1] - (4 * sums[group-1] - total);
    largest  = size[0];
    smallest = size[0];
    for (int group = 1; group < 4; group++) begin
      if (size[group] > largest)
        largest = size[group];
      if (size[group] < smallest)
        smallest = size[group];
    end
    spread = largest - smallest;

    if (refresh !== refresh_next)
      fail($sformatf("decision %0d has refresh = %b, expected %b", decisions, refresh, refresh_next));
    if (refresh_next && trial !== best)
      fail($sformatf("refresh measured %08h, the best is %08h", trial, best));
    if (!refresh_next && !single_swap(best, trial))
      fail($sformatf("trial %08h is not one swap of the best %08h", trial, best));

    if (clipped)
      expect_kept = 0;
    else if (refresh_next)
      expect_kept = 1;
    else
      expect_kept = spread <= best_spread;
    if (kept !== expect_kept)
      fail($sformatf("decision %0d (trial %08h, spread %0d against %0d, clipped %0b) has kept = %b", decisions,
                     trial, spread, best_spread, clipped, kept));

    if (!refresh_next)
      since_refresh++;
    if (clipped)
      discards++;
    else if (refresh_next) begin
      best_spread   = spread;
      best_valid    = 1;
      since_refresh = 0;
    end else if (expect_kept) begin
      best        = trial;
      best_spread = spread;
      keeps++;
    end else
      drops++;
    if (refresh_next)
      refreshes++;
    decisions++;
    trial_log.push_back(trial);
    kept_log.push_back(kept);
    refresh_next = !best_valid || (REFRESH_PERIOD != 0 && since_refresh >= REFRESH_PERIOD);
  endtask

  always @(negedge clk)
    if (!rst_n)
      clear_checker();
    else begin
      if (cycle_cal) begin
        if (taken < CONVERSIONS) begin
          taken_addr[taken] = cycle_addr;
          taken_code[taken] = int'(q);
        end
        taken++;
        spoiled |= pd_last_cycle;
      end else if (taken != 0)
        end_trial();

      if (decision) begin
        if (!complete)
          fail("a decision without a complete trial");
        else
          decide();
      end else begin
        if (complete)
          fail($sformatf("complete trial %08h was not decided", taken_addr[0]));
        if (kept || refresh)
          fail("kept or refresh without a decision");
      end
      if (complete || !cycle_cal && taken != 0) begin
        complete = 0;
        taken    = 0;
        spoiled  = 0;
      end

      // A wrong level is counted once, when it appears, and a wrong addr is then followed.
      if (done !== (decisions >= TRIAL_LIMIT) && !done_wrong)
        fail($sformatf("done = %b after %0d decisions", done, decisions));
      done_wrong = done !== (decisions >= TRIAL_LIMIT);
      if (cal && done && !cal_wrong)
        fail("cal high after done");
      cal_wrong = cal && done;
      if (!cal && addr !== best) begin
        fail($sformatf("addr %08h with cal low, the best is %08h", addr, best));
        best = addr;
      end

      cycle_cal  = cal;
      cycle_addr = addr;
    end

  // WATCHDOG
  int unsigned cycles;

  initial
    cycles = 0;

  always @(posedge clk) begin
    if (!finished)
      cycles++;
    if (cycles > CYCLE_LIMIT)
      $fatal(1, "case %s ran past %0d cycles", NAME, CYCLE_LIMIT);
  end

  // STIMULUS
  real         reset_spread, configured_spread;
  logic [31:0] first_trials [$];
  bit          first_kept [$];
  logic [31:0] final_addr;
  int unsigned final_decisions;
  int unsigned launches;

  always @(posedge cal)
    launches++;

  task automatic release_and_start();
    rst_n = 1'b0;
    repeat (2) @(negedge clk);
    rst_n = 1'b1;
    repeat (3) @(negedge clk);
    start = 1'b1;
    @(negedge clk);
    start = 1'b0;
  endtask

  task automatic run_to_done();
    while (!done)
      @(negedge clk);
    @(negedge clk);
    if (decisions != TRIAL_LIMIT)
      fail($sformatf("%0d decisions for a trial limit of %0d", decisions, TRIAL_LIMIT));
  endtask

  task automatic wait_decisions(input int unsigned count);
    int unsigned target;
    target = decisions + count;
    while (decisions < target)
      @(negedge clk);
  endtask

  // Position: at the falling edge of cycle `conversion` of the next trial to be launched.
  task automatic enter_trial(input int unsigned conversion);
    @(posedge cal);
    repeat (conversion + 1) @(negedge clk);
  endtask

  // pd is raised at a falling edge and held over `length` rising edges. From the second of them until the next
  // launch, cal must stay low (the checker holds addr to the best), and the launch must come exactly WAKE_COUNT
  // edges after the first edge that samples pd low.
  int unsigned wake_edges = 0;

  task automatic pulse_pd(input int unsigned length, input bit expect_launch, input bit start_inside = 0);
    int unsigned edges;
    pd    = 1'b1;
    start = start_inside;
    for (int unsigned index = 0; index < length; index++) begin
      @(negedge clk);
      start = 1'b0;
      if (index >= 1 && cal !== 1'b0)
        fail($sformatf("cal high %0d cycles into power-down", index));
    end
    pd = 1'b0;

    for (edges = 0; edges <= WAKE_COUNT + TRIAL_CYCLES + 4; edges++) begin
      @(negedge clk);
      if (cal)
        break;
    end
    if (expect_launch) begin
      if (!cal)
        fail("no measurement after power-down");
      else if (edges != WAKE_COUNT)
        fail($sformatf("measurement %0d edges after pd was sampled low, expected %0d", edges, WAKE_COUNT));
      wake_edges = edges;
    end else if (cal)
      fail("a measurement after power-down that should not start");
  endtask

  // Position: at the falling edge of cycle `conversion` of launch `number`, counted from start.
  task automatic enter_launch(input int unsigned number, input int unsigned conversion);
    while (launches < number)
      @(negedge clk);
    repeat (conversion) @(negedge clk);
  endtask

  task automatic clip(input int unsigned number, input int unsigned conversion, input real level);
    enter_launch(number, conversion);
    offset = level;
    @(negedge clk);
    offset = 0.0;
  endtask

  // Units 0 and 6 (group 0) are 4 fF large and units 1 and 7 (group 1) 4 fF small, with a fixed scatter.
  function automatic void plant();
    for (int unit = 0; unit < 16; unit++)
      unit_size[unit] = (100.0 + 0.05 * ((unit * 7) % 11 - 5)) * 1e-15;
    unit_size[0] += 4e-15;
    unit_size[6] += 4e-15;
    unit_size[1] -= 4e-15;
    unit_size[7] -= 4e-15;
  endfunction

  // CASES
  initial begin
    finished = 1'b0;
    launches = 0;
    plant();

    case (NAME)
      // A whole search lowers the true spread, and the finished search then ignores pd and start.
      "search": begin
        release_and_start();
        run_to_done();
        reset_spread      = spread_pct(unit_size, RESET_GROUPING);
        configured_spread = spread_pct(unit_size, addr);
        if (!valid_grouping(addr))
          fail($sformatf("final addr %08h does not give every group four units", addr));
        if (!(configured_spread <= 0.25 * reset_spread))
          fail($sformatf("true spread %.3f %% after the search, %.3f %% at reset", configured_spread, reset_spread));
        $display("%s_reset_spread_pct = %.4f", NAME, reset_spread);
        $display("%s_configured_spread_pct = %.4f", NAME, configured_spread);

        final_addr      = addr;
        final_decisions = decisions;
        launches        = 0;
        repeat (3) @(negedge clk);
        pulse_pd(4, 0);
        repeat (2) begin
          pulse_pd(1, 0, 1);
          repeat (WAKE_COUNT + 2 * TRIAL_CYCLES) begin
            @(negedge clk);
            if (!done || cal || addr !== final_addr || decision)
              fail($sformatf("finished search moved after pd: done %b cal %b addr %08h", done, cal, addr));
          end
        end
        if (launches != 0 || decisions != final_decisions)
          fail("the finished search measured again after pd");
      end

      // pd before start, start inside pd, pd inside a group, in the last conversion, in the idle cycle, and long
      "power": begin
        rst_n = 1'b0;
        repeat (2) @(negedge clk);
        rst_n = 1'b1;
        repeat (2) @(negedge clk);
        pulse_pd(3, 0);
        pulse_pd(5, 1, 1);
        wait_decisions(3);
        enter_trial(2 * COUNT + 1);
        pulse_pd(1, 1);
        enter_trial(CONVERSIONS - 1);
        pulse_pd(2, 1);
        enter_trial(CONVERSIONS);
        pulse_pd(3, 1);
        wait_decisions(2);
        enter_trial(COUNT);
        pulse_pd(200, 1);
        run_to_done();
        if (dropped_trials != 4)
          fail($sformatf("%0d trials dropped by pd, expected 4", dropped_trials));
        $display("%s_wake_cycles = %0d", NAME, wake_edges);
        $display("%s_dropped_trials = %0d", NAME, dropped_trials);
      end

      // Short wake count, refresh off, pulses of one, two and seventeen edges
      "wake": begin
        release_and_start();
        wait_decisions(2);
        enter_trial(1);
        pulse_pd(1, 1);
        enter_trial(2);
        pulse_pd(2, 1);
        enter_trial(0);
        pulse_pd(17, 1);
        run_to_done();
        $display("short_wake_cycles = %0d", wake_edges);
      end

      // Codes of 4095 and 0 discard the trial. The clipped first measurement (launch 1) is repeated, and the
      // refresh after the clipped swap of launch 5 is kept.
      "clip": begin
        release_and_start();
        clip(1, 0, 0.7);
        clip(3, 2 * COUNT + 1, -0.7);
        clip(4, CONVERSIONS - 1, 0.7);
        clip(5, COUNT, -0.7);
        run_to_done();
        if (discards != 4)
          fail($sformatf("%0d trials discarded, expected 4", discards));
        if (refreshes < 2 || kept_log[0] !== 1'b0 || kept_log[1] !== 1'b1)
          fail("the clipped first measurement was not repeated");
        $display("%s_discards = %0d", NAME, discards);
      end

      // Reset in the middle of a trial returns every output at once, and the search then repeats itself.
      "reset": begin
        release_and_start();
        wait_decisions(8);
        first_trials = trial_log;
        first_kept   = kept_log;
        enter_trial(1);
        #13;
        rst_n = 1'b0;
        #1;
        if (addr !== RESET_GROUPING || cal !== 1'b0 || done !== 1'b0 || decision !== 1'b0 || kept !== 1'b0
            || refresh !== 1'b0)
          fail($sformatf("outputs during reset: addr %08h cal %b done %b decision %b kept %b refresh %b", addr,
                         cal, done, decision, kept, refresh));
        repeat (3) @(negedge clk);
        rst_n = 1'b1;
        repeat (10) begin
          @(negedge clk);
          if (cal)
            fail("a measurement after reset without start");
        end
        start = 1'b1;
        @(negedge clk);
        start = 1'b0;
        wait_decisions(8);
        for (int index = 0; index < 8; index++)
          if (trial_log[index] !== first_trials[index] || kept_log[index] !== first_kept[index])
            fail($sformatf("decision %0d after reset: trial %08h kept %b, before it %08h kept %b", index,
                           trial_log[index], kept_log[index], first_trials[index], first_kept[index]));
        run_to_done();
        $display("%s: %0d decisions, %0d keeps, %0d drops after the restart", NAME, decisions, keeps, drops);
        #7;
        rst_n = 1'b0;
        #1;
        if (done !== 1'b0 || addr !== RESET_GROUPING)
          fail("reset after done left done or addr");
        repeat (2) @(negedge clk);
        rst_n = 1'b1;
        @(negedge clk);
      end

      // The product's own settings, for a few trials
      "default": begin
        release_and_start();
        run_to_done();
      end

      default:
        $fatal(1, "unknown case %s", NAME);
    endcase

    if (NAME != "reset")
      $display("%s: %0d decisions, %0d keeps, %0d drops, %0d discards, %0d refreshes", NAME, decisions, keeps,
               drops, discards, refreshes);
    finished = 1'b1;
  end

endmodule
