# Core design note

## Operation

The mirror master MP0 is a diode-connected pfet_01v8_lvt on PG, so PG sits one VSG below VM, the mirror's supply behind the header XMH. Legs 1 to 3 copy its current through cascodes on PC. Leg 1 feeds the diode-connected MNa and Q1 at VA. Leg 2 feeds MNb, whose gate is D1, and then R3 and the eight units of Q2 at VB. With equal current densities in MNa and MNb their gate-source voltages are equal, so VA = VB and I·R3 = VT ln 8. Leg 3 drives R4 and the unit Q3, so VR = Vbe3 + (R4/R3)·VT ln 8. R3 and R4 are built from one res_high_po segment (w 1.41 um, l 10.47 um), five for R3 and fifty for R4.

The branches are held equal by current feedback, as in Voltage Reference Modification (Fig. 2), rather than by an op-amp. D2 is the high-impedance node where the current of leg 2 meets the current that MNb draws. When I rises above VT ln 8 / R3, VB rises above VA, MNb draws less than leg 2 supplies and D2 rises. MNc then pulls Y down, the follower MNf sinks less from MP0 and the legs are cut back. Cc (3.2 pF) with Rz from Y to D2 sets the dominant pole. Rz must be well above 1/gm of MNc, because at high frequency Cc turns MNc into a diode and the leg current entering D2 then reaches PG without the inversion of the gain stage.

bg_startup compares a copy of the sink bias leg (MNk, gate on NB) with a weak pull-up of about 0.4 uA. While the core carries less than about a fifth of its current, the pull-up holds KICK high and MNs sinks current from PG. At the full 2 uA on NB, MNk outruns the pull-up by five times and the kick lets go. The threshold is set this high on purpose. After the first overshoot on release, Cc drags Y below S and the core falls to a few percent of its current, where the gain stage load (a copy of the legs) slews Y back up at only tens of nA. With a threshold near 5 %, that state took 10 us to leave at tt. With the kick engaged it takes about 2 us.

## Mirror and supply rejection

The loop holds the currents of legs 1 and 2, so a step on the supply moves VR by (g3 − g1)·R4, where g is the output conductance of a leg seen from its drain. In the first mirror, leg 3 had 0.39 V of VSD at ff_hot_low against 0.77 V on legs 1 and 2. An AC run by node at 1 kHz gave 202 nA/V in leg 3 against 4 nA/V in leg 1. With R4 near 129 kohm that is 26 mV/V, or 31.7 dB, and the psrr bench gave 31.5 dB. We compared three repairs at ff_hot_low, where VM − VR is only 0.375 V.

| Repair | Leg conductance | Cost at ff_hot_low |
|---|---|---|
| Equal drain potential | unchanged | not possible, VR sits 0.38 V above D1 |
| Source degeneration in res_high_po | divided by 1 + gm·R, about 2.4 for 0.1 V of drop | the 0.1 V leaves the main in triode |
| Cascode on a bias below VM | multiplied by gds/gm of the cascode, about 1/70 | 0.1 V of vdsat for the cascode |

We chose the cascode. The operating point of the wake bench at ff_hot_low (the same probe as in Headroom) puts 0.18 V on the leg 3 main and 0.20 V on its cascode, each against 0.095 V of vdsat. With the conductances of that operating point, leg 3 falls to 1756 nS × 1123/77400 = 25 nS and leg 1 to 1329 nS × 653/80900 = 11 nS, so the leg 3 term should be about 14 nS × 137 kohm = 2.0 mV/V (54 dB).

The AC run by node was repeated at 1 kHz on this revision, from a copy of the psrr deck with 0 V sources in the drains of legs 1 and 3 (a design deck that is not part of the project), on the schematic blocks with the extracted core.

| Corner | Leg 1 | Leg 3 | PC over VM | VR | VREF |
|---|---|---|---|---|---|
| ff_hot_low | 3.0 nA/V | 20.1 nA/V | 0.994 | 2.58 mV/V | 3.13 mV/V |
| ss_cold | 2.7 nA/V | 21.1 nA/V | 0.994 | 3.27 mV/V | 2.67 mV/V |

