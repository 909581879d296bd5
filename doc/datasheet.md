<!-- Written by make datasheet (tools/datasheet.py) from tools/datasheet_template.md and a sign-off run. -->
# TUTSA datasheet

TUTSA is the 2.5-bit front-end stage of a 10 MS/s pipelined IF digitizer on IHP SG13G2, built from sg13_lv
devices only for 1.08 to 1.32 V and -40 to 85 C. It samples a 1.0 Vpp differential input on sixteen 100 fF
unit pairs, resolves a 3-bit code with six comparators, and delivers a gain-of-4 residue into a 0.8 pF
next-stage load. The sixteen units form one feedback group and three DAC groups of four. The controller
tutsa_config regroups them by a random search once after power-up, so that the errors of the four groups
cancel, and holds the grouping through power-down. There is no trim and no background calibration.

```
 vinp/vinn ─┬───────────────────────────────────────────────────┐
            │                                                   v
            │   ┌──────────────── tutsa_mdac ─────────────────────────────┐
            │   │ tutsa_array: 16 x tutsa_unit (cap pair, bootstrapped    │
            │   │ sampling switches, static switch tree), gb0..gb3, drawn │
            │   │ 2 x tutsa_boot (gate drivers of the sampling switches)  │
            │   │ tutsa_fbsw (gb0) + 3 x tutsa_dacsw (gb1..gb3)           │──> voutp/voutn (0.8 pF each)
            │   │ top-plate switches, tutsa_ota + tutsa_cmfb              │
            │   └──────────^───────────────^──────────────^──────────────┘
            v              │ bus controls   │ phases       │ bias
   tutsa_subadc: tutsa_ladder + 6 x tutsa_comp + tutsa_dacdec ──> code[2:0]
            ^                          ^
   vrefp_lad/vrefn_lad, vrefp/vrefn, vcm     tutsa_clkgen <── clk, pd      tutsa_bias <── pd
   addr[31:0], cal <── tutsa_config (SystemVerilog, own supply vddd) <── q[11:0] of the bench quantizer
```

In normal operation the stage samples the input on every unit during phi1 (clk high). In phi2 the feedback
group flips around the OTA, and each DAC group connects to vrefp, vrefn or vcm as the sub-ADC code
requires. The residue 4 Vin - (code - 3) Vref is valid 45 ns after phi2 rises. In measurement mode (cal
high) the controller puts one group in feedback and the next on the reference, and reads the bench
quantizer's code of the output, so each conversion measures the difference of two groups.

## Ports

| Port | Dir | Level | Notes |
|---|---|---|---|
| vinp, vinn | in | CM 0.60 V, 1.0 Vpp differential | |
| vrefp, vrefn | in | 0.85 V, 0.35 V | DAC reference, carries only switched charge |
| vrefp_lad, vrefn_lad | in | 0.85 V, 0.35 V | ladder reference, on its own source |
| vcm | in | 0.60 V | top-plate and output common mode |
| clk | in | 10 MHz, 50 % | high is sample (phi1), low is amplify (phi2) |
| pd | in | CMOS, high is power-down | also goes to tutsa_config |
| cal | in | CMOS | measurement mode, from tutsa_config; gated with pd inside the stage |
| addr[31:0] | in | CMOS | unit u on group bus addr[2u+1:2u], from tutsa_config; gated with pd inside the stage |
| voutp, voutn | out | CM 0.60 V, +-0.50 V differential | residue, valid 45 ns after phi2 rises |
| code[2:0] | out | CMOS | 0 to 6 |
| vdda, vssa | supply | 1.08 to 1.32 V | every analog block |
| vddd, vssd | supply | 1.08 to 1.32 V | tutsa_config only |

## Controller parameters

The settings are parameters of tutsa_config, fixed at elaboration. A register port with readback of the
grouping would be later work.

| Parameter | Default | Meaning |
|---|---|---|
| LOG2_COUNT | 6 | N = 2^LOG2_COUNT conversions a group in each measurement |
| REFRESH_PERIOD | 16 | swap trials between measurements of the best grouping, 0 is off |
| TRIAL_LIMIT | 500 | decided trials before done, 12.85 ms at N = 64 |
| WAKE_COUNT | 32 | cycles from the first edge that samples pd low to the next measurement |
| SEED | 16'h1d2b | start value of the 16-bit LFSR, never zero |

## Results

