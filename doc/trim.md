# armgap_trim

armgap_trim is the trimmed, curvature-corrected variant of armgap. A 7-bit code on static pins picks one of 128 taps of a resistor string that spans the top section of R4, and the tap feeds bg_buffer, which gains it by 15/14 to VREF. A branch, bg_curv, takes a current shaped like VT ln(T/T0) out of R4 at the top of its lower section and cancels most of the curvature of Vbe3. The code is computed once at 27 C, and the trimmed output then holds a few ppm/C at each corner, where armgap holds 22 to 28.

The variant reuses bg_mirror, bg_sense, bg_amp, bg_startup, bg_buffer and bg_pdctl unchanged, with their layouts, and adds four blocks, each drawn by its own script under layout/. `make macro` assembles all ten into build/macro/armgap_trim.gds and writes build/macro/armgap_trim.lef.

```
 leg 3 ──► VR ──┬── R4 top, 7 segments ───┬── R4 rest, 54 segments ── E3 ── Q3      bg_core_trim
                └── tap string, 128 ──────┘ VRT
                      │ 128 taps           ▲ Ic, shaped like VT ln(T/T0)
                      │                   bg_curv: MN2 sinks (VbeC - VbeP)/RC
                bg_trim: 7 levels of pfet switches ──► VT ──► bg_buffer INP
                      ▲ TRIM[6:0], an inverter a bit for the complements
                bg_buffer OUT ── VREF ── bg_divider, gain 15/14 ──► FB ──► INN
```

## Blocks

| Block | Ports | Contents |
|---|---|---|
| bg_core_trim | VA VB VR VRT E3 VSS | bg_core with R3 of six segments and R4 split at VRT, from the core's generator and unit segment |
| bg_trim | VDD VSS VR VRT TRIM0 to TRIM6 VT | 128 unit segments from VRT to VR, a binary tree of 254 pfet switches, seven inverters of L 1 |
| bg_curv | VM VSS PG NB VRT PDI | QP at I1/16 and Ic, QC at four cascoded copies of VbeP/RX, the followers MNp, MN1, MNc and MN2, RX and RC, and the cascodes' bias from NB |
| bg_divider | VREF FB VSS | one upper and fourteen lower units of 200 kohm, and 1 pF of MIM across the upper arm |

armgap_trim is `.subckt armgap_trim VDD VSS PD TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 TRIM6 VREF` in spice/armgap_trim.spice, and spice/armgap_trim_open.spice opens the core loop at PG and the buffer loop between FB and INN for the loop benches. TRIM0 is the least significant bit, and code k reaches tap k, counted from VRT.

## Core and current budget

Once the curvature is cancelled, the core's zero-tempco level falls toward VG0, and the taps sit near 1.12 to 1.15 V, under the output window, so the buffer closes through a fixed gain of 15/14. R3 has six segments in place of five, so I1 is 3.23 uA at tt and every leg of the mirror, the buffer's bias included, gives back a sixth of its current. That pays for bg_curv (about 4 uA, most of it the copies into QC) and the divider (0.4 uA), and the supply current at tt is 35.8 uA against 37.8 uA for armgap. armgap itself is unchanged.

## Curvature branch

QP carries I1/16 and the branch current Ic. MN1 copies VbeP onto RX, and four pfet copies of that CTAT current bias QC at about 16 times the density of QP. MN2 copies VbeC onto the far end of RC, whose near end is EP, and sinks Ic = (VbeC - VbeP)/RC from VRT. The difference of a Vbe at a rising current and one at a falling current carries a term in VT ln(T/T0), and its share that Ic takes out of the lower section of R4 cancels the curvature of Vbe3. The branch starts with the core, because every current in it is a copy of PG or of NB, has no stable state of its own, and is off in power-down, when PDI pulls DP and DC to VSS. It has no pin, because switching it would move the slope by about 345 uV/K, which no code takes back.

Each copy has a cascode, whose gate PC is a diode (XMPB) on a 0.25 uA sink from NB, as bg_mirror makes its own PC. The copies' drains therefore sit at a fixed depth below VM, so neither their current nor Ic follows the supply. XMP1 and its copies are W/L 4, so that MN1 stays saturated at ss with low R and C, cold. There DX sits 0.136 V above SX, the copies have 0.171 V and their cascodes 0.103 V from source to drain (operating points of a copy of the psrr deck on the extracted blocks of `make crossings` at commit 0a2070f). XMP1 keeps its drain on its gate with no cascode, because the lvt diode needs only 0.15 V at ff_hot_low, too little to keep a cascode saturated. When cold the copies therefore have less drain-source voltage than XMP1, and the copy ratio lies a few percent under one.

The followers are in weak inversion, and each pair carries currents of opposite tempco, so their offsets carry about as much temperature dependence as VbeC - VbeP itself. A first branch with QC at three times the density of QP corrected only half the curvature, and the model now carries the followers (doc/model.md, doc/failures.md).

## Trim

