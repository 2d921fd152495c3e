# Core design note

## Operation

The mirror master MP0 is a diode-connected pfet_01v8_lvt on PG, so PG sits one VSG below VM, the mirror's supply behind the header XMH. Legs 1 to 3 copy its current through cascodes on PC. Leg 1 feeds the diode-connected MNa and Q1 at VA. Leg 2 feeds MNb, whose gate is D1, and then R3 and the eight units of Q2 at VB. With equal current densities in MNa and MNb their gate-source voltages are equal, so VA = VB and I·R3 = VT ln 8. Leg 3 drives R4 and the unit Q3, so VR = Vbe3 + (R4/R3)·VT ln 8. R3 and R4 are built from one res_high_po segment (w 2.85 um, l 22.35 um), five for R3 and fifty for R4.

The branches are held equal by current feedback, as in Voltage Reference Modification (Fig. 2), rather than by an op-amp. D2 is the high-impedance node where the current of leg 2 meets the current that MNb draws. When I rises above VT ln 8 / R3, VB rises above VA, MNb draws less than leg 2 supplies and D2 rises. MNc then pulls Y down, the follower MNf sinks less from MP0 and the legs are cut back. Cc (1.6 pF) with Rz (520 kohm) from Y to D2 sets the dominant pole. Rz must be well above 1/gm of MNc, because at high frequency Cc turns MNc into a diode and the leg current entering D2 then reaches PG without the inversion of the gain stage.

bg_startup compares a copy of the sink bias leg (MNk, gate on NB) with a weak pull-up of about 0.4 uA. While the core carries less than about a fifth of its current, the pull-up holds KICK high and MNs sinks 17 to 24 uA from PG through its 35 kohm degeneration RK. At the full 2 uA on NB, MNk outruns the pull-up by five times and the kick lets go. The threshold is set this high on purpose. After the first overshoot on release, Cc drags Y below S and the core falls to a few percent of its current, where the gain stage load (a copy of the legs) slews Y back up at only tens of nA. With a threshold near 5 %, that state took 10 us to leave at tt. With the kick engaged it takes about 2 us.

## Mirror and supply rejection

The loop holds the currents of legs 1 and 2, so a step on the supply moves VR by (g3 − g1)·R4, where g is the output conductance of a leg seen from its drain. In the first mirror, leg 3 had 0.39 V of VSD at ff_hot_low against 0.77 V on legs 1 and 2. An AC run by node at 1 kHz gave 202 nA/V in leg 3 against 4 nA/V in leg 1. With R4 near 129 kohm that is 26 mV/V, or 31.7 dB, and the psrr bench gave 31.5 dB. We compared three repairs at ff_hot_low, where VM − VR is only 0.375 V.

| Repair | Leg conductance | Cost at ff_hot_low |
|---|---|---|
| Equal drain potential | unchanged | not possible, VR sits 0.38 V above D1 |
| Source degeneration in res_high_po | divided by 1 + gm·R, about 2.4 for 0.1 V of drop | the 0.1 V leaves the main in triode |
| Cascode on a bias below VM | multiplied by gds/gm of the cascode, about 1/70 | 0.1 V of vdsat for the cascode |

We chose the cascode. The operating point of the wake bench at ff_hot_low (the same probe as in Headroom) puts 0.18 V on the leg 3 main and 0.20 V on its cascode, each against 0.095 V of vdsat. With the conductances of that operating point, leg 3 falls to 1756 nS × 1123/77400 = 25 nS and leg 1 to 1329 nS × 653/80900 = 11 nS, so the leg 3 term should be about 14 nS × 137 kohm = 2.0 mV/V (54 dB).

The AC run by node was repeated at 1 kHz at commit a97ff70, before the mirror was drawn and widened, from a copy of the psrr deck with 0 V sources in the drains of legs 1 and 3 (a design deck that is not part of the project), on the schematic blocks with the extracted core.

| Corner | Leg 1 | Leg 3 | PC over VM | VR | VREF |
|---|---|---|---|---|---|
| ff_hot_low | 3.0 nA/V | 20.1 nA/V | 0.994 | 2.58 mV/V | 3.13 mV/V |
| ss_cold | 2.7 nA/V | 21.1 nA/V | 0.994 | 3.27 mV/V | 2.67 mV/V |

