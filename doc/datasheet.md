# armgap datasheet

armgap is a 1.2 V bandgap reference hard macro for SKY130. It runs from 1.62 to 1.98 V over -40 to 125 C and drives 5 pF in parallel with 100 kohm. The output is untrimmed. An area-ratio PTAT core of one pnp_05v5 against eight, held by current feedback, sets VR = Vbe3 + (R4/R3)·VT ln 8, and a two-stage buffer in unity gain drives VREF. With PD high every block is off and VREF is pulled to VSS. doc/core.md describes the circuit, the layout of its blocks and the macro, and doc/model.md its model.

## Pins

| Pin | Direction | Function |
|---|---|---|
| VDD | supply | 1.62 to 1.98 V |
| VSS | supply | ground, also the substrate of the pnps |
| PD | digital input | high powers the macro down and pulls VREF to VSS, low runs it |
| VREF | analog output | 1.2 V reference, for up to 5 pF in parallel with 100 kohm |

Every pin is a met4 rectangle on the left edge of the macro, as build/macro/armgap.lef gives it (`make macro`). The macro measures 605.27 by 326.92 um, with its origin at the lower left corner.

| Pin | Layer | x | y |
|---|---|---|---|
| VSS | met4 | 0 | 116.69 to 119.69 um |
| PD | met4 | 0 | 120.29 to 120.89 um |
| VREF | met4 | 0 | 135.89 to 136.49 um |
| VDD | met4 | 0 | 137.09 to 140.09 um |

The supplies are marked as power and ground in the LEF. A behavioural Verilog view for top-level simulation is in verilog/armgap.v. It gives VREF as a real that follows PD with the typical output and wake time of the extracted macro at tt (table below), and 0 V in power-down.

## Results

Every row of the specification is simulated at the five locked corners: tt (1.8 V, 27 C), ss_cold (ss, 1.62 V, -40 C, high R and C), ff_hot (ff, 1.98 V, 125 C, low R and C), ff_hot_low (ff, 1.62 V, 125 C, low R and C) and ff_cold_highr (ff, 1.98 V, -40 C, high R and C). The whole macro is simulated with every block drawn and extracted (capacitance only), block by block. The run is `signoff run signoff/armgap.toml`, which `make test` makes, except the last eight rows, which come from the configurations of the drawn blocks and of the drawn macro in the same target. The row of signoff/armgap_macro.toml is simulated on the extraction of the whole assembled macro, wiring between the blocks included.

| Row | Limit | Worst figure | Corner | Source |
|---|---|---|---|---|
| VREF at tt | 1.17 to 1.25 V | 1.2360 V | tt | extracted blocks |
| VREF at every corner | 1.15 to 1.27 V | 1.2304 to 1.2360 V | ff_cold_highr, tt | the same |
| VREF after a 1 ms ramp | 1.15 to 1.27 V | 1.2304 to 1.2360 V | ff_cold_highr, tt | the same |
| Box tempco, -40 to 125 C | 60 ppm/C | 28.3 ppm/C | ff_hot | the same |
| Box tempco at tt (stretch) | 30 ppm/C | 25.9 ppm/C | tt | the same |
| Spread, sigma/mean of 30 samples | 0.5 % | 0.418 % | tt | the same |
| PSRR at 10 kHz | 40 dB | 47.3 dB | ss_cold | the same |
| PSRR at DC (stretch) | 55 dB | 50.1 dB, missed | ff_hot_low | the same |
| Core loop phase margin | 45 deg | 59.4 deg | ff_hot_low | the same |
| Buffer phase margin | 45 deg | 55.5 deg | ff_hot_low | the same |
| Settling after PD release | 20 us | 8.9 us | ss_cold | the same |
| Settling from a 10 us supply ramp | 20 us | 16.1 us | ss_cold | the same |
| Supply current, less the load | 40 uA | 37.8 uA | tt | the same |
| Power-down current | 200 nA | 1.8 nA | ff_hot | the same |
| Model against transistors | 2 mV | 0.29 mV | ff_hot | model against the same |
| Dropout, VREF moved 1 mV | 1.55 V | 1.544 V | ff_hot | the same |
| Core tempco | 60 ppm/C | 28.2 ppm/C | ff_hot | extracted core |
| PSRR at 10 kHz, mirror drawn | 40 dB | 48.9 dB | ss_cold | extracted mirror |
| Spread, sense pair drawn | 0.5 % | 0.430 % | tt | extracted sense pair |
| Core loop phase margin, gain stage drawn | 45 deg | 61.0 deg | ff_hot_low | extracted gain stage |
| Buffer phase margin, buffer drawn | 45 deg | 55.3 deg | ff_hot_low | extracted buffer |
| Settling from the ramp, start-up drawn | 20 us | 16.3 us | ss_cold | extracted start-up |
| Power-down current, PD control drawn | 200 nA | 2.7 nA | ff_hot | extracted PD control |
| VREF at every corner, macro drawn | 1.15 to 1.27 V | 1.2304 to 1.2360 V | ff_cold_highr, tt | extracted macro |

