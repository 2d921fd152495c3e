# Model of the core

The model in armgap/model.py computes VREF from the stable point of the core. Its parameters are fitted at each corner by the model bench (armgap/model_bench.py), a signoff command bench that simulates the blocks on the same netlists as every other bench, with the drawn blocks (bg_core, bg_mirror and bg_sense) extracted from their layouts and the other blocks as schematics. No figure is typed in or carried from one bench to another. The bench then runs the whole macro from -40 to 125 C and prints the largest difference between the two as model.err_mv, the figure of the model row (2 mV at every locked corner).

## Equations

The unit pnp has its base and collector on ground, so a leg current is its emitter current. We use the Gummel-Poon form, because the kit's pnp_05v5 has a reverse Early voltage near 4.4 V and a knee current near 0.4 mA, and an ideal diode law left 145 uV of Vbe error over the fitted range (doc/failures.md).

```
Ie  = Ic + Ib
Ic  = Is(T) exp(Vj / (n(T) VT)) / qb
qb  = q1 (1 + (1 + 4 q2)^nk) / 2,  q1 = 1 / (1 - Vj / VAR),  q2 = Is(T) exp(Vj / (n(T) VT)) / IKF(T)
Ib  = Is(T) exp(Vj / (n(T) VT)) / beta(T) + Ise(T) exp(Vj / (ne VT))
Vbe = Vj + Rs Ie

Is(T)   = Is (T/T0)^XTI exp((Eg/k) (1/T0 - 1/T))
n(T)    = n (1 + tn1 (T - T0) + tn2 (T - T0)^2)
IKF(T)  = IKF (1 + tk (T - T0))
beta(T) = beta (T/T0)^XTB
Ise(T)  = Ise (Is(T)/Is)^(1/ne) (T/T0)^-XTB
```

R3 and R4 follow R(T) = R0 (1 + tc1 (T - T0) + tc2 (T - T0)^2), with T0 = 27 C. Leg 2 carries a·I1 into R3 and the eight units of Q2, and leg 3 carries b·I1 into R4 and the unit Q3. The loop settles where the sense pair balances, with VA - VB equal to the pair's offset Vos. The buffer adds its own offset.

```
Vbe(I1) - Vbe(a I1 / 8) = a I1 R3 + Vos
VR   = Vbe(b I1) + b I1 R4
VREF = VR + Vbuffer
```

## Block benches

| Deck | Blocks | What it gives |
|---|---|---|
| devices | unit pnp (kit cell), bg_core | Vbe, Ic and Ib of the unit at 24 currents from 0.1 to 20 uA and every 5 C, and R3 and R4 between the drawn core's own nets VB, E2, VR and E3 at 4 uA |
| mirror | bg_mirror, bg_sense, bg_buffer | a, b, Vos and the buffer offset at 13 temperatures and at 1.62, 1.8 and 1.98 V |
| macro | the whole macro | VREF and VR 30 us after PD release, at the same temperatures and supplies |
| mismatch | 24 copies of bg_core with the kit's mismatch on | sigma of the unit Vbe, of Vbe1 - Vbe2 and of R4/R3 |
| noise | the whole macro | output noise from 0.1 Hz to 100 kHz (armgap/noise.py) |

The pnp is fitted from 0.15 to 12 uA, which covers Q1 and Q3 (I1 is 2.7 uA at ff_cold_highr and 5.7 uA at ff_hot, at the corner temperature) and the Q2 units at an eighth of that. These decks hold no self-biased loop, since every current is forced, so they use DC sweeps and an operating point, and the bench fails if ngspice reports a failed operating point. The macro deck starts every point from power-down in a transient. The mirror bench sinks the master current from PG, as the follower does, holds VA and VB at the model's Vbe1 and VR at the model's VR, and sweeps VA - VB by 1 mV either way. Vos is where MNb carries exactly the current of leg 2. D2 is held at D1 by a controlled source, which assumes that the potential matching of the core is exact. The bench runs three passes, each with the master current that gives the model's I1 in leg 1.

