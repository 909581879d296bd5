# Sub-ADC and clock generator

The sub-ADC resolves the 3-bit code of the stage with six StrongARM comparators on a 16-segment rsil ladder. A static decoder turns their thermometer bits into the code and into the tri-level controls of the three DAC buses. tutsa_clkgen derives every phase of the stage from clk through transistor delays, so the edge order holds at every corner without an ideal delay.

## Cells

| Cell | Form | Ports, in order |
|---|---|---|
| tutsa_clkgen | xschem leaf | clk pd phi1 phi1b phi1e phi1eb phi2 phi2b strobe strobeb vdda vssa |
| tutsa_comp | xschem leaf | vinp vinn refp refn strobe strobeb q qb vdda vssa |
| tutsa_ladder | xschem leaf | pd t3 t5 t7 t9 t11 t13 vrefp_lad vrefn_lad vdda vssa |
| tutsa_dacdec | xschem leaf | c1 c2 c3 c4 c5 c6 cal code0 code1 code2 sp1 sn1 sz1 sp2 sn2 sz2 sp3 sn3 sz3 vdda vssa |
| tutsa_subadc | SPICE | vinp vinn vrefp_lad vrefn_lad strobe strobeb cal pd code0 code1 code2 sp1 sn1 sz1 sp2 sn2 sz2 sp3 sn3 sz3 vdda vssa |

All DAC controls are active high. c1 is the comparator with the lowest threshold (-5Vref/8).

## Clock generator

clk passes a NAND gate with the inverted pd, then a long-channel inverter loaded by a MIM capacitor, which sets t_d. Two cross-coupled gates make the non-overlap:

- phi2 = nor(clk delayed, phi1 delayed by about 1 ns, pd)
- phi1e = clk delayed and not (phi2 delayed by about 1 ns)
- phi1 = phi1e or (phi1e delayed by about 0.5 ns)
- strobe = nor(clk delayed, phi1e, pd)

Each delay is a long-channel inverter (L = 1 um, or 0.6 um for the short one) with a MIM load, followed by a restoring inverter. The feedback is taken from the driven outputs, so each edge waits for the buffered edge that it follows. strobe also takes phi1e from the driven output, so it cannot rise before phi1e has fallen. strobe stays high through phi2 and falls with phi2, so the comparators reset during phi1.

In power-down the NAND stops the clock at the input, and pd holds phi2 and strobe low through their NOR gates. phi1e and phi1 follow low, and every complement goes high.

## Comparator

The StrongARM has two NMOS input pairs on one tail. The left branch takes vinp and refn and the right branch takes vinn and refp, so q is high when (vinp - vinn) > (refp - refn). At the threshold both branches see the same gate voltages, so the threshold does not depend on the curvature of the pairs. The input devices are 6 um by 0.6 um and the regenerative NMOS 2 um by 0.4 um, which were sized from a mismatch run. The regenerating nodes drive two equal inverters, and these set or reset a NOR latch that holds the decision while strobe is low. strobeb is in the port list but the latch does not need it.

Each of the four gates is fed through its own rppd resistor of about 2 kohm (1 um by 7.4 um) and carries its own 100 fF MIM capacitor (8.1 um by 8.1 um) to vssa. When strobe rises, the tail and the drains of the pairs fall and kick every gate. With the local networks the kick lands on four equal capacitors, so at the threshold the gates of vinp and refp (and of vinn and refn) move alike, whatever impedance drives the pins. The networks delay the input seen by the pairs by about 0.2 ns, close to the 0.2 to 0.5 ns from the sampling edge to the strobe.

## Ladder

Sixteen rsil segments of 2 um by 55.2 um (about 200 ohm) run from vrefn_lad to vrefp_lad, so the string takes about 160 uA at tt and 27 C. A PMOS at the top (800 um, gate pd) and an NMOS at the bottom (400 um, gate pdb) open the string in power-down. One switch at each end keeps the taps symmetric about the middle tap, so the switch resistance only scales the thresholds. Against the reference at the ladder pins the scale is 0.3 % low at tt and 0.5 % low at ss_cold (the ladder DC run below).

Each used tap carries a 0.5 pF MIM capacitor, and tutsa_subadc puts 1.5 pF on vinp and on vinn. Note that the 1.5 pF is seen by the source that drives the stage input.