The stretch row psrr_dc is missed, and signoff/pending carries it with its best figure. Every other row is met. `make spread-long` gave 0.392 % on 200 samples before bg_amp, bg_buffer, bg_startup and bg_pdctl were drawn, and it has not been rerun since.

## Extracted macro

signoff/armgap_macro.toml runs the wake bench on the extraction of the whole assembled macro, with the wiring between the blocks. The table gives its figures, the larger of the two releases for settling and peak and of the two power-down windows for the current. Its vref_all row is the one that the configuration judges, and the other figures are printed by the same runs. The Verilog view takes its typical output and wake time from the tt row.

| Corner | VREF | Settling after release | Wake peak | Supply current, less the load | Power-down current |
|---|---|---|---|---|---|
| tt | 1.2360 V | 6.2 us | 1.7 % | 37.8 uA | 1.5 nA |
| ss_cold | 1.2323 V | 8.8 us | 5.4 % | 26.9 uA | 1.3 nA |
| ff_hot | 1.2335 V | 5.0 us | 3.7 % | 54.9 uA | 1.9 nA |
| ff_hot_low | 1.2332 V | 5.8 us | 8.0 % | 54.1 uA | 1.8 nA |
| ff_cold_highr | 1.2304 V | 7.4 us | 17.8 % | 27.5 uA | 1.3 nA |

The figures are those of the clean-clone run of .ci/run at commit f9e1f24, whose wake bench holds PD high for 8 us, releases it, asserts it from 27 to 33 us and releases it again. The power-down current of the second window, 6 us after PD rose, is the larger. The wiring between the blocks leaves VREF and the currents as they are on the extracted blocks, lengthens the settling by up to 0.5 us and raises the second wake peak at ff_cold_highr from 14.5 to 17.8 %.

## Output against temperature and supply

The model bench runs the whole macro at 13 temperatures from -40 to 125 C and compares it with the model at each point (doc/vref_temperature.png). The line regulation is the slope between 1.62 and 1.98 V at the corner's temperature, from the same bench, for the transistors and for the model. The line bench, which ramps the supply slowly after wake-up, gives the same slopes for the transistors within 0.01 mV/V (`make margins`). The model's slope is 0.36 to 0.43 mV/V more negative than the transistors' at every corner (doc/model.md).

| Corner | VREF, -40 to 125 C | Line regulation, transistors | Line regulation, model |
|---|---|---|---|
| tt | 1.2310 to 1.2363 V | -0.04 mV/V | -0.40 mV/V |
| ss_cold | 1.2323 to 1.2371 V | -0.83 mV/V | -1.26 mV/V |
| ff_hot | 1.2302 to 1.2359 V | +0.83 mV/V | +0.47 mV/V |
| ff_hot_low | 1.2303 to 1.2358 V | +0.83 mV/V | +0.47 mV/V |
| ff_cold_highr | 1.2304 to 1.2358 V | -0.35 mV/V | -0.78 mV/V |

![VREF against temperature](vref_temperature.png)

![Supply rejection](psrr.png)

## Dropout

The supply is ramped down from 1.98 V to 1.3 V over 2 ms with PD low, and the table gives the supply at which VREF has moved 1 mV and 5 mV from its value at 1.98 V. Leg 3 runs out of room first, because its drain sits at VR.

| Corner | 1 mV | 5 mV |
|---|---|---|
| tt | 1.464 V | 1.413 V |
| ss_cold | 1.486 V | 1.414 V |
| ff_hot | 1.544 V | 1.474 V |
| ff_hot_low | 1.544 V | 1.474 V |
| ff_cold_highr | 1.426 V | 1.304 V |