Every figure from here on comes from `make derivation` at commit a97ff70, which ran the model bench at the five locked corners with `signoff sim`, on bg_core extracted and the other blocks as schematics, unless it names another run. They have not been remade since the other blocks were drawn and the mirror and the sense pair resized. On the present revision, with every block extracted, the model bench of the signoff run of `make test` gives model.err_mv of 0.11 to 0.29 mV over the five corners (0.29 mV at ff_hot), the model again lying below the transistors at every point, and the stable-point terms at tt of legs -24.2 mV, base +0.6, ideality +6.6 and offset +0.004 mV, with an effective R4/R3 of 9.68. The fitted unit agrees with the kit's cell within 1.6 to 2.8 uV over the fitted range, and Q1 and the Q2 bank of the drawn core agree with it within 1.5 uV.

| Parameter | tt | ss_cold | ff_hot | ff_cold_highr |
|---|---|---|---|---|
| n | 1.00108 | 1.00102 | 1.00110 | 1.00108 |
| XTI | 5.008 | 5.007 | 5.009 | 5.010 |
| Eg | 1.1247 eV | 1.1248 eV | 1.1247 eV | 1.1247 eV |
| VAR | 4.41 V | 4.38 V | 4.42 V | 4.41 V |
| IKF | 414 uA | 409 uA | 419 uA | 419 uA |
| beta at 27 C | 18.2 | 23.4 | 14.7 | 14.7 |
| Rs | 18.4 ohm | 16.1 ohm | 20.6 ohm | 20.7 ohm |
| R3 at 27 C | 13.45 kohm | 15.18 kohm | 11.57 kohm | 15.41 kohm |
| tc1 of R3 | 466 ppm/C | 466 ppm/C | 465 ppm/C | 466 ppm/C |
| R4/R3 | 10.000 | 10.000 | 10.000 | 10.000 |

ff_hot_low has the process and passives of ff_hot, so its fit is the same.

## Agreement

| Corner | Largest VREF difference | Model minus transistors | VR difference |
|---|---|---|---|
| tt | 0.27 mV | -0.27 to -0.15 mV | 0.27 mV |
| ss_cold | 0.18 mV | -0.18 to -0.07 mV | 0.18 mV |
| ff_hot | 0.36 mV | -0.36 to -0.21 mV | 0.36 mV |
| ff_hot_low | 0.21 mV | -0.21 to -0.09 mV | 0.21 mV |
| ff_cold_highr | 0.37 mV | -0.37 to -0.23 mV | 0.37 mV |

The model row is met at every corner, within the 0.5 mV that we aimed at. The model sits low at every temperature. We have not split that residual. The mirror bench holds D2 at D1, while the tempco bench reads D1 - D2 between 1.1 and 4.8 mV in the whole circuit, and that difference is a candidate. doc/vref_temperature.png overlays both at every corner.

Against the supply, the model gives the slope that the mirror and the buffer alone would give, and misses the part that comes through the potential matching.

| Corner | Model | Transistors |
|---|---|---|
| tt | -0.69 mV/V | -0.34 mV/V |
| ss_cold | -1.96 mV/V | -1.54 mV/V |
| ff_hot | +0.33 mV/V | +0.67 mV/V |
| ff_cold_highr | -1.13 mV/V | -0.70 mV/V |

## Spread

The model takes the sigma of the unit Vbe of Q3, of Vbe1 - Vbe2 and of R4/R3 from the mismatch deck, and weighs each by its effect on VR at the stable point. At tt this gives 1.67 mV (0.135 %), of which Vbe1 - Vbe2 gives 0.65 mV, R4/R3 1.54 mV and Vbe3 0.06 mV. `make spread-groups` gave 0.69 mV for Q1, Q2 and Q3 and 2.08 mV for R3 and R4 on the schematic core (doc/core.md). The resistor term of the model is 26 % lower. A sigma from 24 copies scatters by about 15 %, and one from the 30 samples of the group run by about 13 %, so the two differ by 1.3 times their combined scatter. The whole mismatch run gives 0.386 % on 30 samples and 0.452 % on 200, so by the model the pnps and resistors carry about a tenth of the variance (a sixth by the group run), and the mirror legs and the sense pair most of the rest.

## Noise

The noise deck runs .noise on the whole macro with the sparse solver, because KLU refuses .noise in this ngspice. The operating point is checked first.

