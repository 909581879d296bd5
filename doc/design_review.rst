Design review
=============

The architecture of the stage (TUTSA architecture) was read against the specification before any circuit
was drawn. Each finding below is a failing case that was worked out by hand or by a short estimate, with the
fix that went into the architecture and the test or run that now covers it. A second set of cases (C1, C2)
came from a later reading of the architecture and was not simulated. A third set (D1 to D8) came from a
reading of the first cut's netlists, benches and waveforms, with the runs named in each row. A fourth set
(E1 to E5) came from a review of the landed stage at 617918b, whose figures come from that review's own
runs of the extracted array, the sampling network and a fresh-clone .ci/run, not from benches of this
project. The figures of the fixes come from the runs named in each row.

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
     - loop bench (pm_deg at every corner and both temperature ends, in tutsa_mdac itself with the array
       extracted, see D1), residue bench; model_agreement, whose model settles on the two poles fitted from
       a step of the amplify network at each corner and temperature
   * - R3
     - One conversion a group cannot resolve a 0.21 mV group error under 0.3 mV rms of noise, so the search
       keeps lucky noise draws.
     - blocker
     - The controller sums N = 2^k conversions a group (64 by default) and measures the best grouping again
       every R trials. The model's search carries seeded noise.
     - rtl bench (group length checked at N = 1, 2, 4, 8 and 64), spread bench (nine draws with N = 64 and
       the noise deck's rms), make spread-seeds (101 draws, Model notes)
   * - R4
     - A spread read from quantized codes judges the quantizer, not the capacitors.
     - major
     - within_40pct is computed from the true differential group sizes.
     - spread bench, and the model test that runs the search at four offsets across one quantizer LSB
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
     - cosim bench; fault_inverted_spread, caught by the rtl bench. The cosim bench has no planted copy of it,
       because one cosim run takes about 30 minutes at each corner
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
     - residue_error_mismatch, judged after the search on five mismatch draws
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
     - cosim bench (done after the trial limit, final grouping); rtl bench case rtl_finished_after_wake (a
       finished search across a pd pulse keeps cal low and addr unchanged)
   * - C2
     - The quantizer's code arrives about 2.5 ns before the rising clk edge that would capture it, and
       later at the slow corner.
     - major
     - The controller captures q on the following falling clk edge and decides in an idle cycle between
       trials.
     - cosim bench, which samples q 45 ns after the measured phi2 rise; flow bench, with q constrained 47.0
       to 49.5 ns after the falling clk edge and the half-cycle path from the sums to addr timed

Review of the first cut
-----------------------

.. list-table::
   :header-rows: 1
   :widths: 5 38 9 28 20

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1
     - The loop bench judged a copy of the amplify network built from bare cap_cmim, without the unit
       address switches and the feedback switch. About 4.9 kohm in series with the 400 fF feedback group at
       ss and -40 C puts a pole near 105 MHz against a 29 MHz crossover, so the margin was overstated.
     - major
     - The loop bench breaks tutsa_mdac itself, built from its netlist with only the OTA's connections
       renamed, with Tian's injection at the outputs and at vcmfb, and takes the worse of D = 0 and D = +3. It
       found 55.1 degrees at ss_cold, -40 C and D = +3 on the first cut. The 0.5 um NMOS switch halves of D2
       and an 830 ohm zero resistor raised it to 70.8 degrees. The extracted array took it to 68.0 degrees,
       and tutsa_fbsw's output pair at twice its width to 72.1 degrees (Amplifier core notes).
     - loop bench (loop_pm, cm_loop_pm at every corner and both temperature ends); fault_swapped_miller,
       judged on amplify_settling (Amplifier core notes)
   * - D2
     - The residue at ss_cold and -40 C was 0.273 % against 0.3 %, largest at the D = +-1 levels, and the
       next-stage load of D5 raised it to 0.271 % with a static, history-dependent error of up to 2.7 mV.
     - major
     - The NMOS halves of every mid-rail switch are 0.5 um long. At 0.13 um a 12 um NMOS measured 155 kohm at
       0.6 V at ss, 1.08 V and -40 C, so the buses and top plates had not reached vin and vcm at the
       sampling edge. The residue at ss_cold fell to 0.039 % at -40 C on the schematic (Stage integration
       notes), and with the array extracted it is 0.073 to 0.094 % at every corner and both temperature
       ends, under the 0.2 % target.
     - residue bench at every corner and both temperature ends, with the array extracted
   * - D3
     - The sub-ADC's thresholds inside the stage were not measured. The +-0.290 V levels resolved codes 6 and
       0, so the outer thresholds sat at least 22.5 mV inside 312.5 mV, which with 3 sigma of comparator
       offset left little of the 62.5 mV redundancy.
     - major
     - A threshold bench finds the six thresholds in the whole stage to 2 mV by successive approximation.
       On the first cut they sat up to 23.2 mV inside at tt, from the ladder's end switches and from the
       strobe's kick, which the 50 ohm inputs and the ladder taps recover from at different speeds. Each
       comparator gate now has its own 2 kohm and 100 fF, and the ladder is 16 x 200 ohm with wider switches.
       The worst error is 3.0 mV at tt, 3.7 mV at ss_cold and 3.6 mV at ff_hot (Sub-ADC notes).
     - own row threshold_budget (worst error plus 3 sigma of comparator offset under 62.5 mV) at 85 C, the
       worse end at every corner in make thresholds (33.9 to 41.5 mV over both ends)
   * - D4
     - addr and cal enter the vdda domain from vddd with no level shift. With vdda at 1.32 V and vddd at
       1.08 V a high address bit leaves the decoders' PMOS partly on.
     - minor
     - No level shifters yet, because the current stays under the limit. pdown at ff_hot gave 3.08 uA with
       vddd at 1.08 V, 1.49 uA with equal supplies and 1.28 uA with vdda at 1.08 V and vddd at 1.32 V
       (`signoff sim` of pdown at ff_hot with --at vddd=1.08, and with --at vdd=1.08 --at vddd=1.32). Level
       shifters are added if a later change raises the first figure toward 5 uA.
     - own row pd_current_low_vddd (pdown at ff_hot with vddd = 1.08 V)
   * - D5
     - stage_bench.inc hung a fixed 0.8 pF on each output, which the phi1e short cleared every cycle, so the
       OTA never met the charge that a real next stage brings back.
     - major
     - Each output drives a next-stage network of kit devices: 0.8 pF cap_cmim behind a sampling switch that
       closes in phi2, driven in phi1 through a second switch to the full-scale residue of the opposite
       sign. The residue levels put +0.5 V after -0.5 V.
     - every stage bench (residue, wake, power, pdown, cosim)
   * - D6
     - Mismatch ran only at tt, while ss and -40 C is the weak case for headroom and the OTA offset.
     - minor
     - A make target (mismatch-ss) runs the five mismatch draws of the residue bench at ss_cold and -40 C.
     - make mismatch-ss, recorded in the Stage integration notes: 0.035 to 0.046 % FS over five draws on
       the schematic, and 0.066 to 0.089 % FS with the array extracted. One extracted draw puts the
       +0.500 V residue at +0.5215 V from a 22 mV output offset, a function error that stays open
       (offset_ss_cold)
   * - D7
     - The schematics were written by a script as grids of devices joined by labels, with the project's own
       MOS symbols.
     - minor
     - The xschem sheets are the sources, edited as schematics, with the kit's MOS symbols, whose wrapper
       computes the junction areas. The writer, its device lists and the own symbols are gone. Every netlist
       matched the old one device by device in nets, model, w, l, ng and m. tutsa_comp, tutsa_ladder, the
       new tutsa_array and tutsa_unit are drawn by function with wires on their signal paths. The redrawn
       unit matched the old netlist device by device, with the PMOS switches' drain and source exchanged,
       before its switches became single fingers for the array. tutsa_ota, tutsa_cmfb, tutsa_fbsw,
       tutsa_bias, tutsa_dacsw, tutsa_clkgen and tutsa_dacdec were then redrawn by function too, and each
       netlist equals the grid's line for line once comments are left out (61, 28, 29, 16, 46, 83 and 116
       devices). The loop and clkgen benches at tt gave the same figures before and after.
     - make netlists, with every leaf sheet drawn by function
   * - D8
     - CI ran 64 minutes against an aim of 30, and this review adds loop, threshold, load and mismatch
       search runs.
     - major
     - The wake run ends 1.03 us after release, the cosim run uses a wake count of 2 and lasts 2.2 us, the
       power-down run is 0.8 us, the rate bench is a make target, the threshold search takes four stage runs,
       the array's switches are single fingers so that its extraction keeps the schematic's device count,
       the array's configuration runs beside the stage's, the model's block runs go beside each residue
       transient, and the planted swapped Miller capacitor is judged on amplify_settling. A leaner unit
       decoder was weighed and not taken. The fresh-clone runs with the array extracted took 65.8 and 58.1
       minutes on hosts of different load, 61.6 minutes once the model and the controller's benches joined,
       and 54.3 minutes after the last three cuts (Simulation rate note).
     - the CI time of the whole sign-off run
   * - E1
     - A fresh clone run from a bare environment (`env -i PATH="$PATH" HOME="$(mktemp -d)" bash -c
       .ci/run`) ended SIGNOFF FAIL, and every stage deck stopped with "too few nodes" at tutsa_dacdec,
       whose card had gained two ports from a wrapped `*.PININFO` comment.
     - blocker
     - The cause was the PDK variable, not HOME. A PDK naming another kit made the kit's xschemrc fail
       part-way and drop the rest of ours, so xschem commented out the top card and a sed range restored
       it. The netlist rule now sets PDK=ihp-sg13g2 for xschem alone, xschem writes the card itself, and
       no line is rewritten (Stage integration notes).
     - tests/test_netlists.py, which netlists every cell from an empty HOME with PWD set, without PDK and
       with a PDK naming no installed kit, and compares each `.subckt` card with its symbol's pins; the
       fresh-clone .ci/run of 98b34c9 from a bare environment, SIGNOFF PASS on both configurations in 57.5
       minutes (Simulation rate note)
   * - E2
     - A coherent full-scale sine at fs x 31/64 through the landed sampling network gave -56.1 dBc of third
       harmonic at tt and -37.6 dBc at ss_cold and -40 C, with 2.8 ns of tracking lag. The unit switches
       alone gave -48.4 dBc there.
     - blocker
     - Every unit's bottom plate and every bus sample vin through bootstrapped NMOS switches (2/0.13 um in
       the unit, 8/0.13 um on a bus), driven by one tutsa_boot a side with a 2.5 pF MOS booster, held off
       under cal and in pd. The bus and unit sampling time constants differ by 46 ps at tt and 69 ps at
       ss_cold and -40 C on the drawn array (Sampling notes). The vin lines run on Metal4 under the vssa
       fill, 0.011 fF of imbalance to the top plates.
     - sampling bench (rows sampling_sfdr and sampling_sndr, 16 conversions at fs x 7/16 at -40 C at every
       corner; in the fresh-clone run of 3a8c049 76.3 and 70.1 dB at tt, 85.0 and 71.0 dB at ss_cold, 90.3
       and 71.1 dB at ff_hot),
       boot bench (rows boot_gate_drive, boot_device_voltage, boot_forward_bias, boot_off), vin_imbalance
       of the array's parasitic bench, and the residue bench with a moving input (`make residue-sine`, run
       once at tt and at ss_cold and -40 C, Sampling notes). `make sampling` with 64 conversions, eight of its
       twelve runs, 75.7 dB SFDR and 70.0 dB SNDR at worst (Sampling notes)
   * - E3
     - The buses' differential coupling to the top plates is 0.864, 0.259, 0.226 and 1.140 fF for gb0 to
       gb3, which the measurement never sees. Counted in the nine spread draws, the configured spread is
       0.955 % of a unit against 0.93 % for the reset grouping.
     - major
     - The spread bench takes each group's size from its bus to the top plates in the extracted array, for
       the reset and for the configured grouping, so spread_ratio_median, inl and the datasheet count the
       bus coupling. The buses run under a vssa Metal5 fill with vssa neighbours, drawn alike on both
       sides: the four buses' coupling agrees within 0.0021 fF, their p and n loads within 0.141 fF, and
       each top plate couples at most 0.0098 fF to any other net (Capacitor array layout notes).
     - spread bench (spread_ratio_median, inl), the array's parasitic bench (rows bus_coupling_spread,
       bus_load_mismatch, top_coupling_other)
   * - E4
     - The array is 147.0 x 289.3 um (42,527 um2) for 2,100 um2 of active MIM.
     - major
     - Each unit's switch tree, address gating and sampling switches lie under its own capacitor pair, in
       a 12.5 x 17.4 um site, inside the dummy ring. The unit's decoder became a two-level switch tree (38
       transistors in place of 54). The array is 13,561 um2 after six recorded attempts, against
       12,000 um2, and that row stays open (Capacitor array layout notes). The dummies carry the units'
       metal but no transistors, because the extraction keeps every shorted dummy and 28 dummy sites would
       add about 750 devices to every stage run.
     - the array's configuration (row array_area, open, with DRC, LVS, and fault_missing_via); loop_pm
       and residue_error at ss_cold and -40 C in the fresh-clone run of 3a8c049, 62.7 degrees and 0.112 %
       against 72.1 degrees and 0.077 % for the first cut. The stage benches take a reduced extraction of
       the array, so fault_small_unit no longer reaches the spread bench and stands open
   * - E5
     - addr and cal drive the unit decoders directly, so with vddd off or low the 32 address inverters sit
       between the rails. One inverter at ff, 85 C and 1.32 V draws 1.9 uA with its input at 0.3 V.
     - major
     - Each unit gates its two address bits with pd (a NOR on vdda, then an inverter), and tutsa_clkgen
       gates cal the same way before it reaches the MDAC and the sub-ADC. In power-down every unit selects
       bus 3 and calg is high.
     - pdown bench with cal and addr on the controller's supply, rows pd_current_low_vddd (1.08 V),
       pd_current_vddd_0v4 and pd_current_vddd_0v at ff_hot (1.07 uA at each, against 11.3 uA with cal
       ungated at 0.4 V)
   * - F1
     - The INL figures remove no straight line, and boot_device_voltage leaves out the bulk, which boot
       lifts 2.03 V above.
     - minor
     - Both are named for what they count.
     - datasheet, Model notes, Sampling notes