## Decoder

The decoder takes c1 to c6 and cal. For every thermometer code the binary code equals the count of ones:

- code2 = c4
- code1 = c6 or (c2 and not c4)
- code0 = (c1 and not c2) or (c3 and not c4) or (c5 and not c6)

Each bus is one-hot by construction. Bus 1 is P when c4, else N when not c3, else Z. Buses 2 and 3 follow with (c5, c2) and (c6, c1). cal forces P on bus 1 and Z on buses 2 and 3.

The decoder assumes a thermometer code. With a bubble the code can differ from the count of ones and from the net DAC level (17 of the 25 single-bubble inputs disagree, and one gives code 7). The thresholds sit 125 mV apart, so a bubble needs a comparator error far beyond its offset.

## Testbenches

| Bench | Deck | Prints |
|---|---|---|
| clkgen | benches/clkgen.sp | t_d_rise_ns, t_d_fall_ns, nonoverlap_phi2_phi1_ns, nonoverlap_phi1e_phi1_ns, nonoverlap_phi1_phi2_ns, strobe_after_phi1e_ps, edge_order_errors, pd_low_errors, clock_power_uw, pd_current_na |
| subadc | benches/subadc.sp | code_1 to code_10, code_errors, ladder_current_ua, subadc_power_uw, threshold_inner_mv, threshold_outer_mv |
| threshold | benches/threshold.py | the six thresholds in the stage and their errors, comparator offset sigma, threshold_budget_mv |

The clkgen bench drives clk through 50 ohm with 200 ps edges. phi1, phi1b, phi2 and phi2b carry 250 fF of wire load, phi1e and phi1eb 80 fF, and strobe drives six real comparators. The edges are read in the third cycle. edge_order_errors counts every pair of edges, true and complement alike, that comes out of the order of the timing table. pd rises at 290 ns, and pd_low_errors counts the phases that are not at their rail from 300 ns on. clock_power_uw and pd_current_na include the six comparators, which share the supply.

The subadc bench feeds the ladder from 0.85 V and 0.35 V through 10 ohm each, the clock from tutsa_clkgen, and the input through 50 ohm per side. The levels, one a conversion, are 0, +0.030, -0.030, +0.160, -0.160, +0.290, -0.290, +0.500, -0.500 and +0.510 V, with ideal codes 3, 3, 3, 4, 2, 5, 1, 6, 0, 6. Each code is read 95 ns into its period. threshold_inner_mv and threshold_outer_mv are the ladder tap differences t9 - t7 and t13 - t3, not comparator thresholds.

Both benches start from zero (uic) because the operating point diverges at ss_cold.

## Threshold bench

benches/threshold.py finds the six thresholds inside the whole stage (tutsa_stage with the stage bench and the reset grouping, as in the residue bench). It runs short stage transients in sequence. Each run converts one level for every threshold that is still open, from the first clock cycle on, reads each comparator output 10 ns after its sampling edge and stops 10 ns after the last read. The search starts with the ideal threshold of a 0.5 V reference and halves a 32 mV interval around it until the interval is 2 mV wide, so a threshold is found to within 1 mV in four runs. A threshold within 2 mV of an edge of the interval costs one more run to confirm that edge. A threshold outside the interval costs that run and five more over a 64 mV extension, so one up to 80 mV from its ideal is still found in ten runs, and the bench gives up after twelve. Every level is read at the input pins 1 ns before the sampling edge, and the thresholds are judged against Vref/8, 3Vref/8 and 5Vref/8 of the ladder reference at its pins, averaged over the sampling edges. A level read at the pins sits a few uV off the level applied (up to 6 uV at ff_hot), so an interval of up to 2.01 mV counts as finished.

The comparator offset comes from the same command at the same corner. It loads the kit's mismatch section of the low-voltage MOS models (mos_tt_mismatch and so on) with the corner's seed and simulates 16 copies of tutsa_comp, each a separate instance with its own draw. Each copy sits on the outer threshold (refp and refn on the ideal taps 13 and 3), with 50 ohm on its inputs, 500 ohm on its references and 0.25 pF on each, about its share of the sub-ADC's decoupling. A coarse ramp in 10 mV steps and a fine ramp in 1.25 mV steps around each copy's coarse bin give each copy's threshold, and comparator_sigma_mv is the standard deviation of the 16. The fine ramps reach two steps beyond the coarse bin, so a copy that decides differently in the two runs fails the bench.