| Corner | 1 Hz | 1 kHz | 100 kHz | 0.1 to 10 Hz | 10 Hz to 100 kHz | Poly resistors at 1 kHz |
|---|---|---|---|---|---|---|
| tt | 31.7 uV/√Hz | 1.08 uV/√Hz | 431 nV/√Hz | 68.0 uV rms | 163 uV rms | 2.2 % |
| ss_cold | 32.0 uV/√Hz | 1.08 uV/√Hz | 364 nV/√Hz | 68.8 uV rms | 150 uV rms | 1.9 % |
| ff_hot | 30.6 uV/√Hz | 1.08 uV/√Hz | 520 nV/√Hz | 65.9 uV rms | 183 uV rms | 2.6 % |
| ff_hot_low | 30.5 uV/√Hz | 1.08 uV/√Hz | 517 nV/√Hz | 65.7 uV rms | 182 uV rms | 2.6 % |
| ff_cold_highr | 40.5 uV/√Hz | 1.33 uV/√Hz | 381 nV/√Hz | 87.0 uV rms | 170 uV rms | 1.2 % |

The flicker noise of the pnps dominates. At tt and 1 Hz, Q1 gives 59 % of the output noise power and each Q2 unit about 4 %, because the noise of Vbe1 - Vbe2 reaches VR with the gain of about (R4/R3)·b/a. The poly resistors contribute 2.2 % of the power at 1 kHz. Of the 18 % from MOS devices, the mirror gives 8.9 %, the sense pair 5.0 % and the buffer 3.9 %. noise_contributors.csv in each run folder lists every device.

## Stable point

armgap/stable_point.py derives the stable point with sympy and splits VR less the classical form into terms. It checks that the terms add up to the whole difference, and the model bench prints each term at its corner from the figures of the fit.

```
VA = n VT ln(alpha1 I1 / Is)
VB = a I1 R3 + n VT ln(alpha2 a I1 / (N Is))
VA - VB = Vos
I1 = (n VT ln(N alpha1 / (a alpha2)) - Vos) / (a R3)
VR = Vbe3 + b R4 I1

VR - (Vbe3 + (R4/R3) VT ln N) = legs + base + ideality + offset
legs     = (R4/R3) VT ((b/a) (ln N - ln a) - ln N)
base     = (b/a) (R4/R3) VT ln(alpha1 / alpha2)
ideality = (b/a) (R4/R3) (n - 1) VT ln(N alpha1 / (a alpha2))
offset   = -(b/a) (R4/R3) Vos
```

Here alpha = beta/(1 + beta) is the collector share of each unit at its own current, and N = 8. Is cancels, so I1 does not depend on the saturation current. Each term is the change of the difference when its parameters leave their ideal values, in the order above. The bench passes an effective n, the one that gives the model's own Vbe1 - Vbe2, so the ideality term also carries the Early effect, the knee and the series resistance of the pnp. Vbe3 is taken at the actual current of leg 3 in both forms.

I1 scales with 1/R3 alone. A step s of R3 gives dI1/I1 = -s/(1 + s) and dVR = -b R4 I1 s/(1 + s) - n VT ln(1 + s). A common step of R3 and R4 leaves only -n VT ln(1 + s) from Vbe3. A temperature coefficient that R3 and R4 share is part of the design, so only a difference d between them is applied, with s = d (T - T0). The rows use s = 1 % and d = 100 ppm/C.

| Departure | tt | ss_cold | ff_hot | ff_hot_low | ff_cold_highr |
|---|---|---|---|---|---|
| Leg ratios a and b | -24.46 mV | -17.66 mV | -33.14 mV | -33.13 mV | -19.41 mV |
| Base currents | +0.58 mV | +1.17 mV | +0.06 mV | +0.06 mV | +1.01 mV |
| Ideality n | +6.58 mV | +3.72 mV | +12.61 mV | +12.61 mV | +3.70 mV |
| Offset of the sense pair | +0.003 mV | +0.007 mV | -0.003 mV | -0.003 mV | -0.001 mV |
| VR less the classical form | -17.29 mV | -12.76 mV | -20.47 mV | -20.46 mV | -14.70 mV |
| Effective R4/R3, (VR - Vbe3)/(VT ln N) | 9.678 | 9.695 | 9.713 | 9.713 | 9.648 |
| R3 up 1 % | -5.41 mV, I1 -0.99 % | -4.21 mV, I1 -0.99 % | -7.21 mV, I1 -0.99 % | -7.21 mV, I1 -0.99 % | -4.19 mV, I1 -0.99 % |
| R3 and R4 up 1 % | -0.26 mV, I1 -0.99 % | -0.20 mV, I1 -0.99 % | -0.35 mV, I1 -0.99 % | -0.35 mV, I1 -0.99 % | -0.20 mV, I1 -0.99 % |
| R3 at 100 ppm/C above R4, at -40 C | +2.86 mV, I1 +0.67 % | corner | +7.15 mV, I1 +1.68 % | +7.15 mV, I1 +1.68 % | corner |
| R3 at 100 ppm/C above R4, at 125 C | -7.04 mV, I1 -0.97 % | -11.79 mV, I1 -1.62 % | corner | corner | -11.74 mV, I1 -1.62 % |