Leg 3 still carries most of the ripple on VR. The 17 nA/V between legs 3 and 1 exceeds the hand figure of 14 nS, because PC falls 0.6 % short of VM and so part of the ripple reaches the VSD of the mains, whose conductances differ. The psrr bench gave 50.2 dB at DC and 45.8 dB at 10 kHz at ff_hot_low there. On this revision, with every block drawn, the signoff run of `make test` gives 50.1 dB at DC and 49.1 dB at 10 kHz at ff_hot_low, and 56.5 and 47.3 dB at ss_cold. The stretch row psrr_dc (55 dB, 1.8 mV/V) would need leg 3 well under 10 nA/V.

PC sits one VSG of XMPB (W/L 5 at 2 uA) below VM, so the mains keep VSG(XMPB) − VSG(cascode), about 0.2 V. XMC3 is L 8, because leg 3 has the least VSD and so the largest conductance. XMC1 and XMC2 are L 2, so that the poles at X1 and X2 stay well above the core crossover. With L 8 on every cascode the phase margin fell to 13 to 30 degrees.

The lvt mirror leaks several hundred nA at ff_hot with VSG = 0, so the hvt header XMH opens VM in power-down. XMPD pulls PG to VM there, not to VDD, because a PG at VDD with VM floating drove 243 nA backwards through MP0.

## Cascode bias at start-up

A supply ramp lifts PC with VM through about 30 pF of cascode gate. The cascodes are then shut, the legs carry nothing, and only the 2 uA of XMNB pulls PC down, which took about 10 us after the 10 us ramp at ss_cold (settle_ramp 22.0 us). In power-down XMNPC grounds PC, so the wake bench never showed it. XMPQ, a quarter-size copy of XMPB, compares PC with VM against the 0.25 uA of XMNQ. While PC sits within a threshold of VM, Q stays low and the lvt pfet XMPZ pulls PC down, until XMPQ conducts and lifts Q to VM. In operation XMPZ has a negative VSG. A regular pfet was tried first, and with 1.1 V of threshold at ss_cold it never turned on.

## Wake

In power-down the header XMH opens VM, XMPD and XMNPG tie PG to VM, and PC, VA, VB, VR and Y are grounded. When PD is asserted VM falls by the whole supply within tens of ns, and the gate area of the mains pulls PG down with it. XMPD alone could not hold PG once VM was near 0 V, and PG then sat one junction below VSS through the power-down window (-0.25 V at tt). XMNPG, an nfet with its gate on PDI, now holds PG on VM, so PG stays no more than 5 mV below VSS.

On release VM rises with the supply, PG follows it through XMPD's last conduction and the gate area, and the legs start from zero. The kick sinks 17 to 24 uA from PG until the sense leg through NB shows about a fifth of the core current. The kick is degenerated by RK because the sense lags PG by about 0.15 us, and a kick of 60 to 114 uA had carried PG 80 mV past its final value in that time at ff_cold_highr. After an overshoot D2 had risen to VM, MNc then lifted S as a follower, Y could not fall below S and MNf kept sinking from PG. The clamp XMK (a diode-connected lvt nfet from D2 to D1, W/L 1, in its own p-well with its body on D1) now catches D2 about 0.5 V above D1 at ff_cold_highr, where it had run up to VM. It is a loose clamp. S can still rise to D2 less VGS(MNc), above the level Y needs, and at ss_cold D2 has too little room above D1 for XMK to conduct at all. In the runs it took the wake peak at ff_cold_highr from 6.9 to 3.4 % and the dip after it from 12 to 4 % (doc/failures.md, attempt 6). Near balance, with a few mV across it, it passes tens of pA at ff_hot, which moves VR by well under 0.1 mV.

Overshoot is left at the hot corners, and after the second release when cold (below). At the hot corners the kick lets go early, because the pull-up is a fixed current and the core current is PTAT, and the core stalls near half its current before it climbs the rest of the way at the slew of Y. Y runs past its final value while the PG pole (the gate area of the mains against the gm of MP0) lags, and VREF peaks up to 13 % above its final value after a short power-down pulse. A higher threshold leaves the kick on at ff_cold_highr, and the other attempts are in doc/failures.md. The aim of a peak within 5 % of final is met at tt, ss_cold and ff_hot for both releases of the wake bench and at tt and ss_cold for the pulse. It is missed elsewhere, and it stands in signoff/pending.

