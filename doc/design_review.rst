Design review
=============

The plan was reviewed against the specification before design work. Each case below was worked by hand from the kit's
model cards, and the plan was then fixed. The last case came from a second reading of the plan. Every run named here is
part of ``make test`` unless it says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 30 8 34 28

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - A PMOS follower cannot pull PG down to the 0.6 to 0.8 V the legs need, so the loop closes only at ff_hot.
     - high
     - The follower MNf is an NMOS with source degeneration that sinks current from the diode-connected MP0.
     - loop_core and wake at every corner, with pg_v printed by wake.
   * - PG driven from a ground-referred follower moves every VSG with the supply, leaving 4 to 14 dB of rejection.
     - high
     - PG is the gate of the diode-connected MP0, so it follows VDD.
     - psrr_10k and psrr_dc at every corner.
   * - The sense node could not be held at D2, drifted 0.65 V against it over temperature and moved VR by 19 to 35 mV.
     - high
     - D2 is the sense node, and MNc's source sits on S, a copy of VA made by MNr, so D2 settles level with D1.
     - tempco at every corner, which prints D1 minus D2 at each temperature.
   * - Body effect at VSB = Vbe takes leg 2's headroom at ss_cold and moves VR by about 37 mV.
     - high
     - MNa, MNb, MNr and MNc sit in isolated p-wells with body on source, and lvt devices give the stack room.
     - vref_all and tempco at ss_cold, and ``make crossings`` at ss_cold_lowr outside CI (doc/core.md).
   * - The buffer input pair leaves saturation at ss_cold under a pfet_01v8 load.
     - high
     - pfet_01v8_lvt load and output device with L of 1 um or more.
     - loop_buffer and vref_all at ss_cold, with pair_vds_v printed by wake (0.31 V at ss_cold).
   * - A start-up that injects current into PG keeps the legs off.
     - high
     - bg_startup sinks current from PG to VSS.
     - startup and settle_ramp at every corner.
   * - After a short power-down the stored charge on Q3 keeps VR near 0.65 V, a start-up that reads VR sees a running
       core, and the core stays at zero.
     - high
     - VA, VB and VR are grounded in power-down, the start-up senses a copy of the leg current, and the wake bench
       times both releases.
     - settle_pd at every corner, one figure for each release.
   * - The buffer limits rejection at 10 kHz to about its crossover over 10 kHz.
     - medium
     - Buffer crossover above 4 MHz at every corner, and 50 dB budgeted to each of core and buffer.
     - psrr_10k and loop_buffer at every corner.
   * - The loop benches could not open the product netlist, so a wiring slip in the product would pass on a copy.
     - medium
     - armgap_open exposes PG_AMP, PG and INN, and armgap joins them by wire.
     - tests/test_top.py, pm_core and pm_buffer.
   * - The model's Vos had no source independent of the row it is compared with.
     - medium
     - Vos, k and Vbuf come from named block benches.
     - the model row, pending until the model is built.
   * - The 10 us ramp leaves about 25 us at ss_cold with a 15 us wake.
     - medium
     - Both wake cases are budgeted to 8 us from the moment the supply passes its minimum.
     - settle_ramp at every corner (13.5 us at ss_cold, 15.5 us at ff_hot_low), and ``make crossings`` at ss_cold_lowr
       (11.8 us).
   * - A 30-sample sigma scatters by about 13 %, and the legs' share was counted without the sense pair's.
     - medium
     - A 5.0 mV design target, with the legs sized by (1 + n)·VT·ε.
     - the spread row, met at 0.386 % with the drawn core, and ``make spread-groups``.
   * - A power-down current taken as a mean over the window adds the recharge of PG and the clamps.
     - medium
     - ipd is read at the end of each window, and every device that holds the full supply in power-down is long.
     - ipd at every corner, one figure for each window.
   * - The run time left out the sweeps and faults.
     - medium
     - The budget is in the plan, and the CI log prints the time of each stage.
     - the CI log.
   * - A settling figure measured against the trace's own final value passes when the output hangs at 0 V or at a
       wrong level, on the ramp or on either wake release.
     - high
     - The settling code fails when the final value of a release or of the ramp lies outside 1.15 to 1.27 V, so no
       settle_us is printed and the row fails.
     - tests/test_measure.py and tests/test_post.py with flat 0 V, 0.6 V and 1.3 V traces, settle_pd and settle_ramp.

