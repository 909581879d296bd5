# Amplifier core

The residue amplifier is a two-stage fully differential Miller OTA (tutsa_ota) with a switched-capacitor CMFB (tutsa_cmfb), biased from a beta multiplier (tutsa_bias). All three are xschem leaf cells. This note covers the first cut, which is sized and simulated at tt, ss_cold and ff_hot at both temperature ends.

## Cells

| Cell | Ports, in order |
|---|---|
| tutsa_ota | inp inn vcmfb phi1e phi1eb pd outp outn ibias vbcm vdda vssa |
| tutsa_cmfb | outp outn vcm phi1 phi1b phi2 phi2b pd vcmfb vbcm vdda vssa |
| tutsa_bias | pd ibias_ota vdda vssa |

tutsa_bias sources 20 uA into the ibias pin of the OTA. vbcm is produced inside the OTA (a replica of its common-mode sense device) and goes to the CMFB, so tutsa_bias has no vbcm pin. The stage must wire tutsa_ota.vbcm to tutsa_cmfb.vbcm.

## OTA

The first stage is a folded cascode. The NMOS input pair (40/0.26 um, 100 uA each) folds into PMOS sources of 160 uA, with a PMOS cascode up to the first-stage outputs xp and xn and an NMOS cascode and sinks below them. We chose the folded form over a telescopic stage because at ss and 1.08 V the input sits at 0.60 V and the second-stage gate (x) sits near 0.43 V. A telescopic stack needs x above about 0.5 V there, while the folded stage works down to about 0.35 V. The x nodes still move from 0.43 V (ss, 85 C) to 0.75 V (ff, -40 C) with the supply, so the cascode biases (vcp, vcn) come from weak diodes. They were tuned so that every device of the stack keeps its Vds above the model's saturation voltage at tt and at both temperature ends of ss and ff, with the real bias cell. The tightest device is the fold sink at ss, -40 C (118 mV against 112 mV).

The second stage is a PMOS common source (48/0.36 um, 300 uA) with an NMOS sink. The sink gates hang on ibias through 20 kohm of rppd, because their drain-gate capacitance otherwise couples the output common mode onto ibias, whose pole near 20 MHz then moves the tail and the fold sinks as well. Compensation is a 1.26 pF cap_cmim in series with an 830 ohm rppd, which puts the zero in the left half plane near 300 MHz (Margin at ss and -40 C). inp drives the side whose second stage is outp, so outp - outn = +A (inp - inn).

The CMFB cannot drive the first stage directly: vcmfb follows the output common mode, and any first-stage device it moves is followed by the inverting second stage, which gives positive feedback. vcmfb therefore drives a PMOS (MCP) whose current is mirrored by an NMOS diode into half of the fold sinks (M6C, 40 uA of 80 uA). A replica of MCP fed with the nominal 20 uA gives vbcm, the level that the CMFB refresh puts on vcmfb at balance.

In phi1e the outputs and the x nodes are each shorted by a CMOS pair, so no charge stays on the Miller capacitors. Both NMOS halves are 0.5 um long: at 0.6 V and -40 C a minimum-length NMOS hardly conducts (its threshold is about 0.54 V at ss), while the longer device has a threshold near 0.40 V.

In power-down every NMOS gate net goes to vssa and every PMOS gate net (and both x nodes) to vdda. The long-channel NMOS devices of the kit leak tens of nA per um at ff and 85 C, so the bias legs get series switches and the fold sinks and the output sinks get foot switches (2 mV and 5 mV drop when on).

## CMFB

Two 100 fF sense capacitors join outp and outn to vcmfb. Two equal refresh capacitors are charged between vcm and vbcm in phi2 and placed across the sense capacitors in phi1, so the error halves every cycle and the output carries only the sense capacitors during amplify. In power-down vcmfb, both plates of the refresh capacitors and both outputs are pulled to vcm by NMOS switches.

## Bias

The beta multiplier has NMOS devices of 4/2 um (K = 4) and a 9.1 kohm rppd, giving about 10 uA at tt. It runs in weak inversion, so its current rises with temperature and the transconductances of the OTA stay nearly constant. ibias is 21 uA at tt, 13 uA at ss, -40 C and 32 uA at ff, 85 C, where the OTA draws 1.74 mA. A weak long PMOS pulls the start node up, and an NMOS pulls the PMOS gates down until the NMOS gate rises. In power-down the weak pull-up is off, the start node is held low, and a series switch opens the multiplier loop.

