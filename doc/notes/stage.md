# Stage integration notes

## Design failures

### Top plates kept part of the previous residue
- Seen: the first whole-stage residue run at tt (`signoff sim build/work/me.toml residue --corner tt`, schematic)
  gave errors of -5 to +14 mV at the output, 1.36 % of full scale, and 5.6 % at -40 C. The error followed the
  change of input from the previous conversion and saturated near 14 mV.
- Cause: the top-plate reset switches (1 um NMOS, 2 um PMOS) pass vcm = 0.6 V, where both devices have little
  overdrive. With 1.7 pF on each summing node their time constant was a large share of phi1e, so the top
  plates were still 4 to 5 mV away from vcm when they were released, and that offset came from the
  previous amplify phase.
- Fix: 8 um NMOS and 16 um PMOS. Their charge injection is signal-independent and common to both sides.