## Supply current

| Corner | Supply current, less the load | Power-down current |
|---|---|---|
| tt | 37.8 uA | 1.3 nA |
| ss_cold | 26.9 uA | 1.1 nA |
| ff_hot | 54.9 uA | 1.8 nA |
| ff_hot_low | 54.1 uA | 1.8 nA |
| ff_cold_highr | 27.5 uA | 1.1 nA |

The supply current row is specified at tt alone. At 125 C on the fast corners it rises to 55 uA, because the branch currents are PTAT. The power-down current is the larger of the two power-down windows of the wake bench, whose second window reads it 6 us after PD rose, in the clean-clone run at commit f9e1f24. After 20 us of power-down, as the bench held it before, it read 0.33 to 0.36 nA at the cold and typical corners.

## Start-up and power-down timing

Settling is counted until VREF stays within 0.5 % of its final value, from the PD release or from the start of a 10 us supply ramp with PD low. The wake bench releases PD twice, and the table gives the larger settling time and the larger peak. The pulse bench powers the macro down for 0.5 us, 2 us into its first wake, and times the release after the pulse. Peaks are in percent above the final value. After it first reaches its final value, a release can fall back well below it before it settles, most when cold at 1.98 V, and the settling time includes this. VREF stays within VDD. The lowest PG over the wake run stays within 7 mV of VSS or above it.

| Corner | Settling after release | Wake peak | Settling after the pulse | Pulse peak | Settling from the ramp | Ramp peak | Lowest PG |
|---|---|---|---|---|---|---|---|
| tt | 6.1 us | 2.4 % | 5.9 us | 3.0 % | 14.1 us | 1.8 % | -6 mV |
| ss_cold | 8.9 us | 4.8 % | 8.3 us | 3.1 % | 16.1 us | 1.9 % | +93 mV |
| ff_hot | 4.8 us | 3.5 % | 3.9 us | 12.1 % | 11.6 us | 21.2 % | -7 mV |
| ff_hot_low | 5.7 us | 7.8 % | 5.4 us | 12.5 % | 13.1 us | 11.9 % | -7 mV |
| ff_cold_highr | 7.1 us | 14.5 % | 5.9 us | 7.5 % | 13.3 us | 0.1 % | +43 mV |

The wake and ramp figures are those of the clean-clone run at commit f9e1f24, and the pulse figures those of `make margins`. The wake bench now asserts PD for 6 us between its two releases (20 us before), and the peaks of its second release differ from those after the longer power-down by up to 1.2 points.

A wake peak within 5 % of final is an aim of the design, not a row, and it is missed at ff_hot_low and ff_cold_highr and after the pulse at ff_hot, ff_hot_low and ff_cold_highr. doc/core.md explains the overshoot, and signoff/pending carries it.

![PD release](wake.png)

![Supply ramp](ramp.png)

## Noise

The noise comes from a .noise run of the whole macro in the model bench. ngspice has no noise in transient, so these are small-signal figures at the operating point.

| Corner | 1 Hz | 1 kHz | 100 kHz | 0.1 to 10 Hz | 10 Hz to 100 kHz |
|---|---|---|---|---|---|
| tt | 31.6 uV/√Hz | 1.07 uV/√Hz | 447 nV/√Hz | 67.8 uV rms | 164 uV rms |
| ss_cold | 31.9 uV/√Hz | 1.07 uV/√Hz | 389 nV/√Hz | 68.6 uV rms | 151 uV rms |
| ff_hot | 30.5 uV/√Hz | 1.07 uV/√Hz | 529 nV/√Hz | 65.6 uV rms | 183 uV rms |
| ff_hot_low | 30.4 uV/√Hz | 1.07 uV/√Hz | 526 nV/√Hz | 65.4 uV rms | 182 uV rms |
| ff_cold_highr | 40.4 uV/√Hz | 1.32 uV/√Hz | 407 nV/√Hz | 86.8 uV rms | 171 uV rms |

The flicker noise of the pnps sets the low-frequency noise. A single unit pnp gives 60 % of the output noise power at 1 Hz at tt. A filter at VREF is needed where the 68 uV rms from 0.1 to 10 Hz matters.

![Output noise density](noise.png)

## Area

