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

Every table from here on comes from @RUN@. The result tables are written by `make datasheet` from signoff's
values.csv of that run, and the others from the logs of its benches. Each column for a corner holds the worst value at that corner over its temperature
ends and mismatch draws. Typ is tt at 27 C, or the worse of the two temperature ends where a row runs only
there. A stretch row is printed and gates nothing.

### Whole stage with the array extracted

The capacitor array is simulated from its drawn layout, extracted by Magic with capacitance only. Every
other block is its schematic with estimated wire loads.

@RESULTS_EXTRACTION@

The sampling bench converts a full-scale sine at 7/16 of the sample rate from a 50 ohm source and reads SFDR
and SNDR from 16 sampled conversions, at -40 C at each corner, where the switches' resistance follows the
input most. The SNDR with kT/C adds the sampled noise from .noise, since a transient is noiseless. Each
figure below is the worst of the bench's runs, with the run that gave it. `make sampling` runs 64
conversions at 31/64 and 7/64 of the sample rate, and the Sampling notes record it.

@SAMPLING@

### Blocks from their schematics

@RESULTS_SCHEMATIC@

### Model

The real-number model (tutsa_model) takes its group capacitances from the extracted array, and its gain
and settling from block runs at the same corner. model_agreement compares it with the extracted stage.

@RESULTS_MODEL@

The model's parameters, each from the residue bench's own block runs at that corner and temperature:

@MODEL@

The slew rate is a fitted parameter. Where it lies far above the step's steepest slope (tt at 85 C), the fit
found no slewing in that run's step.

### Controller

@RESULTS_CONTROLLER@

The flow maps tutsa_config to sg13g2_stdcell and runs the kit's stock OpenROAD flow with a 5 % derate,
timing the slow corner for setup and the fast corner for hold. The controller stays powered through pd, so
its leakage is the retention leakage.

@FLOW@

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

@SPREAD@

The area of the configured array is compared with that of an unconfigured array of the same spread. Because
the spread falls with the square root of the capacitor area, the unconfigured capacitors are the drawn ones
scaled by the square of the median spread ratio. Its switches, address gating, buses and dummies are taken as drawn.
tutsa_boot is counted on the configured side. The controller is given for reference, and no claim is made
about the sum. The unconfigured column and tutsa_boot's area are estimates, and the rest is drawn.

@AREA@

The plot below is of the 101 draws of `make spread-seeds` (model), which the Model notes record.

![Spread and INL over the draws](model_spread.png)

## Power

@POWER@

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
