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
            │   │ 16 x tutsa_unit (cap pair + static 4-way address switch)│
            │   │ group buses gb0..gb3 (p and n)                          │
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

The first command netlists the xschem leaf cells and builds the controller's d_cosim library and the
model's search testbench (Verilator). The second
runs the unit tests of the project's measurement code and then `signoff run` on each configuration in
signoff/. The machine must carry ngspice, xschem, Verilator, Python 3, the IHP SG13G2 PDK under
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
layout), made by `signoff run signoff/tutsa.toml` on 2026-12-20 unless the row says otherwise. Nothing is
from a model or an extracted layout yet.

| Row | Limit | tt | ss_cold (-40 C / 85 C) | ff_hot (-40 C / 85 C) | Status |
|---|---|---|---|---|---|
| function_tt, function (errors) | 0 | 0 | 0 / 0 | 0 / 0 | met |
| residue_error (% FS) | 0.3 | 0.046 (27 C), 0.037 (-40 C), 0.063 (85 C) | 0.273 / 0.080 | 0.039 / 0.079 | met |
| residue_error_mismatch (% FS, five draws at tt) | 0.3 | 0.046 to 0.116 | | | met on the reset grouping, no search yet |
| loop_pm (deg) | 55 | 77.4 / 77.8 | 78.1 / 78.4 | 76.3 / 76.9 | met, on a copy of the amplify network |
| cm_loop_pm (deg) | 55 | 72.3 / 71.7 | 72.8 / 72.3 | 71.6 / 71.1 | met, as above |
| wakeup (us) | 2 | 0.117 | 0.219 (-40 C) | 0.117 (85 C) | met, with the offset taken from the 0 V conversions (Stage integration notes) |
| pd_current (uA) | 5 | 0.065 | 0.026 (-40 C) | 1.49 (85 C) | met |
| power (mW) | 2.5 | 1.51 (vdda 1.36, references 0.15) | | | met |
| startup (us) | 2 | 0.042 | 0.065 | 0.058 | met |
| cosim (errors) | 0 | 0 (1 keep, 1 drop, 8-cycle wake) | 0 (1 keep, 1 drop) | 0 (1 keep, 1 drop) | met |
| noise (uV rms at the input, estimate) | stretch | 108 | 92 | 122 | printed |
| model_agreement, spread_ratio_median, inl, rtl_bench, rtl_reset, flow_* | | | | | not built, in signoff/pending |

The loop rows come from a copy of the amplify-phase network built from kit capacitors, which leaves out
the resistance of the feedback switches. The noise figure is an estimate: `.noise` of the amplify-phase
network referred to the input by the gain of 4, plus 2kT/C of the 1.6 pF sampling capacitors. ngspice has no
periodic noise analysis.

Residue at tt, 27 C, 1.2 V (residue bench, input read 1 ns before the sampling edge, judged 45 ns after
the rise of phi2, offset 0.003 mV removed, Vref 0.500 V at the DAC pins, ladder current 301 uA):

| Input (V) | Code | Residue (V) | Error (mV) |
|---|---|---|---|
| +0.030 | 3 | +0.11990 | -0.10 |
| -0.030 | 3 | -0.11990 | +0.10 |
| +0.160 | 4 | +0.13988 | -0.13 |
| -0.160 | 2 | -0.13988 | +0.12 |
| +0.290 | 6 | -0.33971 | +0.29 |
| -0.290 | 0 | +0.33971 | -0.29 |
| +0.500 | 6 | +0.49954 | -0.46 |
| -0.500 | 0 | -0.49954 | +0.46 |
| +0.510 (over range) | 6 | +0.53950 | judged on its code |

The +-0.290 V levels resolve one code high, because the sub-ADC's outer thresholds sit about 15 mV inside
312.5 mV in the stage. The DAC follows the code it was given, so the residue stays inside +-0.52 V, which the
redundancy of the 2.5-bit stage allows.

![Residue at tt](doc/residue_tt.png)

The plot is drawn by `make plots` from the residue bench of the sign-off run.

The whole-stage simulation rate is 5.5 to 8.2 minutes per microsecond on one thread (Simulation rate note).
The controller synthesises to 3,260 generic Yosys cells with its default parameters (not mapped to
sg13g2_stdcell yet).

What is not built yet, and the rows that it leaves open, is listed in signoff/pending, which `make test`
prints before the sign-off run. The design review of the architecture, with the cases found since, and the
notes on each design failure met so far, with its cause and fix, are in doc/.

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