The leg term is the largest. Leg 2 is drawn 3 % wider than leg 1 on purpose (doc/core.md, Weak current asymmetry), which lowers I1 by the factor a and takes ln a from the logarithm. Leg 3 runs between 0.37 % below leg 1 (ff_hot) and 0.07 % above it (ss_cold). The base term is small, because the betas of Q1 and of a Q2 unit differ by only 0.4 % (ff_hot) to 7.5 % (ss_cold) at these currents. The offset of the sense pair is a few microvolts at every corner, so its equal current densities hold. With R4/R3 drawn at 10, the effective ratio is 9.65 to 9.71, close to the 9.60 that the ideal-core sizing in sizing/size.py asks for, so these terms account for the difference that doc/core.md left open. A common drift of R3 and R4 costs only the Vbe3 term, a quarter of a millivolt for 1 %. `make derivation` prints this table and the equations.

## Trimmed variant

armgap/model.py also models armgap_trim, in the classes Branch and TrimCore and the trim functions below them. The core keeps its stable point, with R3 of six segments, so I1 is 3.23 uA at tt. Leg 3 drives b·I1 into VR. The top section of R4 (Rt, seven segments) and the tap string (Rs, 128 segments of the same unit) share it between VR and VRT, and the branch current Ic leaves the rest of R4 (Rb, 54 segments) at VRT through MN2.

```
VbeP = Vbe(p I1 + Ic)
IX   = (VbeP + n VT ln((p I1 / Wp) / (IX / W1))) / RX
VbeC = Vbe(c IX)
Ic   = (VbeC + n VT ln((c IX / Wc) / (Ic / W2)) - VbeP) / RC

VRT     = Vbe(b I1 - Ic) + (b I1 - Ic) Rb
VR      = VRT + b I1 (Rt || Rs)
tap(k)  = VRT + (k / 128) (VR - VRT)
VREF(k) = G (tap(k) + Vbuffer),  G = 15/14
```

QP carries p·I1 = I1/16 and Ic, QC carries c = 4 copies of the CTAT current IX that MN1 sets across RX. Ic takes the difference of a Vbe at a PTAT-like current and one at a CTAT current, so it holds a term in VT ln(T/T0) whose sign cancels the curvature of Vbe3. Each follower pair (MNp with MN1, MNc with MN2) is in weak inversion, and its two sources differ by n·VT·ln of the ratio of their current densities. We take n = 1.3 for the lvt nfet. The first sizing took the followers as ideal, and the transistors then showed that these offsets carry as much temperature dependence as VbeC - VbeP itself (doc/failures.md, Curvature branch under-corrected).

`make trim-design` prints the design figures from the pnp and R3 that the model bench of armgap fits at each corner, with the resistors of bg_curv scaled by their squares and the sizes read from the netlists. The table below is its output on the fits of the `make crossings` run of revision 4084ebc, whose blocks of armgap are unchanged here. The factor is c of c·VT·ln(T/T0) in what the branch adds to VR, from a least-squares fit of a + b·T + c·VT·ln(T/T0). The alternative has no branch and R4 at 320 ppm/C above R3, as a share of R4 in a second resistor type would give, and is reported, not built, because the kit's corners do not vary the temperature coefficients of the resistors.

