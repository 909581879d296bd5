# Real-number model

model/tutsa_model.sv is the real-number model of the stage. Under cal it gives the measurement conversions
that the controller's search runs on (Controller note). In normal mode it gives the residue judged 45 ns
after phi2 rises, from the sampled input, the sub-ADC code, Vref at the DAC pins and parameters that the
residue bench measures at the corner of its run. The spread bench runs the search on it and takes the INL.

## Normal-mode equations

With C_k the size of group k as the residue sees it (bus 0 feedback, buses 1 to 3 on the DAC), C_T their sum
and C_par the rest of the top-plate capacitance:

```
C_k   = sum of (C_p,u + C_n,u) / 2 over the units on bus k + c_k
d_1   = +1 for codes 4 to 6, -1 for codes 0 to 2, else 0
d_2   = +1 for codes 5 and 6, -1 for codes 0 and 1, else 0
d_3   = +1 for code 6, -1 for code 0, else 0
Q     = C_T vin - Vref (d_1 C_1 + d_2 C_2 + d_3 C_3)
x(v)  = v / A + a2 v^2 + a3 v^3
C_0 v + (C_T + C_par) x(v) = Q
```

c_k is the capacitance that bus k adds to the top plates beyond its units' cap_cmim devices (bus wiring and
bottom-plate coupling). x(v) is the differential input that the amplifier needs to hold the output at v, so
A is the small-signal gain and a2, a3 bend it at swing. The balance is solved by eight fixed-point steps from
the linear answer Q / (C_0 + (C_T + C_par) / A). The d_k are those of tutsa_dacdec, so they add up to the
code less 3.

The output then settles from 0 V, where the phi1e short leaves it, towards v:

```
v'' = wn^2 (v_final - v) - 2 zeta wn v',   |v'| <= slew
```

integrated in steps of 10 ps (semi-implicit Euler) for 45 ns less the delay. The residue is the settled
value plus the output offset. The noise of the measurement path is not added in normal mode.

## Parameters

The residue bench sets every parameter from three block runs of its own, with $SIGNOFF_HEADER and
$SIGNOFF_NETLIST, at the corner and temperature of the run. No figure is carried over from another run.

| Parameter | Block run | How |
|---|---|---|
| unit sizes | the stage deck itself | each cap_cmim's capacitance, read after 2 ps from uic (as for the search) |
| c_0 to c_3, C_par | array (benches/model_blocks.py) | the extracted tutsa_array alone on the grouping of the run, top plates held at vcm. Each bus pair carries 1 V differential at 1 MHz, and the differential top-plate charge is C_k. The plates driven in antiphase with every bus held give the whole top-plate capacitance, and C_par is what the groups leave of it. c_k is C_k less the run's own cap_cmim values |
| A, a2, a3, offset | amplifier | tutsa_ota, tutsa_cmfb and tutsa_bias in the noise bench's amplify network. 1e12 H chokes with a source in series close the loop at DC and set the output from -0.6 to +0.6 V in 50 mV steps, each half swept from 0 V. A least-squares cubic of x against v gives A, a2, a3 and the input offset, which is referred to the output through (C_T + C_par) / C_0 |
| wn, zeta, slew, delay | settle | the network of benches/ota_settle.sp, its last 0.5 V amplify step fitted from the phi2 rise over 50 ns by Nelder-Mead on the same integration as the model |

The amplifier sweep solves its operating points with reltol 1e-7, because x is 10 to 150 uV and the corner's
reltol of 1e-4 leaves errors of that size. The top-plate wiring of tutsa_mdac (20 fF) and the amplifier's
input capacitance are not in C_par. By our estimate they change the gain error at full scale by about 5 %, some 0.04 mV.

The bench prints the parameters as model_gain_db (A), model_gain_swing_db (v / x at 0.5 V), model_fn_mhz,
model_damping, model_slew_v_per_us, model_delay_ns, model_group0_ff to model_group3_ff (C_k),
model_parasitic_ff, model_offset_mv and model_settle_fit_rms_pct, with settle_error45_mv (the settle run at
45 ns) beside model_settle_error45_mv (the fit at 45 ns).

## Agreement with the transistors