Cascoded mirror
---------------

The cascoded mirror changed the architecture, so it was reviewed again by a reviewer who had only the specification
and doc/core.md. Each case below was then checked by a run.

.. list-table::
   :header-rows: 1
   :widths: 30 8 34 28

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - The leg 3 main and cascode have about 5 VT each at ff_hot_low, and slow or typical devices at 1.62 V and
       125 C are not among the locked corners, so rejection could fall below 40 dB there.
     - high
     - No change. ss_hot_low and tt_hot_low give 47.3 and 46.3 dB at 10 kHz, above the 45.8 dB of ff_hot_low.
     - psrr_10k at every corner, and ``make crossings`` at ss_hot_low and tt_hot_low (doc/core.md).
   * - The rejection argument rested on hand arithmetic and left out the path through PC.
     - medium
     - An AC run by node at 1 kHz gives 20 nA/V in leg 3 against 3 nA/V in leg 1, with PC at 0.994 of VM, and the
       note now says that leg 3 still carries most of the ripple.
     - psrr_10k at every corner, stretch_psrr_dc in signoff/pending, and the line bench.
   * - 30 samples scatter by about 13 %, and the four-times larger mains were not shown to pay for themselves.
     - medium
     - The mirror group fell from 8.23 to 4.20 mV. ``make spread-long`` gives 0.452 % over 200 samples.
     - the spread row (30 samples), ``make spread-groups`` and ``make spread-long``.
   * - The power-down current at fast and hot was not shown after the mains grew, and the start-up pull-up sits
       on VDD outside the header.
     - medium
     - No change. The pull-up's gate is PDI, so it is off in power-down, and the wake bench reads 2.2 nA at
       ff_hot.
     - ipd at every corner, one figure for each window.
   * - The start-up senses the uncascoded sink leg, so the kick can let go while PC still shuts the legs after a
       supply ramp.
     - medium
     - The PC release circuit pulls PC down without the kick. The ramp settles in 11.2 to 15.5 us at the locked
       corners and in 17.5 us at tt_hot_low.
     - settle_ramp and startup at every corner, and ``make crossings``.
   * - R4/R3 was set before the cascodes removed the leg 3 deficit, so VR and its peak may have moved.
     - low
     - No change. The tempco stays at 22.1 to 26.8 ppm/C and VREF at 1.2302 to 1.2359 V.
     - tempco, tempco_tt and vref_all at every corner. The stable-point derivation of the model is pending.
   * - The phase margin depends on the zero of Rz near the PG pole, and was not shown with low R and C when hot.
     - low
     - No change. ff_hot and ff_hot_low both have low R and C and give 67.8 and 67.4 degrees.
     - pm_core at every corner.
   * - The PC release comparator has a 2:1 current margin, which mismatch could use up.
     - low
     - No change. Q sits 37 to 41 mV below VM in all 30 samples at tt, so XMPZ stays off.
     - the spread run's 30 samples, checked once by probing Q (doc/core.md).

Drawn blocks
------------

The plan for drawing every block and assembling the macro was read by one reviewer who had only the specification,
the plan, the locked limits, the project as it stood and the sign-off tool's documentation. No simulation was run. The
cases below are that review's, with the fixes made while the mirror and the sense pair were drawn.