## Benches

| Bench (signoff entry) | Deck | minutes | may_fail | Serves |
|---|---|---|---|---|
| loop | benches/loop.sp, post benches/loop_post.py | 10 | none | loop_pm, cm_loop_pm |
| startup | benches/startup.sp | 10 | none | startup |
| ota_settle | benches/ota_settle.sp | 10 | none | no row, design check of the 40 ns budget |

loop breaks the amplify loop of the real MDAC and is described under Loop bench below.

startup ramps three supplies through 1 ohm: one on from the start (the reference), one in 10 ns and one in 10 us. The figure is the later of the two times from the end of a ramp until the multiplier's resistor voltage stays within 2 % of the reference copy's. A ramp counts as 0 when it is already within 2 % before the ramp ends.

ota_settle runs five 10 MHz cycles after power-down release and then a long amplify phase, stepping the DAC units by 83.3 mV per side (0.5 V differential at the output). Top plates are reset by bench CMOS switches. The error is the difference from the output at 995 ns.

## Results

Schematic figures. ota_settle ran at -40 and 85 C at each corner, startup at the corner temperature.

| Corner | Temp (C) | error at 40 ns (mV) | error at 45 ns (mV) | settled step (V) | output CM error (mV) |
|---|---|---|---|---|---|
| tt | -40 | 0.004 | 0.004 | 0.4996 | -14.4 |
| tt | 85 | 0.006 | 0.005 | 0.4994 | 8.2 |
| ss_cold | -40 | 0.048 | 0.012 | 0.4991 | -14.3 |
| ss_cold | 85 | 0.105 | 0.046 | 0.4992 | 10.1 |
| ff_hot | -40 | 0.003 | 0.003 | 0.4996 | -16.2 |
| ff_hot | 85 | 0.005 | 0.004 | 0.4992 | 5.2 |

The settled step falls short of 0.5 V by 0.4 to 0.9 mV. This is the finite gain at full swing (about 68 dB at the worst point if all of it is gain), against the 1.1 mV static budget.

| Corner | startup time_us | fast ramp (us) | slow ramp (us) |
|---|---|---|---|
| tt | 0.042 | 0.042 | 0 |
| ss_cold | 0.065 | 0.065 | 0 |
| ff_hot | 0.058 | 0.058 | 0 |

Checks from scratch decks in build/work/amp (not benches):

- Supply current at tt, 1.2 V: OTA 1.094 mA (1.31 mW), bias 42 uA (0.05 mW).
- Power-down current at ff, 85 C, 1.32 V (transient operating point, outputs and CMFB tied to vcm): OTA 157 nA, bias 23 nA, CMFB 0.2 nA, vcm pin 19 nA.
- Bias wake-up at ss, -40 C, 1.08 V: within 2 % 68 ns after pd falls.
- In ota_settle at ss_cold the first amplify phase after release (170 ns after pd falls) already ends within 0.5 mV of the last one.

## Loop bench

loop opens the amplify loop of tutsa_mdac itself. make builds build/loop/tutsa_mdac_open.spice from spice/tutsa_mdac.spice with sed, renaming only the OTA's own connections: its outputs become ota_outp and ota_outn and its vcmfb pin becomes ota_vcmfb. Everything else is the MDAC as it stands: tutsa_array on the reset grouping (its extraction, as in every stage bench), tutsa_fbsw, three tutsa_dacsw, the top-plate switches, tutsa_cmfb and the wire loads, with tutsa_bias for the bias current and a 0.8 pF cap_cmim load on each output. References, vcm and the inputs come through their 10 ohm and 50 ohm sources, and the phases, bus controls, cal and pd are held at their amplify levels through 100 ohm.

Each break gets Tian's two injections, one run each: a voltage source in series, pointing along the loop (OTA output to network, CMFB to OTA pin), and a current into the downstream node. With A and C the current through the break and the downstream voltage in the current run, and B and D the same in the voltage run, the return ratio is

    T = (AD - BC - A) / (2(BC - AD) + A - D + 1)

