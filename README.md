# TUTSA

TUTSA is the 2.5-bit front-end stage of a 10 MS/s pipelined IF digitizer on IHP SG13G2, built from sg13_lv
devices only for 1.08 to 1.32 V and -40 to 85 C. It samples a 1.0 Vpp differential input, resolves a 3-bit
code with six comparators and delivers a gain-of-4 residue into a 0.8 pF next-stage load. Each of its four
capacitor groups is made of four 100 fF cap_cmim units, and the controller tutsa_config regroups the sixteen
units by a random search so that the group errors cancel. There is no trim and no background calibration.
The grouping is found once, held through power-down and reused unchanged.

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

## Getting started

```
make
make test
```

The first command netlists the xschem leaf cells, draws the capacitor array with Magic
(build/layout/tutsa_array.gds) and builds the controller's d_cosim library and the model's search
testbench (Verilator). The second
runs the unit tests of the project's measurement code and then `signoff run` on each configuration in
signoff/. The machine must carry ngspice, xschem, Magic, Verilator, Python 3, the IHP SG13G2 PDK under
`$PDK_ROOT` and the sign-off command `signoff`, which this project needs and does not contain. pytest is
installed from PyPI when it is missing. Only a last line of `SIGNOFF PASS` from `signoff run` is signed off.
Until every row is met it ends with `SIGNOFF OPEN`, and signoff/pending lists what is still open.

