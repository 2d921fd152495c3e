# armgap datasheet

armgap is a 1.2 V bandgap reference hard macro for SKY130. It runs from 1.62 to 1.98 V over -40 to 125 C and drives 5 pF in parallel with 100 kohm. The output is untrimmed. An area-ratio PTAT core of one pnp_05v5 against eight, held by current feedback, sets VR = Vbe3 + (R4/R3)·VT ln 8, and a two-stage buffer in unity gain drives VREF. With PD high every block is off and VREF is pulled to VSS. doc/core.md describes the circuit and doc/model.md its model.

## Pins

| Pin | Direction | Function |
|---|---|---|
| VDD | supply | 1.62 to 1.98 V |
| VSS | supply | ground, also the substrate of the pnps |
| PD | digital input | high powers the macro down and pulls VREF to VSS, low runs it |
| VREF | analog output | 1.2 V reference, for up to 5 pF in parallel with 100 kohm |

## Results

Every row of the specification is simulated at the five locked corners: tt (1.8 V, 27 C), ss_cold (ss, 1.62 V, -40 C, high R and C), ff_hot (ff, 1.98 V, 125 C, low R and C), ff_hot_low (ff, 1.62 V, 125 C, low R and C) and ff_cold_highr (ff, 1.98 V, -40 C, high R and C). The whole macro is simulated with the core drawn and extracted (capacitance only) and the other blocks as schematics with estimated wire loads. The run is `signoff run signoff/armgap.toml`, which `make test` makes, except the last row, which comes from signoff/armgap_core.toml in the same target.

| Row | Limit | Worst figure | Corner | Source |
|---|---|---|---|---|
| VREF at tt | 1.17 to 1.25 V | 1.2359 V | tt | schematic, extracted core |
| VREF at every corner | 1.15 to 1.27 V | 1.2302 to 1.2359 V | ff_cold_highr, tt | schematic, extracted core |
| VREF after a 1 ms ramp | 1.15 to 1.27 V | 1.2302 to 1.2359 V | ff_cold_highr, tt | schematic, extracted core |
| Box tempco, -40 to 125 C | 60 ppm/C | 26.8 ppm/C | ff_hot | schematic, extracted core |
| Box tempco at tt (stretch) | 30 ppm/C | 24.5 ppm/C | tt | schematic, extracted core |
| Spread, sigma/mean of 30 samples | 0.5 % | 0.386 % | tt | schematic, extracted core |
| PSRR at 10 kHz | 40 dB | 45.8 dB | ff_hot_low | schematic, extracted core |
| PSRR at DC (stretch) | 55 dB | 50.2 dB, missed | ff_hot_low | schematic, extracted core |
| Core loop phase margin | 45 deg | 67.4 deg | ff_hot_low | schematic, extracted core |
| Buffer phase margin | 45 deg | 58.3 deg | ff_hot_low | schematic, extracted core |
| Settling after PD release | 20 us | 9.3 us | ff_hot | schematic, extracted core |
| Settling from a 10 us supply ramp | 20 us | 15.5 us | ff_hot_low | schematic, extracted core |
| Supply current, less the load | 40 uA | 36.5 uA | tt | schematic, extracted core |
| Power-down current | 200 nA | 2.2 nA | ff_hot | schematic, extracted core |
| Model against transistors | 2 mV | 0.37 mV | ff_cold_highr | model against schematic, extracted core |
| Core tempco | 60 ppm/C | 26.8 ppm/C | ff_hot | extracted core |

The stretch row psrr_dc is missed, and signoff/pending carries it with its best figure. Every other row is met.

## Output against temperature and supply

The model bench runs the whole macro at 13 temperatures from -40 to 125 C and compares it with the model at each point (doc/vref_temperature.png). VREF peaks near 50 C at every corner. The line regulation is the slope between 1.62 and 1.98 V at the corner's temperature, from the same bench. At tt and ss_cold it agrees with the line bench, which ramps the supply slowly after wake-up (-0.34 and -1.54 mV/V).

| Corner | VREF, -40 to 125 C | Line regulation, transistors | Line regulation, model |
|---|---|---|---|
| tt | 1.2312 to 1.2362 V | -0.34 mV/V | -0.69 mV/V |
| ss_cold | 1.2330 to 1.2375 V | -1.54 mV/V | -1.96 mV/V |
| ff_hot | 1.2298 to 1.2353 V | +0.67 mV/V | +0.33 mV/V |
| ff_hot_low | 1.2301 to 1.2353 V | +0.67 mV/V | +0.33 mV/V |
| ff_cold_highr | 1.2302 to 1.2352 V | -0.70 mV/V | -1.13 mV/V |

