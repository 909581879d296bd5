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

## Getting started

```
make
make test
```

The first command netlists the xschem leaf cells (with PDK=ihp-sg13g2 for xschem alone, because the kit's
xschemrc reads that variable), draws the capacitor array with Magic (build/layout/tutsa_array.gds), and builds
the controller's d_cosim library, the model's testbenches and the controller's testbench (Verilator) and reset
test (Icarus). The second runs the unit tests of the project's measurement code and then `signoff run` on each
configuration in signoff/. The machine must carry ngspice, xschem, Magic, Verilator, Icarus Verilog, Yosys,
OpenROAD with the OpenROAD flow scripts in `$FLOW_HOME`, Python 3, the IHP SG13G2 PDK under `$PDK_ROOT` and
the sign-off command `signoff`, which this project needs and does not contain. pytest is installed from PyPI
when it is missing. Only a last line of `SIGNOFF PASS` from `signoff run` is signed off. While anything is
open it ends with `SIGNOFF OPEN`, and signoff/pending lists what is still open.

Runs that no sign-off row needs are make targets, each writing to build/sweeps: `make rate` (the
simulation rate), `make mismatch-ss` (five mismatch draws of the residue at ss_cold and -40 C), `make
thresholds` (the sub-ADC thresholds in the stage at every corner and both temperature ends), `make
crossings` (the blocks' benches at the crossed corners of benches/crossings.toml), `make spread-seeds`
(the spread bench over 101 mismatch draws), `make sampling` (64 conversions of a full-scale sine at
fs x 31/64 and fs x 7/64 at every corner and both temperature ends) and `make residue-sine` (the stage
converting a full-scale sine at fs x 31/64). The stage benches simulate the drawn array from
build/array/tutsa_array_lean.spice, which `make` writes from the array's extraction (Capacitor array
layout note). Their results are recorded in doc/notes. `make plots RUN=...
SWEEP=...` and `make datasheet RUN=...` draw the plots and write doc/datasheet.md from a sign-off run.

## Ports

| Port | Dir | Level | Notes |
|---|---|---|---|
| vinp, vinn | in | CM 0.60 V, 1.0 Vpp differential | |
| vrefp, vrefn | in | 0.85 V, 0.35 V | DAC reference, carries only switched charge |
| vrefp_lad, vrefn_lad | in | 0.85 V, 0.35 V | ladder reference, on its own source |
| vcm | in | 0.60 V | top-plate and output common mode |
| clk | in | 10 MHz, 50 % | high is sample (phi1), low is amplify (phi2) |
| pd | in | CMOS, high is power-down | also goes to tutsa_config |
| cal | in | CMOS | measurement mode, from tutsa_config; gated with pd on the vdda side in tutsa_clkgen |
| addr[31:0] | in | CMOS | unit u on group bus addr[2u+1:2u], from tutsa_config; no level shift, and each unit gates its two bits with pd on the vdda side, so in power-down vddd may be low or off |
| voutp, voutn | out | CM 0.60 V, +-0.50 V differential | residue, judged 45 ns after phi2 rises |
| code[2:0] | out | CMOS | 0 to 6 |
| vdda, vssa | supply | 1.08 to 1.32 V | every analog block |
| vddd, vssd | supply | 1.08 to 1.32 V | tutsa_config only |

## Results

Every figure below comes from the fresh-clone .ci/run of commit 3a8c049 on 2026-12-21, which ran `signoff
run signoff/tutsa.toml` and `signoff run signoff/tutsa_array.toml` from an empty HOME. All 31 rows of the
stage passed, but its verdict was SIGNOFF FAIL, because the build of the planted fault fault_small_unit
failed (below). The array's verdict was SIGNOFF OPEN, with array_area open. The run took 67 minutes on 8
cores (Simulation rate note). "Array extracted" means the capacitor array from its drawn layout, extracted
with capacitance only and reduced for the stage benches (Capacitor array layout note), and every other
block from its schematic with estimated wire loads. doc/datasheet.md gives every row at every corner with
min, typical and max, written by `make datasheet` from the same run.

