# armgap datasheet

armgap is a 1.2 V bandgap reference hard macro for SKY130. It runs from 1.62 to 1.98 V over -40 to 125 C and drives 5 pF in parallel with 100 kohm. The output is untrimmed. An area-ratio PTAT core of one pnp_05v5 against eight, held by current feedback, sets VR = Vbe3 + (R4/R3)·VT ln 8, and a two-stage buffer in unity gain drives VREF. With PD high every block is off and VREF is pulled to VSS. doc/core.md describes the circuit and its layout, and doc/model.md its model.

## Pins

| Pin | Direction | Function |
|---|---|---|
| VDD | supply | 1.62 to 1.98 V |
| VSS | supply | ground, also the substrate of the pnps |
| PD | digital input | high powers the macro down and pulls VREF to VSS, low runs it |
| VREF | analog output | 1.2 V reference, for up to 5 pF in parallel with 100 kohm |

## Results

Every row of the specification is simulated at the five locked corners: tt (1.8 V, 27 C), ss_cold (ss, 1.62 V, -40 C, high R and C), ff_hot (ff, 1.98 V, 125 C, low R and C), ff_hot_low (ff, 1.62 V, 125 C, low R and C) and ff_cold_highr (ff, 1.98 V, -40 C, high R and C). The whole macro is simulated with bg_core, bg_mirror and bg_sense drawn and extracted (capacitance only) and the other blocks as schematics with estimated wire loads. The run is `signoff run signoff/armgap.toml`, which `make test` makes, except the last three rows, which come from the configurations of the drawn blocks in the same target.

| Row | Limit | Worst figure | Corner | Source |
|---|---|---|---|---|
| VREF at tt | 1.17 to 1.25 V | 1.2362 V | tt | schematic, extracted core, mirror and sense pair |
| VREF at every corner | 1.15 to 1.27 V | 1.2307 to 1.2362 V | ff_cold_highr, tt | the same |
| VREF after a 1 ms ramp | 1.15 to 1.27 V | 1.2307 to 1.2362 V | ff_cold_highr, tt | the same |
| Box tempco, -40 to 125 C | 60 ppm/C | 28.2 ppm/C | ff_hot | the same |
| Box tempco at tt (stretch) | 30 ppm/C | 25.8 ppm/C | tt | the same |
| Spread, sigma/mean of 30 samples | 0.5 % | 0.417 % | tt | the same |
| PSRR at 10 kHz | 40 dB | 46.8 dB | ss_cold | the same |
| PSRR at DC (stretch) | 55 dB | 50.7 dB, missed | ff_hot_low | the same |
| Core loop phase margin | 45 deg | 59.0 deg | ff_hot_low | the same |
| Buffer phase margin | 45 deg | 56.3 deg | ff_hot_low | the same |
| Settling after PD release | 20 us | 8.7 us | ss_cold | the same |
| Settling from a 10 us supply ramp | 20 us | 15.9 us | ss_cold | the same |
| Supply current, less the load | 40 uA | 37.8 uA | tt | the same |
| Power-down current | 200 nA | 2.6 nA | ff_hot | the same |
| Model against transistors | 2 mV | 0.32 mV | ff_cold_highr | model against the same |
| Dropout, VREF moved 1 mV | 1.55 V | 1.541 V | ff_hot | the same |
| Core tempco | 60 ppm/C | 28.2 ppm/C | ff_hot | extracted core |
| PSRR at 10 kHz, mirror drawn | 40 dB | 48.9 dB | ss_cold | extracted mirror |
| Spread, sense pair drawn | 0.5 % | 0.407 % | tt | extracted sense pair |

The stretch row psrr_dc is missed, and signoff/pending carries it with its best figure. Every other row is met. `make spread-long` gives 0.392 % on 200 samples of the same netlist.

## Output against temperature and supply

The model bench runs the whole macro at 13 temperatures from -40 to 125 C and compares it with the model at each point (doc/vref_temperature.png). The line regulation is the slope between 1.62 and 1.98 V at the corner's temperature, from the same bench, for the transistors and for the model. The line bench, which ramps the supply slowly after wake-up, gives the same slopes for the transistors within 0.01 mV/V (`make margins`).

| Corner | VREF, -40 to 125 C | Line regulation, transistors | Line regulation, model |
|---|---|---|---|
| tt | 1.2313 to 1.2366 V | -0.10 mV/V | -0.46 mV/V |
| ss_cold | 1.2326 to 1.2374 V | -0.92 mV/V | -1.34 mV/V |
| ff_hot | 1.2304 to 1.2361 V | +0.70 mV/V | +0.35 mV/V |
| ff_hot_low | 1.2305 to 1.2360 V | +0.70 mV/V | +0.35 mV/V |
| ff_cold_highr | 1.2307 to 1.2360 V | -0.41 mV/V | -0.84 mV/V |

![VREF against temperature](vref_temperature.png)

![Supply rejection](psrr.png)

## Dropout

The supply is ramped down from 1.98 V to 1.3 V over 2 ms with PD low, and the table gives the supply at which VREF has moved 1 mV and 5 mV from its value at 1.98 V. Leg 3 runs out of room first, because its drain sits at VR.

| Corner | 1 mV | 5 mV |
|---|---|---|
| tt | 1.463 V | 1.412 V |
| ss_cold | 1.496 V | 1.423 V |
| ff_hot | 1.541 V | 1.473 V |
| ff_hot_low | 1.541 V | 1.473 V |
| ff_cold_highr | 1.432 V | 1.304 V |

## Supply current

