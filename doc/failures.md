# Design failures

Each entry gives what failed, its cause and the fix. Figures are from the schematic, in `signoff sim` runs of the bench named, until the core was drawn. Figures said to be on the extracted core, and those that give the state now, come from runs with the other blocks as schematics and bg_core extracted, the latter from the signoff run of `make test` on this revision. The buffer entries are the exception. Those came from a block bench of bg_buffer alone, which has since been removed, because loop_buffer, psrr and wake cover the buffer inside the whole circuit at every corner.

## Core loop oscillated after release

The first core, with Cc of 0.8 pF and Rz of 20 kohm, settled into a relaxation oscillation after PD release, and the start-up kicked in on every cycle. loop_core at tt gave 13 degrees of margin at 1 MHz. The cause is the Miller feedforward. Above the dominant pole Cc ties Y to D2, MNc acts as a diode, and the leg currents reach PG with the wrong sign, leaving a flat loop gain near -2 dB. The fix is Rz of 130 kohm (well above 1/gm of MNc, about 40 kohm at gm/ID 24 and 1 uA) with Cc of 3.2 pF, which gives 64 to 69 degrees over the corners in the final netlist.

## PG pole from the mirror gates

With legs of W 16 and L 8 the gate area on PG was about 640 um², and the pole at PG sat near 2 MHz. The crossover had to come down to about 250 kHz, and Cc grew to 3.2 pF to do it. The later legs of L 8 and W 65 carry even more gate area, and the margin still holds because the zero of Rz sits near the crossover.

## Tempco at 1.62 V

The first mirror (lvt, W/L 2, L 4) with a sense pair at W/L 5 gave 109 ppm/C at ss_cold and 135 ppm/C at tt with 1.62 V, against 26 ppm/C at 1.8 V. Legs 1 and 2 sat at the edge of saturation (0.27 V of VSD at -40 C), while leg 3, with its drain at VR, did not. Their ratio then moved with temperature. The fix is legs of W/L 8 and a sense pair in weak inversion at W/L 20 to 40. With legs at L 4 the tempco bench gave 40.5 ppm/C at ss_cold, and with legs at L 8 it gave 19.7 ppm/C.

## Rejection at ss_cold

With the legs at L 4, psrr_10k at ss_cold was 33.7 dB. The legs near saturation let VDD move leg 3 against legs 1 and 2. Legs of L 8 at the same W/L double their output resistance and give 43.8 dB.

## Tempco peak moved by the leg asymmetry

After leg 2 and MNb were made 3 % wider, VR peaked near 5 C and the tempco at tt rose to about 40 ppm/C. The asymmetry lowers the branch current by 1.4 %, which cuts the PTAT term. R4/R3 went from 29/3 to 10 (R3 of five segments, R4 of fifty) and the peak returned to about 40 C.

## Power-down current read during the PD edge

The wake bench first reported 527 nA of power-down current at tt. The reading was taken at the last sample with PD above 90 % of VDD, which already lay on the 10 ns edge, where the PD inverters switch. The reading then moved to the last sample within 1 % of VDD. That still failed in the mismatch run, where one sample read 666 nA. Its first step on the edge moved PD by only 0.6 %, but carried the displacement current of the inverter gates. The reading is now taken at the last sample at which PD had held its level within 0.01 % of VDD for two steps, and tests/test_post.py plants that sample. The same 30 samples now read 0.015 to 0.078 nA.

## Ringing on the supply current

With trapezoidal integration the supply current rang by ±0.75 uA from sample to sample in power-down, which swamped the leakage. The transient benches use Gear integration.

## Buffer output device leaked in power-down

A pfet_01v8_lvt with VSG = 0 leaks about 6 nA per um at ff_hot, so the output device alone would have leaked hundreds of nA into the grounded output. A pfet_01v8 header (W 60, L 1) opens its source in power-down, and the buffer leaks 2.5 nA there.

## Buffer crossover at ff_hot

The first buffer reached only 3.6 MHz at ff_hot, because the pair's gm/ID falls to 19 at 125 C and Cc was 1.46 pF. Rz went from about 15 to 27 kohm, which puts its zero near the crossover, and Cc to 1.17 pF.

## Buffer offset

The first buffer load (W 5, L 1, lvt) gave an offset sigma of 2.4 mV, because the lvt threshold mismatch is about three times that of nfet_01v8. A load of W 12 and L 3 at lower gm/ID with a pair of W 40 and L 1 gives 0.90 mV. An output device at another current per square than the load gave 4.2 mV of systematic offset at ff_hot, and scaling it to the load's density gives under 0.13 mV.

## Slow recovery after the release overshoot