.. list-table::
   :header-rows: 1
   :widths: 30 8 34 28

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - The mirror's circuit fault patches only the schematic, but a drawn block is simulated from its extraction, so
       the faulted copy runs the healthy mirror and tempco stays met.
     - high
     - tests/faults/cascode_bias_gate_on_pg.patch makes the same slip in layout/bg_mirror.py, and its entry rebuilds
       the layout (``build = "make layout"``). The faults that remain for bg_amp, bg_buffer, bg_startup and bg_pdctl
       get the same treatment when those blocks are drawn.
     - the faults check of signoff/armgap.toml (spec:tempco must fail).
   * - The cascodes have their bodies on their own sources, so one common-centroid array in one n-well joins X1, X2
       and X3 and fails LVS. The sense pair likewise has two body nets.
     - high
     - The mains form one array on VM, and each cascode, the header and XMPZ sit in n-wells of their own. MNa, MNb
       are drawn as A, B, A isolated p-well pockets in deep n-well, and MNr and XMK have pockets of their own.
     - LVS of signoff/armgap_mirror.toml and signoff/armgap_sense.toml.
   * - The spread row is met on a lucky draw, 0.386 % on 30 samples against 0.452 % on 200, and new instances in a
       drawn block draw anew.
     - high
     - Every device on PG is 1.5 times wider, the R3 and R4 segments have four times the area and the buffer pair
       about twice. ``make spread-long`` gives 0.392 % on 200 samples with the core, mirror and sense pair
       drawn and extracted.
     - the spread rows of signoff/armgap.toml and signoff/armgap_sense.toml, and ``make spread-long``.
   * - A dropout aim of 1.45 V is below the floor of the cascoded leg 3 at ff_hot, near 1.53 V, and psrr_dc is set by
       leg 3 against leg 1, not by dropout.
     - medium
     - The dropout bench prints the supply at which VREF has moved 1 mV and 5 mV, and a row of signoff/armgap.toml
       holds the 1 mV figure at 1.55 V or lower at every locked corner. psrr_dc stays pending with its breakdown.
     - the dropout row at every corner, and stretch_psrr_dc in signoff/pending.
   * - ``make crossings`` and ``make plots`` cannot exit 0 through ``signoff sim``, because ``--corner`` replaces each
       row's own corners and the tt-only supply current row is then judged at 125 C.
     - medium
     - Both targets call ``signoff run CONFIG --only spec``, which honours each row's corners and stretch flag, and
       run the benches that no row uses through ``signoff sim``, which judges nothing there.
     - ``make plots`` and ``make crossings`` on this revision, which both exit 0 (doc/core.md gives the crossings run).

Wake and spread changes
-----------------------

The power-down tie of PG (XMNPG), the degenerated kick, the clamp XMK, the faster gain stage and the wider PG devices
changed the architecture, so they were reviewed by a reviewer who had only the specification and doc/core.md, and who
worked the cases by hand and with single kit devices in ngspice. The note was corrected where the review found it wrong.

.. list-table::
   :header-rows: 1
   :widths: 30 8 34 28

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - XMK conducts only about 0.5 V above D1 at ff_cold_highr, so S can still rise to D2 less VGS(MNc), above the
       level Y needs, and MNf keeps sinking after an overshoot. At ss_cold D2 has too little room above D1 for XMK to
       conduct at all.
     - medium
     - No change. XMK is kept because it took the wake peak at ff_cold_highr from 6.9 to 3.4 % and the dip from 12 to
       4 % in the runs of doc/failures.md. Holding S with a 4 uA sink (MNr twice as wide) took ff_cold_highr to 0.5 %
       on the schematics but ff_hot_low to 10.8 % and the ramp at ss_cold to 18.7 us, so it was not taken. The wake
       aim stays in signoff/pending, and doc/core.md now states how loose the clamp is.
     - wake and pulse (a 0.5 us power-down 2 us into the wake) at every locked corner and at the crossings, with the
       peak, the dip and the lowest PG printed (``make margins``, ``make crossings``).
   * - The note said the kick lets go at about half the core current when hot. With a fixed pull-up against a PTAT
       core it lets go at a smaller share when hot, about 16 % at 125 C by the review's hand figures.
     - low
     - The note now says that the kick lets go early when hot and the core stalls near half its current, which is what
       the probes of the wake bench show.
     - settle_pd and settle_ramp at every corner.
   * - The spread sensitivities in the note were wrong. VR less Vbe3 is about 0.50 V, not 0.63 V, and legs 1 against 2
       carry (R4/R3)(1 + n)VT, about 0.67 V, not 0.26 V. MP0, MP4, MPs and MPc buy no spread yet carry 43 % of the
       gate area on PG.
     - low
     - The figures in the note are corrected. The copies on PG must keep the L of the legs to keep their current
       ratios, so they scale with them. Copies at L 4 moved the supply current from 36.5 to 42.6 uA
       (doc/failures.md).
     - the spread rows and ``make spread-long``.
   * - The kick range was quoted for two corners only, while the gate of MNs swings to the supply.
     - low
     - The range over the five corners, 17 to 24 uA from a one-device ngspice run, is now given.
     - startup and settle_ramp at every corner.
   * - The headroom section still gave the mains as W/L 65.
     - low
     - Corrected to W/L 97, with the note that the gm/ID figures there were taken at W/L 65.
     - none needed.

