# armgap

armgap is a 1.2 V bandgap reference hard macro for SKY130. It runs from 1.62 to 1.98 V over -40 to 125 C, drives 5 pF in parallel with 100 kohm, and has one digital input, PD. The output is untrimmed. An area-ratio PTAT cell (one pnp_05v5 against eight) sets a branch current of VT ln 8 / R3, and a third mirror leg lifts the Vbe of a unit pnp through R4 to the zero-tempco point. The two branches are held equal by current feedback through one common-source stage and followers, not by an op-amp. A two-stage Miller buffer in unity gain drives the pin.

```
 VDD ──┬─────────────┬─────────────┬─────────────┬───────────────┐
       │ bg_mirror   XMH header to VM, MP0 (diode on PG), legs 1 to 4│
       │             cascodes on PC for legs 1 to 3                  │
       │  leg 1 D1   │  leg 2 D2   │  leg 3 VR   │  leg 4 IB      │
       │ bg_sense    MNa ─gate─► MNb             │                │
       │  VA         │  VB         │ bg_core R4  │ bg_buffer ─────┴──► VREF
       │ bg_core     Q1 ×1      R3 + Q2 ×8       Q3 ×1
       │ MNr copies VA onto S
       │ bg_amp      D2 ──► MNc (source on S) ──► Y ──► MNf ──► PG
       │ bg_startup  sinks PG while the core carries nothing
 PD ───┴ bg_pdctl    PDI, PDB to every block
```

armgap has no logic of its own beyond the power-down inverters, which are transistors in bg_pdctl, so it has no RTL or OpenROAD flow. Its behavioural Verilog view is a model for top-level simulation, not logic, so it has no synthesis flow either.

The datasheet is doc/datasheet.md. The core and its analysis are described in doc/core.md, its model and the stable-point derivation in doc/model.md, and the review of the plan in doc/design_review.rst. armgap_trim, the trimmed and curvature-corrected variant, has its own section below and its note in doc/trim.md.

## Results

The whole circuit is simulated with every block as transistors, and every block is drawn and extracted (capacitance only). The figures below come from `signoff run signoff/armgap.toml`, the run that `make test` makes, on the extracted blocks, at the five locked corners: tt (1.8 V, 27 C), ss_cold (ss, 1.62 V, -40 C, high R and C), ff_hot (ff, 1.98 V, 125 C, low R and C), ff_hot_low (ff, 1.62 V, 125 C, low R and C) and ff_cold_highr (ff, 1.98 V, -40 C, high R and C). The worst corner is named.

| Row | Limit | Worst figure | Corner | Source | Status |
|---|---|---|---|---|---|
| VREF at tt | 1.17 to 1.25 V | 1.2360 V | tt | extracted blocks | met |
| VREF at every corner | 1.15 to 1.27 V | 1.2304 to 1.2360 V | ff_cold_highr, tt | the same | met |
| VREF after a 1 ms ramp | 1.15 to 1.27 V | 1.2304 to 1.2360 V | ff_cold_highr, tt | the same | met |
| Box tempco, -40 to 125 C | 60 ppm/C | 28.3 ppm/C | ff_hot | the same | met |
| Box tempco at tt (stretch) | 30 ppm/C | 25.9 ppm/C | tt | the same | met |
| Spread, sigma/mean of 30 samples | 0.5 % | 0.418 % | tt | the same | met |
| PSRR at 10 kHz | 40 dB | 47.3 dB | ss_cold | the same | met |
| PSRR at DC (stretch) | 55 dB | 50.1 dB | ff_hot_low | the same | missed, pending |
| Core loop phase margin | 45 deg | 59.4 deg | ff_hot_low | the same | met |
| Buffer phase margin | 45 deg | 55.5 deg | ff_hot_low | the same | met |
| Settling after PD release | 20 us | 8.9 us | ss_cold | the same | met |
| Settling from a 10 us supply ramp | 20 us | 16.1 us | ss_cold | the same | met |
| Supply current, less the load | 40 uA | 37.8 uA | tt | the same | met |
| Power-down current | 200 nA | 1.8 nA | ff_hot | the same | met |
| Model against transistors, -40 to 125 C | 2 mV | 0.29 mV | ff_hot | model against the same | met |
| Dropout, supply at which VREF has moved 1 mV | 1.55 V | 1.544 V | ff_hot | the same | met |
| Core tempco (signoff/armgap_core.toml) | 60 ppm/C | 28.2 ppm/C | ff_hot | extracted core | met |
| PSRR at 10 kHz (signoff/armgap_mirror.toml) | 40 dB | 48.9 dB | ss_cold | extracted mirror | met |
| Spread (signoff/armgap_sense.toml) | 0.5 % | 0.430 % | tt | extracted sense pair | met |
| Core loop phase margin (signoff/armgap_amp.toml) | 45 deg | 61.0 deg | ff_hot_low | extracted gain stage | met |
| Buffer phase margin (signoff/armgap_buffer.toml) | 45 deg | 55.3 deg | ff_hot_low | extracted buffer | met |
| Settling from the ramp (signoff/armgap_startup.toml) | 20 us | 16.3 us | ss_cold | extracted start-up | met |
| Power-down current (signoff/armgap_pdctl.toml) | 200 nA | 2.7 nA | ff_hot | extracted PD control | met |
| VREF at every corner (signoff/armgap_macro.toml) | 1.15 to 1.27 V | 1.2304 to 1.2360 V | ff_cold_highr, tt | extracted macro | met |