| Row | Limit | tt (-40 C / 85 C) | ss_cold (-40 C / 85 C) | ff_hot (-40 C / 85 C) | Netlist | Status |
|---|---|---|---|---|---|---|
| function_tt, function (errors) | 0 | 0 (27 C), 0 / 0 | 0 / 0 | 0 / 0 | array extracted | met |
| residue_error (% FS) | 0.3 | 0.119 (27 C), 0.100 / 0.142 | 0.112 / 0.166 | 0.041 / 0.134 | array extracted | met, and under the 0.2 % target everywhere |
| residue_error_mismatch (% FS, five draws at tt) | 0.3 | 0.112 to 0.125 | | | array extracted | met, after the search |
| loop_pm (deg) | 55 | 71.1 / 72.5 | 62.7 / 71.9 | 70.0 / 70.7 | array extracted | met, worse of D = 0 and D = +3; under the plan's 70 degree target at ss_cold and -40 C |
| cm_loop_pm (deg) | 55 | 71.8 / 71.4 | 73.3 / 72.4 | 70.6 / 70.2 | array extracted | met |
| wakeup (us) | 2 | 0.118 | 0.219 | 0.117 | array extracted | met |
| pd_current (uA) | 5 | 0.068 | 0.046 | 1.07 | array extracted | met |
| pd_current_low_vddd, pd_current_vddd_0v4, pd_current_vddd_0v (uA, vddd 1.08, 0.4, 0 V) | 5 | | | 1.071, 1.071, 1.072 (85 C) | array extracted | met, own rows, cal and addr on vddd |
| power (mW) | 2.5 | 1.45 | | | array extracted | met |
| startup (us) | 2 | 0.042 | 0.065 | 0.058 | schematic | met |
| model_agreement (% FS) | 0.1 | 0.067 / 0.085 | 0.075 / 0.083 | 0.009 / 0.063 | model against the extracted stage | met, with less margin than the first cut's 0.023 % |
| spread_ratio_median (share of nine draws within 40 %) | 0.5 | 0.89 | | | model, units and bus coupling from the extracted array | met, median ratio 14.8 % |
| inl (LSB at 11 bits, nine draws) | stretch 0.5 | 0.011 to 0.110 | | | model, bus coupling included | printed, largest code-step error with no straight line removed, from 0.16 to 0.81 before configuration |
| cosim (errors) | 0 | 0 | 0 | 0 | array extracted | met |
| rtl_bench, rtl_reset (failures, unknown outputs) | 0 | 0, 0 | | | RTL | met |
| flow_setup, flow_hold (ns), flow_route | 0 | 8.12, 0.091, 0 violations | | | sg13g2_stdcell | met |
| threshold_budget (mV) | 62.5 | 39.9 (85 C) | 42.0 (85 C) | 39.4 (85 C) | array extracted | met, own row |
| clock_order, subadc_codes (errors) | 0 | 0 / 0 | 0 / 0 | 0 / 0 | schematic | met, own rows |
| amplify_settling (mV at 40 ns) | 1.0 | 0.011 / 0.012 | 0.167 / 0.229 | 0.003 / 0.006 | schematic | met, own row |
| sampling_sfdr (dB, 16 conversions at 7/16 fs) | 72 | 76.3 (-40 C) | 85.0 (-40 C) | 90.3 (-40 C) | array extracted | met, own row |
| sampling_sndr (dB, kT/C included) | 68 | 70.1 (-40 C) | 71.0 (-40 C) | 71.1 (-40 C) | array extracted | met, own row |
| boot_gate_drive (% of vdda) | 85 | 88.3 / 88.0 | 87.1 / 86.9 | 89.1 / 88.5 | schematic | met, own row |
| boot_device_voltage (V) | 1.5 | 1.39 / 1.33 | 1.38 / 1.32 | 1.40 / 1.37 | schematic | met, own row |
| boot_forward_bias (mV) | 200 | 126 / 119 | 129 / 128 | 120 / 115 | schematic | met, own row |
| boot_off (mV) | 10 | 0.13 / 0.15 | 0.16 / 0.17 | 0.12 / 0.13 | schematic | met, own row |
| noise (uV rms at the input, estimate) | stretch | 111 | 94 | 126 | schematic | printed |
| top_parasitic (fF, tutsa_array.toml) | 150 | 98.5 | 98.4 | 98.5 | array extracted | met, own row |
| bus_coupling_spread, bus_load_mismatch (fF) | 0.02, 5 | 0.0020, 0.141 | 0.0021, 0.141 | 0.0020, 0.141 | array extracted | met, own rows |
| top_coupling_other, vin_imbalance (fF) | 0.1, 0.05 | 0.0098, 0.011 | | 0.011 | array extracted | met, own rows |
| array_area (um2) | 12,000 | 13,561 | | | layout | missed, open after six attempts |
| tutsa_array DRC, LVS | 0 errors, match | | | | layout | KLayout deck clean, Magic DRC 0, LVS match |

- The residue errors rose from 0.073 to 0.094 % in the first cut to 0.041 to 0.166 %, and the loop margin at
  ss_cold and -40 C from 72.1 to 62.7 degrees, because each unit now reaches its bus through two switches in
  series (Stage integration notes).