| Figure | Meaning |
|---|---|
| threshold_m5_mv to threshold_p5_mv | found thresholds, from -5Vref/8 to +5Vref/8 |
| threshold_error_m5_mv to threshold_error_p5_mv | found threshold less its ideal |
| worst_threshold_error_mv | largest magnitude of the six errors |
| comparator_sigma_mv, comparator_mean_error_mv, comparator_draws | offset spread of the outer comparator over the draws, and their mean threshold less 312.5 mV |
| threshold_budget_mv | worst_threshold_error_mv + 3 comparator_sigma_mv, held under the 62.5 mV of redundancy |
| ladder_vref_v, stage_runs, conversions, simulated_us, run_minutes | ladder reference at its pins, and the cost of the search |

The bench exits non-zero when ngspice fails, a sampling edge or comparator output is missing or not at a logic level, a comparator is not monotonic in its input, or a threshold is not found. The sign-off row threshold_budget runs at 85 C at every corner, which `make thresholds` showed to be the worse end everywhere. `make thresholds` runs every corner at -40 C and 85 C into build/sweeps/thresholds.

### Run time

The threshold row was the critical path of the first landing's CI run, so its search was cut from five or six stage runs a corner to four. In the fresh-clone run with the array extracted (commit 0dba442) it then took 25.5 to 25.9 minutes a corner, with the budget at 39.5 to 42.0 mV:

- The first interval is +-16 mV instead of +-32 mV. Every threshold sat within 4.6 mV of its ideal at every corner and both temperature ends (`make thresholds`), and WIDEN still takes a threshold outside the interval. The levels fall on the same 2 mV grid as before.
- The 0 V conversion that opened every run is gone, and each run stops 10 ns after its last read instead of 18 ns.
- An interval of up to 2.01 mV ends the search. Before, the few uV between the level applied and the level read made intervals of 2.0004 mV look unfinished, and a sixth run was spent on them at four of the six corner and temperature pairs.

The first conversion of a run now samples 50 ns after the clock starts. To check it, a scratch script built on stage_deck searched c1 (the outer threshold, the most sensitive to common mode) to 0.25 mV in four runs at 85 C, testing it in each run both as the first conversion and as the third, after a 0 V conversion. Both gave -308.50 to -308.25 mV at ss_cold, and both gave -307.50 to -307.25 mV at ff_hot.

The comparator draws are unchanged, so comparator_sigma_mv is the same. Before and after, at 85 C, schematic:

| Figure | ss_cold before | ss_cold after | ff_hot before | ff_hot after |
|---|---|---|---|---|
| threshold_error_m5_mv | +1.53 | +3.53 | +3.62 | +3.12 |
| threshold_error_m3_mv | +2.12 | +2.12 | +1.87 | +1.87 |
| threshold_error_m1_mv | +0.71 | +0.71 | +1.12 | +0.62 |
| threshold_error_p1_mv | -0.71 | -0.71 | -1.12 | -0.62 |
| threshold_error_p3_mv | -2.12 | -2.12 | -1.87 | -1.87 |
| threshold_error_p5_mv | -3.03 | -3.53 | -3.62 | -3.12 |
| worst_threshold_error_mv | 3.03 | 3.53 | 3.62 | 3.12 |
| comparator_sigma_mv | 12.81 | 12.81 | 12.11 | 12.11 |
| threshold_budget_mv | 41.47 | 41.97 | 39.96 | 39.46 |
| stage_runs, conversions | 6, 37 | 4, 24 | 6, 40 | 4, 24 |
| simulated_us | 3.7 | 2.36 | 4.0 | 2.36 |
| run_minutes | 31.3 | 22.2 | 33.7 | 22.0 |

The before columns are `make thresholds` of 2026-12-20, which ran six corner and temperature pairs at once. The after columns are `signoff sim signoff/tutsa.toml threshold --corner ss_cold,ff_hot --at temp=85 --samples 0 -j 2` on a machine shared with other runs. Each threshold is known to 1 mV before and after. The changes of 0.5 mV are thresholds that the earlier search had narrowed to 1 mV in its sixth run. c1 at ss_cold lies within 0.25 mV of the grid level -308.5 mV, which the earlier run read as high and this one as low, so threshold_error_m5_mv moved by one 2 mV step.