At tt the first release settled in 11.7 us. After the release the core overshot (VR near 1.7 V at 21 us), D2 then fell by about 1 V, and Cc dragged Y down to 0.38 V, below S. The core dropped to about 7 % of its current, where the gain stage load, itself a copy of the legs, pulls Y up at only tens of nA. The start-up stayed off, because its threshold sat near 5 % of the core current, so the core crept back for about 10 us. A stronger weak pull-up in bg_startup (one device of W 0.42 and L 20 in place of three in series) raises the threshold to about a fifth of the core current. The kick now catches that state and settling at tt is 6.8 us.

## Spread attempts

The spread row was missed with the first mirror. These are the attempts, each from 30 fixed-seed samples at tt on the schematic.

| Attempt | Change | sigma/mean |
|---|---|---|
| 1 | sense pair W 82, L 2 (164 um²) | 0.71 % |
| 2 | sense pair W 161, L 4 (650 um²) | 0.57 % |
| 3 | sense pair W 328, L 8 (2600 um²) | not measured, the core fell into a limit cycle |

In attempt 3 the gate capacitance on D1 grew four times. From 0 to 25 C at tt the core settled into a relaxation cycle of about 10 us between 0.73 and 0.98 V on VR, and 20 of 30 samples ended outside the VREF window. We went back to L 4. After the start-up change above, the same 30 seeds gave 0.61 %, because removing two pull-up devices changes the order of the mismatch draws.

The cascoded mirror first had mains of W 259 and L 4 (W/L 65, gm/ID 17), and the spread rose to 0.69 % on the extracted core. `make spread-groups` put 8.23 mV of the 9.32 mV sigma in the mains. Three more attempts followed, on the schematic core with the samples of the signoff run.

| Attempt | Change | sigma/mean | Outcome |
|---|---|---|---|
| 4 | mains W 259, L 8 (W/L 32, twice the area) | 0.530 % | missed |
| 5 | attempt 4 with the sense pair, MNr and MNc at L 8 | 0.536 % | missed, the sense pair was not the term to cut |
| 6 | mains W 519, L 8 (W/L 65, four times the area) | 0.458 % | met, with Rz raised for the margin |

Two mains of W 259 and L 8 in series (W/L 16) were also tried, for a lower gm/ID. The gate area on PG doubled again and the core margin fell to 35.6 degrees at ff_hot_low, with psrr_10k down to 42.0 dB, so its spread was not run. Attempt 6 alone gave 47.4 degrees at ff_hot_low, and Rz of 260 kohm brings that to 67.4 degrees (doc/core.md). On the extracted core the spread row reads 0.386 %.

## Rejection lost at VR

The first whole circuit gave 31.5 dB at 10 kHz at ff_hot_low. Leg 3 had 0.39 V of VSD there against 0.77 V on legs 1 and 2, and its extra output conductance turned the supply into current through R4. doc/core.md gives the hand calculation. These mirrors were tried on the way to the cascode, all at ff_hot_low unless named.

| Change | psrr_10k | Cause of the failure |
|---|---|---|
| mains at twice the width | 36.1 dB, 37 to 42 deg | the mains stay near triode |
| mains at four times the width | 39.1 dB | the same, only less |
| self-biased cascodes with a resistor, L 1 or L 2 lvt | 27.7 and 28.3 dB | the mains ran in triode, and the short cascodes had a high gds |
| mains at four times the width with L 2 cascodes | 40.75 dB, 5 deg | the X nodes put a pole near the crossover |
| nfet follower clamp on VR | 31.8 and 35.5 dB | a second operating state |
| L 8 cascodes on every leg | 45 dB, 13 to 30 deg | the X node poles, and with Cc three times larger the wake hung in the low-current state |
| lvt cascodes and mains without a header | ipd 849 nA at ff_hot | lvt leakage at 125 C |
| regular-Vt cascodes | 39.5 dB | the wake broke as well |
| res_high_po sink for the PC bias | 30 to 39 dB | PC tracked VDD only about 92 % |
| PC pulled down during the kick, with a cascoded sink bias leg | no settling | a relaxation cycle between the kick and the loop |
| PC diode with no pull-down in power-down | slow release | PC jumped to VM − Vth, and 2 uA discharged about 40 pF |
| PG pulled to VDD in power-down under the header | ipd 243 nA | reverse current through MP0 from PG to the floating VM |

The fix is the mirror in doc/core.md. Leg 3 has an L 8 cascode and legs 1 and 2 have L 2 cascodes, on a PC one VSG below VM, and an hvt header cuts the mirror supply in power-down. psrr_10k is now 45.8 dB at ff_hot_low and 46.1 dB at ss_cold. psrr_dc, a stretch row, is still 50.2 dB at ff_hot_low against 55 dB.

