# Sampling

Every unit's bottom plate and every group bus sample vin through bootstrapped NMOS switches. One
tutsa_boot a side drives the gates of its side's sixteen unit switches (2/0.13 um, in tutsa_unit) and four
bus switches (8/0.13 um in two fingers, in tutsa_fbsw and tutsa_dacsw). While phi1 is high, the gate sits
one booster voltage above vin, so the switches' resistance hardly follows the input. The address switches
between a unit and its bus then carry almost no current while the input moves. The sampling instant is
still the fall of phi1e, which opens the top plates, and the bottom-plate switches open at the fall of
phi1. Under cal and in power-down tutsa_boot holds its output at vssa, and the units take their phi1
levels through the buses and the address switches as before.

## tutsa_boot

| Port | Dir | Notes |
|---|---|---|
| phi1 | in | sampling phase |
| cal, pd | in | either one holds boot at vssa |
| vin | inout | the side's input |
| boot | out | gate line of the side's twenty sampling switches |
| vdda, vssa | supply | |

- The booster is an NMOS in inversion, 40/5 um in four fingers (about 2.5 pF, ten times the gate and
  line load), gate on the top plate and source and drain on the bottom plate. It takes about 200 um2, a
  tenth of a MIM of the same value. The whole cell is not drawn, and its area is estimated at about
  360 um2 a side from its devices.
- In phi2 a PMOS recharges the top plate to vdda and a 12 um NMOS grounds the bottom plate. At the rise of
  phi1 the bottom plate is released by a hold NAND of the enable and a copy delayed by a 2 um long gate,
  about 0.3 to 0.6 ns later, once the input device conducts, so no junction is forward biased at turn-on.
- boot is pulled to vssa in phi2, under cal and in pd through a 6 um cascode over a 1 um device, so the
  pull-down never sees more than the kit's 1.5 V maximum drain-source voltage of sg13_lv.
- A series PMOS opens the precharge in pd, because the booster's thin oxide leaks 0.8 uA a side at ff
  and 85 C.

The kit's maximum drain-source voltage of sg13_lv (1.5 V) is quoted from the kit's model parameter file
on the sheet.

## Benches

| Bench | What it runs | Rows |
|---|---|---|
| boot | tutsa_boot with its twenty switches and the gate line, inputs of 0.35, 0.6 and 0.85 V, three conversions, cal and pd | boot_gate_drive (at least 85 % of vdda), boot_device_voltage (at most 1.5 V), boot_forward_bias (at most 200 mV), boot_off (at most 10 mV) |
| sampling | the sampling path alone from a 50 ohm source: the array, tutsa_fbsw and three tutsa_dacsw, two tutsa_boot, the top-plate switches, the phases from tutsa_clkgen; a coherent full-scale sine; each conversion's charge is read as the top-plate difference late in phi2 with every bus parked on vcm | sampling_sfdr (at least 72 dB), sampling_sndr (at least 68 dB) |

The sampling bench takes SFDR and SNDR from an FFT of the sampled conversions and adds the sampled noise
of the tracking network from .noise to the SNDR, because a transient is noiseless. It takes the larger
of the noise at -40 and 85 C, since the noise is largest hot and the distortion largest cold. In CI it runs
16 coherent conversions at fs x 7/16, whose harmonics fall on distinct bins, at -40 C at each corner. `make
sampling` runs 64 conversions at fs x 31/64 and fs x 7/64 at every corner and both temperature ends. Its
measurement code has tests with a known spectrum, a run with ideal switches as a floor (104 dB SFDR) and
garbled inputs.

## Results

Schematic array, `signoff sim` of the boot bench at the three corners and both ends:

| Corner | Vgs range (V) | Least Vgs / vdda | Worst gate, drain or source voltage (V) | Forward bias (mV) | Turn-on / turn-off (ns) |
|---|---|---|---|---|---|
| tt | 1.056 to 1.084 | 88.0 % | 1.39 | 126 | 1.1 / 0.6 |
| ss_cold | 0.938 to 0.968 | 86.9 % | 1.38 | 129 | 2.0 / 0.85 |
| ff_hot | 1.169 to 1.198 | 88.5 % | 1.40 | 120 | 0.7 / 0.5 |

At ff, 1.32 V and vin at 0.85 V, boot reaches 2.03 V above the grounded bulk of the switches, the booster
and the cascode. The switches and the booster conduct whenever their gate is high, so their oxide sees only
the gate-source voltage, and the cascode's drain junction is reverse-biased. The driver draws 0.07 to
0.13 uA in pd.

Sampling bench, 16 conversions at fs x 7/16, schematic array:

| Run | SFDR (dB) | SNDR with noise (dB) |
|---|---|---|
| tt, -40 C | 74.5 | 69.6 |
| tt, 85 C | 78.3 | 70.5 |
| ss_cold, -40 C | 75.8 | 69.6 |
| ff_hot, -40 C | 83.6 | 72.8 |
| ff_hot, 85 C | 84.5 | 70.8 |