The dropout row is the project's own. It keeps the supply at which VREF has moved 1 mV on a slow ramp down at 1.55 V or lower, so that no change raises it. Every configuration of armgap ends SIGNOFF PASS in the clean-clone run of .ci/run at commit f9e1f24, whose figures the table gives. The wake, pulse, ramp and dropout benches also print the peak and dip of every release and the lowest PG, which doc/core.md and the datasheet give at every corner. The aim of a wake peak within 5 % of final is not met at every corner, and signoff/pending says where. The pulse and line benches have no row, so `signoff run` leaves them out, and `make margins` runs them. The configuration of each drawn block, and signoff/armgap_macro.toml for the assembled macro, also hold DRC, LVS and extraction of their cell, and the macro's LEF. Each of them simulates its row with its own cell extracted and the other blocks as schematics, except the macro's, which simulates the extraction of the whole macro. doc/core.md describes the core, its blocks, their layouts and the macro, and doc/failures.md every failed attempt. Everything that is not met or not built is listed in signoff/pending, which CI prints.

## armgap_trim

armgap_trim is the second macro, a trimmed and curvature-corrected variant of armgap with the pins `VDD VSS PD TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 TRIM6 VREF`. A 7-bit code on static pins (TRIM0 the least significant bit) picks one of 128 taps of a resistor string across the top section of R4, and a branch takes a current shaped like VT ln(T/T0) out of R4 to cancel most of the curvature of Vbe3. The code is computed once at 27 C, for a target of 1.2253 V. It reuses bg_mirror, bg_sense, bg_amp, bg_startup, bg_buffer and bg_pdctl unchanged, and adds bg_core_trim, bg_trim, bg_curv and bg_divider. Every block is drawn, and `make macro` assembles the ten into build/macro/armgap_trim.gds with its LEF, with TRIM0 to TRIM6 beside PD at the left edge. doc/trim.md describes the design and its layout, doc/model.md its model, and the datasheet its pins, transfer and figures on the extracted macro.

```
 leg 3 ──► VR ──┬── R4 top, 7 segments ───┬── R4 rest, 54 segments ── E3 ── Q3      bg_core_trim
                └── tap string, 128 ──────┘ VRT
                      │ 128 taps           ▲ Ic, shaped like VT ln(T/T0)
                      │                   bg_curv: MN2 sinks (VbeC - VbeP)/RC
                bg_trim: 7 levels of pfet switches ──► VT ──► bg_buffer INP
                      ▲ TRIM[6:0], an inverter a bit for the complements
                bg_buffer OUT ── VREF ── bg_divider, gain 15/14 ──► FB ──► INN
```

The figures below come from the run of benches/crossings/armgap_trim_crossings.toml in `make crossings` at commit 0a2070f, which judges every row of signoff/armgap_trim.toml, the configuration that `make test` runs, at the five locked corners and at the crossing ss_cold_lowr (ss, 1.62 V, -40 C, low R and C), with every block drawn and extracted. Every row of the specification is judged at the middle code (64). The worst locked corner is named, and the crossing has a column of its own. The clean-clone run of .ci/run at commit 425c21c, whose `make test` runs signoff/armgap_trim.toml, gives the same figure for every row at every locked corner, and every configuration of both macros ends SIGNOFF PASS in it, in 21.7 minutes.