## Cascodes shut after a supply ramp

With the cascodes in, settle_ramp read 22.0 us at ss_cold and 22.7 us at ff_cold_highr, against 20 us. The ramp lifted PC with VM through the cascode gates, and only the 2 uA of XMNB pulled it down. A leg 3 cascode at L 4 (a quarter of the gate area) settled in 15 to 17 us but dropped psrr_10k to 40.2 dB at ff_hot_low. 20 to 40 pF from PC to VSS settled in 11.5 us and lost 1 to 6 dB at 10 kHz, because PC then lags VM. A release pfet with the regular threshold and its body on VM sat at 1.2 V of threshold and never pulled. The fix is the release circuit in doc/core.md, and settle_ramp is now 11.2 to 15.5 us.

## Gain stage in triode at ff_cold_highr

The core crossover was 24 kHz at ff_cold_highr and settle_pd 20.2 us. MNc had 28 mV of VDS there against 37 mV of vdsat. An lvt diode in place of RF kept MNc saturated, but Y then had to climb two VGS at start-up, and the wake hung at ff_hot with VR between 0.72 and 0.83 V. RF of 82 kohm in place of 49 kohm is the fix, and settle_pd at ff_cold_highr is now 8.4 us.

## Segment length from the wrong model set

While checking the drawn segment (w 1.41 um, l 10.47 um) we first ran plain ngspice on the kit's `.lib sky130.lib.spice tt`. It read 2676.0 ohm at tt and 27 C against the 2689 ohm target, and the segment was moved to l 10.53 um. That library loads a separately fitted res_high_po_1p41, while signoff simulates with the combined model set, where res_high_po_1p41 is the generic res_high_po at w 1.41 um. There 10.53 um reads 2703.0 ohm (0.5 % high) and 10.47 um reads 2689.2 ohm. The fix was to return to 10.47 um and to check segment lengths with the model files that the signoff run loads. The tempco at ss_cold on the extracted core was 29.3 ppm/C at 10.53 um and is 29.0 ppm/C at 10.47 um.

## Pending row left behind by the drawn core

With the core drawn, `signoff run signoff/armgap_core.toml` met the tempco row (29.0 ppm/C at ss_cold on the extracted core) and still ended in SIGNOFF FAIL. The spec check fails a pending row under which nothing fails, and armgap_core:spec:tempco was still in signoff/pending from the time the core had no layout. That row and the project's rows core_layout and fault_layout were removed.

## Spread by device group

`make spread-groups` splits the spread row by device group. It runs the wake bench at tt with the 30 samples of seed 0 (the samples of the signoff run) once for each group, with mismatch on that group alone. The other devices use copies of the kit models with MC_MM_SWITCH at 0. The copies still take their random draws, so every device of a group gets exactly the values it has in the full run. A sample that gives no VREF stops the target. A run with every device on the copies must also reproduce the run without mismatch in every sample, or the target stops.

This table was made on commit 3da64f2 plus the uncommitted layout edits to bg_core, with spice/bg_core.spice at git blob d0b3f85 (R3 and R4 segments of w 1.41 and l 10.47, no wire loads on VA, VB and VR). VREF without mismatch is 1.23587 V.

| Group | Devices | sigma of VREF | sigma/mean |
|---|---|---|---|
| Mirror master and legs 1 to 4 (MP0 to MP4) | 5 | 5.85 mV | 0.472 % |
| Sense pair (MNa, MNb) | 2 | 2.83 mV | 0.229 % |
| Gain stage (MNc, MPc) | 2 | 0.08 mV | 0.006 % |
| Q1, Q2 and Q3 | 10 | 0.66 mV | 0.054 % |
| R3 and R4 | 55 | 1.88 mV | 0.152 % |
| Buffer | 24 | 1.46 mV | 0.118 % |
| Rest | 21 | 0.13 mV | 0.011 % |
| Root sum of squares | 119 | 6.95 mV | 0.561 % |
| Full run | 119 | 7.26 mV | 0.585 % |

The rest holds the power-down switches, MNr, the sink bias leg (MPs, MNd, MNs), MNf with RF, Rz and Cc, bg_startup and bg_pdctl.

The mirror carries about two thirds of the variance, and on its own it gives 0.472 % against the row's 0.5 %. The sense pair comes next, then R3 and R4 and the buffer. The 0.61 % of the spread row was taken on the committed bg_core, so it is not directly comparable with the full run here.

Summed sample by sample, the group deviations from the nominal VREF match the full run within 0.031 mV rms, so the split is linear at this spread. The root sum of squares still falls 4 % short of the full sigma, because 30 samples leave small chance correlations between the groups.