| Run | ss_cold before | ss_cold after | ff_hot before | ff_hot after |
|---|---|---|---|---|
| comparator draws | 1.0 + 1.1 min | 0.9 + 1.4 min | 0.9 + 1.0 min | 1.1 + 1.2 min |
| stage runs, 700 ns before, 590 ns after (min) | 5.4, 5.5, 6.0, 5.2, 5.2 | 4.9, 4.9, 5.1, 5.1 | 5.4, 5.4, 6.0, 5.2, 5.4 | 5.0, 4.9, 5.0, 4.8 |
| sixth stage run | 200 ns, 2.1 min | | 500 ns, 4.5 min | |

Wall time depends on the load of the machine, so the two searches were also run side by side at ss_cold and 85 C, each with one ngspice process. The earlier search ran from a copy of the bench as it stood on main, with the same header and netlist, and the new one through `signoff sim signoff/tutsa.toml threshold --corner ss_cold --at temp=85 --samples 0`. Both gave the same figures as the runs above.

| Run | ss_cold before | ss_cold after |
|---|---|---|
| comparator draws (min) | 1.0 + 1.1 | 1.0 + 1.1 |
| stage runs (min) | 5.7, 6.0, 6.8, 6.3, 6.0, 1.5 | 4.9, 5.2, 5.8, 5.7 |
| run_minutes | 34.4 | 23.7 |

We weighed two more cuts and left them. Running the comparator draws beside the first stage run would save about 2 minutes, but it would put two ngspice processes under one bench, which counts as one job. The draws cannot share a deck with the stage runs, because the kit's mismatch section applies to every device in a deck.

## Results

All figures are from the schematic, with estimated wire loads, through `signoff sim` on a private configuration. The clkgen rows and the subadc rows of this table were run before the comparator gates were isolated and the ladder string was doubled (see Thresholds inside the stage). The clkgen bench has not been run again. The subadc bench on the current cells (`signoff sim signoff/tutsa.toml subadc --corner CORNER --samples 0`) gave the second table.

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| t_d_rise_ns | 1.13 | 1.61 | 0.89 |
| t_d_fall_ns | 1.06 | 1.50 | 0.87 |
| nonoverlap_phi2_phi1_ns | 1.28 | 1.94 | 0.95 |
| nonoverlap_phi1e_phi1_ns | 0.59 | 0.91 | 0.44 |
| nonoverlap_phi1_phi2_ns | 1.08 | 1.58 | 0.82 |
| strobe_after_phi1e_ps | 292 | 483 | 200 |
| edge_order_errors | 0 | 0 | 0 |
| pd_low_errors | 0 | 0 | 0 |
| clock_power_uw | 42.9 | 34.6 | 53.4 |
| pd_current_na | 27 | 17 | 346 |
| code_errors | 0 | 0 | 0 |
| ladder_current_ua | 302 | 329 | 297 |
| subadc_power_uw | 8.8 | 6.4 | 12.5 |
| threshold_inner_mv | 60.5 | 59.3 | 60.8 |
| threshold_outer_mv | 302.3 | 296.7 | 303.9 |

| Figure, current cells | tt -40 C / 85 C | ss_cold -40 C / 85 C | ff_hot -40 C / 85 C |
|---|---|---|---|
| code_errors | 0 / 0 | 0 / 0 | 0 / 0 |
| ladder_current_ua | 199 / 134 | 175 / 118 | 230 / 155 |
| subadc_power_uw | 8.4 / 9.4 | 6.4 / 7.2 | 10.8 / 12.5 |
| threshold_inner_mv | 61.8 / 62.0 | 61.8 / 62.0 | 61.7 / 62.0 |
| threshold_outer_mv | 309.0 / 310.1 | 308.8 / 310.1 | 308.7 / 309.9 |

Other runs on the earlier comparator and ladder, made with scratch decks in build/work/adc:

- Comparator offset over 10 mismatch samples at tt: sigma 6.8 mV, range -12.4 to +10.6 mV (input ramp of 1 mV a strobe against ideal references).
- Decoder at DC over all 128 inputs at tt: every bus one-hot, the code right for every thermometer code, cal overriding as intended.
- Comparator thresholds inside the sub-ADC with the real ladder and the 10 ohm sources, input ramp of 2 mV a strobe (so each figure is good to 2 mV):