| Figure | tt | ss_cold | ff_hot | ff_hot_low | ff_cold_highr |
|---|---|---|---|---|---|
| I1 at 27 C | 3.233 uA | 2.851 uA | 3.776 uA | 3.776 uA | 2.830 uA |
| Ic at 27 C | 0.449 uA | 0.396 uA | 0.523 uA | 0.523 uA | 0.393 uA |
| Factor of VT ln(T/T0) at VR | 4.40 | 4.39 | 4.40 | 4.40 | 4.39 |
| Best tap | 48.6 | 47.5 | 47.3 | 47.3 | 50.1 |
| Core level at the best tap | 1.1316 V | 1.1329 V | 1.1301 V | 1.1301 V | 1.1317 V |
| Output at the best tap | 1.2124 V | 1.2139 V | 1.2108 V | 1.2108 V | 1.2125 V |
| Tempco at the best tap | 0.64 ppm/C | 0.73 ppm/C | 0.52 ppm/C | 0.52 ppm/C | 0.87 ppm/C |
| Step at the output | 0.482 mV | 0.483 mV | 0.482 mV | 0.482 mV | 0.482 mV |
| Range at the core | ±28.8 mV | ±28.8 mV | ±28.8 mV | ±28.8 mV | ±28.8 mV |
| Alternative, core level | 1.1826 V | 1.1838 V | 1.1812 V | 1.1812 V | 1.1826 V |
| Alternative, tempco | 4.26 ppm/C | 4.35 ppm/C | 4.09 ppm/C | 4.09 ppm/C | 4.50 ppm/C |

The factor is 4.4, not the XTI - 1 = 4 of a PTAT bias, because Q3's current rises only about 25 % from 27 to 125 C through res_high_po. The model puts the best tap near code 48 and the output there at 1.211 to 1.214 V, with under 1 ppm/C left. The transistors put it near code 66 and 1.225 V, with 2.3 to 4.3 ppm/C left at the trimmed code of each corner (doc/trim.md). The model's level lies 12.9 mV below, and trimmed to the transistors' target of 1.2253 V it gives 31 to 40 ppm/C (`make trim-design` at commit 0a2070f, whose table equals the one above), so the target is set from the transistors. The difference came from the fixed n of the followers and their other terms, which the model bench below fits at each corner.

The range at the core is ±28.8 mV at every corner, above the 24 mV that a part at the spread limit (1.5 % at 3 sigma) needs with half the corner spread, and the step of 0.48 mV costs at most 0.24 mV, well under 1 ppm/C, after the trim.

### Model bench of the variant

armgap/trim_model_bench.py is the command bench model of signoff/armgap_trim.toml. At each corner it takes the model's parameters from the netlists that signoff simulates, every block extracted, and then trims the whole macro as the trim bench does for a sample and compares.

- The unit pnp is fitted as for armgap. The unit segment and R3 come from bg_core_trim forced at 3 uA in each leg, and RX and RC from copies of the resistors of bg_curv as its netlist has them.
- The tap string alone, with VR and VRT held, gives Rs against temperature and the bow B(T) of its middle tap, which the leakage of the tree's junctions injects along it (0.47 to 0.65 steps at 125 C, none at 27 C). The model spreads it along the string as k(128 - k).
- The mirror, the sense pair, bg_curv and the buffer with its divider give, at 13 temperatures, the leg ratios, the pair's offset, the branch current Ic, the buffer's offset and the divider's gain, with VR, VRT and VT held at the model's levels and the master current at the model's I1, in two passes.
- n and Vf of the followers are fitted to Ic at the 13 temperatures.
- The whole macro is trimmed at 27 C from codes 0 and 127, confirmed against the neighbouring code, swept every 15 C from 20 C up and down, and held to a transient wake within 0.5 mV. The model is compared with it at the transistors' code, and also trimmed on its own.

The model row (2 mV from -40 to 125 C) is met at every corner. The table gives the model bench in the run of benches/crossings/armgap_trim_crossings.toml of `make crossings` at commit 0a2070f, at the five locked corners.