That table holds for the netlist above only. doc/core.md gives the run on the cascoded mirror. The target prints the commit and the blob of each edited cell file above its table (also in build/spread_groups/table.md). Groups are matched by instance name in armgap/spread_groups.py, and build/spread_groups/groups.txt lists the instances of each group. The target runs on the schematic core (`--schematic`), because the drawn core would otherwise stand in for the group copies of bg_core. One run takes about 7 minutes with 3 simulations at a time.

## First model run at tt

The first run of the model bench at tt gave model.err_mv of 5.30 mV. There were two faults.

- The whole-macro deck set the temperature and then called `reset` after `alterparam`, and `reset` put back the 27 C of the header. Every point of the transistor curve sat at 27 C. The deck now sets the temperature after `reset`.
- The unit pnp was fitted with an ideal diode law, a base current term and one series resistance, and missed the kit's cell by up to 145 uV over 0.15 to 12 uA. The kit's pnp_05v5 has a reverse Early voltage near 4.4 V, so q1 = 1/(1 - Vbe/VAR) is 1.11 to 1.24 for Vbe of 0.45 to 0.85 V, and a knee current near 0.4 mA, which already bends Vbe at a few microamperes. The Gummel-Poon form of doc/model.md, with both terms and the temperature laws of n and IKF, fits within 2.2 uV.

With both fixed, the run of the model bench at tt gave 0.27 mV.

## PG below VSS in power-down

The wake bench of the landed design read PG at -0.25 V through the second power-down at tt (-0.23 V at ff_cold_highr). When PD is asserted the header opens and VM falls by the full supply within a few tens of ns. The gate area of the mains couples PG down with it, and PG stops one junction below VSS. XMPD, the pfet that ties PG to VM in power-down, is off once VM is near 0 V, so nothing pulls PG back. Each release then started from a different PG, and the two releases of one run differed by up to 10 % in their peak at tt. The fix is the nfet XMNPG beside XMPD, gate on PDI, which holds PG on VM once VM has fallen. In `signoff sim` runs of the wake bench at the five locked corners on the schematic blocks with the old core drawn, the lowest PG went from -0.25 V to -0.014 V at tt and from -0.27 V to -0.037 V at ss_cold.

## Overshoot on wake

The wake bench of the landed design peaked at 43 % over the final VREF at ff_cold_highr and 14 % at ff_hot, where VREF also fell back to 55 % of final 4 us after release. We probed the inner nets in copies of the signoff decks (design decks, not part of the project) and found three causes.

- The kick (MNs, w 1 and l 2, gate on KICK) sank 60 to 114 uA from PG. The sense through NB lags PG by about 0.15 us, in which PG fell about 80 mV past its final value at ff_cold_highr, so every leg ran at about twice its current.
- D2 then rose to VM. MNc became a follower that lifted S, Y could not fall below S, and MNf kept sinking from PG. D2 came back only at the error current over its own capacitance, and the core undershot by 12 % once it did.
- At the hot corners the kick lets go early, at a small share of the core current, because its pull-up is a fixed current and the core current is PTAT. The core then stalls near half its current for 2 to 3 us, while Y slews at the current of its load (a copy of the legs, so half its 1 uA) over Cc (3.2 pF), and then overshoots.

Each fix was run with wake, pulse and ramp at the five locked corners (`signoff sim`, copies of the tree, the other blocks as schematics).

| Attempt | Change | Worst wake peak | Result |
|---|---|---|---|
| 1 | MNs at l 8 | 23 % at ff_cold_highr, 11.5 % at ff_hot | kept, then replaced by attempt 5 |
| 2 | kick threshold raised (pull-up at l 10, l 14 or l 7) | stays on at ff_cold_highr, VREF 1.35 to 1.58 V | dropped, a fixed pull-up is a larger share of the PTAT core current when cold |
| 3 | D1-D2 clamps with their bodies on VSS | 22 % at ff_cold_highr | no effect, with body effect the clamps open only far from balance |
| 4 | Cc 1.6 pF with Rz 520 kohm, Y load 2 uA (MNc at 2 uA) | 21 % at ff_cold_highr, 1.6 % at ff_hot | kept |
| 5 | MNs w 2 and l 1 with a 50 kohm degeneration | 6.9 % at ff_cold_highr, dip to 88 % | kept |
| 6 | clamp XMK from D2 to D1, body on D1 | 5.1 % at ss_cold, 4.9 % at ff_hot_low | kept |
| 7 | Cc 0.8 pF with Rz 1 Mohm | phase margin -12 to 3 degrees | dropped |
| 8 | constant pull-up on Y (pfet_01v8, w 0.42, l 20 or 8, gate on VSS) | VREF stuck at 1.33 to 1.83 V | dropped, MNc cannot sink it |
| 9 | VM and D1 grounded in power-down (two more nfets), tried on the final netlist as schematics | 1.9 % at ff_cold_highr, but PG 0.34 V below VSS and a 10.6 % dip after the pulse | dropped |
| 10 | S sink at 4 uA with MNr twice as wide, from the review, tried on the final netlist as schematics | 0.5 % at ff_cold_highr, but 10.8 % at ff_hot_low, the ramp at ss_cold at 18.7 us and the supply current at 38.9 uA | dropped |