Leg 3 still carries most of the ripple on VR. The 17 nA/V between legs 3 and 1 exceeds the hand figure of 14 nS, because PC falls 0.6 % short of VM and so part of the ripple reaches the VSD of the mains, whose conductances differ. The psrr bench gives 50.2 dB at DC and 45.8 dB at 10 kHz at ff_hot_low. The stretch row psrr_dc (55 dB, 1.8 mV/V) would need leg 3 well under 10 nA/V.

PC sits one VSG of XMPB (W/L 5 at 2 uA) below VM, so the mains keep VSG(XMPB) − VSG(cascode), about 0.2 V. XMC3 is L 8, because leg 3 has the least VSD and so the largest conductance. XMC1 and XMC2 are L 2, so that the poles at X1 and X2 stay well above the core crossover. With L 8 on every cascode the phase margin fell to 13 to 30 degrees.

The lvt mirror leaks several hundred nA at ff_hot with VSG = 0, so the hvt header XMH opens VM in power-down. XMPD pulls PG to VM there, not to VDD, because a PG at VDD with VM floating drove 243 nA backwards through MP0.

## Cascode bias at start-up

A supply ramp lifts PC with VM through about 30 pF of cascode gate. The cascodes are then shut, the legs carry nothing, and only the 2 uA of XMNB pulls PC down, which took about 10 us after the 10 us ramp at ss_cold (settle_ramp 22.0 us). In power-down XMNPC grounds PC, so the wake bench never showed it. XMPQ, a quarter-size copy of XMPB, compares PC with VM against the 0.25 uA of XMNQ. While PC sits within a threshold of VM, Q stays low and the lvt pfet XMPZ pulls PC down, until XMPQ conducts and lifts Q to VM. In operation XMPZ has a negative VSG. A regular pfet was tried first, and with 1.1 V of threshold at ss_cold it never turned on.

## Core crossover

The first circuit crossed over at only 24 kHz at ff_cold_highr, against about 270 kHz at tt, and settled in 20.2 us after PD release. At ff_cold_highr Y = VGS(MNf) + I·RF sat only 28 mV above S, under the 37 mV vdsat of MNc, so MNc ran in triode and the gain of the loop collapsed. RF went from 49 to 82 kohm (l 250), which lifts Y to 0.16 V above S at ff_cold_highr and still leaves MPc 0.58 V at ss_cold. The follower with RF acts as a transconductor of about 1/RF, so the crossover falls at every corner and now spans only 132 to 201 kHz over the five corners.

The mains of W 519 and L 8 put about four times the former gate area on PG, and with Rz at 130 kohm the margin fell to 47.4 degrees at ff_hot_low. Rz of 260 kohm (l 800) puts the zero 1/(2π·Rz·Cc) near 190 kHz, at the crossover, where it offsets the PG pole.

| Corner | Phase margin | Crossover | settle_pd | settle_ramp |
|---|---|---|---|---|
| tt | 74.5 deg | 169 kHz | 6.6 us | 11.2 us |
| ss_cold | 79.1 deg | 135 kHz | 4.0 us | 13.5 us |
| ff_hot | 67.8 deg | 201 kHz | 9.3 us | 14.1 us |
| ff_hot_low | 67.4 deg | 201 kHz | 7.1 us | 15.5 us |
| ff_cold_highr | 77.6 deg | 132 kHz | 8.4 us | 11.4 us |

These figures come from the `signoff run signoff/armgap.toml` of `make test` on this revision, with the drawn and extracted core. settle_pd is the later of the two releases.

## Potential matching

Legs 1 and 2 must see the same drain potential, or channel-length modulation unbalances them and couples VDD into VR. The source of MNc therefore sits on S, a copy of VA made by the follower MNr from D1. MNr and MNc run at the current density of MNa with their bodies on their sources, so D2 settles one matched VGS above VA, level with D1. This is the potential matching of A Method of Improving the Zero Stability of Analog ICs with a High-Impedance Node under Temperature and Radiation Effects (section IV). The tempco bench prints D1 minus D2 at each temperature. With the cascodes it stays between -4.8 and -1.1 mV over the five corners.

## Weak current asymmetry