- The nine spread draws go from 0.22 to 0.60 % of a unit before configuration to 0.025 to 0.108 % after,
  both from the group sizes that the stage sees in normal mode, each bus's coupling to the top plates
  included. The units alone give the same median within 0.1 %, because the buses' couplings agree within
  0.004 fF. The 101-draw sweep of `make spread-seeds` was not run again with the bus coupling.
- The flow maps tutsa_config to 4,326 sg13g2_stdcell cells (50,573 um2).
- fault_swapped_miller is caught by amplify_settling, fault_inverted_spread by rtl_bench and missing_via by
  the array's LVS. fault_small_unit is not caught any more: the stage benches take the reduced netlist, and
  `signoff extract` refuses a layout with one unit drawn 5 % small, so the fault's build stops before the
  spread bench. It stands in signoff/pending.
- The run took 67 minutes, against the 60-minute aim. The cosim bench started 27 minutes into the spec
  check and took 36 (Simulation rate note).
- Open items in signoff/pending: offset_ss_cold (one of five mismatch draws at ss_cold and -40 C puts the
  +0.500 V residue at +0.5215 V, Stage integration notes), array_area and fault_small_unit.

Residue at tt, 27 C, 1.2 V, from the fresh-clone run of ec57a1e (first cut, before the sampling change;
residue bench with the array extracted, configured by the search, input read 1 ns before the sampling edge,
judged 45 ns after the rise of phi2, offset -0.070 mV removed, Vref 0.500 V at the DAC pins, ladder current
159 uA):

| Input (V) | Code | Residue (V) | Error (mV) |
|---|---|---|---|
| +0.030 | 3 | +0.11972 | -0.21 |
| -0.030 | 3 | -0.11996 | +0.11 |
| +0.160 | 4 | +0.14013 | +0.20 |
| -0.160 | 2 | -0.14042 | -0.35 |
| +0.290 | 5 | +0.16055 | +0.62 |
| -0.290 | 1 | -0.16085 | -0.78 |
| -0.500 | 0 | -0.49971 | +0.36 |
| +0.500 | 6 | +0.49941 | -0.53 |
| +0.510 (over range) | 6 | +0.53934 | judged on its code |

![Residue at tt](doc/residue_tt.png)

![Residue transfer, model and transistors](doc/model_transfer_tt.png)

The plots are drawn by `make plots` from the residue bench of a sign-off run; the ones above are from the
fresh-clone run of ec57a1e, before the sampling change, and were not drawn again.

## Layout

![Capacitor array](doc/tutsa_array.png)

The capacitor array (tutsa_array) is drawn by one Magic script, layout/tutsa_array.tcl. The sixteen unit
pairs sit in a 4 x 8 common-centroid grid with the p and n caps in a checkerboard, each unit where the reset
grouping puts it, inside a ring of dummy sites. Each unit's switch tree, address gating and sampling
switches sit under its own cap pair, where the MIM's Metal5 bottom plate shields them. The buses, input and
boot lines run on Metal4 under a vssa Metal5 fill, and the top plates are joined on TopMetal2 over a vssa
TopMetal1 sheet. The array is 138.1 x 98.2 um (13,561 um2, against the plan's 12,000 um2, an open row). `make doc/tutsa_array.png` renders the picture from the
GDS, which is built and never committed (Capacitor array layout note).

The list of open items, signoff/pending, is printed by `make test` before the sign-off run. The design review of the architecture and of the first cut (R1 to R10, C1,
C2, D1 to D8), and the notes on each design failure met so far, with its cause and fix, are in doc/.

## Layout of the repository

| Folder | Holds |
|---|---|
| xschem/ | leaf schematics and symbols, edited in xschem with the kit's device symbols |
| spice/ | tutsa_mdac, tutsa_subadc, tutsa_stage |
| benches/ | ngspice decks, the command benches (residue, threshold, spread, sampling, rtl, flow) with their measurement code, the reset grouping (grouping.py, which writes reset_grouping.inc), the array netlist reduction for the stage benches, and the configurations of the make targets (sweeps.toml, crossings.toml) |
| rtl/ | tutsa_config, its d_cosim wrapper, its self-checking testbench and its reset test |
| model/ | the real-number model, its testbenches and the spread sweep's summary |
| flow/ | the OpenROAD flow's configuration, constraints and report script for tutsa_config |
| layout/ | the Magic script that draws the capacitor array |
| tools/ | the plots, the layout picture and the datasheet writer, which read results only |
| signoff/ | the stage's and the array's configurations, the copied limits and the list of open items |
| doc/ | datasheet, design review, simulation rate and design notes, plots |
| tests/ | unit tests of the measurement code, the model and the benches' parsers, cases/ and faults/ (planted test bugs) |