Attempt 6 left every wake and pulse peak at the five corners within 7.1 %. The spread work below then put 1.5 times the gate area on PG, and the peaks at the hot corners rose again, to 7 to 13 % with the drawn mirror and sense pair. The degeneration went from 50 to 36 kohm, because with the drawn mirror the ramp at ss_cold took 19.1 us to settle against the 20 us limit. doc/core.md gives the figures of the final netlist. The aim of 5 % is not met at the hot corners, and it stands in signoff/pending.

## Spread before drawing

`make spread-long` gave 0.452 % on the landed design, against the aim of 0.40 %. We ran 200 samples of the wake bench at tt (`signoff sim`, copies of the tree with the wake fixes of attempt 6 above) for each candidate.

| Candidate | spread, 200 samples | Cost |
|---|---|---|
| after the wake fixes, mains as landed | 0.456 % | |
| every PG device 1.5 times wider | 0.424 % | hot wake peaks 6 to 10 % |
| the same, R3 and R4 segments at four times the area, buffer pair at four times the area | 0.392 % | core 200 by 71 um |

The buffer pair at four times the area (W 80.56, L 2) cut the buffer's phase margin to 51.5 degrees at ff_hot_low and its crossover to 4.1 MHz at ss_cold, against the 4 MHz that the rejection at 10 kHz needs. The pair is therefore at about twice the area (W 53.88, L 1.41), and a run of W 56.96 and L 1.41 gave 55.7 degrees and 4.65 MHz there.

Every PG device twice as wide gave 0.401 % on 60 samples, but the ramp at ss_cold settled in 19.9 us and the hot wake peaks rose to 10 to 13 %, so it was dropped. Copies at L 4 in place of L 8 for the devices that need no matching (MP0, MP4, MPs) would have saved gate area, but their threshold differs from the L 8 legs, and the supply current rose from 36.5 to 42.6 uA.

## Wire loads in the drawn schematics

The first LVS of the drawn mirror and sense pair failed, because their schematics still held the estimated wire loads (CWPG, CWD1, CWD2 and CWPC in bg_mirror, CWS in bg_sense), and signoff refuses an ideal element that can't be drawn. The wire loads were removed, as they were from bg_core, because the extracted netlists carry the wiring.

The same happened to bg_amp (CWY), bg_buffer (five wire loads), bg_startup (CWK) and bg_pdctl (two), and their wire loads went the same way.

## Buffer via2 enclosure

The first drawn bg_buffer failed DRC in both decks (KLayout via2.4, Magic via2.4a). The met2 under the pair of via2 cuts that join the MIM's bottom plate to the OUT bus was 0.6 um wide, exactly the width of the cuts, so it had no enclosure at their ends. The strip is now 0.8 um wide.

## Buffer pair dummies kept by LVS

LVS of the first drawn bg_buffer found eight nfets against seven. The end dummies of the input pair had source and drain on TAIL and their gate on VSS through the ring, and a dummy is dropped only when its gate, source and drain share one net. The dummy gates are now joined to the outer TAIL regions in li, so they sit off at VGS = 0 and are dropped.

## MIM over-counted under met4

With met4 over the whole top plate of Cc in bg_amp, Magic extracted 68 fF from D2 to CM across the capacitor, about 4 % more than the drawn 1.6 pF, because it counts met4 over the bottom plate that the top plate shields in silicon. The met4 now covers one strip with a single column of via3. The parasitic fell to 5.7 fF, and the worst pm_core of signoff/armgap_amp.toml went from 62.4 to 61.1 degrees, closer to the schematic's 60.6.

## VSS drop across bg_amp

bg_amp first had its VSS port on a bus along its bottom edge. The macro's met3 drop to the VSS trunk in the channel above would then have crossed the whole block. The VSS port moved to the channel side, and the bottom strap stays unlabelled.

## Segment heads in the drawn resistors

RZ of bg_amp is 32 segments of w 1 and l 50, and RF five. Each segment brings its own contact heads (about 300 ohm) and 0.247 um of extra effective length, so the extracted RZ is about 2.3 % above the single device of the schematic and RF about 1.9 %. LVS matches the merged segments against one device of the full length in the schematic, so the head resistance can't be taken out of the segment length. We have not corrected the values, because pm_core holds at every corner with them (61.0 degrees at ff_hot_low on the extracted bg_amp). bg_startup's XRK has three segments of l 35.87, which read 35.27 kohm in series as one device of l 110 does. The schematic carries them as three instances, because the match kept them apart there.