Leg currents go into the emitters, and the base currents leave through the substrate. The pnp beta falls at low current, so Q2 at I/8 a unit turns a smaller share of its emitter current into collector current than Q1 does. The collector densities then differ by more than eight, and the PTAT voltage rises above VT ln 8. This is the static current that enters one branch alone. It is returned by a deliberate weak asymmetry in the leg ratio, in the sense of the current balance at the high-impedance node in the same paper (section III, equations 6 to 8): leg 2 and MNb are drawn 3 % wider than leg 1 and MNa, so MNa and MNb keep one current density while Q2 receives 3 % more emitter current.

The effect was measured on the schematic with an operating point of the whole macro at tt and 1.8 V, from a design deck that is not part of the project, comparing Vbe1 - Vbe2 with VT ln 8 at the same temperature. The column without asymmetry is the same netlist with leg 2 and MNb drawn equal to leg 1 and MNa. These figures were taken before the cascodes went in.

| Temperature | Without asymmetry | With 3 % asymmetry | VA - VB, with asymmetry |
|---|---|---|---|
| -40 C | +0.51 mV | -0.10 mV | -0.09 mV |
| 27 C | +0.76 mV | -0.02 mV | -0.03 mV |
| 125 C | +1.29 mV | +0.24 mV | -0.02 mV |

The residual grows with temperature because the beta ratio does, and it is absorbed by R4/R3. The asymmetry lowers the current of leg 2 by 1.4 % and that of legs 1 and 3 by 4.3 % (the model at tt, doc/model.md), so R4/R3 moved from 29/3 to 10 to keep the peak of VR near 40 C. The ideal-core derivation in sizing/size.py, which has no mirror or buffer, still gives 9.60. The stable-point derivation in doc/model.md breaks the difference down, and with R4/R3 at 10 the effective ratio is 9.65 to 9.71 over the corners.

## Ports

These ports were added to the block list of the architecture where a block needed them.

| Block | Ports | Added |
|---|---|---|
| bg_mirror | VDD VSS VM PG D1 D2 VR IB PDB PDI NB | PDI for the header and the VR and PC pull-downs, VM for the mirror supply, NB for the cascode bias |
| bg_sense | VM VSS D1 D2 VA VB S PDI PG NB | PG for the sink bias leg, NB for the start-up sense |
| bg_amp | VM VSS D2 S PG_AMP PG PDI | |
| bg_startup | VDD VSS PG NB PDI | NB and PDI in place of PDB |
| bg_buffer | VDD VSS INP INN OUT IB PD PDB | PD is driven by PDI |

bg_sense and bg_amp take VM in place of VDD, because their pfets are copies of the mirror legs and must share its source potential.

## Headroom

The mirror and the sense pair use lvt devices. A pfet_01v8 master needs about 1.3 V of VSG at ss_cold, which leaves PG near 0.3 V and no room for the follower. With pfet_01v8_lvt the wake bench reads PG at 0.95 V at ss_cold in the signoff run of this revision. The mains are W/L 65 at L 8. An operating point of the wake bench on the schematic blocks with the extracted core (a probe of the deck that signoff wrote, before the last rounding of leg 2, leg 4 and MPc) gives them gm/ID 17 at tt and 21 at ss_cold, and vdsat of 44 to 95 mV over tt, ss_cold and ff_hot_low, which leaves room for the cascodes. The sense pair works in weak inversion (gm/ID 24) at W/L 40 and L 4.

## Spread

The mains carried most of the spread. `make spread-groups` splits the spread row by device group (doc/failures.md describes the method). Its run on the cascoded mirror gives the table below, with the mains of W 519 and L 8. That run read bg_mirror at git blob ee332ab, before leg 2, leg 4 and MPc were set to their exact width ratios, a change of under 0.03 %.

| Group | Devices | sigma of VREF | sigma/mean |
|---|---|---|---|
| Mirror master and legs 1 to 4 | 5 | 4.20 mV | 0.341 % |
| Cascodes and their bias | 5 | 0.43 mV | 0.035 % |
| Sense pair | 2 | 2.23 mV | 0.180 % |
| Gain stage | 2 | 0.04 mV | 0.003 % |
| Q1, Q2 and Q3 | 10 | 0.69 mV | 0.056 % |
| R3 and R4 | 55 | 2.08 mV | 0.168 % |
| Buffer | 24 | 1.17 mV | 0.095 % |
| Rest | 26 | 0.08 mV | 0.006 % |
| Root sum of squares | 129 | 5.39 mV | 0.436 % |
| Full run | 129 | 5.65 mV | 0.458 % |