whatever the impedances on either side. The differential break takes p minus n of each quantity, with 0.5 injected on each side. The common-mode loop is opened at the vcmfb pin of the OTA, as the earlier copy bench did, so the CMFB sense capacitors see the gate of MCP through the break and the outputs keep every load.

- pm_deg and cm_pm_deg are 180 degrees plus the phase of T at its worst 0 dB crossing, crossover_mhz and cm_crossover_mhz the frequency of that crossing.
- gain_db (at 100 Hz) and ugf_mhz are those of the OTA driving the network. The two differential runs fix the OTA's own gain and output impedance, and the voltage run gives the load. loop_gain_db is T at 100 Hz.
- Every figure is taken at D = 0 (every DAC bus on vcm) and D = +3 (every DAC bus on the references), and printed for each code (pm_d0_deg, pm_d3_deg and so on). D = -3 is the mirror image of D = +3. The row figures are the worse code's margin with its crossover, and the lower gain and unity-gain frequency.

The top plates and vcmfb float in amplify, so 1e12 H chokes set their DC level: the top plates sit at vcm, and vcmfb takes vbcm plus the output common-mode error, the level that the refresh leaves. The differential loop is therefore open at DC, which holds the outputs only because the schematic is symmetric. The bench runs no mismatch samples.

Figures of the first cut (L = 0.13 um NMOS switch halves, 490 ohm zero resistor) from `signoff sim signoff/tutsa.toml loop --corner tt` (then ss_cold and ff_hot), schematic:

| Corner | Temp (C) | pm_deg D=0 / D=+3 | crossover (MHz) | cm_pm_deg | CM crossover (MHz) | gain_db | ugf_mhz |
|---|---|---|---|---|---|---|---|
| tt | -40 | 73.0 / 71.0 | 39.9 | 70.95 | 30.1 | 76.6 | 143 |
| tt | 85 | 74.1 / 74.3 | 41.4 | 70.3 | 29.2 | 72.2 | 149 |
| ss_cold | -40 | 63.8 / 55.1 | 27.2 | 72.2 | 21.0 | 76.1 | 112 |
| ss_cold | 85 | 74.9 / 72.2 | 31.4 | 71.1 | 21.2 | 71.7 | 114 |
| ff_hot | -40 | 72.5 / 73.1 | 53.9 | 70.0 | 40.8 | 76.8 | 191 |
| ff_hot | 85 | 73.1 / 74.2 | 54.4 | 69.5 | 38.5 | 70.0 | 195 |

The crossover is that of the worse code. The common-mode margin differs by 0.2 degree or less between the codes.

Compared with the copy of the network, which left out the switches, the differential margin is 4 to 6 degrees lower everywhere except ss_cold at -40 C, where it is 23 degrees lower. loop_pm holds there by 0.08 degree, and the 70 degree target of the settling budget is missed by 15 degrees. The common-mode margin is 69.5 to 72.2 degrees, under the target by up to 0.5 degree at ff_hot.

### Margin at ss and -40 C

The loss comes from the resistance in series with the 400 fF feedback group. On-resistance of the CMOS pairs at ss, -40 C, 1.08 V (scratch deck in build/work/loop, 1 mV across each pair):

| Switch | Level (V) | Resistance (kohm) |
|---|---|---|
| tutsa_unit bus pair (4/8 um), one unit | 0.60 | 8.63 |
| the same | 0.85 / 0.35 | 0.60 / 1.05 |
| tutsa_fbsw output pair (16/32 um) | 0.60 | 2.16 |
| tutsa_dacsw vcm pair (8/16 um) | 0.60 | 4.31 |
| tutsa_dacsw vrefp pair (1/6 um) | 0.85 | 0.82 |
| tutsa_dacsw vrefn pair (3/1 um) | 0.35 | 1.27 |

The feedback path carries 2.16 kohm of unit switches (four in parallel) and 2.16 kohm of tutsa_fbsw, both at 0.6 V, where neither device of a pair is well on at ss and -40 C. With an estimated 1.3 pF on the top plate, 4.3 kohm and the 310 fF series capacitance make a pole near 120 MHz, which costs about 13 degrees at the 27 MHz crossover. The rest of the 23 degree drop was not separated (wiring and junction capacitance between the switches are the likely part). At D = 0 the DAC groups see 6.5 kohm to vcm, and that resistance in series with the sampling capacitance puts a zero in the feedback factor that gives back part of the loss. At D = +3 the DAC buses sit on the references through about 1 kohm, so the pole stands alone, which is why D = +3 is the worse code.