Every table from here on comes from fresh-clone .ci/run of 3a8c049 on 2026-12-21. The result tables are written by `make datasheet` from signoff's
values.csv of that run, and the others from the logs of its benches. Each column for a corner holds the worst value at that corner over its temperature
ends and mismatch draws. Typ is tt at 27 C, or the worse of the two temperature ends where a row runs only
there. A stretch row is printed and gates nothing.

### Whole stage with the array extracted

The capacitor array is simulated from its drawn layout, extracted by Magic with capacitance only. Every
other block is its schematic with estimated wire loads.

| Row | Unit | Limit | tt | ss_cold | ff_hot | Min | Typ | Max | Mark |
|---|---|---|---|---|---|---|---|---|---|
| function_tt |  | <= 0 | 0 |  |  | 0 | 0 | 0 | pass |
| function |  | <= 0 | 0 | 0 | 0 | 0 | 0 | 0 | pass |
| residue_error | % FS | <= 0.3 | 0.142 | 0.166 | 0.134 | 0.0408 | 0.142 | 0.166 | pass |
| residue_error_mismatch | % FS | <= 0.3 | 0.125 |  |  | 0.112 | 0.118 | 0.125 | pass |
| loop_pm | deg | >= 55 | 71.1 | 62.7 | 70 | 62.7 | 71.1 | 72.5 | pass |
| cm_loop_pm | deg | >= 55 | 71.4 | 72.4 | 70.2 | 70.2 | 71.4 | 73.3 | pass |
| wakeup | us | <= 2 | 0.117 | 0.219 | 0.117 | 0.117 | 0.117 | 0.219 | pass |
| pd_current | uA | <= 5 | 0.0675 | 0.0455 | 1.07 | 0.0455 | 0.0675 | 1.07 | pass |
| power | mW | <= 2.5 | 1.45 |  |  | 1.45 | 1.45 | 1.45 | pass |
| cosim |  | <= 0 | 0 | 0 | 0 | 0 | 0 | 0 | pass |
| threshold_budget | mV | <= 62.5 | 39.9 | 42 | 39.4 | 39.4 | 39.9 | 42 | pass |
| pd_current_low_vddd | uA | <= 5 |  |  | 1.07 | 1.07 |  | 1.07 | pass |
| pd_current_vddd_0v | uA | <= 5 |  |  | 1.07 | 1.07 |  | 1.07 | pass |
| pd_current_vddd_0v4 | uA | <= 5 |  |  | 1.07 | 1.07 |  | 1.07 | pass |
| sampling_sfdr | dB | >= 72 | 76.3 | 85 | 90.3 | 76.3 | 76.3 | 90.3 | pass |
| sampling_sndr | dB | >= 68 | 70.1 | 71 | 71.1 | 70.1 | 70.1 | 71.1 | pass |
| top_parasitic | fF | <= 150 | 98.5 | 98.4 | 98.5 | 98.4 | 98.5 | 98.5 | pass |
| bus_coupling_spread | fF | <= 0.02 | 0.00195 | 0.00214 | 0.00194 | 0.00194 | 0.00195 | 0.00214 | pass |
| bus_load_mismatch | fF | <= 5 | 0.141 | 0.141 | 0.141 | 0.141 | 0.141 | 0.141 | pass |
| top_coupling_other | fF | <= 0.1 | 0.00982 | 0.00982 | 0.00982 | 0.00982 | 0.00982 | 0.00982 | pass |
| vin_imbalance | fF | <= 0.05 | 0.0114 | 0.0109 | 0.0114 | 0.0109 | 0.0114 | 0.0114 | pass |
| array_area | um2 | <= 12000 | 13561.4 | 13561.4 | 13561.4 | 13561.4 | 13561.4 | 13561.4 | FAIL |

The sampling bench converts a full-scale sine at 7/16 of the sample rate from a 50 ohm source and reads SFDR
and SNDR from 16 sampled conversions, at -40 C at each corner, where the switches' resistance follows the
input most. The SNDR with kT/C adds the sampled noise from .noise, since a transient is noiseless. Each
figure below is the worst of the bench's runs, with the run that gave it. `make sampling` runs 64
conversions at 31/64 and 7/64 of the sample rate, and the Sampling notes record it.

| Figure | Worst (dB) | Run | tt, 27 C (dB) | Runs |
|---|---|---|---|---|
| SFDR | 76.3 | tt, -40 C |  | 3 |
| SNDR of the transient | 75.9 | tt, -40 C |  | 3 |
| SNDR, kT/C included | 70.1 | tt, -40 C |  | 3 |