| Corner | Supply current, less the load | Power-down current |
|---|---|---|
| tt | 37.8 uA | 0.29 nA |
| ss_cold | 26.9 uA | 0.24 nA |
| ff_hot | 54.8 uA | 2.6 nA |
| ff_hot_low | 54.0 uA | 2.5 nA |
| ff_cold_highr | 27.5 uA | 0.24 nA |

The supply current row is specified at tt alone. At 125 C on the fast corners it rises to 55 uA, because the branch currents are PTAT. The power-down current is the larger of the two power-down windows of the wake bench.

## Start-up and power-down timing

Settling is counted until VREF stays within 0.5 % of its final value, from the PD release or from the start of a 10 us supply ramp with PD low. The wake bench releases PD twice, and the table gives the larger settling time and the larger peak. The pulse bench powers the macro down for 0.5 us, 2 us into its first wake, and times the release after the pulse. Peaks are in percent above the final value. No release falls below 92 % of its final value after it first reaches it, and VREF stays within VDD. The lowest PG over the wake run stays within 5 mV of VSS or above it.

| Corner | Settling after release | Wake peak | Settling after the pulse | Pulse peak | Settling from the ramp | Ramp peak | Lowest PG |
|---|---|---|---|---|---|---|---|
| tt | 6.2 us | 1.6 % | 6.2 us | 3.7 % | 14.1 us | 2.2 % | -3 mV |
| ss_cold | 8.7 us | 5.8 % | 8.0 us | 2.5 % | 15.9 us | 2.1 % | +125 mV |
| ff_hot | 4.8 us | 4.0 % | 3.8 us | 11.8 % | 11.7 us | 22.5 % | -5 mV |
| ff_hot_low | 5.5 us | 7.5 % | 5.4 us | 12.6 % | 13.2 us | 12.2 % | -5 mV |
| ff_cold_highr | 7.1 us | 17.4 % | 5.6 us | 3.8 % | 12.7 us | 0.1 % | +49 mV |

A wake peak within 5 % of final is an aim of the design, not a row, and it is missed at ss_cold, ff_hot_low and ff_cold_highr and after the pulse at ff_hot and ff_hot_low. doc/core.md explains the overshoot, and signoff/pending carries it.

![PD release](wake.png)

![Supply ramp](ramp.png)

## Noise

The noise comes from a .noise run of the whole macro in the model bench. ngspice has no noise in transient, so these are small-signal figures at the operating point.

| Corner | 1 Hz | 1 kHz | 100 kHz | 0.1 to 10 Hz | 10 Hz to 100 kHz |
|---|---|---|---|---|---|
| tt | 31.6 uV/√Hz | 1.07 uV/√Hz | 447 nV/√Hz | 67.8 uV rms | 164 uV rms |
| ss_cold | 31.9 uV/√Hz | 1.07 uV/√Hz | 391 nV/√Hz | 68.6 uV rms | 151 uV rms |
| ff_hot | 30.5 uV/√Hz | 1.07 uV/√Hz | 529 nV/√Hz | 65.5 uV rms | 183 uV rms |
| ff_hot_low | 30.4 uV/√Hz | 1.07 uV/√Hz | 526 nV/√Hz | 65.4 uV rms | 182 uV rms |
| ff_cold_highr | 40.4 uV/√Hz | 1.32 uV/√Hz | 409 nV/√Hz | 86.8 uV rms | 171 uV rms |

The flicker noise of the pnps sets the low-frequency noise. A single unit pnp gives 60 % of the output noise power at 1 Hz at tt. A filter at VREF is needed where the 68 uV rms from 0.1 to 10 Hz matters.

![Output noise density](noise.png)

## Area

bg_core, bg_mirror and bg_sense are drawn, and the other blocks are schematics, so their figure is the area of their devices alone, without wiring or spacing. The figures are reported only, and no row judges them.

| Block | Drawn area | Device area |
|---|---|---|
| bg_mirror (369.10 um by 174.23 um) | 64308 um² | 31765 um² |
| bg_core (199.84 um by 71.11 um) | 14211 um² | 3952 um² |
| bg_sense (121.15 um by 104.09 um) | 12611 um² | 4628 um² |
| bg_amp (Cc of 801 um², Rz and RF) | not drawn | 6092 um² |
| bg_buffer | not drawn | 965 um² |
| bg_startup | not drawn | 137 um² |
| bg_pdctl | not drawn | 5 um² |
| All devices | | 47545 um² |

The drawn blocks are 2 to 3.6 times the area of their devices, because they also hold dummies, guard rings, tap strips for the latch-up rule and, in the sense pair, the deep n-well pockets. The mirror's long-channel mains, sized for the spread, take most of the device area.

![Layout of bg_core](bg_core_layout.png)

![Layout of bg_mirror](bg_mirror_layout.png)

![Layout of bg_sense](bg_sense_layout.png)

## Sources of the figures

| Figures | Run |
|---|---|
| Results table | `signoff run` of signoff/armgap.toml, signoff/armgap_core.toml, signoff/armgap_mirror.toml and signoff/armgap_sense.toml in `make test` on this revision |
| Output against temperature, line regulation of the model and of the transistors, noise | the model bench in the same signoff run (model against the netlist with core, mirror and sense pair extracted) |
| Supply and power-down current, dropout, wake and ramp timing and peaks, lowest PG | the wake, ramp and dropout benches of the same signoff run |
| Pulse timing and peaks, line bench | `make margins` on this revision |
| Drawn area | the signoff runs of the drawn blocks in `make test` |
| Device area | `make area`, from the netlists in spice/ |
| Plots | `make plots` on this revision (layout plots `make layout-plot`) |