Trimmed variant
---------------

The plan for armgap_trim was read by one reviewer who had only the specification, the plan and the project as it
stood, and who worked the cases by hand and with single kit devices in ngspice. The plan was then fixed, and no limit
was eased. The last case came from our own runs of the first netlist.

.. list-table::
   :header-rows: 1
   :widths: 30 8 34 28

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - Once the curvature is cancelled the core's zero-tempco level falls toward VG0, near 1.13 V, and every code of
       the tap section lies under vref_typ, vref_all and the settling window. A pin that switches the branch moves the
       slope by 345 uV/K, which no code takes back.
     - high
     - The core sits at its corrected level and bg_buffer is closed with a gain of 15/14 by bg_divider, a res_high_po
       divider whose ratio alone sets the gain. The branch is always on and has no pin.
     - vref_typ, vref_all, settle_pd and tempco of signoff/armgap_trim.toml at every corner.
   * - With the middle code at the uncorrected level of 1.236 V, the top code of an 8 % tap section reaches 1.256 V at
       tt, over the 1.25 V maximum.
     - high
     - The target is 1.2253 V, and both end codes are judged. Codes 0 and 127 give 1.193 and 1.254 V at tt.
     - vref_all_codes at codes 0 and 127 at tt, ss_cold and ff_hot_low, and ``make trim-codes`` at every corner.
   * - A bisection and 34-temperature sweeps for five corners and 30 samples, with the code cases, take CI past
       30 minutes.
     - high
     - The trim bench computes the code from the two end codes and confirms it with one run. The samples sweep 12
       temperatures, the code cases run at three corners, and the full sets are ``make trim-codes``. The sweeps are
       DC operating points held to a transient wake, and the variant's transient decks use KLU.
     - the CPU table of doc/trim.md, from the CI log of a clean clone.
   * - 64 steps of 0.651 mV give only ±20.8 mV, against 22.5 mV that a part at the spread limit needs.
     - medium
     - 128 codes of 0.482 mV at the output, ±28.8 mV at the core at every corner (model).
     - the trim bench at every corner and sample, which prints the code and fails when the target lies outside the
       range, and trim_error.
   * - The threshold errors of the mirror mains are 61 % flat in temperature, so mismatch leaves about 9 ppm/C per
       sigma after a trim at 27 C, where the plan had counted only the sense pair and the buffer.
     - medium
     - The model's offset budget counts the mirror's flat share and states 8.7 ppm/C per sigma. 5 ppm/C is the aim at
       each corner without mismatch.
     - the trim bench on 30 samples at tt, against the model's figure (doc/trim.md).
   * - The tree of 254 transmission gates made the wake run 156 s at tt, five times armgap's.
     - high
     - A pfet alone for each branch, since the taps sit near 1.1 V, and KLU in the transient decks.
     - the CPU table of doc/trim.md.

armgap_trim as built
--------------------