The tap string is 128 unit segments in parallel with the seven segments of the top section, so every tap is a fixed fraction of the PTAT voltage across it, at every code and temperature. It takes 0.19 uA of the 3.2 uA of leg 3. The buffer's input draws no current, so the switches carry none, and their resistance (18 to 34 kohm at ss_cold) drops out. The pfet of each branch conducts with its gate at 0 V, and an nfet beside it would add leakage and little conductance at 1.1 V.

The trim bench (armgap/trim_bench.py, a command bench of signoff/armgap_trim.toml) computes the code at each corner and for each of 30 mismatch samples at tt. Its steps are:

- an operating point at 27 C at codes 0 and 127, and the code nearest the target of 1.2253 V on the line between them, which fails when the target lies outside
- one more run at that code and at its neighbour on the side of the target, which keeps the nearer of the two
- DC sweeps from 20 C up and down every 15 C (12 temperatures) in CI, and from 25 C every 5 C in `make trim-codes` and `make datasheet-trim`, each held to a transient wake at the corner's temperature within 1 mV

We set the target on the drawn blocks (`make crossings` at commit 0a2070f), as the output at which the worst corner's trimmed tempco is least. At each corner the output at another code lies on the line, in code, between the trim bench's sweep at its own code and the tempco bench's sweep at code 64. The target of 1.2253 V leaves 4.34 ppm/C at ss_cold, the worst corner. The model places the zero-tempco output 12.9 mV lower (doc/model.md).

## Layout

Each new block is drawn with the matching it needs, and has a configuration of its own with one locked row, judged with that block extracted and the rest of the variant as in signoff/armgap_trim.toml.

| Block | Size | Matching | Configuration and row |
|---|---|---|---|
| bg_core_trim | 240.93 by 72.71 um | the pnp array of bg_core (Q1 and Q3 in the middle column among the eight Q2 units, a ring of dummies), and one row of 67 unit segments with R3 and the top section of R4 spread through the rest of R4, each centred on the row's middle, two dummies at each end and a guard ring | armgap_core_trim, tempco |
| bg_trim | 444.93 by 74.97 um | the 128 segments of the tap string in one row at the core's pitch, two dummies at each end and a guard ring, each tap dropping straight to its leaf switch, and the seven rows of the tree below in one n-well on VDD | armgap_taps, vref_all |
| bg_curv | 196.61 by 69.75 um | QP and QC side by side in a 4 by 3 array of dummies, the mirror copies as equal fingers in one strip (2A 2B 1 2C 2D, dummies at the ends), XMPP as six fingers and the cascodes and XMPB in the same well, MNp beside MN1, each follower in its own deep n-well pocket, XMNB beside the power-down switches, and RX and RC folded into series segments with dummies | armgap_curv, tempco |
| bg_divider | 95.62 by 55.86 um | both arms from one unit (each unit five pieces of 43 um), the upper arm in the middle of the row, two dummies at each end, a guard ring, and the MIM beside the row | armgap_divider, vref_typ |

The macro puts bg_mirror, bg_buffer, bg_startup, bg_pdctl and bg_trim in its upper row and bg_sense, bg_core_trim, bg_amp, bg_curv and bg_divider in its lower one, on either side of the channel of met4 trunks that armgap uses, from the same script (layout/armgap.py) and table of nets. TRIM0 to TRIM6 are pins at the left edge beside PD. E3 of the core has no trunk, because no other block takes it. signoff/armgap_trim_macro.toml judges DRC, LVS, the capacitance-only extraction and the LEF of the macro, and vref_all on the extracted macro.

The four cascodes of bg_curv share both their source and drain nets, so their eight fingers make one device with no dummies, because their mismatch moves only the copies' drain voltage.

Not drawn: no metal fill or density structures, which signoff judges only on cells marked as finished tiles; no antenna diodes, because Magic's check of the macro finds no violation with the blocks that take TRIM0 to TRIM6 and PD next to the pins; and no ring around the pnp arrays beyond their merged collector rings and the VSS sheet, as in bg_core. The empty corners that the rows of unequal width leave beside the channel are not filled.