The groups run on the schematic core. The spread row itself is judged with the drawn and extracted core, whose devices take other draws, and the signoff run gives 0.386 % there. Leg 3 against leg 1 carries VR − Vbe3, about 0.63 V, times its current mismatch, and legs 1 against 2 carry (R4/R3)·VT, about 0.26 V, times theirs. The master's mismatch does not reach VR, because the loop sets PG.

The mirror group gave 8.23 mV with the mains at W 259 and L 4 and gives 4.20 mV at W 519 and L 8. Four times the gate area at about the same gm/ID halves it, as the square-root law predicts. The row is sigma/mean, judged on 30 samples, and 30 samples scatter by about 13 % of sigma. `make spread-long` runs 200 samples of the same bench with the drawn core, and its run of this revision gives 0.452 % (sigma 5.59 mV), so the 0.386 % of the row's 30 samples sits on the low side of the scatter. Every one of the 200 samples settled after both releases, in 4.7 to 7.2 us.

The PC release circuit was checked in the 30 samples of the signoff run at tt, by probing their decks. Q sits 37 to 41 mV below VM at the end of both releases in every sample, so XMPZ is off.

## Corners outside CI

`make crossings` runs every bench once at three corners that are not locked, from benches/crossings/armgap_crossings.toml. ss_cold_lowr (ss, 1.62 V, -40 C, low R and C) is the crossing of slow and cold with passives against transistors. ss_hot_low (ss, 1.62 V, 125 C, low R and C) and tt_hot_low (tt, 1.62 V, 125 C) were added after the review of the cascoded mirror, because the leg 3 main and cascode have the least room at the low supply and 125 C. The run of this revision, with the other blocks as schematics and the core extracted, gives these figures.

| Bench | ss_cold_lowr | ss_hot_low | tt_hot_low |
|---|---|---|---|
| wake, VREF | 1.2327 V | 1.2346 V | 1.2329 V |
| wake, settling | 3.9 us | 8.4 us | 9.0 us |
| wake, supply current | 34.4 uA | 53.0 uA | 45.0 uA |
| wake, power-down current | 0.09 nA | 2.0 nA | 2.1 nA |
| ramp, settling | 11.8 us | 16.4 us | 17.5 us |
| slow_ramp, VREF | 1.2327 V | 1.2346 V | 1.2329 V |
| tempco | 23.7 ppm/C | 23.7 ppm/C | 23.5 ppm/C |
| psrr, 10 kHz and DC | 47.8 and 50.2 dB | 47.3 and 53.3 dB | 46.3 and 53.8 dB |
| line, slope and span | -1.54 mV/V, 0.56 mV | 0.16 mV/V, 0.09 mV | 0.31 mV/V, 0.12 mV |
| loop_core | 70.8 deg at 208 kHz | 69.4 deg at 209 kHz | 73.7 deg at 166 kHz |
| loop_buffer | 64.3 deg at 6.38 MHz | 58.7 deg at 6.02 MHz | 67.3 deg at 5.20 MHz |

Every block works at these corners, so no case is added to signoff/pending. signoff sim still judges every row at the corners it is given, so the target ends with exit status 1. The supply current row, which holds at tt only, reads 45 to 53 uA at 125 C, and the stretch row psrr_dc is missed as at the locked corners. The tempco bench sweeps temperature itself, so ss_cold_lowr and ss_hot_low give the same figure. The same holds for the line bench at ff_hot and ff_hot_low, which differ in supply only.

The line bench wakes the macro at the corner's own supply and then ramps it from 1.62 to 1.98 V over 3.6 ms, a transient in which the ramp itself lifts VREF by about 4 uV. Note that the DC rejection is taken at 1.62 V, while the line figure is the mean slope from 1.62 to 1.98 V. The core loses rejection toward the low supply. At ss_cold_lowr VREF falls by 2.8 mV/V between 1.625 and 1.635 V in that run, twice its mean slope, which agrees with the 3.1 mV/V of psrr_dc there.

## Layout