### Blocks from their schematics

| Row | Unit | Limit | tt | ss_cold | ff_hot | Min | Typ | Max | Mark |
|---|---|---|---|---|---|---|---|---|---|
| startup | us | <= 2 | 0.0423 | 0.0652 | 0.0575 | 0.0423 | 0.0423 | 0.0652 | pass |
| noise | uV | none | 110.7 | 94.1 | 126.2 | 94.1 | 110.7 | 126.2 | printed |
| clock_order |  | <= 0 | 0 | 0 | 0 | 0 | 0 | 0 | pass |
| subadc_codes |  | <= 0 | 0 | 0 | 0 | 0 | 0 | 0 | pass |
| amplify_settling | mV | <= 1 | 0.0123 | 0.229 | 0.00556 | 0.00347 | 0.0123 | 0.229 | pass |
| boot_gate_drive | % of vdda | >= 85 | 88 | 86.9 | 88.5 | 86.9 | 88 | 89.1 | pass |
| boot_device_voltage | V | <= 1.5 | 1.39 | 1.38 | 1.4 | 1.32 | 1.39 | 1.4 | pass |
| boot_forward_bias | mV | <= 200 | 126.4 | 128.8 | 119.9 | 114.8 | 126.4 | 128.8 | pass |
| boot_off | mV | <= 10 | 0.148 | 0.165 | 0.132 | 0.124 | 0.148 | 0.165 | pass |

### Model

The real-number model (tutsa_model) takes its group capacitances from the extracted array, and its gain
and settling from block runs at the same corner. model_agreement compares it with the extracted stage.

| Row | Unit | Limit | tt | ss_cold | ff_hot | Min | Typ | Max | Mark |
|---|---|---|---|---|---|---|---|---|---|
| spread_ratio_median |  | >= 0.5, mean of 9 | 0.889 |  |  | 0.889 | 0.889 | 0.889 | pass |
| model_agreement | % FS | <= 0.1 | 0.0853 | 0.0831 | 0.0632 | 0.00894 | 0.0853 | 0.0853 | pass |
| inl | LSB | <= 0.5 | 0.11 |  |  | 0.0115 | 0.0334 | 0.11 | printed |

The model's parameters, each from the residue bench's own block runs at that corner and temperature:

| Run | Model error (% FS) | Gain (dB) | Gain at 0.5 V (dB) | fn (MHz) | Damping | Slew (V/us) | Parasitic (fF) |
|---|---|---|---|---|---|---|---|
| ff_hot, -40 C | 0.0089 | 76.7 | 76.5 | 128 | 1.28 | 304 | 87.4 |
| ff_hot, 85 C | 0.0632 | 70.0 | 69.5 | 411 | 3.40 | 150 | 87.4 |
| ss_cold, -40 C | 0.0754 | 76.2 | 75.3 | 77 | 1.40 | 56 | 87.5 |
| ss_cold, 85 C | 0.0831 | 74.1 | 68.6 | 278 | 4.22 | 80 | 87.4 |
| tt, 27 C | 0.0783 | 74.8 | 74.3 | 122 | 1.53 | 146 | 87.4 |
| tt, -40 C | 0.0668 | 76.5 | 76.2 | 116 | 1.50 | 81 | 87.4 |
| tt, 85 C | 0.0853 | 72.4 | 71.4 | 173 | 2.03 | 184300 | 87.4 |

The slew rate is a fitted parameter. Where it lies far above the step's steepest slope (tt at 85 C), the fit
found no slewing in that run's step.

### Controller

| Row | Unit | Limit | tt | ss_cold | ff_hot | Min | Typ | Max | Mark |
|---|---|---|---|---|---|---|---|---|---|
| rtl_bench |  | <= 0 | 0 |  |  | 0 | 0 | 0 | pass |
| rtl_reset |  | <= 0 | 0 |  |  | 0 | 0 | 0 | pass |
| flow_setup | ns | >= 0 | 8.12 |  |  | 8.12 | 8.12 | 8.12 | pass |
| flow_hold | ns | >= 0 | 0.091 |  |  | 0.091 | 0.091 | 0.091 | pass |
| flow_route |  | <= 0 | 0 |  |  | 0 | 0 | 0 | pass |

The flow maps tutsa_config to sg13g2_stdcell and runs the kit's stock OpenROAD flow with a 5 % derate,
timing the slow corner for setup and the fast corner for hold. The controller stays powered through pd, so
its leakage is the retention leakage.