We weighed three changes: wider feedback-path switches, a larger zero resistor and a larger Cc. Two changes were made.

- The NMOS halves of every mid-rail switch became 0.5 um long for the residue (Stage integration notes), which roughly halves the feedback-path resistance at 0.6 V. `signoff sim signoff/tutsa.toml loop --corner ss_cold` then gave 65.9 degrees at -40 C (D = +3) and 73.2 degrees at 85 C.
- The zero resistors RZP and RZN went from 3.5 um to 6 um long (about 490 to 830 ohm), which moves the Miller zero from about 1.8 GHz into the left half plane near 300 MHz. This costs no area, and the settling error at 40 ns in the settle bench rose from 0.05 to 0.17 mV at ss, -40 C and from 0.11 to 0.23 mV at 85 C, against the 1 mV budget. The residue at ss_cold moved from 0.036 to 0.039 % at -40 C and from 0.070 to 0.074 % at 85 C.

With both, `signoff sim signoff/tutsa.toml loop --corner ss_cold,ff_hot` (schematic) gave:

| Corner | Temp (C) | pm_deg D=0 / D=+3 | crossover (MHz) | cm_pm_deg | CM crossover (MHz) | ugf_mhz |
|---|---|---|---|---|---|---|
| ss_cold | -40 | 75.7 / 70.8 | 29.4 | 75.1 | 21.2 | 114 |
| ss_cold | 85 | 79.2 / 78.5 | 31.8 | 74.3 | 21.3 | 122 |
| ff_hot | -40 | 76.8 / 77.6 | 54.3 | 73.7 | 41.0 | 204 |
| ff_hot | 85 | 77.5 / 78.3 | 54.8 | 73.1 | 38.7 | 210 |

The 70 degree target now holds at both corners and temperature ends, with 0.8 degree to spare at ss_cold and -40 C. The tt figures are those of the sign-off run in the README.

### With the array extracted

The drawn array puts about 90 fF of wiring on each top plate, where the schematic had estimated 52 fF, and
`signoff sim signoff/tutsa.toml loop --corner ss_cold` (extracted array) gave 68.0 degrees at -40 C with
D = +3, under the 70 degree target. We tried two changes.

- The zero resistors at 7.5 um (about 1.04 kohm) gave 70.8 degrees, but the settle bench's error at 40 ns
  rose from 0.17 to 0.28 mV at -40 C and from 0.23 to 0.34 mV at 85 C, because the lower zero leaves a slow
  doublet. We kept 6 um.
- The output pair of tutsa_fbsw at twice its width (32/0.5 um NMOS, 64/0.13 um PMOS) cuts the series
  resistance of the feedback path from about 4.3 to 3.2 kohm at 0.6 V. The same run gave 72.1 degrees at
  -40 C and 78.2 degrees at 85 C, and the residue at ss_cold and -40 C stayed at 0.077 % FS. We kept this.
  phi2 now carries about 500 fF of gate, so the clock generator bench lumps 500 fF on phi2 and 300 fF on
  phi2b, where clock_order still counts no error at the three corners.

### Planted fault

tests/faults/swapped_miller.patch ties the n-side Miller capacitor CCN to zp instead of zn, as if CCN were a copy of CCP left unrenamed. Applied to a copy of the project (`patch -p1`, `make netlists`), the same loop runs give pm_deg of -21.4 and -18.5 at tt, -46.0 and -23.8 at ss_cold, and -16.9 and -15.6 at ff_hot (-40 C and 85 C), with cm_pm_deg still near 80 degrees.

The sign-off run judges this fault on amplify_settling, not on loop_pm. The fault's loop runs took five of
the sign-off run's 61.6 minutes (signoff runs the three faults side by side on a share of the cores each, so
the six loop runs went two at a time), while the six settle runs take seconds. With the patch redrawn for the
wired OTA sheet, `signoff sim signoff/tutsa.toml settle --corner tt` on a patched copy gave error40_mv of
68.5 at -40 C and 396 at 85 C against the 1 mV row, and the fault run of the same sign-off gave loop_pm of
-32.4 to -12.1 degrees at the six corner and temperature pairs.