Every block is drawn, and the drawn area is the area that LVS reports for its cell. The device area is that of the devices alone, without wiring or spacing, from `make area`. The figures are reported only, and no row judges them.

| Block | Drawn area | Device area |
|---|---|---|
| bg_mirror (369.10 um by 174.23 um) | 64308 um² | 31765 um² |
| bg_amp (214.86 um by 70.78 um) | 15209 um² | 6092 um² |
| bg_core (199.84 um by 71.11 um) | 14211 um² | 3952 um² |
| bg_sense (121.15 um by 104.09 um) | 12611 um² | 4628 um² |
| bg_buffer (114.72 um by 40.23 um) | 4615 um² | 965 um² |
| bg_startup (46.45 um by 21.17 um) | 983 um² | 135 um² |
| bg_pdctl (21.00 um by 10.17 um) | 214 um² | 5 um² |
| Blocks | 112151 um² | 47542 um² |
| armgap macro (605.27 um by 326.92 um) | 197870 um² | |

The drawn blocks are 2 to 7 times the area of their devices, because they also hold dummies, guard rings, tap strips for the latch-up rule and, in the sense pair and the gain stage, the deep n-well pockets. The mirror's long-channel mains, sized for the spread, take most of the device area. The macro adds the 12 um spaces between the blocks, the routing channel between its two rows and the empty corners that the rows of unequal width leave.

![Layout of the armgap macro](armgap_layout.png)

![Layout of bg_core](bg_core_layout.png)

![Layout of bg_mirror](bg_mirror_layout.png)

![Layout of bg_sense](bg_sense_layout.png)

![Layout of bg_amp](bg_amp_layout.png)

![Layout of bg_buffer](bg_buffer_layout.png)

![Layout of bg_startup](bg_startup_layout.png)

![Layout of bg_pdctl](bg_pdctl_layout.png)

## Sources of the figures

| Figures | Run |
|---|---|
| Results table | `signoff run` of signoff/armgap.toml and of the configurations of the drawn blocks and of the macro (armgap_core, armgap_mirror, armgap_sense, armgap_amp, armgap_buffer, armgap_startup, armgap_pdctl, armgap_macro) in `make test` on this revision |
| Extracted macro table, pin positions | the signoff run of signoff/armgap_macro.toml in the same target, and build/macro/armgap.lef from `make macro` |
| Output against temperature, line regulation of the model and of the transistors, noise | the model bench of the signoff run of signoff/armgap.toml (model against the netlist with every block extracted) |
| Supply and power-down current, dropout, wake and ramp timing and peaks, lowest PG | the wake, ramp and dropout benches of the same signoff run |
| Pulse timing and peaks, line bench | `make margins` on this revision |
| Drawn area | the signoff runs of the drawn blocks and of the macro in `make test` |
| Device area | `make area`, from the netlists in spice/ |
| Plots | `make plots` (layout plots `make layout-plot`), the wake plot with the earlier timing of the wake bench, whose first release is the same |

# armgap_trim

armgap_trim is the trimmed, curvature-corrected variant of armgap. Its output is trimmed once at 27 C by a 7-bit code on static pins, and a branch cancels most of the curvature of Vbe, so the trimmed output holds a few ppm/C at each corner. A tap of a 128-segment string across the top section of R4 feeds the buffer, which gains it by 15/14 to VREF. Every block is drawn, and every figure of this part names its source: the extracted macro (`make datasheet-trim`, the benches of benches/trim/armgap_trim_datasheet.toml on the extraction of the whole assembled macro), the extracted blocks (signoff/armgap_trim.toml, every block extracted on its own), or the model. doc/trim.md describes the circuit and its layout.

## Pins of armgap_trim

| Pin | Direction | Function |
|---|---|---|
| VDD | supply | 1.62 to 1.98 V |
| VSS | supply | ground, also the substrate of the pnps |
| PD | digital input | high powers the macro down and pulls VREF to VSS, low runs it |
| TRIM0 to TRIM6 | digital inputs | trim code, TRIM0 the least significant bit, held static by the host at the rails |
| VREF | analog output | trimmed reference, for up to 5 pF in parallel with 100 kohm |

The trim pins drive only gates and draw no static current. The code is kept by the host through power-down, because the macro holds no register. Every pin is a met4 rectangle that starts at the left edge of the macro, as build/macro/armgap_trim.lef gives it (`make macro`). The macro measures 1062.20 by 338.92 um, with its origin at the lower left corner.