| Row | Limit | Worst figure | Corner | At ss_cold_lowr | Status |
|---|---|---|---|---|---|
| VREF at tt | 1.17 to 1.25 V | 1.2240 V | tt | | met |
| VREF at every corner | 1.15 to 1.27 V | 1.2240 to 1.2247 V | tt, ff_hot | 1.2240 V | met |
| VREF after a 1 ms ramp | 1.15 to 1.27 V | 1.2240 to 1.2247 V | tt, ff_hot | 1.2240 V | met |
| Box tempco, -40 to 125 C | 60 ppm/C | 7.6 ppm/C | ss_cold | 2.8 ppm/C | met |
| Box tempco at tt (stretch) | 30 ppm/C | 3.7 ppm/C | tt | | met |
| Spread, sigma/mean of 30 samples | 0.5 % | 0.414 % | tt | | met |
| PSRR at 10 kHz | 40 dB | 45.6 dB | ss_cold | 45.4 dB | met |
| PSRR at DC (stretch) | 55 dB | 48.9 dB | ss_cold | 46.6 dB | missed, pending |
| Core loop phase margin | 45 deg | 54.2 deg | ff_hot_low | 53.4 deg | met |
| Buffer phase margin | 45 deg | 55.4 deg | ff_hot_low | 57.5 deg | met |
| Settling after PD release | 20 us | 13.0 us | ff_cold_highr | 6.7 us | met |
| Settling from a 10 us supply ramp | 20 us | 16.9 us | ff_cold_highr | 14.7 us | met |
| Supply current, less the load | 40 uA | 35.8 uA | tt | | met |
| Power-down current | 200 nA | 10.0 nA | ff_hot | 4.8 nA | met |
| Model against transistors, -40 to 125 C | 2 mV | 0.74 mV | ff_cold_highr | 0.46 mV | met |
| Trimmed tempco at each corner (stretch) | 5 ppm/C | 4.34 ppm/C | ss_cold | 4.02 ppm/C | met |
| Trimmed VREF against the target | 0.5 steps | 0.37 steps | ff_cold_highr | 0.03 steps | met |
| Trimmed tempco of each of 30 samples | 60 ppm/C | 32.4 ppm/C | tt | | met |
| Trimmed VREF against the target, 30 samples | 0.5 steps | 0.46 steps | tt | | met |
| VREF at codes 0 and 127 | 1.15 to 1.27 V | 1.1834 to 1.2649 V | ff_hot_low code=0, ff_hot_low code=127 | | met |
| Settling after PD release, codes 0 and 127 | 20 us | 9.0 us | ss_cold code=0 | | met |
| Buffer phase margin, codes 0 and 127 | 45 deg | 54.5 deg | ff_hot_low code=0 | | met |

The crossing ss_cold_lowr pairs slow transistors with low R and C, where bg_curv had carried the supply onto VRT and rejection at 10 kHz had been 39.3 dB (doc/failures.md). `make test` runs the faults of both macros as well: the crossed taps must fail LVS of signoff/armgap_taps.toml, and the follower on the PTAT unit, planted in the schematic and the layout of bg_curv alike, must fail the tempco row, which it does with 142 ppm/C at ss_cold (`signoff run signoff/armgap_trim.toml --only faults` at commit 0a2070f). The stretch rows do not gate, and signoff/pending carries the one that is missed. signoff/armgap_core_trim.toml, armgap_taps.toml, armgap_curv.toml and armgap_divider.toml judge one locked row each with their block extracted, and signoff/armgap_trim_macro.toml judges DRC, LVS, extraction and the LEF of the assembled macro and vref_all on its extraction (1.2240 to 1.2247 V, `signoff run signoff/armgap_curv.toml` and `signoff run signoff/armgap_trim_macro.toml` at commit 0a2070f, both SIGNOFF PASS). Magic's antenna check finds no violation in either macro (armgap at commit f9e1f24, armgap_trim at commit 0a2070f). The spread of 0.414 % on these 30 samples lies under the limit, and the armgap_trim run of `make spread-long` at commit 0a2070f gives 0.410 % (sigma 5.0 mV) on 200 samples, every one of which settles after both releases, in 4.6 to 7.1 us.

The trim bench computes the code at each corner from the two end codes and confirms it against its neighbour, and then sweeps the output at that code every 15 C in CI (every 5 C in `make trim-codes` and `make datasheet-trim`). The model bench (doc/model.md) fits the model at each corner and compares it with the transistors at their code.

| Corner | Code | Trimmed VREF at 27 C | Trimmed tempco | Tempco at code 64 | Model, largest error | Model, its own code |
|---|---|---|---|---|---|---|
| tt | 67 | 1.2255 V | 3.23 ppm/C | 3.7 ppm/C | 0.58 mV | 68 |
| ss_cold | 67 | 1.2252 V | 4.34 ppm/C | 7.6 ppm/C | 0.44 mV | 68 |
| ff_hot | 65 | 1.2252 V | 4.17 ppm/C | 2.9 ppm/C | 0.73 mV | 67 |
| ff_hot_low | 65 | 1.2253 V | 2.35 ppm/C | 2.5 ppm/C | 0.56 mV | 66 |
| ff_cold_highr | 66 | 1.2255 V | 3.65 ppm/C | 5.4 ppm/C | 0.74 mV | 67 |
| ss_cold_lowr | 67 | 1.2253 V | 4.02 ppm/C | 2.8 ppm/C | 0.46 mV | 68 |

