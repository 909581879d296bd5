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

The second stage is a PMOS common source (48/0.36 um, 300 uA) with an NMOS sink. The sink gates hang on ibias through 20 kohm of rppd, because their drain-gate capacitance otherwise couples the output common mode onto ibias, whose pole near 20 MHz then moves the tail and the fold sinks as well. Compensation is a 1.26 pF cap_cmim in series with a 490 ohm rppd, which puts the zero in the left half plane. inp drives the side whose second stage is outp, so outp - outn = +A (inp - inn).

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
| loop | benches/loop.sp | 5 | none | loop_pm, cm_loop_pm |
| startup | benches/startup.sp | 10 | none | startup |
| ota_settle | benches/ota_settle.sp | 10 | none | no row, design check of the 40 ns budget |

loop holds three copies of the amplify-phase network (bias, OTA, CMFB, 4 + 12 units per side, 150 fF wire, 0.8 pF load). The first opens the differential loop at the output plates of the feedback capacitors, with a replica network loading the outputs. The second drives the OTA inputs through 1 F for the open-loop gain (gain_db at 100 Hz) and ugf_mhz. The third opens the common-mode loop at the vcmfb pin, with a PMOS of MCP's size loading the CMFB side. Chokes of 1e12 H give the floating nodes their DC level, and a behavioural source through a choke puts the refreshed CMFB level on vcmfb at DC only. Two behavioural sources only observe the differential outputs for the measures.

The operating point of the three copies together needs the .nodeset lines in the deck. Without them ngspice fails every stepping method, falls back to a transient operating point in which the chokes are open, and prints wrong margins (we saw an output common mode of 0.36 V in such a run).

startup ramps three supplies through 1 ohm: one on from the start (the reference), one in 10 ns and one in 10 us. The figure is the later of the two times from the end of a ramp until the multiplier's resistor voltage stays within 2 % of the reference copy's. A ramp counts as 0 when it is already within 2 % before the ramp ends.

ota_settle runs five 10 MHz cycles after power-down release and then a long amplify phase, stepping the DAC units by 83.3 mV per side (0.5 V differential at the output). Top plates are reset by bench CMOS switches. The error is the difference from the output at 995 ns.

## Results

Schematic figures. loop and ota_settle ran at -40 and 85 C at each corner, startup at the corner temperature.

| Corner | Temp (C) | pm_deg | cm_pm_deg | gain_db | ugf_mhz | crossover (MHz) | CM crossover (MHz) |
|---|---|---|---|---|---|---|---|
| tt | -40 | 77.4 | 72.3 | 76.5 | 156 | 39.2 | 31.1 |
| tt | 85 | 77.8 | 71.7 | 72.2 | 162 | 40.5 | 29.7 |
| ss_cold | -40 | 78.1 | 72.8 | 76.0 | 117 | 29.3 | 21.8 |
| ss_cold | 85 | 78.4 | 72.3 | 71.8 | 124 | 30.9 | 21.3 |
| ff_hot | -40 | 76.3 | 71.6 | 76.7 | 208 | 52.7 | 42.1 |
| ff_hot | 85 | 76.9 | 71.1 | 70.0 | 212 | 53.4 | 39.4 |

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

## Open points

- The common-mode return ratio at vcmfb also contains a positive path (output common mode through the feedback capacitors to the input pair and the tail's output conductance). It shows as a flat, in-phase loop gain below 1 MHz and costs about 2 degrees near crossover.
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
- loop bench: three copies would not reach an operating point together, while each alone did. Fixed with .nodeset lines relative to {vdd} and with the top-plate chokes tied to the outputs.
- ngspice .meas cannot compare two AC vectors or use an earlier result as a level, so the open-loop gain has its own copy, driven with exactly 1 V.