The model is fed each judged conversion's sampled input, the code that the stage produced and Vref measured
at the DAC pins at the judging instant. model_error_pct is the largest difference between model and
transistors over the eight levels, with each side's own 0 V conversion removed as the residue figure removes
the offset, in % of the 1.0 V full scale. The row model_agreement holds it to 0.1 %.

| Run | model_error_pct | residue_error_pct | A (dB) | at 0.5 V (dB) | fn (MHz) | zeta | slew (V/us) | C_0 to C_3 (fF) | C_par (fF) |
|---|---|---|---|---|---|---|---|---|---|
| tt, 27 C | 0.0113 | 0.078 | 74.85 | 74.29 | 122.5 | 1.53 | 139.0 | 402.55, 401.95, 401.96, 402.83 | 102.6 |
| ss_cold, 85 C | 0.0091 | 0.090 | 74.07 | 68.56 | 278.6 | 4.22 | 80.5 | 442.04, 441.42, 441.42, 442.24 | 102.6 |
| ff_hot, 85 C | 0.0227 | 0.094 | 70.02 | 69.50 | 410.6 | 3.39 | 149.5 | 363.29, 362.65, 362.65, 363.54 | 102.6 |

Made by `signoff sim signoff/tutsa.toml residue --corner tt --samples 0 --at temp=27`, then `--corner ss_cold
--at temp=85` and `--corner ff_hot --at temp=85`, with the array extracted. The other four points of the
row (tt at -40 and 85 C, ss_cold at -40 C, ff_hot at -40 C) were not run with these commands. The
fresh-clone CI run of commit ec57a1e then ran the row at all six points, with model_error_pct of 0.0097 and
0.0134 % at tt (-40 and 85 C), 0.0117 and 0.0091 % at ss_cold, and 0.0055 and 0.0227 % at ff_hot (datasheet).

- The bus couplings matter. At tt they are 3.1 to 4.0 fF a group (0.8 to 1 % of a group), and groups 0 and 3
  carry about 0.8 fF more than 1 and 2. The tt run's model with c_k set to 0 misses the stage by up to 0.91 mV
  (at -0.290 V, where buses 1 and 2 move and bus 3 stays on vcm), close to the row's 1 mV, against 0.11 mV
  with them.
- Most of what is left of the transistor error is the gain at swing. At tt and +0.5 V the model gives 0.41 mV
  of the 0.53 mV that the stage loses, and its largest miss (0.11 mV) is at that level. The cause of the rest
  was not looked into. The largest miss of the three runs is 0.23 mV, at ff_hot, 85 C and +0.5 V, where the
  stage loses 0.95 mV and the model 0.73 mV, each less its offset.
- At ss_cold and 85 C the gain falls from 74.1 dB at rest to 68.6 dB at 0.5 V, so the model without a2 and a3
  would miss the full-scale levels by about 0.4 mV (0.42 against 0.79 mV of gain error).
- The settling left at 45 ns is microvolts at tt. At ss_cold and 85 C the settle run leaves 0.099 mV and the
  fit 0.046 mV, because the run's slow tail is not two-pole. Both are far inside the row.

The three block runs took 29 s of wall time in the tt run (27 to 29 s in the three runs). They run beside the stage transient, one
at a time, so a run holds at most two ngspice processes, and the stage transient (9 to 11 minutes here, on a
shared machine) sets the run's time. They add about 30 s of CPU on a second core and no wall time while one
is free. Their CPU time is about 13 s for the settle run, 5 s for its fit, 11 s for the array's five
operating points and 2 s for the amplifier sweep.

## Spread bench

benches/spread.py (bench spread) draws one mismatch sample a run. It reads the sixteen differential unit
sizes from a 2 ps transient of the extracted array alone, takes the measurement noise from the noise deck as
the residue bench does, runs the search (tutsa_config, N = 64, 500 trials, 12-bit quantizer, noise seeded
with SIGNOFF_SEED) and prints:

| Figure | Meaning |
|---|---|
| within_40pct | 1 where the configured spread is at most 40 % of the reset grouping's, both from the true sizes |
| ratio_pct | configured over reset spread, % (left out where the draw has no spread) |
| reset_spread_pct, configured_spread_pct | true spreads before and after, % of the mean unit |
| first_spread_codes, measured_spread_codes | the controller's measured spreads before and after, codes of one conversion |
| inl_before_lsb, inl_lsb | INL of the reset and of the configured grouping |
| search_keeps, measurement_noise_uv | |