At ff_cold_highr the second release of the wake bench peaks at 15.0 % against 3.8 % for the first, and at 18.1 % on the extracted macro. We probed a copy of that deck. After 20 us of power-down at -40 C, VM, PG and NB still sit at 0.38 V and D1 at 0.24 V, because the header opens VM and nothing grounds VM or D1, and the leakage that would discharge them is small when cold. The first release starts from the operating point of the power-down state, where they sit near 0.05 V. From the higher start the kick is still on 1.5 us after the second release, where it had let go by then after the first, and the core overshoots. With every block as a schematic the same release peaks at only 4.3 %, so the extracted wiring and well capacitance take part. Grounding VM and D1 in power-down with two more nfets was tried on the schematics. VM then falls fast enough to pull PG 0.29 V below VSS again, and the release after the short pulse at ff_cold_highr dips by 10.6 %, so that was dropped (doc/failures.md). Holding S with a larger sink, from the review (doc/design_review.rst), took the peak at ff_cold_highr to 0.5 % on the schematics, but raised it to 10.8 % at ff_hot_low, the ramp at ss_cold to 18.7 us and the supply current to 38.9 uA, so it was not taken either.

The table gives the worse of the two releases of the wake bench, the release after a 0.5 us power-down that comes 2 us into the first wake (pulse bench) and the ramp. Peaks and dips are in percent of the final value, and the dip is the lowest point after the trace first reaches its final value. The lowest PG is that of the whole wake run.

| Corner | Wake peak | Wake dip | Pulse peak | Pulse dip | Ramp peak | Lowest PG | Landed wake peak |
|---|---|---|---|---|---|---|---|
| tt | 1.9 % | 0.01 % | 3.0 % | 0.01 % | 1.8 % | -6 mV | 10.3 % |
| ss_cold | 4.7 % | 0.11 % | 3.1 % | 0.00 % | 1.9 % | +91 mV | 6.7 % |
| ff_hot | 2.9 % | 0.05 % | 12.1 % | 0.12 % | 21.2 % | -7 mV | 14.3 % |
| ff_hot_low | 6.6 % | 0.09 % | 12.5 % | 0.22 % | 11.9 % | -7 mV | 8.6 % |
| ff_cold_highr | 15.0 % | 8.6 % | 7.5 % | 6.3 % | 0.1 % | +42 mV | 43.9 % |
| ss_cold_lowr | 10.1 % | 2.8 % | 2.8 % | 0.63 % | 1.5 % | +91 mV | |

The wake and ramp figures at the five locked corners come from the signoff run of `make test` on this revision, and the pulse figures from `make margins` on the same netlist, with every block drawn and extracted. The ss_cold_lowr row comes from `make crossings` on this revision. The last column is the landed design's wake bench (`signoff sim`, schematic blocks with the core drawn). The ramp overshoots most at ff_hot, because the core wakes at a fraction of its current while the supply is still rising, and the stall and the slew of Y then act as after a release.

## Core crossover

The first circuit crossed over at only 24 kHz at ff_cold_highr, against about 270 kHz at tt, and settled in 20.2 us after PD release. At ff_cold_highr Y = VGS(MNf) + I·RF sat only 28 mV above S, under the 37 mV vdsat of MNc, so MNc ran in triode and the gain of the loop collapsed. RF went from 49 to 82 kohm (l 250), which lifts Y to 0.16 V above S at ff_cold_highr and still leaves MPc 0.58 V at ss_cold. The follower with RF acts as a transconductor of about 1/RF.

Cc is 1.6 pF and Rz 520 kohm, so the zero 1/(2π·Rz·Cc) stays near 190 kHz, where it offsets the PG pole. The gain stage runs at 2 uA (MPc half of a leg, MNc at the density of MNa), because Y slews at the MPc current over Cc, and that slew sets how long a core woken at part of its current takes to reach it. Against the former 3.2 pF and 1 uA this is four times the slew rate at the same margin. A Cc of 0.8 pF with Rz of 1 Mohm left no margin at all (doc/failures.md).

| Corner | Phase margin | Crossover | settle_pd | settle_ramp |
|---|---|---|---|---|
| tt | 66.6 deg | 298 kHz | 6.1 us | 14.1 us |
| ss_cold | 70.3 deg | 248 kHz | 8.9 us | 16.1 us |
| ff_hot | 60.2 deg | 333 kHz | 4.7 us | 11.6 us |
| ff_hot_low | 59.4 deg | 333 kHz | 5.4 us | 13.1 us |
| ff_cold_highr | 68.4 deg | 235 kHz | 7.1 us | 13.3 us |

These figures come from the `signoff run signoff/armgap.toml` of `make test` on this revision, with every block drawn and extracted. settle_pd is the later of the two releases.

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