The circuit as built was then read by a reviewer who had no part in the design and who had only the specification,
doc/ and the netlists. The reviewer worked the cases with single blocks in ngspice, with the core current taken from
a fit of bg_core_trim under an ideal loop, and did not run the whole macro. Each case below was then checked on the
whole circuit.

.. list-table::
   :header-rows: 1
   :widths: 30 8 34 28

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - At ff_cold_highr the copy on NB at the lower core current of armgap_trim beats the pull-up of bg_startup by only
       17 %, so the kick lets go at about 87 % of the full current, against 73 % in armgap.
     - medium
     - No change, because bg_startup is shared with armgap. The whole circuit starts and settles at every corner,
       12.3 us after PD release and 16.5 us from the supply ramp at ff_cold_highr.
     - startup, settle_pd and settle_ramp of signoff/armgap_trim.toml at every corner.
   * - The p+ to n-well junctions of the tree switches put 3.5 to 4.5 mV/V of the supply onto VREF at 10 kHz, and
       bg_curv adds about 4.7 mV/V at DC at ss_cold, so rejection at 10 kHz has little margin there and the stretch
       row psrr_dc can't be met at ss_cold.
     - medium
     - Wells on VR were tried and lost 5.5 dB at tt through the gate-to-body capacitance of the off switches
       (doc/failures.md), so the wells stay on VDD. Rejection at 10 kHz is 43.0 dB at ss_cold, and psrr_dc stays in
       signoff/pending.
     - psrr_10k at every corner, and the stretch row psrr_dc.
   * - bg_curv settles 1.9 to 3 us after PG, because DP charges at I1/16 and DX then discharges about 1.4 pF of
       mirror gates, so VREF sits up to 6 % high for 2 to 3 us on each wake.
     - low
     - No change. The wake bench gives peaks of 3.0 % at tt, 5.7 % at ss_cold and 11.8 % at ff_cold_highr, and
       settling within 12.3 us, and the aim of 5 % stays in signoff/pending with these figures. Shorter mirror
       devices would cost rejection at ss_cold.
     - settle_pd at every corner, and the wake peaks that signoff/pending lists.
   * - A trim of the PTAT term turns a flat offset into slope, so a sense-pair offset of 3 sigma takes the trimmed
       tempco at tt from 4.7 to 17 to 24 ppm/C, and no row judges the tempco under mismatch.
     - low
     - tempco_trimmed_samples holds each of 30 trimmed samples to the specification's 60 ppm/C, and doc/trim.md
       compares their spread with the model's 8.7 ppm/C per sigma.
     - tempco_trimmed_samples and trim_error_samples.
   * - Code 127 reaches 1.2665 V at ff_hot_low and 125 C, 3.5 mV under the 1.27 V limit, because the zero-tempco
       code sits about 6 codes under the middle code and the step grows to 0.64 mV at 125 C.
     - low
     - No change. One segment of R4 moves the codes by about 18, too coarse to centre them. The end codes are judged
       at their corner temperatures, 125 C included.
     - vref_all_codes at tt, ss_cold and ff_hot_low, and ``make trim-codes`` at every corner.
   * - doc/ held nothing on armgap_trim, and the comments of the tree switch (11 to 14 kohm, measured 18 to 34 kohm
       at ss_cold) and of MN2 (0.25 uA, measured 0.38 to 0.52 uA) were stale.
     - low
     - doc/trim.md, the datasheet's draft and the model's section were written, and the comments corrected.
     - none needed.

armgap_trim drawn
-----------------

The four new blocks, the assembled macro, their configurations and faults, the model bench of the variant and its
Verilog view were read by a reviewer who had no part in the work and who had the specification, the plan and the
project as it stood, with the runs of the extracted blocks and macro. The reviewer ran Magic's antenna check on the
macro, the two fault patches against the tree and two small benches of the view, and no configuration. Each case below
was then fixed and checked by the run named.