| Figure | Value |
|---|---|
| half-cycle slack, falling-edge sums to addr (ns) | 23.68 |
| slack of q against its falling-edge capture (ns) | 46.12 |
| retention leakage, slow corner (uW) | 3.15 |
| retention leakage, fast corner (uW) | 1.81 |
| standard cells after the flow | 4326 |
| cell area (um2) | 50,573 |

LVS of the controller is not a row, because the stock flow's make lvs fails as installed.

## Configuration

The spread bench draws the kit's mismatch once a run and simulates the extracted array alone on the reset
grouping. It runs the controller's search on the model with 64 conversions a group, 500 trials, the 12-bit
quantizer and measurement noise of the rms that the noise deck gives. The search sees the sixteen unit pairs
only, as the measurement does, because every measurement maps its groups onto the same two buses. In normal
mode each bus's coupling to the top plates stays with its own group, so the array is simulated again on the
configured grouping, and each group's size is taken from its bus to the top plates on both groupings. Spreads
are the largest less the smallest of these four differential group sizes. The INL is that of an ideal 11-bit
back-end behind the stage, with the interstage gain of the groups applied. It is the largest error of a code's
DAC step, with no straight line removed, so it includes the gain error that the mismatch leaves. The figures
of the units alone are given for information.

| Figure | Before | After | View |
|---|---|---|---|
| worst group spread, median of 9 draws (% of a unit) | 0.426 | 0.069 | model, units and bus coupling from the extracted array |
| configured over unconfigured spread, median | | 14.8 % | model |
| draws within 40 % | | 8 of 9 | model |
| largest code-step error at 11 bits (INL with no line removed), median (LSB) | 0.359 | 0.033 | model |
| largest code-step error at 11 bits (INL with no line removed), worst (LSB) | 0.812 | 0.110 | model |
| units alone: worst group spread, median (% of a unit) | 0.426 | 0.070 | model, for information |
| units alone: largest code-step error at 11 bits (INL with no line removed), median (LSB) | 0.360 | 0.033 | model, for information |

The area of the configured array is compared with that of an unconfigured array of the same spread. Because
the spread falls with the square root of the capacitor area, the unconfigured capacitors are the drawn ones
scaled by the square of the median spread ratio. Its switches, address gating, buses and dummies are taken as drawn.
tutsa_boot is counted on the configured side. The controller is given for reference, and no claim is made
about the sum. The unconfigured column and tutsa_boot's area are estimates, and the rest is drawn.

| Part | Configured (um2) | Unconfigured, same spread (um2) | Basis |
|---|---|---|---|
| unit capacitors | 2,100 | 79,905 | configured: the sixteen drawn unit pairs; unconfigured: estimate, scaled by the square of the median spread ratio |
| switches, address gating, buses, dummies and wiring | 11,462 | 11,462 | the drawn array less its unit capacitors, in both |
| tutsa_boot, both sides | 720 | | given, an estimate until tutsa_boot is drawn |
| total | 14,281 | 91,367 | configured: drawn array and tutsa_boot; unconfigured: estimate |
| tutsa_config, for reference | 50,573 | | flow cell area, on vddd, not in the total |

The plot below is of the 101 draws of `make spread-seeds` (model), which the Model notes record.

![Spread and INL over the draws](model_spread.png)

## Power

| Block | tt, -40 C (mW) | tt, 85 C (mW) | Bench |
|---|---|---|---|
| Bias, OTA and CMFB | 1.053 | 1.661 | settle |
| Comparators and decoder | 0.008 | 0.009 | subadc |
| Ladder | 0.099 | 0.067 | subadc |
| Clock generator, lumped loads | 0.024 | 0.024 | subadc |
| Whole stage at 10 MS/s, every pin | 1.450 at 27 C | | power |

The blocks' figures come from their own benches, which run at the two temperature ends and drive lumped
loads, and the whole stage's from the power bench at 27 C. The array's address gating, the bus switches, tutsa_boot and the
reference charge are counted only in the whole stage.

## Noise

The input-referred noise in the table above is an estimate. It is the `.noise` output of the amplify-phase
network referred to the input by the gain of 4, plus the kT/C noise that each top-plate reset samples. ngspice
has no periodic noise analysis, and its devices are silent in a transient.

## Plots

![Residue transfer, model and transistors](model_transfer_tt.png)

![Residue at tt](residue_tt.png)

![Wake-up](wake_ss_cold.png)

![Capacitor array](tutsa_array.png)