The mirror and the sense pair use lvt devices. A pfet_01v8 master needs about 1.3 V of VSG at ss_cold, which leaves PG near 0.3 V and no room for the follower. With pfet_01v8_lvt the wake bench reads PG at 0.97 V at ss_cold in the signoff run of `make test` on this revision. The mains are W/L 97 at L 8 (W/L 65 when the figures below were taken). An operating point of the wake bench on the schematic blocks with the extracted core (a probe of the deck that signoff wrote, before the last rounding of leg 2, leg 4 and MPc) gives them gm/ID 17 at tt and 21 at ss_cold, and vdsat of 44 to 95 mV over tt, ss_cold and ff_hot_low, which leaves room for the cascodes. The sense pair works in weak inversion (gm/ID 24) at W/L 40 and L 4.

## Dropout

The dropout bench wakes the macro at the corner's supply, moves the supply to 1.98 V and then ramps it down to 1.3 V over 2 ms, and reports the supply at which VREF has moved 1 mV and 5 mV from its value at 1.98 V. Leg 3 drops out first, because its drain sits at VR and its path holds the header, the main and the cascode. At ff_hot VR is 1.23 V, and the leg 3 main and cascode each need about 0.1 V of vdsat with some margin, so the 1 mV point cannot come much below 1.53 V there.

| Corner | VREF moved 1 mV | VREF moved 5 mV |
|---|---|---|
| tt | 1.464 V | 1.413 V |
| ss_cold | 1.486 V | 1.414 V |
| ff_hot | 1.544 V | 1.474 V |
| ff_hot_low | 1.544 V | 1.474 V |
| ff_cold_highr | 1.426 V | 1.304 V |
| ss_cold_lowr | 1.507 V | 1.440 V |
| ss_hot_low | 1.530 V | 1.468 V |
| tt_hot_low | 1.525 V | 1.460 V |

The locked corners come from the signoff run of `make test`, where a row of signoff/armgap.toml holds the 1 mV figure at 1.55 V or lower, and the crossings from a `signoff sim` run of the dropout bench on the crossing configuration, both on this netlist. ff_hot and ff_hot_low differ only in the supply they wake at, so they give the same figures. The landed design reached its 1 mV point at 1.54 V at ff_hot, 1.46 V at tt and 1.36 V at ss_cold in the same kind of ramp, so the changes here moved it by under 10 mV at the hot corner.

## Spread

The mains carried most of the spread. `make spread-groups` splits the spread row by device group (doc/failures.md describes the method). Its run on the cascoded mirror gives the table below, with the mains of W 519 and L 8 and the R3 and R4 segments of w 1.41 um. That run read bg_mirror at git blob ee332ab, before leg 2, leg 4 and MPc were set to their exact width ratios, a change of under 0.03 %. It has not been repeated on the present netlist.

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

The groups run on the schematic core. The spread row itself is judged with the drawn and extracted core, whose devices take other draws, and the signoff run gives 0.386 % there. Leg 3 against leg 1 carries VR − Vbe3, about 0.50 V at 27 C, times its current mismatch, and legs 1 against 2 carry (R4/R3)·(1 + n)·VT, about 0.67 V with n near 1.6 for the sense pair in weak inversion, times theirs. The master's mismatch does not reach VR, because the loop sets PG.

The mirror group gave 8.23 mV with the mains at W 259 and L 4 and 4.20 mV at W 519 and L 8. Four times the gate area at about the same gm/ID halves it, as the square-root law predicts. The row is sigma/mean, judged on 30 samples, and 30 samples scatter by about 13 % of sigma. With that netlist `make spread-long` gave 0.452 % on 200 samples, while the row's 30 read 0.386 %, so a fresh draw of 30 would have missed 0.5 % about one time in five.

Before the mirror and sense pair were drawn, three groups grew. Every device on PG is 1.5 times wider (the mains at W 778 and L 8, 6230 um² each), the R3 and R4 segments have four times the area (w 2.85 um, l 22.35 um), and the buffer pair about twice (W 53.88, L 1.41). The gate area on PG costs the wake its margin at the hot corners (Wake above), and twice the width would have cost the ramp at ss_cold its margin, so the mirror stopped at 1.5 times. doc/failures.md gives the runs that chose these steps.