| Threshold (mV) | tt | ss_cold | ff_hot |
|---|---|---|---|
| +62.5 | 59.1 | 57.2 | 59.1 |
| +187.5 | 173.1 | 173.2 | 173.1 |
| +312.5 | 297.1 | 295.2 | 297.1 |
| -62.5 | -57.1 | -57.2 | -57.1 |
| -187.5 | -173.1 | -173.2 | -173.1 |
| -312.5 | -295.1 | -295.2 | -297.1 |

- Ladder with pd high at ff_hot: 42 nA from vrefn_lad, 0.8 nA from vrefp_lad and 5 nA from vdda.

The next two tables were made with the earlier search (+-32 mV, a 0 V conversion opening each run), before the cut described under Run time. Thresholds in the stage, from the threshold bench on the current cells (`signoff sim signoff/tutsa.toml threshold --corner CORNER --samples 0`, schematic, each corner at its own temperature, run through copies of the configuration under build/work so that two corners could run side by side):

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| threshold_error_m5_mv | +3.0 | +2.8 | +3.6 |
| threshold_error_m3_mv | +1.8 | +3.7 | +1.9 |
| threshold_error_m1_mv | +0.6 | +0.6 | +0.6 |
| threshold_error_p1_mv | -0.6 | -1.1 | -0.6 |
| threshold_error_p3_mv | -1.8 | -3.2 | -1.9 |
| threshold_error_p5_mv | -3.0 | -2.8 | -3.6 |
| worst_threshold_error_mv | 3.0 | 3.7 | 3.6 |
| comparator_sigma_mv | 11.2 | 8.4 | 12.1 |
| threshold_budget_mv | 36.7 | 28.9 | 40.0 |
| ladder_vref_v | 0.4969 | 0.4965 | 0.4970 |
| stage_runs, conversions | 5, 35 | 6, 38 | 6, 38 |
| simulated_us | 3.5 | 3.8 | 3.8 |
| run_minutes | 28.9 | 31.2 | 30.9 |

Each threshold is good to 1 mV, half the final interval. The run times are wall-clock minutes of one ngspice thread on a machine shared with other runs, including about 2 minutes for the comparator draws.
`make thresholds` (schematic, after the fresh-clone sign-off run of 2026-12-20) gave:

| Corner | Temp (C) | worst_threshold_error_mv | comparator_sigma_mv | threshold_budget_mv | simulated us |
|---|---|---|---|---|---|
| tt | -40 | 4.52 | 10.4 | 35.7 | 3.5 |
| tt | 85 | 2.84 | 12.2 | 39.4 | 3.8 |
| ss_cold | -40 | 2.81 | 10.8 | 35.3 | 3.5 |
| ss_cold | 85 | 3.03 | 12.8 | 41.5 | 3.7 |
| ff_hot | -40 | 4.16 | 9.9 | 34.0 | 4.0 |
| ff_hot | 85 | 3.62 | 12.1 | 40.0 | 4.0 |

The budget is larger at 85 C at every corner, because the comparator offset grows hot, so the row runs at 85 C. The sign-off run before this sweep had taken each corner's own temperature (37.2 mV at tt, 27 C, and 35.3 mV at ss_cold, -40 C, which is not its worse end).

Not run yet: the clkgen bench on the current cells, mismatch of the whole sub-ADC in the stage, release from power-down, and cal = 1 in a transient.

## Design failures met

- A NAND latch hung directly on the StrongARM outputs loaded the two sides by its held state. The comparator showed 24 mV of offset toward its last decision. Two equal inverters now sit between the StrongARM and a NOR latch, and the threshold came within 1 mV at tt, ss_cold and ff_hot.
- Comparators that share a ladder tap kicked it when they strobed, and a comparator that decided early pulled the tap of its neighbour. With bare taps the outer thresholds moved in by up to 57 mV (187.5 mV read as 140 mV and 312.5 mV as 256 mV at tt), and four of ten codes were wrong. A 0.5 pF capacitor on each used tap fixed the codes.
- The first comparator (input devices 2 um by 0.26 um) had an offset sigma of 14.8 mV over 10 samples. Larger input and regenerative devices brought it to 6.8 mV. The larger inputs then kicked vinp and vinn harder than the taps and moved the outer threshold out by 21 mV, so 1.5 pF now sits on each input.
- The operating point of the sub-ADC and of the clkgen bench with six comparators diverges at ss_cold (gmin and source stepping fail and the nodes go to NaN). Both benches start from zero with uic instead.
- .meas results are not vectors in ngspice batch mode, so the expressions in .control failed. The benches measure with meas inside .control and end in quit, so the transient runs once.
- The first clkgen run took 9.5 minutes for 500 ns because .tran 10p caps the step at 10 ps. .tran 100p gave the same edges within 6 ps in 40 s.