The drawn core is the cell bg_core, written by layout/bg_core.py with gdstk (`make layout` writes build/layout/bg_core.gds, and `make layout-plot` draws doc/bg_core_layout.png). It measures 114.9 by 59.2 um. The resistor row lies along the top, and the pnp array is centred under it.

![bg_core layout](bg_core_layout.png)

The pnp array holds 7 by 4 units of the kit's cell sky130_fd_pr__rf_pnp_05v5_W3p40L3p40, placed by reference at its own pitch of 6.7 um, so that neighbouring collector rings merge. The two middle rows carry the active units, with Q1 and Q3 in the centre column and the eight Q2 units two on each side of them in both rows. Q2 then shares its centroid with the pair Q1 and Q3. The outer ring holds 18 dummies (D).

```
D D D D D D D
D 2 2 3 2 2 D
D 2 2 1 2 2 D
D D D D D D D
```

A met1 sheet over the array ties every base and collector ring to VSS. It is open over the ten active emitters and covers the dummy emitters, which ties them to VSS as well. Each active emitter rises to met2 through a via1 pad. The Q2 emitters are joined on met2 along the line between the two active rows, and that bus leaves the array at its left side.

R3 and R4 are one row of 59 res_high_po segments (w 1.41 um, l 10.47 um) at a pitch of 1.89 um, inside a substrate tap ring. The two segments at each end are dummies with both heads on VSS. Of the 55 active places, R3 takes places 5, 16, 27, 38 and 49 (counted from the left, from 0), so one R3 segment sits among every eleven, and R4 takes the other fifty. R4 runs from VR at the left to E3 at the right, and neighbouring heads are bridged on met1, with met2 jumps across the R3 places. R3 runs from VB at the right to E2 at the left on met2 tracks above and below the heads.

| Port | Layer | Place |
|---|---|---|
| VA | met2 | bottom edge, below Q1 |
| VB | met2 | top edge, above R3_1 |
| VR | met2 | bottom edge, left of the pnp array |
| VSS | met1 | pnp sheet, lower left corner |

### Segment length

A segment must be VT ln 8 / (5 · 4 uA) = 2689 ohm at tt and 27 C. Magic extracts a drawn 1.41 um segment as sky130_fd_pr__res_high_po_1p41. signoff simulates with the kit's combined model set, in which that name stands for the generic res_high_po at w 1.41 um, so the schematic and the extracted netlist simulate the same resistor. The length was checked with a small ngspice deck that loads the model files of the signoff run at tt, drives 4 uA through one segment at 27 C (`set num_threads=1`) and reads the operating point.

| Model files | l | Resistance |
|---|---|---|
| combined, as in the signoff run | 10.47 um | 2689.2 ohm |
| combined, as in the signoff run | 10.53 um | 2703.0 ohm |
| `.lib sky130.lib.spice tt` | 10.47 um | 2676.0 ohm |
| `.lib sky130.lib.spice tt` | 10.53 um | 2689.7 ohm |

The segment is drawn at 10.47 um. The reading at 1 uA is the same. Note that plain ngspice on the kit's sky130.lib.spice loads a separately fitted res_high_po_1p41 that reads 0.5 % lower, so a length taken from it does not hold in the signoff run.

### Results

The checks below come from `signoff run signoff/armgap_core.toml` after `make layout`, run on the drawn core before the cascoded mirror went in. The core itself has not changed since. The estimated wire loads (20 fF on VA, VB and VR) were dropped from the schematic, because the extracted netlist now carries the wiring. signoff/armgap.toml gives bg_core the same layout key, so every row of the whole circuit is judged with the extracted core.

| Check | Result |
|---|---|
| DRC | no violation in the kit's KLayout deck or in Magic's full rules |
| LVS | 65 devices and 4 ports match, with the dummies dropped |
| Extraction | capacitance only, 114.6 fF of wiring in 154 capacitors, no wire resistors |
| Area | 6804 um² |
| Fault floating_q2_emitter | caught by LVS |

The extracted wiring on the ports is 3.0 fF on VA, 2.0 fF on VB and 4.6 fF on VR. With the cascoded mirror, the signoff runs of `make test` on this revision give 24.5 ppm/C at tt, 22.1 at ss_cold and 26.8 at ff_hot on the extracted core, and the whole circuit adds 25.4 at ff_hot_low and 24.9 at ff_cold_highr (limit 60).