| Pin | Layer | x | y |
|---|---|---|---|
| VSS | met4 | 0 | 116.69 to 119.69 um |
| TRIM6 | met4 | 0 | 120.29 to 120.89 um |
| TRIM5 | met4 | 0 | 121.49 to 122.09 um |
| TRIM4 | met4 | 0 | 122.69 to 123.29 um |
| TRIM3 | met4 | 0 | 123.89 to 124.49 um |
| TRIM2 | met4 | 0 | 125.09 to 125.69 um |
| TRIM1 | met4 | 0 | 126.29 to 126.89 um |
| TRIM0 | met4 | 0 | 127.49 to 128.09 um |
| PD | met4 | 0 | 128.69 to 129.29 um |
| VREF | met4 | 0 | 147.89 to 148.49 um |
| VDD | met4 | 0 | 149.09 to 152.09 um |

A behavioural Verilog view is in verilog/armgap_trim.v. VREF is a real that follows PD and the code with the transfer, the wake time and the code-change time of the extracted macro at tt (tables below), 0 V in power-down, and unknown (NaN) while PD or a trim pin is unknown. The view does not model the disturbance at a change of the code.

## Trim transfer

Code k picks tap k of 128, counted from the lowest, and VREF rises with the code. The table gives the extracted macro at tt and 27 C, one operating point a code (the transfer bench).

| Code | VREF at 27 C |
|---|---|
| 0 | 1.1932 V |
| 64 | 1.2240 V |
| 127 | 1.2544 V |

The mean step is 0.482 mV, every step lies between 0.481 and 0.482 mV, and the transfer is monotonic. The largest step differs from the mean by 0.001 steps, and the largest departure from the line through the end codes is 0.032 steps.

![Trim transfer at 27 C](trim_transfer.png)

The step is a fixed fraction of a PTAT voltage, so it grows with temperature (about 0.38 mV at -40 C and 0.64 mV at 125 C). The code that puts VREF at 27 C nearest the target of 1.2253 V flattens the output against temperature, and the trim bench computes it from VREF at codes 0 and 127 and confirms it against its neighbour.

## Code change

A change of the code disturbs VREF for a few microseconds, because the gate charge of the tree's switches enters the tap string and the core restores VR and VRT at its own pace. A change across the middle code (63 to 64 and back) swings VREF well beyond both levels before it settles, so the code is changed only while VREF is not in use. The code_step bench steps every pin at once, through 1 kohm with 10 ns edges, from code 0 to 127 and back at tt, on the extracted macro.

| Change | Settling to 0.5 % of the change | Peak beyond the new level | Change of VREF |
|---|---|---|---|
| 0 to 127 | 2.2 us | 0.26 % | 60.9 mV |
| 127 to 0 | 2.4 us | 0.03 % | 61.1 mV |

## Trimmed output

Each corner is trimmed to its own code at 27 C and swept every 5 C from -40 to 125 C on the extracted macro (the trim bench).

| Corner | Code | VREF at 27 C | Against the target | Trimmed tempco | VREF at code 0 | VREF at code 127 |
|---|---|---|---|---|---|---|
| tt | 67 | 1.2255 V | 0.34 steps | 3.2 ppm/C | 1.1932 V | 1.2544 V |
| ss_cold | 67 | 1.2252 V | 0.12 steps | 4.3 ppm/C | 1.1929 V | 1.2542 V |
| ff_hot | 65 | 1.2252 V | 0.29 steps | 4.2 ppm/C | 1.1938 V | 1.2550 V |
| ff_hot_low | 65 | 1.2253 V | 0.04 steps | 2.4 ppm/C | 1.1940 V | 1.2552 V |
| ff_cold_highr | 66 | 1.2255 V | 0.37 steps | 3.7 ppm/C | 1.1937 V | 1.2548 V |

![Trimmed output against temperature](trim_temperature.png)

The stretch aim of 5 ppm/C is met at every corner, with 2.4 to 4.3 ppm/C.

The 30 mismatch samples at tt, each trimmed to its own code (44 to 82) on the extracted macro, show a trimmed tempco of 12.1 ppm/C on average, with a sigma of 7.3 ppm/C, from 3.3 to 25.6 ppm/C, against the 60 ppm/C of the specification. Each lands within 0.49 steps of the target. A trim at 27 C turns the flat offsets of the mirror, the sense pair, the buffer and the branch into slope, and doc/model.md compares the spread with the model's.