Runs that no sign-off row needs are make targets, each writing to build/sweeps: `make rate` (the
simulation rate), `make mismatch-ss` (five mismatch draws of the residue at ss_cold and -40 C), `make
thresholds` (the sub-ADC thresholds in the stage at every corner and both temperature ends) and `make
crossings` (the blocks' benches at the crossed corners of benches/crossings.toml). Their results are
recorded in doc/notes.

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
| addr[31:0] | in | CMOS | unit u on group bus addr[2u+1:2u], from tutsa_config; no level shift, so with vddd at 1.08 V under a vdda of 1.32 V the power-down current at ff, 85 C rises from 1.49 to 3.08 uA (pdown bench) |
| voutp, voutn | out | CM 0.60 V, +-0.50 V differential | residue, judged 45 ns after phi2 rises |
| code[2:0] | out | CMOS | 0 to 6 |
| vdda, vssa | supply | 1.08 to 1.32 V | every analog block |
| vddd, vssd | supply | 1.08 to 1.32 V | tutsa_config only |

## Results

Every figure below is from the schematic netlists (every block as transistors, estimated wire loads, no
layout), made by the sign-off run `signoff run signoff/tutsa.toml` of a fresh-clone .ci/run on 2026-12-20,
unless the row says otherwise. Nothing is from an extracted layout yet. The only model figures are the
searches that configure each residue run.

| Row | Limit | tt (-40 C / 85 C) | ss_cold (-40 C / 85 C) | ff_hot (-40 C / 85 C) | Status |
|---|---|---|---|---|---|
| function_tt, function (errors) | 0 | 0 (27 C), 0 / 0 | 0 / 0 | 0 / 0 | met |
| residue_error (% FS) | 0.3 | 0.040 (27 C), 0.036 / 0.055 | 0.039 / 0.074 | 0.035 / 0.090 | met; the target of 0.2 % with the array extracted waits for the layout |
| residue_error_mismatch (% FS, five draws at tt) | 0.3 | 0.042 to 0.048 | | | met, after the search |
| loop_pm (deg) | 55 | 77.8 / 78.7 | 70.8 / 78.5 | 76.8 / 77.5 | met, in the real MDAC, worse of D = 0 and D = +3 |
| cm_loop_pm (deg) | 55 | 74.4 / 73.9 | 75.1 / 74.3 | 73.7 / 73.1 | met, as above |
| wakeup (us) | 2 | 0.118 | 0.219 (-40 C) | 0.117 (85 C) | met |
| pd_current (uA) | 5 | 0.070 | 0.047 (-40 C) | 1.51 (85 C) | met |
| pd_current_low_vddd (uA, vddd 1.08 V) | 5 | | | 3.08 (85 C) | met, own row |
| power (mW) | 2.5 | 1.44 | | | met |
| startup (us) | 2 | 0.042 | 0.065 | 0.058 | met |
| cosim (errors) | 0 | 0 (1 keep, 1 drop, wake count 2) | 0 | 0 | met |
| threshold_budget (mV) | 62.5 | 37.2 (27 C) | 35.3 (-40 C) | 40.0 (85 C) | met, own row; `make thresholds` gave 33.9 to 41.5 over both ends, worst at 85 C, where the row now runs |
| clock_order, subadc_codes (errors) | 0 | 0 / 0 | 0 / 0 | 0 / 0 | met, own rows |
| amplify_settling (mV at 40 ns) | 1.0 | 0.011 / 0.012 | 0.167 / 0.229 | 0.003 / 0.006 | met, own row |
| noise (uV rms at the input, estimate) | stretch | 108 | 92 | 124 | printed |
| model_agreement, spread_ratio_median, inl, rtl_bench, rtl_reset, flow_* | | | | | not built, in signoff/pending |

The whole CI run took 62.7 minutes on 8 cores, 2.7 minutes over our aim of 60 (Simulation rate note).

- Against the 0.2 % target, residue_error comes closest at ff_hot and 85 C (0.090 %, 0.110 % under it)
  among the locked corners, and at 85 C with ss transistors and bcs passives (0.148 %, 0.052 % under it)
  among the crossed corners that `make crossings` runs (Corners note). Every other locked figure is at
  most 0.074 %.
- The five mismatch draws reduce the worst spread of the four groups from 0.17 to 0.30 % of a unit to 0.04
  to 0.11 %, from the true differential sizes (the model's search with N = 64, 500 trials and 434 uV rms of
  measurement noise). `make mismatch-ss` gave 0.035 to 0.046 % over the same five draws at ss_cold and
  -40 C (Stage integration notes).
- The loop margin is lowest at ss_cold and -40 C with every DAC bus on the references (70.8 degrees), just
  over the 70 degree target of the settling budget. At ss transistors with bcs passives it is 65.1 degrees
  (Corners note).
- threshold_budget is the worst of the six sub-ADC thresholds in the stage (2.8 to 3.6 mV from ideal) plus
  3 sigma of comparator offset (10.8 to 12.1 mV sigma from 16 draws), against the 62.5 mV of redundancy.
  The sign-off run took each corner at its own temperature. `make thresholds`, run afterwards at both ends,
  found 85 C the worse end at every corner (Sub-ADC notes), so the row now runs at 85 C. That change has
  not had a whole CI run, but the sweep made the same three runs.
- The planted fault fault_swapped_miller (a Miller capacitor on the wrong first-stage output) is caught by
  loop_pm in the same run.
- The noise figure is an estimate: `.noise` of the amplify-phase network referred to the input by the gain
  of 4, plus the noise that each top-plate reset samples on 1.6 pF and its 150 fF parasitic, read through
  the 1.6 pF. ngspice has no periodic noise analysis.

Residue at tt, 27 C, 1.2 V (residue bench, configured by the search, input read 1 ns before the sampling
edge, judged 45 ns after the rise of phi2, offset 0.001 mV removed, Vref 0.500 V at the DAC pins, ladder
current 159 uA):

| Input (V) | Code | Residue (V) | Error (mV) |
|---|---|---|---|
| +0.030 | 3 | +0.11990 | -0.10 |
| -0.030 | 3 | -0.11990 | +0.10 |
| +0.160 | 4 | +0.13991 | -0.09 |
| -0.160 | 2 | -0.13991 | +0.09 |
| +0.290 | 5 | +0.15991 | -0.09 |
| -0.290 | 1 | -0.15991 | +0.09 |
| -0.500 | 0 | -0.49960 | +0.40 |
| +0.500 | 6 | +0.49960 | -0.40 |
| +0.510 (over range) | 6 | +0.53956 | judged on its code |

![Residue at tt](doc/residue_tt.png)

The plot is drawn by `make plots` from the residue bench of a sign-off run; the one above is from the
fresh-clone run named in this section.

The controller synthesises to 3,260 generic Yosys cells with its default parameters (not mapped to
sg13g2_stdcell yet, and not rerun in this change).

What is not built yet, and the rows that it leaves open, is listed in signoff/pending, which `make test`
prints before the sign-off run. The design review of the architecture and of the first cut (R1 to R10, C1,
C2, D1 to D8), and the notes on each design failure met so far, with its cause and fix, are in doc/.

## Layout of the repository

| Folder | Holds |
|---|---|
| xschem/ | leaf schematics and symbols, edited in xschem with the kit's device symbols |
| spice/ | tutsa_mdac, tutsa_subadc, tutsa_stage |
| benches/ | ngspice decks, the command benches (residue, threshold) with their measurement code, and the configurations of the make targets (sweeps.toml, crossings.toml) |
| rtl/ | tutsa_config and its d_cosim wrapper |
| model/ | the model's measurement conversion and the search testbench around tutsa_config, built with Verilator |
| tools/ | the writer of the reset grouping's address ties and the residue plot |
| signoff/ | the configuration, the copied limits and the list of open items |
| doc/ | design review, simulation rate and design notes |
| tests/ | unit tests of the measurement code and the model, cases/ and faults/ (planted test bugs) |