The 30 mismatch samples at tt, each trimmed to its own code, show a trimmed tempco of 12.7 ppm/C on average with a sigma of 8.1 ppm/C, from 3.1 to 32.4 ppm/C, against the model's 9.5 ppm/C per sigma of the slope that a trim at 27 C leaves from the flat offsets of the mirror, the sense pair, the buffer and the branch. The stretch aim of 5 ppm/C is met at every corner. The target of 1.2253 V was set on the drawn blocks, as the output at which the worst corner's trimmed tempco is least (doc/trim.md).

## Use

On a fresh machine with the tools below, two commands do all the set-up:

```
make wake    # the wake bench at tt: output voltage, settling time and supply current
make test    # the Python tests, signoff on every configuration, then the pending list
```

`make wake CORNER=ss_cold` runs another corner. `make layout` draws the eleven blocks of both macros into build/layout, `make macro` assembles them into build/macro/armgap.gds and build/macro/armgap_trim.gds and writes build/macro/armgap.lef and build/macro/armgap_trim.lef, and `make layout-plot` draws their PNGs in doc/. `make crossings` judges every row of armgap at the locked corners and the three crossings of benches/crossings/armgap_crossings.toml (ss_cold_lowr, ss_hot_low, tt_hot_low), runs the pulse and line benches at those crossings, and judges every row of armgap_trim at the locked corners and ss_cold_lowr (benches/crossings/armgap_trim_crossings.toml). `make margins` runs the pulse and line benches at the five locked corners, `make spread-long` runs 200 mismatch samples of the wake bench at tt for each macro, and `make spread-groups` splits the spread by device group. `make sizes` prints every device size with the figure that set it, from the gm/ID and Vbe tables that `make tables` builds into build/tables. `make model` runs the model bench at the five corners, `make derivation` prints the stable-point table of doc/model.md from it, `make trim-design` prints the design figures of armgap_trim from the same fits, `make trim-codes` runs both end codes of armgap_trim at every corner and its 30 trimmed samples every 5 C, `make datasheet-trim` runs the benches of the armgap_trim datasheet on the extracted macro and draws its plots, `make run-time` prints the CPU minutes of the last signoff runs by configuration and bench, `make plots` remakes the plots of the datasheet from simulation, and `make area` prints the device area of each block.

## Views

| View | Where | Made or checked by |
|---|---|---|
| GDS of the macro | build/macro/armgap.gds | `make macro`, checked by signoff/armgap_macro.toml (DRC, LVS, extraction) |
| LEF of the macro | build/macro/armgap.lef | `make macro` (Magic's LEF writer), checked by signoff/armgap_macro.toml |
| SPICE netlist | spice/armgap.spice, spice/armgap_open.spice and the seven blocks in spice/ | LVS of every block and of the macro in `make test` |
| Behavioural Verilog | verilog/armgap.v | tests/test_verilog_view.py in `make test`, an Icarus bench (verilog/armgap_tb.v) against the datasheet's typical output and wake time |
| GDS of armgap_trim | build/macro/armgap_trim.gds | `make macro`, checked by signoff/armgap_trim_macro.toml (DRC, LVS, extraction, vref_all on the extracted macro) |
| LEF of armgap_trim | build/macro/armgap_trim.lef | `make macro`, checked by signoff/armgap_trim_macro.toml |
| SPICE netlist of armgap_trim | spice/armgap_trim.spice, spice/armgap_trim_open.spice and its ten blocks in spice/ | LVS of every block and of the macro in `make test` |
| Behavioural Verilog of armgap_trim | verilog/armgap_trim.v | tests/test_verilog_view.py in `make test`, an Icarus bench (verilog/armgap_trim_tb.v) against the datasheet's transfer, wake time and code-change time, which fails on any unknown output |
| Datasheet | doc/datasheet.md | the signoff runs of `make test` for armgap, and `make datasheet-trim` on the extracted macro for armgap_trim, as its tables of sources say |

The GDS and LEF are built from source and never committed.

## Tools

| Tool | Use |
|---|---|
| ngspice 45 | every simulation, one thread a run |
| SKY130 PDK (sky130A) in $PDK_ROOT | device models |
| Python 3.11 with venv | measurement code, model, tables, sizing, layout, plots and tests (numpy, scipy, sympy, matplotlib, pytest and gdstk are installed into .venv) |
| Magic, netgen and KLayout | DRC, LVS and extraction of the drawn blocks and the macro, through signoff, and the macro's LEF (Magic) |
| Icarus Verilog | the bench of the behavioural view |
| Python with the klayout module ($PYTHON_EXE) | the layout plot, `make layout-plot` only |
| GNU make | the build |
| signoff | the project's sign-off |

signoff is the sign-off tool that this project needs. It runs the benches at every corner and with mismatch and judges every row. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list.

The raw files of ngspice are read by our own reader in armgap/rawfile.py, which fails on a truncated or garbled file.