### INL

An ideal back-end follows the stage and divides by the interstage gain C_T / C_0 of the configured groups,
from the true sizes. What is left of the capacitor mismatch is an error of each code's DAC step,

```
e_D = Vref (D C_0 - d_1 C_1 - d_2 C_2 - d_3 C_3) / C_T,    D = code - 3
```

constant over the code's input range and 0 at code 3. inl_lsb is the largest |e_D| in LSB of 11 bits
(1 V / 2048). No straight line is removed, so the gain error that the mismatch leaves is counted in it.
tests/test_spread.py checks it against hand values for one large unit on bus 0, 1 and 3 and after a swap.

### Results

`signoff sim signoff/tutsa.toml spread --corner tt --samples 9 -j 1`, the nine draws of the row, took 53 s
on one core (about 6 s a draw). It ran on the model's branch, before the leaf sheets were redrawn, so the
draws differ from those of later runs (see the sweep below). The datasheet gives the nine draws of the last
sign-off run.

| Draw | reset_spread_pct | configured_spread_pct | ratio_pct | within_40pct | first / measured codes | inl_before_lsb | inl_lsb |
|---|---|---|---|---|---|---|---|
| 1 | 0.325 | 0.090 | 27.6 | 1 | 1.66 / 0.46 | 0.294 | 0.067 |
| 2 | 0.293 | 0.061 | 21.0 | 1 | 1.35 / 0.27 | 0.533 | 0.072 |
| 3 | 0.259 | 0.117 | 45.1 | 0 | 1.31 / 0.39 | 0.210 | 0.049 |
| 4 | 0.516 | 0.077 | 15.0 | 1 | 2.82 / 0.34 | 0.482 | 0.029 |
| 5 | 0.170 | 0.121 | 71.2 | 0 | 0.76 / 0.39 | 0.177 | 0.088 |
| 6 | 0.264 | 0.029 | 11.0 | 1 | 1.52 / 0.29 | 0.341 | 0.037 |
| 7 | 0.553 | 0.031 | 5.5 | 1 | 2.69 / 0.27 | 0.355 | 0.008 |
| 8 | 0.151 | 0.047 | 31.1 | 1 | 0.72 / 0.22 | 0.262 | 0.050 |
| 9 | 0.160 | 0.093 | 57.9 | 0 | 1.03 / 0.63 | 0.279 | 0.095 |

The mean of within_40pct is 0.67 against the row's 0.5, and the median ratio is 27.6 %. The draws that miss
start from a small reset spread (0.16 to 0.26 %), where the measurement noise of 443 uV rms (1.8 codes a
conversion, 0.23 codes after 64) is a larger share of what there is to gain. The INL falls from 0.18 to 0.53
LSB to 0.008 to 0.095 LSB.