## Macro drops found no landing

The first run of layout/armgap.py stopped with no room to drop a port of bg_sense and then of bg_core. The script looked for the port's shape as the first met2 polygon under the label, which was a via pad, and it asked for the whole 0.42 um via pad to fit inside a 0.4 um bus. On bg_core the ports are single 0.7 um wires, narrower than the span it searched. It now merges each block's metal before it looks, asks only for the cut and its enclosure to land on the port's shape, and tries every place along the shape from the label outwards.

## Transmission gates in the tap tree

bg_trim was first written as a tree of 254 transmission gates. The wake bench of armgap_trim took 156 s at tt on the schematics, against about 30 s for armgap, and a 30 us piece of it took 40 s. The 254 nfets alone cost 13 s of those 40, and the taps sit near 1.1 V, where an nfet with its gate at VDD conducts little beside the pfet. The fix is a pfet alone for each branch of the tree (27 s), and KLU in every transient deck of the variant, which halved the time of a step again (13.5 s). At that rate the 30 samples of the spread row and the trim search fit in the CI budget.

## False operating point after a transient

The first tempco deck of armgap_trim ran the transient first and the DC sweeps after it. The operating point at the start of each sweep then landed on a state at 1.41 V, and a later deck with two sweeps from the same 25 C start found states 2 mV apart. A fresh operating point, before any transient, found the woken state at every corner, within 0.6 uV of the transient at tt. The sweeps now run first, and the post holds them to a transient wake at the corner's own temperature, within 1 mV.

## Power-down held in the DC sweep

The PD source of the first sweep deck was a PWL that starts at VDD, and an operating point takes its value at time 0, so the whole sweep ran in power-down and read nanovolts. The source now has a dc value of 0 V beside the PWL.

## Steps between operating points

With the default reltol of 1e-3 the sweep at code 64 had steps of up to 0.3 mV between neighbouring temperatures, against about 1 mV of trimmed curvature. The sweeps run with reltol 1e-5.

## Curvature branch under-corrected

The first bg_curv (I1/32 into QP, RX of 3 Mohm, three copies of 0.22 uA into QC and RC of 18 kohm) was sized by the model with ideal followers, which gave 1.3 ppm/C at tt. On transistors the best code gave 11.6 ppm/C at tt, with a residual of 2.35 mV peak to peak of the uncorrected shape. The source of MN1 moved from 4 mV below EP at -40 C to 46 mV above it at 125 C, and X lay 1.7 to 3.4 mV above EC, because each follower pair carried currents of opposite tempco. RC of 8, 10 and 13 kohm changed the result by less than 1 ppm/C. With QC at about three times the density of QP, the offsets of the followers took a large share of VbeC - VbeP. The fix is QC at about 16 times the density of QP (I1/16 into QP, RX of 0.84 Mohm, four copies into QC) and RC of 65 kohm, which gave 3.4 ppm/C at tt. The model now carries the weak-inversion law of the followers. Variants with 0.4 uA into QP and 0.37 uA of CTAT current stayed under-corrected (7.6 to 10.1 ppm/C), and 0.73 uA of CTAT current with six copies and RC of 20 kohm over-corrected (5.1 ppm/C).

## MN1 in triode at ss_cold

With XMP1 and the copies at W/L 0.5, the diode on DX needed 0.88 V at ss_cold and 0.8 uA, and DX sat 24 mV above SX at -40 C. MN1 left saturation, VREF rose 2.6 mV at the cold end, and the trimmed tempco at ss_cold was 17.0 ppm/C. The same corner gave 25.6 dB of rejection at 10 kHz. The fix is W/L 2 for XMP1 and its copies, which leaves DX about 0.25 V above SX. The trimmed tempco at ss_cold became 7.0 ppm/C and the rejection 43.0 dB.

## Bench wiring of the core loop

The first loop_core deck of the variant passed VREF to INN, as armgap's does, and left the divider open, so VREF sat at the tap voltage of 1.12 V and the post refused the operating point. The deck now joins FB to INN.

## Tree wells on VR

To keep the supply's ripple out of the taps, the n-wells of the 254 switches were moved from VDD to VR, above every tap. Rejection at 10 kHz fell from 52.2 to 46.7 dB at tt and from 43.0 to 41.8 dB at ss_cold, and the trimmed tempco at ss_cold rose from 5.9 to 8.1 ppm/C. Half the switches are off with their gates on a complement at VDD, and their gate-to-body capacitance, about 0.16 pF in all, then couples the supply into VR, whose impedance is about 170 kohm. The wells went back to VDD.