![VREF against temperature](vref_temperature.png)

![Supply rejection](psrr.png)

## Supply current

| Corner | Supply current, less the load | Power-down current |
|---|---|---|
| tt | 36.5 uA | 0.08 nA |
| ss_cold | 26.0 uA | 0.09 nA |
| ff_hot | 52.9 uA | 2.2 nA |
| ff_hot_low | 52.2 uA | 2.2 nA |
| ff_cold_highr | 26.5 uA | 0.08 nA |

The supply current row is specified at tt alone. At 125 C on the fast corners it rises to 53 uA, because the branch currents are PTAT (the model bench gives 5.7 uA in leg 1 at ff_hot against 3.9 uA at tt). The power-down current is the larger of the two power-down windows of the wake bench.

## Start-up and power-down timing

Settling is counted until VREF stays within 0.5 % of its final value, from the PD release or from the start of a 10 us supply ramp with PD low. The wake bench releases PD twice, and the table gives the larger figure. VREF overshoots after release before it settles, most at ff_cold_highr (doc/wake.png). It stays within VDD.

| Corner | Settling after PD release | Peak after release | Settling from the ramp | Peak during the ramp |
|---|---|---|---|---|
| tt | 6.6 us | 1.36 V | 11.2 us | 1.24 V |
| ss_cold | 4.0 us | 1.32 V | 13.5 us | 1.31 V |
| ff_hot | 9.3 us | 1.41 V | 14.1 us | 1.43 V |
| ff_hot_low | 7.1 us | 1.34 V | 15.5 us | 1.38 V |
| ff_cold_highr | 8.4 us | 1.77 V | 11.4 us | 1.31 V |

![PD release](wake.png)

![Supply ramp](ramp.png)

## Noise

The noise comes from a .noise run of the whole macro in the model bench. ngspice has no noise in transient, so these are small-signal figures at the operating point.

| Corner | 1 Hz | 1 kHz | 100 kHz | 0.1 to 10 Hz | 10 Hz to 100 kHz |
|---|---|---|---|---|---|
| tt | 31.7 uV/√Hz | 1.08 uV/√Hz | 431 nV/√Hz | 68.0 uV rms | 163 uV rms |
| ss_cold | 32.0 uV/√Hz | 1.08 uV/√Hz | 364 nV/√Hz | 68.8 uV rms | 150 uV rms |
| ff_hot | 30.6 uV/√Hz | 1.08 uV/√Hz | 520 nV/√Hz | 65.9 uV rms | 183 uV rms |
| ff_hot_low | 30.5 uV/√Hz | 1.08 uV/√Hz | 517 nV/√Hz | 65.7 uV rms | 182 uV rms |
| ff_cold_highr | 40.5 uV/√Hz | 1.33 uV/√Hz | 381 nV/√Hz | 87.0 uV rms | 170 uV rms |

The flicker noise of the pnps sets the low-frequency noise. Q1 alone gives 59 % of the output noise power at 1 Hz at tt. A filter at VREF is needed where the 68 uV rms from 0.1 to 10 Hz matters.

![Output noise density](noise.png)

## Area

The core is drawn, and the other blocks are schematics, so their figure is the area of their devices alone, without wiring or spacing. The figures are reported only, and no row judges them.

| Block | Area |
|---|---|
| bg_core, drawn (114.88 um by 59.23 um) | 6804 um² |
| bg_core devices (ten pnp cells and 55 resistor segments) | 1261 um² |
| bg_mirror devices | 22881 um² |
| bg_sense devices | 3581 um² |
| bg_amp devices (Cc of 1600 um² and Rz) | 3854 um² |
| bg_buffer devices | 894 um² |
| bg_startup and bg_pdctl devices | 32 um² |
| All devices | 32503 um² |

The drawn core is 5.4 times the area of its devices, because it also holds dummy pnps, dummy segments and guard rings. The mirror's long-channel mains, chosen for the spread, take most of the device area.

![Layout of bg_core](bg_core_layout.png)

## Sources of the figures

| Figures | Run |
|---|---|
| Results table | `signoff run` of signoff/armgap.toml and signoff/armgap_core.toml in `make test` |
| Model, output against temperature, line regulation of the model and of the transistors, noise | the model bench, `make model` (signoff sim at the five corners, model against the schematic blocks with the extracted core) |
| Supply and power-down current per corner, timing and peaks | the wake and ramp benches of `make plots` (schematic blocks, extracted core) |
| Device area | `make area`, from the netlists in spice/ |
| Plots | `make plots` (layout plot `make layout-plot`) |
