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
            │   │ tutsa_array: 16 x tutsa_unit (cap pair + static 4-way   │
            │   │ address switch), group buses gb0..gb3, drawn            │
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
| cal | in | CMOS | measurement mode, from tutsa_config |
| addr[31:0] | in | CMOS | unit u on group bus addr[2u+1:2u], from tutsa_config |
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

Every table from here on comes from the fresh-clone .ci/run of commit ec57a1e on 2026-12-20. The result tables are written by `make datasheet` from signoff's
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
| residue_error | % FS | <= 0.3 | 0.0739 | 0.0902 | 0.0942 | 0.0728 | 0.0739 | 0.0942 | pass |
| residue_error_mismatch | % FS | <= 0.3 | 0.0926 |  |  | 0.0798 | 0.0867 | 0.0926 | pass |
| loop_pm | deg | >= 55 | 76.7 | 72.1 | 75 | 72.1 | 76.7 | 78.2 | pass |
| cm_loop_pm | deg | >= 55 | 72.1 | 72.9 | 71 | 71 | 72.1 | 73.7 | pass |
| wakeup | us | <= 2 | 0.117 | 0.219 | 0.117 | 0.117 | 0.117 | 0.219 | pass |
| pd_current | uA | <= 5 | 0.0728 | 0.0469 | 1.51 | 0.0469 | 0.0728 | 1.51 | pass |
| power | mW | <= 2.5 | 1.44 |  |  | 1.44 | 1.44 | 1.44 | pass |
| cosim |  | <= 0 | 0 | 0 | 0 | 0 | 0 | 0 | pass |
| threshold_budget | mV | <= 62.5 | 39.9 | 42 | 39.5 | 39.5 | 39.9 | 42 | pass |
| pd_current_low_vddd | uA | <= 5 |  |  | 3.08 | 3.08 |  | 3.08 | pass |
| top_parasitic | fF | <= 150 | 118.9 | 118.9 | 118.9 | 118.9 | 118.9 | 118.9 | pass |

### Blocks from their schematics

| Row | Unit | Limit | tt | ss_cold | ff_hot | Min | Typ | Max | Mark |
|---|---|---|---|---|---|---|---|---|---|
| startup | us | <= 2 | 0.0423 | 0.0652 | 0.0575 | 0.0423 | 0.0423 | 0.0652 | pass |
| noise | uV | none | 110.7 | 94.1 | 126.2 | 94.1 | 110.7 | 126.2 | printed |
| clock_order |  | <= 0 | 0 | 0 | 0 | 0 | 0 | 0 | pass |
| subadc_codes |  | <= 0 | 0 | 0 | 0 | 0 | 0 | 0 | pass |
| amplify_settling | mV | <= 1 | 0.0123 | 0.229 | 0.00556 | 0.00347 | 0.0123 | 0.229 | pass |

### Model

The real-number model (tutsa_model) takes its group capacitances from the extracted array, and its gain
and settling from block runs at the same corner. model_agreement compares it with the extracted stage.

| Row | Unit | Limit | tt | ss_cold | ff_hot | Min | Typ | Max | Mark |
|---|---|---|---|---|---|---|---|---|---|
| spread_ratio_median |  | >= 0.5, mean of 9 | 0.667 |  |  | 0.667 | 0.667 | 0.667 | pass |
| model_agreement | % FS | <= 0.1 | 0.0134 | 0.0117 | 0.0227 | 0.00546 | 0.0134 | 0.0227 | pass |
| inl | LSB | <= 0.5 | 0.141 |  |  | 0.0148 | 0.0637 | 0.141 | printed |

The model's parameters, each from the residue bench's own block runs at that corner and temperature:

| Run | Model error (% FS) | Gain (dB) | Gain at 0.5 V (dB) | fn (MHz) | Damping | Slew (V/us) | Parasitic (fF) |
|---|---|---|---|---|---|---|---|
| ff_hot, -40 C | 0.0055 | 76.7 | 76.5 | 128 | 1.28 | 304 | 102.6 |
| ff_hot, 85 C | 0.0227 | 70.0 | 69.5 | 411 | 3.40 | 150 | 102.6 |
| ss_cold, -40 C | 0.0117 | 76.2 | 75.3 | 77 | 1.40 | 56 | 102.6 |
| ss_cold, 85 C | 0.0091 | 74.1 | 68.6 | 278 | 4.22 | 80 | 102.6 |
| tt, 27 C | 0.0113 | 74.8 | 74.3 | 122 | 1.53 | 146 | 102.6 |
| tt, -40 C | 0.0097 | 76.5 | 76.2 | 116 | 1.50 | 81 | 102.6 |
| tt, 85 C | 0.0134 | 72.4 | 71.4 | 173 | 2.03 | 184300 | 102.6 |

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

The spread bench draws the kit's mismatch once a run, measures the sixteen unit pairs of the extracted array,
and runs the controller's search on the model with 64 conversions a group, 500 trials, the 12-bit quantizer
and measurement noise of the rms that the noise deck gives. Spreads are the largest less the smallest of
the four true differential group sizes. The INL is that of an ideal 11-bit back-end behind the stage, with
the interstage gain of the groups applied. The area before is the capacitor area that an unconfigured array
would need for the configured spread, because the spread falls with the square root of the area.

| Figure | Before | After | View |
|---|---|---|---|
| worst group spread, median of 9 draws (% of a unit) | 0.264 | 0.077 | model, units from the extracted array |
| configured over unconfigured spread, median | | 32.0 % | model |
| draws within 40 % | | 6 of 9 | model |
| INL at 11 bits, median (LSB) | 0.294 | 0.064 | model |
| INL at 11 bits, worst (LSB) | 0.533 | 0.141 | model |
| capacitor area (um2) | 24,291 | 2,100 | before: scaled from the drawn caps by the square of the spread ratio; after: the sixteen drawn unit pairs |
| area (um2) | 24,291 | 42,527 | before: capacitors alone; after: the drawn array with its switches, decoders and dummies, extraction |

The plot below is of the 101 draws of `make spread-seeds` (model), which the Model notes record.

![Spread and INL over the draws](model_spread.png)

## Power

| Block | tt, -40 C (mW) | tt, 85 C (mW) | Bench |
|---|---|---|---|
| Bias, OTA and CMFB | 1.053 | 1.661 | settle |
| Comparators and decoder | 0.008 | 0.009 | subadc |
| Ladder | 0.099 | 0.067 | subadc |
| Clock generator, lumped loads | 0.024 | 0.024 | subadc |
| Whole stage at 10 MS/s, every pin | 1.442 at 27 C | | power |

The blocks' figures come from their own benches, which run at the two temperature ends and drive lumped
loads, and the whole stage's from the power bench at 27 C. The array's decoders, the bus switches and the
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