`make spread-seeds` runs the same bench over 101 draws and writes build/sweeps/spread/summary.txt (median ratio,
share within 40 %, failed runs). We ran it at commit ddfcec9 ("Say where the noise deck's operating point
stuck") on two cores, in about 6 minutes.

| Figure | 101 draws |
|---|---|
| runs with figures | 101 |
| median ratio | 20.8 % (quartiles 13.6 and 33.4 %) |
| share within 40 % | 0.81 |
| median reset / configured spread | 0.344 / 0.070 % |
| inl_before_lsb | median 0.30, 20 draws above 0.5, worst 0.86 |
| inl_lsb | median 0.061, worst 0.24 |

Three draws with a small reset spread end above it (ratios of 100 to 129 %).

An earlier sweep on the branch of the model, before the leaf sheets were redrawn and before the fix below,
lost draw 68 in the noise deck, whose operating point did not converge for that draw (timestep too small at
an inner node of xcsn). The spread bench then exited 1 and printed nothing, as it must, and the summary
counted it. A 1e15 ohm shunt on every node of the noise deck now lets it converge, and left the figures of
draw 1 unchanged. The redrawn sheets netlist their devices in another order, so a seed now gives the
amplifier's devices other mismatch values and the measurement noise moves by a few uV. The search is
random, so single draws then end elsewhere (draw 50 went from 0.126 to 0.023 %), while the medians moved
little (21.3 to 20.8 %).

![Spread and INL over the draws](../model_spread.png)

`make plots` draws doc/model_transfer_tt.png from the residue run at tt of a sign-off run and
doc/model_spread.png (spread before and after, INL before and after) from the 101-draw sweep.

![Residue transfer, model and transistors](../model_transfer_tt.png)

## Checks

- tests/test_model.py checks the normal mode against hand values: equal units, a large feedback unit, each DAC
  bus at the codes that move it, the gain at swing through the charge balance, a bus coupling, critically
  damped settling at 45 ns, slewing of a large step, the offset, and a garbled or missing conversions file.
- The same file runs the search at four stage offsets a quarter code apart (0 to 0.18 mV) on a draw with a
  reset spread of 0.59 %, and each ends under 40 % of it.
- tests/test_model_blocks.py checks the array, sweep and settle readers and fits on made-up runs with known
  answers, in both signs, and that missing or garbled runs fail.
- fault_small_unit (tests/faults/small_unit.patch) draws both cap_cmim of unit 5 7.9 um square in the layout
  script. In a scratch copy with the patch, `make all` and `signoff sim signoff/tutsa.toml spread --corner tt
  --samples 9 -j 1` gave within_40pct = 0 in every draw (ratio 82 to 95 %, unit 5 at 94.9 fF), so
  spread_ratio_median fails as it must. The inl row also fails there (2.5 to 8.6 LSB).

## Ports added to tutsa_model

Every new input has a default, so a testbench that instantiates the model with the earlier ports builds
unchanged and sees the measurement path only.

| Port | Dir | Type | Default | Function |
|---|---|---|---|---|
| vin | in | real | 0 | differential input, sampled at the falling clk edge, V |
| code | in | logic [2:0] | 3 | sub-ADC code of that sample |
| group_coupling[4] | in | real | 0 | c_k, F |
| gain_square, gain_cube | in | real | 0 | a2 (1/V), a3 (1/V^2) |
| settle_fn | in | real | 0 | wn / 2 pi, Hz; 0 leaves the output settled |
| settle_damping | in | real | 1 | zeta |
| slew_rate | in | real | 1e12 | V/s |
| settle_delay | in | real | 0 | from the phi2 rise to the start of the step, s |

The normal-mode residue is the model's variable vout, updated on each rising clk edge with cal low and read by
hierarchy (stage.vout). An output port would be a missing pin, which Verilator's -Wall makes an error, in
every testbench built before it. model/tutsa_model_tb.sv takes +conversions=FILE (lines of vin, code, vref)
with the parameters as plusargs (+coupling0_ff to +coupling3_ff, +gain_db, +gain_square, +gain_cube,
+fn_mhz, +damping, +slew_v_per_us, +delay_ns, +offset_mv, +parasitic_ff) and prints vout_N for each line.

## Failures met

- The amplifier sweep first ran from -0.6 V to +0.6 V. Its first operating point did not converge at tt and
  27 C (gmin and source stepping failed at -0.6 V). Each half of the sweep now starts at 0 V and follows its
  own solution outwards.
- With the corner's reltol of 1e-4 the amplifier's input came out non-monotonic (62 uV at 50 mV of output,
  23 uV at 100 mV), because the operating point stops within tens of microvolts. The sweep now uses reltol
  1e-7.
- The array run first drove both sides of each bus in phase, so the p and n charges cancelled and every
  group read -0.3 fF. The n-side sources are now reversed, as the top plates' are.
- The settling fit started from a slew rate that never limited, and the simplex stopped at a lower natural
  frequency that stood in for slewing (43 instead of 60 MHz on a made-up step). It now starts from the
  steepest measured slope, reads the trajectory between integration steps so that the cost moves smoothly
  with the delay, and restarts twice.
- A new output port (vout) broke the search testbench's build with PINMISSING. vout is an internal variable.
- In the first fresh-clone CI run after the merge (commit 6f33be1) the amplifier sweep found no operating point
  at tt, 27 C and -40 C ("timestep too small" at vcm), so those residue runs printed nothing and the spec check
  failed. The redrawn leaf sheets netlist the devices in another order, which changes the path of the
  operating-point search. A node shunt of 1e15 ohm mended 27 C but not -40 C. The sweep now has a 1e13 ohm
  shunt on every node. Against the 1e15 ohm sweeps of eleven runs of the second CI run it moved no point by
  more than 0.1 nV, at inputs of 7 to 150 uV, and it converged at all twelve residue runs of that run.