### Thresholds inside the stage
- Seen: in the stage at tt the +-0.290 V levels resolved codes 6 and 0. The threshold bench on the earlier cells (`signoff sim signoff/tutsa.toml threshold --corner tt --samples 0`, schematic) found every threshold inside its ideal, by 6.2, 18.7 and 23.2 mV at +-Vref/8, +-3Vref/8 and +-5Vref/8, with a comparator offset sigma of 8.2 mV, so the budget was 47.9 mV of the 62.5 mV of redundancy.
- Cause, first part: the ladder's end switches took 2.1 % of the string at tt and 3.8 % at ss_cold, which moved the outer thresholds in by 6.5 and 11.8 mV. A DC run of the ladder alone at the three corners gave the scale at the outer taps against the reference at the pins as 0.979, 0.962 and 0.984 (tt, ss_cold, ff_hot), 0.995, 0.991 and 0.996 with switches four times wider, and 0.997, 0.995 and 0.998 with the string doubled as well.
- Cause, second part: at the outer thresholds one gate of each pair sits near 0.44 V and hardly conducts, so the comparator compares vinp with refp (and vinn with refn) nearly alone. A common-mode difference between the inputs and the taps then moves the differential threshold by up to twice that difference. The strobe edge kicks all four gates down. The inputs recover through 50 ohm and the taps through a few hundred ohm of ladder, so during the decision the taps sit lower than the inputs. Scratch decks of one comparator with ideal references showed it: with stiff sources on every pin the outer threshold was within 0.5 mV; with 50 ohm on the inputs and 400 ohm on the references (0.25 pF on each) it moved in by 24.5 mV (5.5 mV at the inner threshold); with 50 ohm on all four it was within 0.5 mV again; 10 mV more input common mode moved the outer threshold in by 16.5 mV.
- Fix: each comparator gate has its own 2 kohm rppd and 100 fF MIM, so the kick lands alike on the four gates whatever drives the pins. In the same scratch deck the outer threshold came within 0.5 mV with 2 kohm and 100 fF, 5 kohm and 100 fF, and 2 kohm and 200 fF, and at the inner threshold. A larger tap capacitor (1 pF a comparator) also worked, but 2 pF overshot by 5.5 mV, so that cure depends on the tap impedance and was not taken. The ladder string is doubled to 16 x 200 ohm and its switches are 800 um and 400 um.
- The bench's offset sigma came out at 8.2 mV on the earlier cells and 11.2 mV on the current ones at tt. A paired scratch run settled it: 24 copies of the earlier comparator with the kit's mismatch at tt, once bare and once with the isolation networks added after all 24 instances, so that every copy kept its draw. Each copy moved by the same 26 mV (the kick that the isolation removes), and the sigma was 9.8 and 9.9 mV. The isolation does not add offset; 16 draws give the sigma only to about 20 %.
- Left: about 1 % at the outer and middle thresholds, of which the ladder takes 0.3 to 0.5 %. The rest was not analysed. A common-mode difference that reaches the pins themselves, such as the top-plate and bus-switch edges on vinp and vinn, would still move the thresholds, because the isolation does not change the comparator's sensitivity to it (10 mV of input common mode still moved the outer threshold by 14.5 mV in the scratch deck).

| Attempt | Change | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| 0 | earlier cells | 23.2 mV, budget 47.9 mV | not run | not run |
| 1 | gate isolation, 3.2 kohm ladder, wider switches | 3.0 mV, budget 36.7 mV | 3.7 mV, budget 28.9 mV | 3.6 mV, budget 40.0 mV |

Each figure is worst_threshold_error_mv and threshold_budget_mv of the threshold bench at the corner's own temperature.
