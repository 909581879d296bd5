# Capacitor array layout

The array is drawn by one Magic script, layout/tutsa_array.tcl, which `make layout` runs in batch to
write build/layout/tutsa_array.gds. The script generates each kit device once through Magic's sg13g2
generators (cap_cmim, sg13_lv_nmos, sg13_lv_pmos), draws one unit tile, and places the tile sixteen
times with its caps, a ring of dummy caps, the top-plate tracks, the vssa shields and the bus trunks.
`make doc/tutsa_array.png` renders the picture below from the GDS.

![Array layout](../tutsa_array.png)

## Floorplan

The active caps form a 4 x 8 grid at a pitch of 12.8 um across and 56 um down. Unit u = 4r + c sits in
row r = u / 4 and in the column pair 2c, 2c + 1. Its p cap is on the left of the pair in even rows and
on the right in odd rows, so the p and n caps form a checkerboard and both sides' centroids of the reset
grouping fall at the array centre. A ring of 28 dummy cap_cmim of the same size and pitch surrounds the
grid, with both plates on vssa.

| Row | Column 0 | 1 | 2 | 3 | 4 | 5 | 6 | 7 |
|---|---|---|---|---|---|---|---|---|
| 0 | u0 p | u0 n | u1 p | u1 n | u2 p | u2 n | u3 p | u3 n |
| 1 | u4 n | u4 p | u5 n | u5 p | u6 n | u6 p | u7 n | u7 p |
| 2 | u8 p | u8 n | u9 p | u9 n | u10 p | u10 n | u11 p | u11 n |
| 3 | u12 n | u12 p | u13 n | u13 p | u14 n | u14 p | u15 n | u15 p |

Each unit's tile (25.6 x 45.7 um) sits in the channel under its own cap pair, mirrored in odd rows so
that the p switches are always under the p cap. It is laid out by function, in bands from the bottom:

| Band | Contents |
|---|---|
| logic rows | the two address inverters, then per select line the NOR2 (two columns) and its inverter, nmos under pmos, with a vssa tap rail below and a vdda tap rail above |
| Metal3 lines | a0, a0b, a1, a1b, then sel0 to sel3 and selb0 to selb3 |
| Metal4 lines | the eight address lines of the row, drawn by the top cell; a0 and a1 rise to them on Metal2 pins |
| switch rows | a vssa tap rail, the bottom-plate straps, then the four p switches (left half) and four n switches (right half), each a single-finger nmos under a single-finger pmos, the pmos in one nwell with a vdda tap rail |
| Metal4 lines | gb0p to gb3p and gb0n to gb3n, through every tile of the row |
| drops | one Metal3 drop per cap up to a Metal3 to Metal5 stack on the cap's bottom-plate tab |

Every switch is one finger of the schematic's full width, generated with nf 1 (nmos 4/0.5 um, pmos
8/0.13 um) and standing upright in a 3.2 um slot. Magic extracts each finger as its own device, so a
single finger keeps the extracted array at the schematic's 704 MOS. The nmos and pmos sources share the
slot's centre line and one Metal2 riser to the group bus. The nmos drain is on the right and drops
straight to the strap, and the pmos drain is on the left and passes beside the nmos. The gate taps keep
the columns that the select band was laid out for.

## Top plates and shields

Every p cap reaches up to a TopMetal1 track at the bottom of the channel above it, and every n cap
reaches down to a TopMetal1 track at the top of the channel below it. The p tracks end on a spine on the
left and the n tracks on a spine on the right, so the two nets never cross on TopMetal1. A vssa
TopMetal1 line runs along the middle of every channel between the n track and the p track, tied to the
Metal5 sheet below by TopVia1.

The vssa Metal5 sheet of each channel covers the tile's buses (the address, select and group bus
lines) but not the tracks. It is split by a 1 um gap over the pmos switches into parts 18.5 and
13.6 um tall, because Metal5 over 30 um wide needs slits (Slt.c in the kit deck). The p track runs over the static logic rows, and the n track runs above the
group buses, where each bottom-plate drop gets its own small vssa patch under the track. Where the
group buses leave the array under a spine, a tongue of the sheet shields them. The group buses never
run under a cap.

## Ports

| Port | Layer | Place |
|---|---|---|
| addr0 to addr31 | Metal4 | left ends of the address lines, eight per tile row |
| topp | TopMetal1 | left spine |
| topn | TopMetal1 | right spine |
| gb0p to gb3p | Metal3 | left trunks, bottom end |
| gb0n to gb3n | Metal3 | right trunks, bottom end |
| vdda | Metal2 | left trunk, bottom end |
| vssa | Metal5 | left frame, bottom end |

## Checks

All figures are from the extracted layout of the script as committed.

| Check | Command | Result |
|---|---|---|
| Magic DRC | `make layout` (prints magic_drc_errors) | 0, also 0 on the GDS read back, hierarchical and flattened |
| KLayout DRC (kit deck) | `signoff run signoff/tutsa_array.toml --only drc,lvs,pex,spec` | no violation (density and antenna rules not run) |
| LVS | same run | 736 devices and 44 ports match (704 MOS, 32 cap_cmim; the 28 shorted dummies are dropped) |
| device count | `signoff extract signoff/tutsa_array.toml tutsa_array`, then count in build/extracted/tutsa_array.spice | 704 MOS (1216 with the earlier multi-finger switches) and 60 cap_cmim, of which 32 are units and 28 are dummies with both plates on vssa |
| pex | same run | 3842 fF of wiring capacitance, no resistors |
| top_parasitic | `signoff sim signoff/tutsa_array.toml parasitic --corner tt,ss_cold,ff_hot` | p 114.1 fF, n 119.0 fF at each of the three corners (limit 150) |
| planted fault | `signoff run signoff/tutsa_array.toml --only faults` | tests/faults/missing_via.patch fails LVS as intended (301 nets in the layout, 300 in the schematic) |

