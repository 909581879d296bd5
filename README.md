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

The first command netlists the xschem leaf cells and builds the controller's d_cosim library. The second
runs the unit tests of the project's measurement code and then `signoff run` on each configuration in
signoff/. The machine must carry ngspice, xschem, Verilator, Python 3, the IHP SG13G2 PDK under
`$PDK_ROOT` and the sign-off command `signoff`, which this project needs and does not contain. pytest is
installed from PyPI when it is missing. Only a last line of `SIGNOFF PASS` from `signoff run` is signed off.
Until every row is met it ends with `SIGNOFF OPEN`, and signoff/pending lists what is still open.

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
| voutp, voutn | out | CM 0.60 V, +-0.50 V differential | residue, judged 45 ns after phi2 rises |
| code[2:0] | out | CMOS | 0 to 6 |
| vdda, vssa | supply | 1.08 to 1.32 V | every analog block |
| vddd, vssd | supply | 1.08 to 1.32 V | tutsa_config only |

## Results

RESULTS_TABLE

## Layout of the repository

| Folder | Holds |
|---|---|
| xschem/ | leaf schematics and symbols, drawn by tools/draw_schematic.py from xschem/src/*.cell |
| spice/ | tutsa_mdac, tutsa_subadc, tutsa_stage |
| benches/ | ngspice decks and the residue, wake and cosim measurement scripts |
| rtl/ | tutsa_config and its d_cosim wrapper |
| signoff/ | the configuration, the copied limits and the list of open items |
| doc/ | design review, simulation rate and design notes |
| tests/ | unit tests of the measurement code, and cases/ |