`make spread-long`, with the core, the mirror and the sense pair drawn and extracted and the other blocks as schematics, gave 0.392 % (sigma 4.85 mV) on 200 samples, against 0.452 % before. It has not been rerun since bg_amp, bg_buffer, bg_startup and bg_pdctl were drawn. The signoff run of `make test` on this revision gives 0.418 % on the 30 samples of the spread row of signoff/armgap.toml, with every block extracted, and 0.430 % on those of signoff/armgap_sense.toml, with the sense pair extracted and the other blocks as schematics. Every one of the 200 samples settled after both releases, in 5.6 to 6.6 us, and the supply current of the samples spans 36.4 to 39.3 uA at tt.

The PC release circuit was checked in the 30 samples of the signoff run at tt, by probing their decks. Q sits 37 to 41 mV below VM at the end of both releases in every sample, so XMPZ is off.

## Corners outside CI

`make crossings` judges every row at the five locked corners and at three that are not locked, from benches/crossings/armgap_crossings.toml, with `signoff run --only spec`, and runs the pulse and line benches, which no row uses, at the three crossings alone. ss_cold_lowr (ss, 1.62 V, -40 C, low R and C) is the crossing of slow and cold with passives against transistors. ss_hot_low (ss, 1.62 V, 125 C, low R and C) and tt_hot_low (tt, 1.62 V, 125 C) were added after the review of the cascoded mirror, because the leg 3 main and cascode have the least room at the low supply and 125 C. The run of this revision, with every block drawn and extracted, passes every row at all eight corners, misses only the stretch row psrr_dc, and exits 0 after 21.8 minutes with three simulations at a time.

| Bench | ss_cold_lowr | ss_hot_low | tt_hot_low |
|---|---|---|---|
| wake, VREF | 1.2320 V | 1.2345 V | 1.2333 V |
| wake, settling | 6.9 us | 6.8 us | 7.2 us |
| wake, peak and dip | 10.1 % and 2.8 % | 8.5 % and 0.08 % | 6.4 % and 0.01 % |
| wake, supply current | 35.5 uA | 54.5 uA | 46.5 uA |
| wake, power-down current | 0.32 nA | 1.4 nA | 1.6 nA |
| pulse, settling and peak | 6.8 us, 2.8 % | 8.4 us, 13.4 % | 8.4 us, 13.2 % |
| ramp, settling and peak | 13.3 us, 1.5 % | 15.0 us, 9.5 % | 15.7 us, 9.6 % |
| slow_ramp, VREF | 1.2320 V | 1.2345 V | 1.2333 V |
| tempco | 25.6 ppm/C | 25.6 ppm/C | 25.1 ppm/C |
| psrr, 10 kHz and DC | 48.1 and 54.7 dB | 50.0 and 52.7 dB | 49.2 and 53.5 dB |
| line, slope and span | -0.82 mV/V, 0.30 mV | 0.40 mV/V, 0.15 mV | 0.50 mV/V, 0.19 mV |
| loop_core | 61.4 deg at 343 kHz | 60.5 deg at 351 kHz | 65.1 deg at 293 kHz |
| loop_buffer | 60.6 deg at 5.95 MHz | 55.6 deg at 5.51 MHz | 64.1 deg at 4.78 MHz |
| dropout, 1 mV and 5 mV | 1.507 and 1.440 V | 1.530 and 1.468 V | 1.525 and 1.460 V |
| model, err_mv | 0.11 mV | 0.11 mV | 0.12 mV |

Every block works at these corners, so no case is added to signoff/pending. The supply current row holds at tt only and is not judged at the crossings, where it reaches 54.5 uA at 125 C. The tempco bench sweeps temperature itself, so ss_cold_lowr and ss_hot_low give the same figure, and the model bench likewise. The line bench wakes the macro at the corner's own supply and then ramps it from 1.62 to 1.98 V over 3.6 ms. Note that the DC rejection is taken at 1.62 V, while the line figure is the mean slope from 1.62 to 1.98 V.

## Layout

The drawn core is the cell bg_core, written by layout/bg_core.py with gdstk (`make layout` writes build/layout/bg_core.gds, and `make layout-plot` draws doc/bg_core_layout.png). The three layout scripts share the layer numbers and the box, cut and label primitives of layout/drawing.py. It measures 199.8 by 71.1 um. The resistor row lies along the top, and the pnp array is centred under it.

![bg_core layout](bg_core_layout.png)

The pnp array holds 7 by 4 units of the kit's cell sky130_fd_pr__rf_pnp_05v5_W3p40L3p40, placed by reference at its own pitch of 6.7 um, so that neighbouring collector rings merge. The two middle rows carry the active units, with Q1 and Q3 in the centre column and the eight Q2 units two on each side of them in both rows. Q2 then shares its centroid with the pair Q1 and Q3. The outer ring holds 18 dummies (D).