The area is 147.0 x 289.3 um (42,527 um2). `signoff extract signoff/tutsa_array.toml tutsa_array`
writes build/extracted/tutsa_array.spice, capacitance only. From it, the capacitance on each top plate
other than the units:

| To | topp (fF) | topn (fF) |
|---|---|---|
| vssa | 59.8 | 70.6 |
| own side's bottom plates, beyond the cap_cmim model | 12.1 | 13.6 |
| other side's bottom plates | 1.2 | 1.6 |
| group buses | 1.5 | 3.6 |
| vdda, address lines and decoder nets | 10.2 | 0.2 |
| the other top plate | 14.7 | 14.7 |
| total | 99.4 | 104.3 |

The parasitic bench drives the two top plates in antiphase, as the amplifier's differential error moves
them, so the 14.7 fF between them counts twice and each side sees the rest of its own column plus
29.4 fF (114.1 fF on the p side and 119.0 fF on the n side). Most of that coupling is between neighbouring caps of the checkerboard, 5.1 um apart.
Against the multi-finger layout each side gained about 2.4 fF, nearly all of it to vssa, and the spines
are 21 um longer.

Each unit's capacitance can be read by its cap_cmim device in the extracted netlist. Magic numbers the
devices, and the numbers hold as long as the layout does not change. The bottom-plate net names are
stable.

| Unit | p cap (topp to) | n cap (topn to) |
|---|---|---|
| 0 | X263 xu0_botp | X437 xu0_botn |
| 1 | X475 xu1_botp | X669 xu1_botn |
| 2 | X336 xu2_botp | X280 xu2_botn |
| 3 | X587 xu3_botp | X530 xu3_botn |
| 4 | X726 xu4_botp | X397 xu4_botn |
| 5 | X199 xu5_botp | X66 xu5_botn |
| 6 | X200 xu6_botp | X401 xu6_botn |
| 7 | X449 xu7_botp | X657 xu7_botn |
| 8 | X276 xu8_botp | X626 xu8_botn |
| 9 | X722 xu9_botp | X81 xu9_botn |
| 10 | X284 xu10_botp | X82 xu10_botn |
| 11 | X533 xu11_botp | X317 xu11_botn |
| 12 | X510 xu12_botp | X166 xu12_botn |
| 13 | X740 xu13_botp | X620 xu13_botn |
| 14 | X741 xu14_botp | X168 xu14_botn |
| 15 | X209 xu15_botp | X418 xu15_botn |

## Open points

- The coupling from each top plate to its own bottom plate beyond the cap model is 0.743 to 0.759 fF
  on the p side and 0.805 to 0.864 fF on the n side, so it adds up to 0.06 % of a unit of systematic
  spread between units. The first n cap of each row gets less because the n track starts at its stub.
- The n track passes 2 um under its row's bottom-plate tabs, which couples topn to the p bottom plates
  by 1.6 fF in all (about 0.1 fF a unit) and makes the n side 5 fF heavier than the p side.
- With the amplifier's input pair (40/0.26 um, of the order of 100 fF of gate by hand), the top-plate
  reset switches and the 20 fF of estimated wiring in tutsa_mdac, the whole top plate carries well over
  the plan's 150 fF, so the feedback factor is lower than the plan assumed. The loop and residue benches
  simulate all of it, with this extraction, and their rows are judged on that.

## Failures met

- A cell left on disk by an earlier run was loaded under the new tile, so every logic device was drawn
  twice and DRC reported diffusion and contact spacing errors. The script now saves no .mag and writes
  only the GDS.
- The decoder's select taps and the switches' gate taps came closer than the Metal2 spacing in the
  select band. The select lines were reordered (selb1 below selb0), the logic columns set at a 1.65 um
  pitch from 1.15 um, and the n half of the switches left unmirrored, so that no two taps of different
  nets share a column where their Metal2 overlaps in height.
- Taps of one net 0.34 to 0.45 um apart broke the Via2 spacing. Taps closer than 0.6 um now share one
  via and a Metal2 strap.
- The pmos switches' drain strap sat 0.08 um from the source fingers. The pmos row was moved up.
- The ntap strips ended 0.2 um from the tile edge, short of the 0.24 um nwell overlap (NW.e). They now
  stop 0.3 um in.
- The first Metal5 sheet was wider than 30 um (Slt.c in the kit deck). It was narrowed to 26.1 um, and
  it is now split in two.
- The first top-plate routing, with 2 um tracks over a full sheet and the spines on the vssa frame,
  gave 147 fF from each top plate to vssa alone, against the 100 fF that top_parasitic then allowed. The tracks were
  narrowed to 1.64 um, the sheet kept away from them and the frame moved off the spines.
- Fingers extracted as separate devices raised the stage's simulation cost by about 60 %. Magic
  extracts every finger of a multi-finger MOS as its own device, so the array came out with 1216 MOS
  against the schematic's 704. The fix is single-finger switches, in the schematic and in the layout.
  The taller switch rows raised the row pitch from 49 to 56 um, and the vssa sheet of each channel is
  split in two so that neither part needs slits.
- The first parasitic bench drove both top plates in phase, which hides the capacitance between them,
  and gave 89.6 fF on the worse side against a limit of 100 fF for the array's share. The amplifier
  moves the plates in antiphase, so that capacitance counts twice, and the bench now drives them so.
  The array's 119 fF is now held to the plan's 150 fF for the whole top plate.