## Open points

- The common-mode return ratio at vcmfb also contains a positive path (output common mode through the feedback capacitors to the input pair and the tail's output conductance). In the loop bench it shows as a flat loop gain of about 30 dB with its phase within 1 degree of -180 from 1 kHz to 100 kHz, so the common-mode loop is only conditionally stable below 1 MHz. It costs about 2 degrees near crossover.
- The differential margin at ss_cold and -40 C with D = +3 is 70.8 degrees, 0.8 degree above the settling budget's target.
- OTA power is 1.31 mW at tt, above the 1.10 mW of the power budget in TUTSA architecture (Budgets) and inside its 0.6 mW allowance.
- The output common mode sits up to 16 mV from vcm, because the fixed and controlled sink currents do not track exactly over temperature.
- Not run: mismatch (offset stored in reset), .noise, the gain at swing as a separate DC sweep, startup at the far temperature of each corner, and the stage-level wake bench.

## Design failures met

- The first CMFB plan drove a first-stage current from vcmfb. Through the inverting second stage that is positive feedback. Fixed with the MCP inverter and a replica for vbcm.
- First cut: output common mode 40 to 50 mV low, because the controlled sinks had to carry 35 uA instead of 20 uA. Fixed by moving current to the controlled half and doubling its transconductance.
- PMOS cascode at the edge of triode at ff, 85 C (x at 0.84 V). Fixed with a longer, narrower second-stage PMOS and wider fold sources and cascodes.
- Open-loop gain 65 dB at ff, 85 C. The fold node was loaded by the input pair and a short PMOS source, and the PMOS cascode was short. Fixed with 1 um fold sources, 0.5 um cascodes, a wider NMOS mirror unit and cascode, and a retuned vcn, giving 70 dB or more.
- Unity-gain frequency 100 MHz at ss with cap wcs. Fixed by lowering Cc from 1.63 pF to 1.26 pF, which the 78 degree margin allowed.
- Common-mode margin fell to 50 degrees when the mirror unit was widened, because the vcmn node carried three wide 1 um gates. Fixed with 0.5 um devices in that path.
- The phi1e shorts did not clear the previous residue. At tt the settled step was 0.475 V instead of 0.5 V, and at ss, -40 C it was 0.477 V even after widening. Fixed with wider shorts and 0.5 um NMOS halves.
- Power-down current of 4.3 uA at ff, 85 C, mostly the 1 um output sinks leaking from vcm through the CMFB's power-down short. Fixed with foot and series switches, now about 0.2 uA.
- Common-mode margin of 60 to 64 degrees with the sinks on ibias. Output common mode coupled through the sink gates onto ibias (2.5 pF of mirror gates, pole near 20 MHz) and back through the tail and fold sinks. An 8 pF decoupling capacitor on ibias gave 70 degrees. We used a 20 kohm rppd between ibias and the sink gates instead, which gives 71 to 73 degrees without the area.
- Earlier copy bench: three copies would not reach an operating point together, while each alone did. Fixed with .nodeset lines relative to {vdd} and with the top-plate chokes tied to the outputs.
- Earlier copy bench: ngspice .meas cannot compare two AC vectors or use an earlier result as a level, so the open-loop gain had its own copy, driven with exactly 1 V.
- loop bench on the MDAC: a behavioural source reading vbcm directly made every stepping method fail. Fixed by copying vbcm into a source (vcmfb_reference) after a first operating point.
- loop bench on the MDAC: with the top plates choked to the outputs, the netlist of the planted fault (only its node order differs at DC) failed every stepping method and hung in a transient operating point. Fixed by choking the top plates to vcm, which leaves the differential loop open at DC.
- loop bench on the MDAC: the OTA gain taken as output over input in the voltage run showed a false notch near 100 MHz and a unity-gain frequency of 75 MHz, because the injected voltage also drives current into the OTA's output impedance. Fixed by solving the OTA's gain and output impedance from both runs.
- loop bench on the MDAC: a vector made with let belongs to the plot that was current, so it was gone after the next ac run and the D = +3 code left every DAC bus floating. Fixed by keeping the supply in a variable (set) right after the operating point.