```
D D D D D D D
D 2 2 3 2 2 D
D 2 2 1 2 2 D
D D D D D D D
```

A met1 sheet over the array ties every base and collector ring to VSS. It is open over the ten active emitters and covers the dummy emitters, which ties them to VSS as well. Each active emitter rises to met2 through a via1 pad. The Q2 emitters are joined on met2 along the line between the two active rows, and that bus leaves the array at its left side.

R3 and R4 are one row of 59 res_high_po segments (w 2.85 um, l 22.35 um) at a pitch of 3.33 um, inside a substrate tap ring. Each head carries four licon slots of 0.19 by 2.0 um, as in the kit's own 2.85 um cell. The two segments at each end are dummies with both heads on VSS. Of the 55 active places, R3 takes places 5, 16, 27, 38 and 49 (counted from the left, from 0), so one R3 segment sits among every eleven, and R4 takes the other fifty. R4 runs from VR at the left to E3 at the right, and neighbouring heads are bridged on met1, with met2 jumps across the R3 places. R3 runs from VB at the right to E2 at the left on met2 tracks above and below the heads.

| Port | Layer | Place |
|---|---|---|
| VA | met2 | bottom edge, below Q1 |
| VB | met2 | top edge, above R3_1 |
| VR | met2 | bottom edge, left of the pnp array |
| VSS | met1 | pnp sheet, lower left corner |

### Segment length

A segment must be VT ln 8 / (5 · 4 uA) = 2689 ohm at tt and 27 C. Magic extracts a drawn 2.85 um segment as sky130_fd_pr__res_high_po_2p85 with l 22.35 um. signoff simulates with the kit's combined model set, so the length was checked with a one-segment ngspice deck on those model files at tt and 27 C. It reads 2688.9 ohm at 22.35 um and 2649.0 ohm at 22.0 um, about 114 ohm for each um. The sizing script, whose resistor table is now taken at w 2.85 um, gives the same 22.35 um. The earlier segment of w 1.41 um and l 10.47 um read 2689.2 ohm. Note that plain ngspice on the kit's sky130.lib.spice loads a separately fitted res_high_po_1p41 at w 1.41 um that reads 0.5 % lower (doc/failures.md), so lengths are always checked on the combined model set.

### Results

The checks below come from `signoff run signoff/armgap_core.toml` in `make test` on this revision.

| Check | Result |
|---|---|
| DRC | no violation in the kit's KLayout deck or in Magic's full rules |
| LVS | 65 devices and 4 ports match, with the dummies dropped |
| Extraction | capacitance only, 162.4 fF of wiring, no wire resistors |
| Area | 14211 um² |
| Tempco on the extracted core | 25.8 ppm/C at tt, 23.3 at ss_cold, 28.2 at ff_hot (limit 60) |
| Fault floating_q2_emitter | caught by LVS |

## Mirror layout

bg_mirror is drawn by layout/bg_mirror.py with gdstk and measures 369.1 by 174.2 um. The mains MP0 to MP4 form one array in a single n-well on VM with an n-tap guard ring. The array has 5 rows of 17 units, and a unit is two fingers of L 8 that share one drain. MP0, MP1 and MP3 have 40 fingers of 19.46 um each and MP4 has 10. MP2 has the same 40 fingers, each 3 % wider (20.04 um), which keeps the leg asymmetry inside the common centroid. Every row reads the same forwards and backwards, and rows 0 and 4, and 1 and 3, are equal, so the centroid of every device falls on the centre of the array. Each row has a dummy finger at both ends with gate, source and drain on VM, and a VM tap strip of its own, because Magic's latch-up rule wants every p-diffusion within 15 um of an n-tap. Five drain tracks (PG, X1, X2, X3 and IB) run above each row to a bus of 16 met2 tracks under the array.

![bg_mirror layout](bg_mirror_layout.png)

The cascodes have their bodies on their own sources, so MC1, MC2 (6 fingers each) and MC3 (24 fingers) each sit in an n-well and ring of their own on X1, X2 or X3, with a dummy at both ends tied to the source. The header XMH has its own well on VDD with the hvt implant, and XMPZ its own well on PC. XMPB, XMPQ and XMPD share a separate well on VM. The five nfets sit in one VSS p-tap ring. Every port is labelled on its met2 track.