![Trimmed tempco of 30 samples](trim_samples.png)

## Extracted trimmed macro

The wake and rejection benches at code 64 on the extracted macro. Settling and peak are the larger of the two releases, and the power-down current the larger of the two windows.

| Corner | VREF at code 64 | PSRR at 10 kHz | PSRR at DC | Supply current, less the load | Settling after release | Wake peak | Power-down current |
|---|---|---|---|---|---|---|---|
| tt | 1.2240 V | 53.4 dB | 63.6 dB | 35.8 uA | 6.4 us | 0.5 % | 5.7 nA |
| ss_cold | 1.2245 V | 45.4 dB | 48.9 dB | 26.8 uA | 9.2 us | 0.2 % | 5.2 nA |
| ff_hot | 1.2247 V | 60.4 dB | 76.6 dB | 49.6 uA | 5.8 us | 2.6 % | 10.3 nA |
| ff_hot_low | 1.2247 V | 53.1 dB | 61.6 dB | 48.8 uA | 6.4 us | 6.1 % | 9.1 nA |
| ff_cold_highr | 1.2244 V | 52.0 dB | 62.5 dB | 27.3 uA | 14.2 us | 12.2 % | 5.3 nA |

At ss with low R and C, cold and 1.62 V (ss_cold_lowr), a crossing outside the locked corners, the extracted blocks give 45.4 dB at 10 kHz and 46.6 dB at DC (`make crossings` at commit 0a2070f). The rows of the specification at code 64, at codes 0 and 127 and for the trim are judged by signoff/armgap_trim.toml on the extracted blocks, and README.md gives them.

## Area of armgap_trim

The drawn area is the area that LVS reports for the cell, and the device area that of the devices alone, from `make area`.

| Block | Drawn area | Device area |
|---|---|---|
| bg_mirror (369.10 um by 174.23 um) | 64308 um² | 31765 um² |
| bg_trim (444.93 um by 74.97 um) | 33356 um² | 8205 um² |
| bg_core_trim (240.93 um by 72.71 um) | 17518 um² | 4717 um² |
| bg_amp (214.86 um by 70.78 um) | 15209 um² | 6092 um² |
| bg_sense (121.15 um by 104.09 um) | 12611 um² | 4628 um² |
| bg_curv (196.61 um by 69.75 um) | 13715 um² | 2148 um² |
| bg_divider (95.62 um by 55.86 um) | 5341 um² | 1613 um² |
| bg_buffer (114.72 um by 40.23 um) | 4615 um² | 965 um² |
| bg_startup (46.45 um by 21.17 um) | 983 um² | 135 um² |
| bg_pdctl (21.00 um by 10.17 um) | 214 um² | 5 um² |
| Blocks | 167870 um² | 60273 um² |
| armgap_trim macro (1062.20 um by 338.92 um) | 360001 um² | |

The tap string and its tree take a fifth of the blocks' area. The macro is 1.8 times armgap, because bg_trim is as wide as the mirror and the buffer together, and the rows of unequal width leave empty corners beside the channel.

![Layout of the armgap_trim macro](armgap_trim_layout.png)

![Layout of bg_trim](bg_trim_layout.png)

![Layout of bg_core_trim](bg_core_trim_layout.png)

![Layout of bg_curv](bg_curv_layout.png)

![Layout of bg_divider](bg_divider_layout.png)

## Sources of the figures of armgap_trim

| Figures | Source | Run |
|---|---|---|
| Trim transfer, code change | extracted macro | `make datasheet-trim` at commit 0a2070f (transfer and code_step at tt) |
| Trimmed output, samples, wake and rejection | extracted macro | `make datasheet-trim` at commit 0a2070f (trim, wake and psrr at five corners, trim over 30 samples at tt) |
| Drawn area | extracted blocks and macro | the signoff runs of the block configurations and of signoff/armgap_trim_macro.toml, DRC, LVS and extraction only, at the same commit |
| Device area | schematic | `make area` |
| Model figures | model | the model bench of signoff/armgap_trim.toml (doc/model.md) |
| Plots | extracted macro | `make datasheet-trim` (layout plots `make layout-plot`) |
