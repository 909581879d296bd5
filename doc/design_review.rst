Design review
=============

The architecture of the stage (TUTSA architecture) was read against the specification before any circuit
was drawn. Each finding below is a failing case that was worked out by hand or by a short estimate, with the
fix that went into the architecture and the test or run that now covers it. A second set of cases (C1, C2)
came from a later reading of the architecture and was not simulated. "Pending" means that the covering
part is not built yet and stands in the list of open items.

Findings
--------

.. list-table::
   :header-rows: 1
   :widths: 5 38 9 28 20

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Ladder current of about 312 uA through a shared 10 ohm reference source moves the DAC reference by
       3 mV, and the residue at D = 3 by about 19 mV.
     - blocker
     - The ladder has its own pins (vrefp_lad, vrefn_lad). The ideal residue takes Vref measured at the DAC
       pins at the judging instant.
     - residue bench, which prints vref_v at the DAC pins and ladder_current_ua
   * - R2
     - A loop phase margin of 55 to 60 degrees rings beyond the 1 mV settling budget after 40 ns.
     - blocker
     - Phase margin target of 70 degrees at every corner, unity-gain frequency sized at ss with wcs
       parasitics, two-pole settling in the model.
     - loop bench (pm_deg at every corner and both temperature ends, on a copy of the amplify network without
       the switch resistances), residue bench; model pending
   * - R3
     - One conversion a group cannot resolve a 0.21 mV group error under 0.3 mV rms of noise, so the search
       keeps lucky noise draws.
     - blocker
     - The controller sums N = 2^k conversions a group (64 by default) and measures the best grouping again
       every R trials. The model's search carries seeded noise.
     - controller averaging count in the cosim run (N = 1); spread bench and controller testbench pending
   * - R4
     - A spread read from quantized codes judges the quantizer, not the capacitors.
     - major
     - within_40pct is computed from the true differential group sizes.
     - spread bench pending
   * - R5
     - Power-down during a search gives four equal codes, a spread of 0, and a false best grouping.
     - major
     - pd reaches the controller, which holds, discards the trial in progress and waits a wake count.
       Clipped codes discard the trial.
     - cosim bench with pd raised in the middle of a trial
   * - R6
     - With an identical array every trial reads 0, so a controller with an inverted comparison still passes.
     - major
     - Two known 4 fF capacitors are placed in parallel with units of two different reset groups, and each
       keep or drop is checked against the spread of the codes received.
     - cosim bench; the planted inverted comparison is pending
   * - R7
     - The largest test level of 0.49 V missed the full-scale residue of 0.50 V.
     - major
     - Budget sized at 0.50 V. Levels +-0.030, +-0.160, +-0.290 and +-0.500 V, and +0.510 V judged on its
       code and the next conversion.
     - residue bench
   * - R8
     - The OTA amplifies its own offset onto the Miller capacitors while its outputs are shorted.
     - major
     - phi1e also shorts the first-stage outputs.
     - residue_error_mismatch pending (needs the mismatch search)
   * - R9
     - The simulation rate was assumed, not measured, and could put one wake run past the CI limit.
     - major
     - A one-cycle whole-stage transient measures the rate before bench lengths are fixed.
     - the rate bench, recorded in the Simulation rate note
   * - R10
     - phi1e could not fall before the clk edge that ends phi1, so the bus switches would open first.
     - minor
     - Every phase follows clk through t_d. phi1e falls at clk fall + t_d, phi1 0.5 ns later.
     - clkgen bench, which prints t_d and the edge order at every corner
   * - C1
     - The search has no end. After a wake-up the controller would measure again with cal = 1, so the
       output stops following the input and the stored grouping can change.
     - major
     - The controller has a start input, a trial limit and a done output. When done, before start and in
       power-down it holds cal = 0 and addr at the best grouping.
     - cosim bench (done after the trial limit, final grouping); the case of a finished search across a pd
       pulse is pending for the controller testbench
   * - C2
     - The quantizer's code arrives about 2.5 ns before the rising clk edge that would capture it, and
       later at the slow corner.
     - major
     - The controller captures q on the following falling clk edge and decides in an idle cycle between
       trials.
     - cosim bench, which samples q 45 ns after the measured phi2 rise; the flow's q input delay is pending