`signoff run signoff/armgap_mirror.toml` in `make test` on this revision finds no DRC violation in either deck, an LVS match, and 8354 fF of extracted wiring in an area of 64308 um². Its psrr_10k row, with the mirror extracted and the other blocks as schematics, gives 49.3 dB at tt, 48.9 at ss_cold, 49.4 at ff_hot, 50.2 at ff_hot_low and 49.4 at ff_cold_highr (limit 40). The circuit fault cascode_bias_gate_on_pg makes the same slip in layout/bg_mirror.py, so the extraction that every bench runs carries it, and the faults check of signoff/armgap.toml catches it on the tempco row. The wire loads of the schematic (CWPG, CWD1, CWD2 and CWPC) are gone, because the extraction carries the wiring.

## Sense pair layout

bg_sense is drawn by layout/bg_sense.py with gdstk and measures 121.2 by 104.1 um. MNa and MNb have their bodies on their own sources, so each sits in an isolated p-well inside its own deep n-well, with an n-well ring and n-tap ring on VM and a p-tap ring on the body net. The top row holds, from left to right, MNr (body on S), one half of MNa, MNb, the other half of MNa and the clamp XMK (body on D1). The pair is therefore A, B, A along one line, and the centroid of MNa falls on that of MNb. MNa has 2 + 2 fingers of 40.345 um and MNb 4 fingers of 41.555 um (3 % wider, as the leg asymmetry asks), and every pocket of the pair has a dummy finger at each end with its gate on the body net. XMK is kept small to hold well capacitance off D1.

![bg_sense layout](bg_sense_layout.png)

The sink bias leg MPs has 18 fingers of 21.62 um at L 8 in an n-well on VM, in two halves of nine with an n-tap row between them for the latch-up rule. MNd and MNs are interdigitated in one strip under a shared NB gate, beside MDa and MDb, in one VSS p-tap ring. The deep n-wells and n-wells put about 0.98 pF from VM to VSS, and the pocket p-wells add 237 fF from VA to VM and 168 fF from VB to VM.

`signoff run signoff/armgap_sense.toml` in `make test` on this revision finds no DRC violation in either deck, an LVS match of 9 devices and 10 ports, and 1730 fF of extracted wiring, most of it well capacitance, in an area of 12611 um². Its spread row, with the sense pair extracted and the other blocks as schematics, gives 0.430 % on 30 samples (limit 0.5 %). It read 0.407 % while bg_amp and bg_buffer still carried their estimated wire loads, which the schematics of this configuration lost when those blocks were drawn. The wire load CWS of the schematic is gone.

## Gain stage layout

bg_amp is drawn by layout/bg_amp.py with gdstk and measures 214.9 by 70.8 um. One row holds, from left to right, MNc in an isolated p-well pocket of its own (p-tap ring on S, n-well and n-tap ring on VM, two fingers of 40.345 um with a dummy at each end on S), the load MPc as a copy of the sink bias leg of bg_sense (the class SplitPfet of layout/bg_sense.py, two halves of nine fingers with an n-tap row between them), MNf and MDy in one VSS p-tap ring, the resistor row and Cc. RF (5 segments) and RZ (32 segments) of res_high_po at w 1 and l 50 share one row with two dummies at each end, inside a VSS guard ring. Cc is a cap_mim_m3_1 of 28.3 by 28.3 um with its bottom plate on D2. met4 covers one strip of the top plate with a single column of via3, because Magic counts met4 over the bottom plate as capacitance that the top plate shields in silicon (doc/failures.md). Every port has a labelled met2 bus along the top of the block, and met3 and met4 stay inside the capacitor.

![bg_amp layout](bg_amp_layout.png)

## Buffer layout

bg_buffer is drawn by layout/bg_buffer.py with gdstk and measures 114.7 by 40.2 um. Two rows face one channel of met2 buses, with Rz and Cc at the right end.

- The input pair XM1 and XM2 has eight fingers of 13.47 um at L 1.41, two fingers to a unit on a shared drain, in the unit order A B B A, so both centroids fall on the middle of the strip. A dummy at each end sits on the tail side, and the strip has its own VSS p-tap guard ring.
- The mirror load XM3 and XM4 (lvt) has eight fingers of 3.005 um at L 3 in the same order, with dummies on VDD at both ends, in its own n-well and n-tap guard ring.
- XM5 (lvt, two fingers), its header XM6 (four fingers) and XM10 share a second n-well.
- The bias unit XM7, the four tail units and the eight sink units form one row in the order OOTOOTITOOTOO (O sink, T tail, I bias), so the centroid of each group falls on XM7, with dummies at both ends. Each unit is two fingers of 1.01 um, which LVS merges back to w 2.02.
- Rz is one res_high_po segment of w 0.35 and l 26 with heads as the kit's own 0.35 um cell draws them, and Cc a cap_mim_m3_1 of 24 by 24 um with its bottom plate on OUT.