## Failures hidden by the stage timer

The stage timer of `make test` ran each stage with a semicolon before the line that prints its time, so the target took the status of that print, and a failed sign-off left `make test` and .ci/run green. The clean-clone runs of the first netlists of armgap_trim exited 0 while signoff/armgap.toml ended SIGNOFF FAIL, because the patch of the fault seven_q2_units no longer applied to spice/bg_core_netlist.py once the generator had gained the trimmed core. The timer now keeps the stage's status, and the patch was made again against the present files.

## Width models of the drawn resistors

Magic extracts res_high_po at the kit's standard widths as the width's own model (sky130_fd_pr__res_high_po_0p35, _2p85), which carries no w and has a body and head resistance of its own, where the schematics use the generic device. The generic model is taken at any other width. LVS still matches, because it does not compare resistor bodies, so the difference shows only in simulation. We checked the drawn lengths by tracing the extracted netlists, and the model bench of armgap_trim measures RX, RC, the core segments and the tap string from the netlist that it simulates, so the model follows the drawn values. RX of bg_curv reads 904 kohm at tt against 896 kohm in the schematic. The units of bg_divider read about 239 kohm drawn against 209 kohm, and the gain, a ratio of equal units, does not move.

## Gate contact of the tree switches

The MOS strip of bg_sense contacts each gate through a head wider than a 0.15 um poly line, which broke the poly width rule at the switches of bg_trim. Each switch gate now has its own poly pad 0.2 um below the diffusion, under the input region, with room for the output line between two pads.

## Gates of the upper pfet row in bg_curv

The MOS strip draws its gate heads on one side only, so the pfet row above the routing channel of bg_curv first faced away from the channel. The row is drawn upright in a cell of its own, mirrored and flattened into the top cell, and the resistor array is turned the same way.

## Shared tracks in bg_curv

Risers from both rows of bg_curv first landed on shared met2 tracks of VM, DP and DX, and two risers of different nets would have met where a track changed owner. Each of those nets now has one track a half of the block, joined at the left end. DC is the one track that both halves reach.

## Net names in the trim model bench

The first device deck of the trim model bench tied the core's E3 to the node e3, which was also the emitter of the unit pnp at the fourth fit current, and the fit refused currents that did not add up. The core's nodes now carry the prefix core_. A write of the saved vectors after an operating point gave a raw file with repeated names, so every write now names vectors made by let.

## Fault patch of the macro

The patch buffer_pd_on_pdb stopped applying once layout/armgap.py assembled both macros from one table. It was made again against the new table, with the same slip in armgap's row.

## Antenna ratio of the long gate-only trunks

Magic's antenna check of the first armgap_trim macro found four violations on met4, the trunks of TRIM4, TRIM5, TRIM6 and PD at ratios of 407 to 498 against 400. The pins sit at the left edge, and bg_trim and bg_pdctl, which take those nets on gates alone, sat at the right end of the upper row, so each trunk ran 590 to 630 um. armgap's PD trunk read 498 as well. Both macros now place bg_pdctl, and armgap_trim then bg_trim, first in the upper row, next to the pins, and Magic's check of each macro runs beside the sign-off in `make test` and finds no violation. signoff does not judge antennas.

## Slope of the followers from one device

The first model of the branch fitted both the slope n of the followers and their flat term Vf to the branch current at each corner, and found n between 0.88 and 0.95, under the 1 that weak inversion allows. We then took n from a diode of MN2 alone at its own current and fitted Vf alone. The diode gave n = 1.73 at every corner, because the followers sit between weak and moderate inversion, and the branch current then missed by 6.2 to 6.8 % and the model by 4.1 to 4.7 mV against the 2 mV row. The fit of both terms is kept, with the branch within 0.8 to 1.2 % and the model within 0.73 mV, and n and Vf stand as the branch's own terms, not the device's. The diode's n is printed beside them.

## DC sweeps in armgap's tempco and model benches

To cut the run time of CI, armgap's tempco bench and the macro part of its model bench were first turned into DC sweeps held to one transient wake, as the variant's tempco bench is. The figures of the healthy circuit were unchanged (25.9365 ppm/C at tt either way), but the clean-clone run failed twice. Under the fault cascode_bias_gate_on_pg the sweep found a state 8.44 mV from the woken output, so the post refused every run and the fault gave no figure where it must fail the row. The operating point at 27 C after the sweeps failed at ss_cold and fell back to a transient one, which the model bench refuses. Both benches went back to a transient from power-down at each point. They now let the step grow to 200 ns between the print points, because only the settled value at 30 us is read, and run with KLU, which gave the same figures at a third of the time (tempco at ss_cold 23.6658 ppm/C in 36 s).

