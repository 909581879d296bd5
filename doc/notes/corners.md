# Corners

The locked corners are tt (27 C, 1.2 V), ss_cold (ss, -40 C, 1.08 V, res, cap and hbt wcs) and ff_hot (ff,
85 C, 1.32 V, bcs). The residue, function, loop and threshold rows run at both temperature ends of each as
the configuration says. This note covers the crossings that the specification's ranges also allow, which
we ran once outside the sign-off run, and the crossed supplies of the controller.

## Crossed corners

`make crossings` runs each block's shortest bench at the corners of benches/crossings.toml, each at -40 C
and 85 C: residue for the whole stage, loop and settle for the amplifier, startup for the bias, clkgen for
the clock generator and subadc for the sub-ADC.

| Crossing | Process | Supply (V) | res, cap, hbt |
|---|---|---|---|
| ff_low_supply | ff | 1.08 | bcs |
| ss_high_supply | ss | 1.32 | wcs |
| tt_low_supply | tt | 1.08 | typical |
| tt_high_supply | tt | 1.32 | typical |
| ss_fast_passives | ss | 1.08 | bcs |
| ff_slow_passives | ff | 1.32 | wcs |

Figures of the schematic from `make crossings` at commit "Quantize a tracked and held copy of the residue
in the cosim bench" (the circuits are those of the sign-off run in the README):

| Crossing | Temp (C) | residue_error (% FS) | function | loop_pm (deg) | cm_loop_pm (deg) | settling at 40 ns (mV) | startup (us) | clock_order | subadc_codes |
|---|---|---|---|---|---|---|---|---|---|
| ff_low_supply | -40 | 0.034 | 0 | 75.9 | 73.0 | 0.006 | 0.049 | 0 | 0 |
| ff_low_supply | 85 | 0.128 | 0 | 77.3 | 72.6 | 0.046 | 0.069 | 0 | 0 |
| ss_high_supply | -40 | 0.035 | 0 | 80.0 | 75.8 | 0.052 | 0.057 | 0 | 0 |
| ss_high_supply | 85 | 0.046 | 0 | 80.0 | 75.1 | 0.035 | 0.016 | 0 | 0 |
| tt_low_supply | -40 | 0.035 | 0 | 76.0 | 74.0 | 0.020 | 0.057 | 0 | 0 |
| tt_low_supply | 85 | 0.088 | 0 | 78.6 | 73.5 | 0.094 | 0.063 | 0 | 0 |
| tt_high_supply | -40 | 0.035 | 0 | 78.5 | 74.8 | 0.008 | 0.052 | 0 | 0 |
| tt_high_supply | 85 | 0.055 | 0 | 79.0 | 74.2 | 0.007 | 0.044 | 0 | 0 |
| ss_fast_passives | -40 | 0.039 | 0 | 65.1 | 72.7 | 0.004 | 0.057 | 0 | 0 |
| ss_fast_passives | 85 | 0.148 | 0 | 74.4 | 71.2 | 0.044 | 0.061 | 0 | 0 |
| ff_slow_passives | -40 | 0.032 | 0 | 80.7 | 76.4 | 0.028 | 0.052 | 0 | 0 |
| ff_slow_passives | 85 | 0.068 | 0 | 81.4 | 76.0 | 0.025 | 0.054 | 0 | 0 |

- No block stopped working and no row was missed at any crossing, so no crossing became a row of its own.
- The residue is worst at 85 C with the low supply (0.148 % at ss_fast_passives, 0.128 % at ff_low_supply),
  where the OTA's gain at full swing is lowest. Both are inside the 0.2 % target on the schematic.
- ss transistors with bcs passives give the lowest differential margin, 65.1 degrees at -40 C, under the
  settling budget's 70 degree target and above the 55 degree limit. Its crossover is 41.4 MHz against
  29.4 MHz at ss_cold, because the bcs Miller capacitor is smaller, while the mid-rail switches are as slow
  as at ss_cold. The settling error there is 0.004 mV at 40 ns and the residue 0.039 %, so we left it.
- Not run at the crossings: wake, pdown, power, cosim and threshold, which need the whole stage for 0.8 to
  3.8 us a run.

### With the array extracted

We ran the benches that the array and the wider feedback switches touch again at every crossing, with
the array extracted, at commit 0dba442 (the circuits of the CI run in the README): `signoff sim benches/crossings.toml residue loop clkgen --samples 0
--corner <the six crossings> --at temp=-40,85 -j 8`. startup, settle and subadc simulate blocks that did
not change, so they were not rerun.

| Crossing | Temp (C) | residue_error (% FS) | function | loop_pm (deg) | cm_loop_pm (deg) | clock_order |
|---|---|---|---|---|---|---|
| ff_low_supply | -40 | 0.102 | 0 | 74.7 | 71.2 | 0 |
| ff_low_supply | 85 | 0.148 | 0 | 75.9 | 70.8 | 0 |
| ss_high_supply | -40 | 0.064 | 0 | 78.8 | 73.9 | 0 |
| ss_high_supply | 85 | 0.074 | 0 | 79.0 | 73.3 | 0 |
| tt_low_supply | -40 | 0.086 | 0 | 75.8 | 72.4 | 0 |
| tt_low_supply | 85 | 0.105 | 0 | 77.6 | 72.0 | 0 |
| tt_high_supply | -40 | 0.078 | 0 | 77.0 | 72.7 | 0 |
| tt_high_supply | 85 | 0.071 | 0 | 77.6 | 72.2 | 0 |
| ss_fast_passives | -40 | 0.101 | 0 | 66.7 | 71.1 | 0 |
| ss_fast_passives | 85 | 0.173 | 0 | 74.2 | 69.6 | 0 |
| ff_slow_passives | -40 | 0.069 | 0 | 79.0 | 74.4 | 0 |
| ff_slow_passives | 85 | 0.068 | 0 | 79.8 | 74.1 | 0 |

- Again no row was missed at any crossing.
- The residue is worst at ss_fast_passives and 85 C, 0.173 % against 0.148 % on the schematic, still
  inside the 0.2 % target.
- ss_fast_passives at -40 C keeps the lowest differential margin, 66.7 degrees against 65.1 degrees on
  the schematic, because the wider feedback switches gained back more than the array's parasitic took.

## Crossed controller supply

addr and cal come from tutsa_config on vddd, which may sit anywhere in 1.08 to 1.32 V whatever vdda is.
The pdown bench at ff_hot (85 C) gave:

| vdda (V) | vddd (V) | current_ua | Run |
|---|---|---|---|
| 1.32 | 1.32 | 1.49 | `signoff sim` of pdown at ff_hot |
| 1.32 | 1.08 | 3.08 | the same with `--at vddd=1.08`, now the row pd_current_low_vddd |
| 1.08 | 1.32 | 1.28 | the same with `--at vdd=1.08 --at vddd=1.32` |

With vddd under vdda each high address bit leaves 0.24 V of gate drive on the decoders' PMOS, which
doubles the current but keeps it under 5 uA, so we did not add level shifters. The other way round lowers
it. The first two figures were made on the first cut's switches and again after the sub-ADC's stiffer
ladder (1.51 and 3.08 uA).