| Figure | tt | ss_cold | ff_hot | ff_hot_low | ff_cold_highr |
|---|---|---|---|---|---|
| Model against transistors, largest | 0.58 mV | 0.44 mV | 0.73 mV | 0.56 mV | 0.74 mV |
| Code, transistors | 67 | 67 | 65 | 65 | 66 |
| Code, model | 68 | 68 | 67 | 66 | 67 |
| Trimmed tempco, transistors | 3.2 ppm/C | 4.3 ppm/C | 4.2 ppm/C | 2.4 ppm/C | 3.7 ppm/C |
| Trimmed tempco, model at that code | 3.5 ppm/C | 6.7 ppm/C | 3.9 ppm/C | 3.2 ppm/C | 4.9 ppm/C |
| Trimmed tempco, model at its own code | 4.0 ppm/C | 5.8 ppm/C | 5.2 ppm/C | 3.6 ppm/C | 3.9 ppm/C |
| Ic fitted within | 1.0 % | 0.8 % | 1.3 % | 1.2 % | 1.3 % |
| n and Vf of the followers | 0.91, -7.1 mV | 0.92, -7.6 mV | 0.89, -6.9 mV | 0.89, -7.1 mV | 0.85, -6.8 mV |

The transistors' tempco figures here are those of 12 temperatures, as the trim bench takes them in CI, and lie within 0.1 ppm/C of its sweep every 5 C on the extracted macro (doc/datasheet.md). The model lies 0.4 to 0.7 mV below the transistors at 27 C, so its own code is one or two above theirs, and its trimmed tempco at their code lies up to 2.4 ppm/C above theirs (0.2 ppm/C below at ff_hot). The difference is a small slope that the model's branch carries and the transistors do not, within the 0.8 to 1.3 % of the fit of Ic. A fitted n under 1 is not the n of a device. A diode of MN2 alone gives 1.73 at its current, because the followers sit between weak and moderate inversion, and the model with that n missed Ic by 6 % and the transistors by 4.3 mV (doc/failures.md). n and Vf therefore stand as the branch's own terms.

### Offset budget of the trim

A trim at 27 C moves the PTAT term, so it removes an error that grows as PTAT (the saturation current of the pnps, the ratio of R4 to R3) together with its tempco. A flat error e is removed at 27 C only, and leaves a slope of e/T0, which is e/(T0·VREF) of tempco. The threshold error of a mirror main moves its leg by gm/ID·ΔVth, and VT·gm/ID of a main at its own current rises only 12 % from 27 to 125 C (gm/ID 17.85 to 15.13, from the one-device run of the design review), against 33 % for PTAT, so 62 % of the mirror's error is flat. The offsets of the sense pair and of the buffer are flat. The sigma of each of these three groups is that of `make spread-groups` (doc/core.md), scaled by the square root of the gate area to the present sizes.

The branch of bg_curv adds a group of its own. The model bench runs 24 copies of bg_curv with the kit's mismatch on, each at the mirror's supply, gate and sink bias and with VRT held as the legs bench found them, at 27 and at 125 C. An error in Ic leaves R4 below VRT, so it moves VREF by G·dVRT/dIc. Each copy's error at 125 C is 0.88 of its error at 27 C, so the error falls with temperature where PTAT rises, and a trim at 27 C leaves 1.4 times the slope of a flat error.

| Group | sigma of VREF | Flat share | Trimmed tempco per sigma |
|---|---|---|---|
| Mirror legs | 3.43 mV (armgap) | 62 % | 5.8 ppm/C |
| Sense pair | 2.23 mV (armgap) | 100 % | 6.1 ppm/C |
| Buffer | 0.83 mV (armgap) | 100 % | 2.2 ppm/C |
| Curvature branch | 1.06 mV (model bench, tt) | 138 % | 4.0 ppm/C |
| Root sum of squares | | | 9.5 ppm/C |

The model bench draws 30 sets of these offsets with a fixed seed, adds each group's slope to the model's own trimmed curve at the corner, and takes the box tempco of each. At tt the draws give 7.9 ppm/C on average with a sigma of 5.0 ppm/C and a worst of 27.4 ppm/C. The 30 samples of the trim bench on the extracted macro (`make datasheet-trim` at commit 0a2070f) show 12.1 ppm/C on average with a sigma of 7.3 ppm/C and a worst of 25.6 ppm/C. The model thus gives about two thirds of the spread. Its three groups of armgap are scaled from armgap's spread groups and not measured on the variant, and a draw adds only a straight slope to the model's curve. We have not split the samples by group, so which of the two leaves the difference is open.