.. list-table::
   :header-rows: 1
   :widths: 30 8 34 28

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - Magic's antenna check finds TRIM4, TRIM5, TRIM6 and PD over the met4 limit of 400 (407 to 498), because
       their trunks run 590 to 630 um from the pins to bg_trim and bg_pdctl at the far end of the upper row and end
       on gates alone. armgap's PD trunk reads 498 as well.
     - medium
     - bg_pdctl, and in armgap_trim then bg_trim, come first in the upper row next to the pins. Magic's check of both
       macros then finds no violation, and it runs beside the sign-off in ``make test``, because signoff does not
       judge antennas.
     - build/macro/armgap.antenna.log and build/macro/armgap_trim.antenna.log in ``make test``.
   * - The defaults of verilog/armgap_trim.v were the worst figures of the schematic run, not those of tt that its
       comments named (a step of 0.642 mV against 0.482 mV, a wake of 12.3 us against 6.2 us), and its bench passed
       in the same numbers, so it could not see them.
     - medium
     - The defaults are the extracted macro's at tt, and the test passes the datasheet's transfer, wake and
       code-change figures into the bench, which also steps through every code.
     - tests/test_verilog_view.py.
   * - Both views react only to a change of PD, so a PD held low from time 0 leaves VREF unknown.
     - low
     - Each view reads PD once at time 0 as well.
     - tests/test_verilog_view.py, with PD low from the start for both views.
   * - The offset budget counts the mirror, the sense pair and the buffer of armgap, not the followers and pnps of
       bg_curv, whose error reaches VREF through R4 below VRT, so the model understates the trimmed samples.
     - medium
     - The model bench measures the branch's group on 24 copies of bg_curv with mismatch at 27 and 125 C (0.82 mV
       of sigma at tt and 1.5 times the slope of a flat error, 3.4 ppm/C per sigma), and its draws include it.
       The three groups of armgap are still scaled from armgap's spread groups.
     - the model bench of signoff/armgap_trim.toml, and doc/model.md against the samples of the trim bench.
   * - The leakage of the tree's junctions bows the tap string by up to 0.65 steps at its middle at 125 C, which
       the model left out.
     - low
     - The model bench measures the bow of the middle tap against temperature and the model spreads it along the
       string. The model's largest error fell from 0.55 to 0.84 mV to 0.46 to 0.73 mV.
     - the model row of signoff/armgap_trim.toml.
   * - The fitted slope of the followers is 0.88 to 0.95, under the 1 of weak inversion, and trades against Vf.
     - low
     - n was taken from a diode of MN2 alone (1.73) with Vf fitted alone, and the model then missed the transistors
       by 4.1 to 4.7 mV (doc/failures.md), so n and Vf are fitted together again and stand as the branch's own terms.
     - the model row, and doc/model.md.
   * - Neither fault had been run on the drawn blocks.
     - low
     - Both run in ``make test``: the crossed taps must fail LVS of signoff/armgap_taps.toml, and the follower on
       the PTAT unit, planted in the schematic and layout/bg_curv.py alike, must fail tempco of
       signoff/armgap_trim.toml.
     - the faults check of both configurations.
   * - The datasheet bounds the dip after a release at 92 % of final, which the 8.6 % of doc/core.md at
       ff_cold_highr contradicts, and calls a code change glitch-free, which code_step never measured.
     - medium
     - Both statements are withdrawn.
     - doc/datasheet.md.
   * - At ss, low R and C, cold, 1.62 V, never run for armgap_trim, the uncascoded copies of bg_curv and MN1 near
       triode leave 39.3 dB at 10 kHz.
     - high
     - Cascoded copies, XMP1 and copies at W/L 4.
     - ``make crossings``.

Smaller cases checked without a fault: the extracted resistor lengths of the four blocks equal the schematics'; R3, the
top section and the rest of R4 share one centroid, as do the two arms of the divider; the mirror copies of bg_curv are
symmetric about XMP1 and XMPP's six fingers make 48.66 um; the tree sends code c to tap c; every dummy, ring and well
is tied. The buffer's loop on the flat macro, with about 0.17 pF of trunk and plate on FB, cannot be opened by the loop
bench; the code change on the extracted macro peaks at 0.46 % and its wake settles as on the extracted blocks.