![bg_buffer layout](bg_buffer_layout.png)

## Start-up and power-down control layout

bg_startup (46.5 by 21.2 um) and bg_pdctl (21.0 by 10.2 um) are drawn by layout/bg_startup.py and layout/bg_pdctl.py and need no matching. In bg_startup the pull-up XMU sits in its own n-well with an n-tap ring on VDD, the three nfets share one VSS p-tap ring with the resistor, and RK is three horizontal res_high_po segments of w 1 and l 35.87, which read 35.3 kohm in series at tt, as the single device of l 110 did. bg_pdctl holds its two pfets in one n-well on VDD, and its two nfets share one diffusion with VSS in the middle. Every port of both blocks is on a labelled met2 bus across the block.

![bg_startup layout](bg_startup_layout.png)

![bg_pdctl layout](bg_pdctl_layout.png)

## Block results

Each drawn block has a configuration of kind analog with one locked row, simulated on its extracted netlist with the other blocks as schematics. The figures come from `signoff run` of each configuration in `make test` on this revision. Every configuration finds no DRC violation in the kit's KLayout deck or in Magic's full rules, an LVS match and a capacitance-only extraction.

| Configuration | Row | tt | ss_cold | ff_hot | ff_hot_low | ff_cold_highr | Limit |
|---|---|---|---|---|---|---|---|
| signoff/armgap_amp.toml | pm_core | 68.6 deg | 73.0 deg | 61.7 deg | 61.0 deg | 71.0 deg | 45 deg |
| signoff/armgap_buffer.toml | pm_buffer | 65.6 deg | 76.9 deg | 55.7 deg | 55.3 deg | 76.0 deg | 45 deg |
| signoff/armgap_startup.toml | settle_ramp | 14.1 us | 16.3 us | 11.7 us | 13.1 us | 12.6 us | 20 us |
| signoff/armgap_pdctl.toml | ipd, the larger window | 0.09 nA | 0.10 nA | 2.7 nA | 2.7 nA | 0.08 nA | 200 nA |

The wire loads of the schematics are gone from every block, because the extracted netlists carry the wiring.

## Macro

layout/armgap.py (`make macro`) places the seven drawn blocks by reference into the cell armgap, 605.3 by 326.9 um, and writes build/macro/armgap.gds. bg_pdctl, bg_mirror, bg_buffer and bg_startup form the upper row and bg_sense, bg_core and bg_amp the lower row, 12 um apart, with a channel of met4 trunks between the rows, one a net. Every port of a block drops on a straight met3 track from its own met2 bus (through a via1 where the port is on met1) to its trunk. The script picks, for each port, the place on its bus nearest its label where the via stack lands on the bus, the track keeps clear of the block's own met3 and of every other track, and a met1 port's met2 pad keeps clear of the block's met2. The joins of armgap_open are in the script's own table (PG_AMP on PG, INP on VR, INN and OUT on VREF, the buffer's PD on PDI). VDD and VSS are trunks of 3 um and the others 0.6 um. The pins VDD, VSS, PD and VREF are on met4 at the left edge, and every inner net keeps its name as a met4 label on its trunk. Magic's LEF writer (layout/lef.tcl) then writes build/macro/armgap.lef from the GDS, with the supplies marked as power and ground. bg_pdctl sits first in the upper row, next to the pins, because the PD trunk ends on gates alone, and across the whole row it broke the antenna ratio of met4 (doc/failures.md). Magic's antenna check of the macro (layout/antenna.tcl) runs in `make test`.

![armgap layout](armgap_layout.png)

`signoff run signoff/armgap_macro.toml` in `make test` on this revision finds no DRC violation on the whole macro in either deck, an LVS match of the flattened macro against the SPICE hierarchy (armgap, armgap_open and the seven blocks), a capacitance-only extraction, and a LEF that is true of the layout. Its vref_all row, on the extracted macro, gives 1.2360 V at tt, 1.2323 V at ss_cold, 1.2335 V at ff_hot, 1.2332 V at ff_hot_low and 1.2304 V at ff_cold_highr. The layout fault buffer_pd_on_pdb drops the buffer's PD port on the PDB trunk, and LVS catches it.

The checks cover DRC, LVS and capacitance-only extraction. Antenna rules, density and wire resistance are not checked, as signoff notes in each run.