The sampled noise is 75 to 77 uV at -40 C and 95 to 96 uV at 85 C, so the SNDR is set by the noise.

Bus and unit time constants, from the phase lag at 4.84 MHz on the schematic array:

| Run | Bus / its units in the normal network (ps) | Difference (ps) |
|---|---|---|
| tt, -40 C | 64 to 67 / 73 | 9 |
| ss_cold, -40 C | 87 to 92 / 115 | 28 |

The bus switch of 8 um was set by this difference with 100 to 250 fF of estimated bus wiring at tt (4 to
9 ps). Taken apart (a unit alone against a bus alone), the schematic gives 100 against 21 to 25 ps at tt
and 150 against 33 to 38 ps at ss_cold, 117 ps apart, because the schematic has no bus wiring.

On the drawn array, in the fresh-clone run of 3a8c049 (16 conversions at fs x 7/16, -40 C), with the
time constants taken apart (a unit alone against each bus alone):

| Corner | SFDR (dB) | HD3 (dB) | SNDR (dB) | SNDR with noise (dB) | Unit (ps) | Buses (ps) | Difference (ps) |
|---|---|---|---|---|---|---|---|
| tt | 76.3 | -76.3 | 75.9 | 70.1 | 112 | 66 to 76 | 46 |
| ss_cold | 85.0 | -88.2 | 80.2 | 71.0 | 170 | 101 to 116 | 69 |
| ff_hot | 90.3 | -90.3 | 89.8 | 71.1 | 83 | 51 to 58 | 32 |

The difference stays under the plan's 90 ps at every corner. The SFDR is lowest at tt, where the third
harmonic is -76.3 dB.

`make sampling`, 64 conversions on the drawn array at commit eda68cc (the circuit of 3a8c049). Eight of its
twelve runs were made, `signoff sim benches/sweeps.toml sampling_31` at every corner and both ends and
`sampling_7` at tt and ss_cold at -40 C. The four runs at 7/64 fs at 85 C and at ff_hot were not made.

| Run | 31/64 fs: SFDR (dB) | HD3 (dB) | SNDR with noise (dB) | 7/64 fs: SFDR (dB) | SNDR with noise (dB) |
|---|---|---|---|---|---|
| tt, -40 C | 75.7 | -75.7 | 70.0 | 88.6 | 71.3 |
| tt, 85 C | 82.6 | -82.6 | 71.1 | not run | not run |
| ss_cold, -40 C | 81.5 | -81.5 | 70.5 | 96.5 | 71.6 |
| ss_cold, 85 C | 77.3 | -77.3 | 70.3 | not run | not run |
| ff_hot, -40 C | 89.2 | -89.2 | 71.0 | not run | not run |
| ff_hot, 85 C | 91.0 | -91.0 | 71.1 | not run | not run |

Every run made meets the plan's 72 dB SFDR and 68 dB SNDR. The worst is tt at -40 C at 31/64 fs, 75.7 and
70.0 dB.

## Open points

- The margins are small: 4.3 dB on SFDR and 2.1 dB on SNDR at tt and -40 C on the drawn array.
- The turn-off takes 0.85 ns at ss_cold, against phi2 rising 1 ns after phi1 falls.
- The half of a unit's switch tree that it does not select stays on a bus, so every bus carries the tree
  nodes of four other units. This is the same for every grouping of four units a group.

## Failures met

- The cascode pull-down saw 1.64 V drain to source at the fall of phi1, because its middle node fell
  before boot. The cascode is now 6 um against a 1 um pull-down (1.40 V worst; 4 um still gave 1.47 V at
  ff and -40 C).
- A delayed boot pull-down left boot at 2 V with the bottom plate grounded, 1.50 V across two devices and
  0.31 V of forward bias from boot to the top plate. Weak hold pull-ups (0.3 um) now let the bottom plate
  fall over about 0.3 ns, and boot follows the top plate down.
- Releasing the bottom plate with phi1 let it reach -0.11 V at ss. The hold NAND with its delayed enable
  and a 12 um hold device keep it above -0.05 V.
- The precharge PMOS's well sits on the top plate, so its source junction is forward biased by the
  booster's loss to the load, about 0.13 V. This cannot be removed, and the forward-bias row's limit of
  200 mV is where a junction passes only leakage.
- The booster's thin oxide leaked 0.8 uA a side at ff and 85 C in pd. A PMOS now opens the precharge in
  pd.
- The boot and sampling transients failed to find an operating point at tt and -40 C. They start from
  zero with the supplies ramping over 10 ns, as the stage benches do.
- A bus switch sized from an estimate of the bus alone would have been far off, because each bus also
  carries the tree nodes of four units. It was sized from the lag difference in the normal network.
