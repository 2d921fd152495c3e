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