The layout fault of the variant, tests/faults/crossed_taps.patch, crosses taps 4 and 5 at their leaf pair in layout/bg_trim.py, which makes codes 4 and 5 swap places, and LVS of signoff/armgap_taps.toml must fail. The circuit fault (MN2's gate on DP) is planted in both the schematic and layout/bg_curv.py, so it is still simulated from the drawn block.

## Results

Every figure here comes from the run of benches/crossings/armgap_trim_crossings.toml in `make crossings` at commit 0a2070f, which judges every row of signoff/armgap_trim.toml at the five locked corners and at ss_cold_lowr, with every block drawn and extracted (README.md gives every row). The datasheet gives the same benches on the extraction of the whole macro.

| Corner | Code | VREF at 27 C | Trimmed tempco | Tempco at code 64 | VREF at codes 0 and 127 | Step |
|---|---|---|---|---|---|---|
| tt | 67 | 1.2255 V | 3.23 ppm/C | 3.7 ppm/C | 1.1932, 1.2544 V | 0.482 mV |
| ss_cold | 67 | 1.2252 V | 4.34 ppm/C | 7.6 ppm/C | 1.1929, 1.2542 V | 0.482 mV |
| ff_hot | 65 | 1.2252 V | 4.17 ppm/C | 2.9 ppm/C | 1.1938, 1.2550 V | 0.482 mV |
| ff_hot_low | 65 | 1.2253 V | 2.35 ppm/C | 2.5 ppm/C | 1.1940, 1.2552 V | 0.482 mV |
| ff_cold_highr | 66 | 1.2255 V | 3.65 ppm/C | 5.4 ppm/C | 1.1937, 1.2548 V | 0.481 mV |
| ss_cold_lowr | 67 | 1.2253 V | 4.02 ppm/C | 2.8 ppm/C | 1.1930, 1.2542 V | 0.482 mV |

The trimmed tempco is under 5 ppm/C at every corner, the crossing included. The code lands within 0.37 steps of the target everywhere, and the end codes span about 32 mV below it and 29 mV above it.

At the middle code, untrimmed, the spread of the 30 samples is 0.414 % sigma/mean, against the 0.5 % limit, and 200 samples of the armgap_trim run of `make spread-long` at commit 0a2070f give 0.410 % (sigma 5.0 mV). The tempco at the middle code is 2.5 to 7.6 ppm/C. Each sample trimmed to its own code (codes 43 to 84) shows a trimmed tempco of 12.7 ppm/C on average, with a sigma of 8.1 ppm/C and a worst sample of 32.4 ppm/C. The model's offset budget expects 9.5 ppm/C per sigma of slope, and its draws 7.9 ppm/C on average (doc/model.md). Every sample stays inside the 60 ppm/C of the specification, and every sample lands within half a step of the target.

The supply current at tt is 35.8 uA, and the power-down current at most 10.0 nA (ff_hot). The wake settles within 13.0 us at ff_cold_highr and the ramp within 16.9 us at ff_cold_highr. Rejection at 10 kHz is lowest at ss with low R and C, cold (45.4 dB at ss_cold_lowr, 45.6 dB at ss_cold), where bg_curv and the wells of the tree carry the supply onto the taps, and the stretch row at DC is missed there (46.6 and 48.9 dB).

The end codes are judged at tt, ss_cold and ff_hot_low in CI, and `make trim-codes` runs them at every corner. The circuit fault of the variant, MN2 with its gate on the PTAT diode, planted in the schematic and in layout/bg_curv.py, fails the tempco row, and the layout fault, two taps crossed in layout/bg_trim.py, fails LVS of signoff/armgap_taps.toml.

## Run time

Every configuration of both macros runs in full in CI. The clean-clone run of .ci/run at commit 425c21c took 21.7 minutes (setup and tables 48 s, pytest 36 s, sign-off of every configuration 1216 s), and every configuration ended SIGNOFF PASS. Its processes used 179 CPU minutes. The table gives the CPU minutes of that run by configuration and bench, from `make run-time`, which the CI log prints, beside those of the run at commit f9e1f24, which took 33.6 minutes on the same schedule. Each run is one ngspice process on one thread, timed from its first file to its last, so runs that share the machine read longer than they would alone, and the eleven processes at the start shared eight cores. armgap, whose benches did not change between the two, used a third less CPU in the later run, so most of the difference comes from the machine that ran it, not from the design.

| Configuration | Bench | Runs | CPU minutes at 425c21c | CPU minutes at f9e1f24 |
|---|---|---|---|---|
| armgap | faults | 10 | 14.6 | 22.2 |
| armgap | wake | 35 | 9.3 | 15.0 |
| armgap | model | 5 | 7.4 | 8.3 |
| armgap | tempco | 5 | 2.9 | 4.9 |
| armgap | all | 92 | 38.3 | 56.3 |
| armgap_trim | trim | 35 | 57.0 | 86.2 |
| armgap_trim | model | 5 | 15.6 | 25.9 |
| armgap_trim | wake | 41 | 13.7 | 22.5 |
| armgap_trim | tempco | 5 | 7.8 | 13.6 |
| armgap_trim | faults | 5 | 5.5 | 9.3 |
| armgap_trim | all | 132 | 114.1 | 180.8 |
| armgap_trim_macro | all | 7 | 3.3 | 4.4 |
| armgap_core_trim, armgap_curv, armgap_taps, armgap_divider | all | 28 | 7.9 | 13.3 |
| every configuration | all | | 179.2 | 276.7 |

The trimmed variant ends last, and a third of all the CPU time goes into its trim bench, where most operating points of the 35 runs need gmin stepping at the reltol of 1e-5 that the sweeps keep. Three runs were recorded (doc/failures.md): 40 minutes with armgap's benches as DC sweeps, which also lost a fault, 39 minutes with them as transients again with a longer largest step, and 33.6 minutes with the trim bench sweeping every 15 C at the corners, the variant's wake stepping up to 40 ns and the variant on six processes. A fourth, on eight processes in three streams, took 37.3 minutes, because the variant then had five (doc/failures.md). signoff/pending carries the run time with these figures, because the schedule that took 33.6 minutes is unchanged. The next steps are one ngspice process a trim run in place of three, and operating points that converge without gmin stepping.