## Time of the clean-clone run

The first clean-clone run with the drawn variant took 40 minutes. Its configurations ran on up to 13 processes at once on 8 cores, every run took up to 2.4 times as long as alone, and the trimmed variant, the largest, then ran alone on five processes for its last 20 minutes. The second, with the transient benches of armgap stepping up to 200 ns and armgap's slow ramp at 500 ns as the variant's is, passed every configuration in 39 minutes, and its processes used 237 CPU minutes in all, a third of them in the trim bench. The third, with the trim bench sweeping every 15 C at the corners as for the samples (the full sweep every 5 C stays in `make trim-codes` and `make datasheet-trim`), the variant's wake bench letting its step grow to 40 ns and the variant on six processes, passed every configuration in 33.6 minutes and 229 CPU minutes. The variant ends last, and its trim bench alone reads 86 CPU minutes, most of it in operating points that need gmin stepping. A fourth run held the sign-off to eight processes in three streams (the variant on five, armgap and then the variant's blocks on two, armgap's blocks and the antenna checks on one), and the variant's trim bench had reached only 25 of its 35 runs after 26 minutes, against 31 of 35 after 26 minutes in the third, and the run passed every configuration in 37.3 minutes and 240 CPU minutes, so the runs were not fast enough alone to make up for the lost process. The schedule of the third run is kept, and the run time stays over the 30 minutes in signoff/pending.

## Rejection of armgap_trim at ss with low R and C

armgap_trim was judged only at the locked corners, which pair ss with high R and C. At the crossing ss_cold_lowr (ss, 1.62 V, -40 C, low R and C) the extracted blocks gave 39.29 dB of rejection at 10 kHz and 39.66 dB at DC against the 40 dB row (`signoff sim benches/crossings/armgap_trim_crossings.toml psrr` at commit ab28652). The lower RX puts IX at 1.0 uA there, the diode XMP1 at W/L 2 then needed 0.80 V, and DX sat only 85 mV above SX, at the edge of saturation of MN1. The drains of the copies sat on DC, 0.28 V below VM. Through both, IX, the copies' current and so Ic followed VM. On a copy of the deck with bg_curv as a schematic (39.40 dB), an ideal level shift that held the copies' drain voltage gave 43.1 dB, one that held MN1's gave 44.1 dB, and both together 50.5 dB (55.1 dB at DC), while holding XMPP's supply and gate at their operating point moved it by 0.1 dB. The fix is W/L 4 for XMP1 and its copies (w 24, l 6, about the old gate area), which leaves DX 0.136 V above SX on the extracted blocks, and a cascode on each copy (w 16, l 1) whose gate PC is a diode on a 0.25 uA sink from NB, as bg_mirror makes its own PC. The crossing then gave 45.4 dB and ss_cold 45.6 dB (`make crossings` at commit 0a2070f). Two other forms were dropped on the schematic. Mains of w 32 and l 8, twice the gate area, raised the wake peak at ff_cold_highr from 8 to 13 %, because DX charges more slowly. A cascode on XMP1 as well, which would match the copies' drain voltage, went into triode at ff_hot_low, where the lvt diode needs only 0.15 V.

## Zero-tempco output after the cascodes

XMP1 keeps its drain on its gate, so the copies now sit at 0.16 to 0.36 V from source to drain where XMP1 sits at 0.25 to 0.75 V (operating points of a copy of the psrr deck on the extracted blocks of `make crossings` at commit 0a2070f, at ss_cold, ss_cold_lowr, tt and ff_hot_low), and the copy ratio on the schematic lies a few percent under one when cold. The branch current fell, and the zero-tempco output of the drawn blocks at 27 C rose by about 2 mV, to about 4 mV above the target of 1.2210 V that had been set on the schematics. At that target the trimmed tempco became 8.9 to 14.7 ppm/C at the five corners (`signoff sim` of the trim bench on the drawn blocks before the target changed), while the best code of each corner still left 2.3 to 4.3 ppm/C. The target was set again on the drawn blocks, to 1.2253 V, and the trimmed tempco is now 2.35 to 4.34 ppm/C (doc/trim.md).

## Datasheet runs of armgap_trim

`make datasheet-trim` had run the trim, wake and psrr benches in one call with the deck parameter full_sweep since commit f9e1f24, and signoff refuses a parameter that a bench does not use, so the target stopped at the wake bench. Its plots then looked for the folder tt_full_sweep_1, where signoff writes tt_full_sweep_1.0. The trim bench now runs on its own with full_sweep, wake and psrr run in a second call, and the plots take the folder that signoff writes.
