Design review
=============

The plan was reviewed before any circuit was drawn, by reviewers who saw only the
specification and the plan and worked concrete cases through it. Each fault they
could show is listed below with its severity, the fix now in the design, and the
run that covers it. A run marked *not yet run* belongs to a part that is still on
the pending list (``signoff/pending``).

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 30 24

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - RF1
     - The select latch of channel B opened with channel A's clock, while the
       pointer logic still added B's previous code. B's reference lines jumped
       while A was deciding on the same taps, and the latch closed on the edge
       that updated the pointer.
     - blocks the specification
     - The pointer register loads on the rising edge. Each select latch opens a
       fixed delay (about 0.7 ns) after the other channel's sampling edge and
       closes when that clock falls.
     - ``ref_settle`` (error from the sampling edge through the decision);
       rotation errors counted in ``modulator_dc``; code 1 then 2 in the pointer
       testbench
   * - RF2
     - A 20 uA ladder left taps of 16 to 26 kohm, so a 3-LSB rotation kept up to
       1.1 LSB of error at the sampling edge at ss_hot.
     - blocks the specification
     - 200 uA ladder with ten times smaller rppd segments, taps at most 2.6 kohm.
     - ``ref_settle`` with 3-tap steps in both channels (schematic now, the drawn
       channel not yet run)
   * - RF3
     - With the top tap at 0.53 V a minimum-length NMOS switch had 0.55 V of gate
       drive against a cold threshold near 0.63 V.
     - blocks the specification
     - Ladder and V2 common mode lowered to 0.30 V at tt, top tap at most 0.42 V,
       long-L NMOS switches with R_on at most 5 kohm.
     - ``switch_ron`` at all five corners; ``ref_settle_cold``
   * - RF4
     - PMOS-input StrongARMs rest low in reset, so a merged NAND latch saw set
       and reset at once from the idle channel.
     - blocks the specification
     - Merged NOR latch with active-high inputs, its delay counted in the loop
       delay.
     - ``sr_latch``
   * - RF5
     - V2 at a fixed 0.40 V while the taps moved with the ladder scale made the
       thresholds scale with the ratio of the two pairs' gm, costing up to 9 dB.
     - blocks the specification
     - OTA2's common-mode feedback takes the ladder centre as its reference.
     - ``threshold`` at ss_hot and ff_cold; the model reading measured
       thresholds (not yet run)
   * - RF6
     - OTA2's closed-loop lag (0.13 T) was left out of the loop delay, which gave
       37 to 42 dB at ff_cold.
     - blocks the specification
     - Coefficients re-derived with both lags and corner loop delays (kd 0.80,
       ks 1.29, k0 0.30, g 0.02).
     - ``loop_coeff``; the model at five corners and four samples (not yet run)
   * - RF7
     - A PMOS pair at 0.45 V input common mode needed about 0.66 V of Vsg and
       tail out of 0.63 V at ss_cold.
     - costs margin
     - Input and virtual-ground common mode 0.40 V, long PMOS input pair.
     - ``ota_op`` at ss_cold; ``stability`` at ss_cold
   * - RF8
     - About 2000 um of minimum-length switching devices leak about 5 uA at
       ff_hot before the amplifiers are counted.
     - likely fails power-down
     - Thick-oxide PMOS header on the clock generator, comparators, latches and
       drivers, clocks clamped low in power-down.
     - ``powerdown`` at ff_hot
   * - RF9
     - DWA_EN low did not stop the rotation, and DWA_EN was asynchronous.
     - minor
     - DWA_EN low forces SEL_NEXT to onehot(0) and holds the pointer at 0. DWA_EN
       and PD pass through two-flop synchronisers.
     - pointer testbench (DWA_EN held low and toggled)
   * - RF10
     - The runs added up to about 170 CPU-minutes and a model fault reran 20
       samples, so CI went past 30 minutes.
     - costs margin
     - Model run of at most 1.5 min, faults aimed at benches of 2 min or less.
     - CI prints each bench's time and the total
   * - RF11
     - A 64-clock mean resolves 0.78 % of full scale, so identical circuits could
       differ by that much in the 1.5 % agreement row.
     - costs margin
     - The model reads its DC terms from runs at the same corner and is held to
       0.7 % in its own test.
     - ``model_agreement`` (not yet run)
   * - RF12
     - At ff_cold, with one unit of x1 worth 0.30 V per side, V1 came within
       0.03 V of ground and OTA1's output stage left saturation.
     - blocks the specification at ff_cold
     - One unit of x1 is at most 0.18 V per side at tt, OTA2's bandwidth budgeted
       for the lower feedback factor, the model clips V1 and V2 at the measured
       swing.
     - ``make swing`` (V1 and V2 extremes at ff_cold, not yet run); ``ota_op``
       swing figure
   * - R2-1
     - Each unit's DAC edge follows its comparator's decision time. A
       regeneration constant near 60 ps spreads the edges by about 60 ps rms, an
       unshaped charge error of about 0.006 of full scale per toggle, which
       could leave SNDR near 50 dB while every DC row still passes.
     - may block the SNDR row
     - Not fixed yet. The model must carry the comparator's decision time
       against overdrive on each DAC edge; if it costs more than 1 dB, a
       retiming latch opening a fixed delay after the sampling edge goes into
       the loop.
     - model (not yet run)
   * - R2-2
     - With the co-simulated logic answering at once, references got 4 ns instead
       of 2.7 ns to settle, and a steady code never moved a channel's references.
     - could pass a failing chip
     - The logic's bridge carries the full 1.5 ns logic budget as its delay, and
       ``ref_settle`` forces 3-tap steps in both channels.
     - ``ref_settle``

Review of the first cut
-----------------------

The first transistor cut was reviewed in the same way after it converted, by
reading its netlists, decks and results and by short runs of single benches. Its
findings carry on the numbering above.

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 30 24

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - RF13
     - R_in and R_ref were sized from a nominal sheet resistance. The kit's rsil
       model made R_ref/(4 R_in) 1.0015, so the 2 % that offsets the resonator
       was missing, and the DC gain read 0.961 at tt (2.34 % of full scale).
     - blocks the DC transfer rows
     - R_in and R_ref are built from one rsil unit, 7 units for R_in
       and 28 + 4/7 units of a 1.05 kohm unit for R_ref, so that R_ref/(4
       R_in) is 1 + g. Full scale is referred to the input pins, and the DC
       bench takes its ideal codes from the pin voltage behind its 100 ohm
       sources.
     - ``function_typical``, ``dc_transfer``; ``full_scale`` at every corner
   * - RF14
     - The DAC mirrors ran 0.15 V away from their diodes' drain voltage, so
       full scale moved from 0.961 (ss_cold) to 1.014 (ff_hot) of R_in.
     - blocks ``dc_transfer`` at ss_cold
     - Mended with RF24.
     - ``full_scale`` at every corner (``full_scale_tracking``)
   * - RF15
     - Full scale spread with a sigma of 1.64 % over 30 samples, from the V-to-I
       amplifier's offset and the copy mirrors, and no bench saw it.
     - blocks the DC transfer in mismatch
     - Not fixed yet. The V-to-I pair and the copy mirrors need roughly 16 to
       25 times their area, which changes the bias loop's stability and
       start-up.
     - ``full_scale`` sigma over 30 fixed-seed samples at tt
       (``full_scale_spread``, pending)
   * - RF16
     - In power-down SEL0 stayed at VDD and reached the select latch's PMOS pass
       device, whose well is the switched supply, so 18.4 uA flowed at ff_hot
       while the bench, blind to the bridge's current, read 0.56 uA.
     - blocks ``powerdown_current``, and the bench could not fail
     - The select latch's input is a clocked inverter, so the select lines
       reach gates only. ``powerdown`` adds the current that the logic's
       outputs deliver at their drive resistors (23.7 uA with the first
       latch, under 1 nA now).
     - ``powerdown`` at ff_hot
   * - RF17
     - RF12 was not fixed. At ff_cold one unit of x1 was 0.29 V per side and V1
       reached 0.095 V, where OTA1's gain halves at 0.14 to 0.16 V.
     - may block the model rows at ff_cold
     - C1 and C_ff are 1.3 times larger and R2 1.3 times smaller, and OTA1's
       output sink is wider.
     - ``ota_swing`` at ss_cold and ff_cold; ``make swing``
   * - RF18
     - Block benches fed the amplifiers with fixed 20 uA and 0.30 V at every
       corner, while the real bias gives 15.0 to 28.6 uA and a ladder centre of
       0.24 to 0.39 V.
     - costs margin on ``model_sndr`` at ss_hot
     - Every block bench takes its bias from the bias block and its references
       from the ladder.
     - ``ota_op``, ``stability``, ``loop_coeff``, ``threshold``
   * - RF19
     - ``ref_settle`` switched SEL at fixed times and printed its figure only if
       CKA came within 0.35 ns of CLK, so 15 ps more of routing would have left
       the row unprinted.
     - could block ``reference_settling`` after extraction
     - Bench-side logic moves the select lines 1.5 ns after each edge's own
       slowest decision, counted where the NOR latch's code line holds it,
       through the standard cells' 2 kohm. The gate is gone and the clock
       lines carry wire loads. The select-latch enables now fall one delay
       after the clock, so a pointer that arrives up to about 3.9 ns after
       the edge at ss_hot still reaches the latch.
     - ``ref_settle`` and ``ref_settle_cold`` on the extracted channel and
       ladder; ``channel_decision``; ``latch_enable_margin``
   * - RF20
     - One DC run took 75 to 90 minutes a corner and CI 95 minutes on 8 cores.
     - blocks CI on a small machine
     - ``reltol=1e-3 method=gear xtrtol=3`` for the block configurations.
       The whole-circuit configuration adds KLU and uses ``xtrtol=5``, because
       ``xtrtol=7`` stopped the DC deck at ff_hot with 'timestep too small'
       while the bias started. The DC deck takes its zero input first, after
       a 5 mV tie-break at its start.
     - bench times printed by ``make test``
   * - RF21
     - The select latches had no reset, so an operating point could come up
       with several switches on and the taps shorted.
     - blocks a clean start and the faster options
     - PD clears every select latch, and an RC node emptied by PD holds every
       row off until the switched supply is up.
     - ``ref_settle`` from power-down, ``channel_pd`` at ss_cold and ff_hot,
       ``startup``
   * - RF22
     - One DC run showed the unit pattern 1010 with the pointer at 0, a bubble
       that a comparator undecided by the next edge would leave in its latch.
     - costs margin, and matters to the model
     - The DC decks count rotation errors; the model's comparator keeps its
       latch when its decision time exceeds the window. The bubbles at
       ff_cold came from two select lines high at once in the co-simulated
       logic, not from the comparators; that is not mended yet.
     - ``modulator_dc`` rotation errors; model (not yet run)
   * - RF23
     - SFDR read against the largest other line in the band would read about
       61 dB from quantization noise alone in a 2048-point record.
     - blocks ``model_sfdr``
     - Records of about 32768 points and a spectrum measurement tested on a
       noise-shaped record.
     - model (not yet run)
   * - RF24
     - The DAC full scale sat 3.77 % low at ss_cold, so with DWA_EN low the
       DC transfer read 2.25 % against 2 %.
     - blocks ``dc_transfer`` at ss_cold
     - Cascodes on every DAC source and sink, cascode diodes in the bias legs.
     - ``full_scale_tracking`` and ``dc_transfer_nodwa``
   * - RF25
     - Channel B's select latch passes the pointer that still holds B's own
       code until A's decision reaches D, so B's reference lines move twice,
       the first time while A may still be deciding.
     - may block ``reference_settling``
     - Not mended yet.
     - ``ref_settle`` driven by the co-simulated pointer (not yet run)
   * - RF26
     - The co-simulated pointer cannot abandon a time step that ngspice
       rejects, so after a rejected step the logic has run ahead of the
       circuit. Three rotation errors at ff_cold were not traced.
     - corrupts one corner's DC figure
     - Not mended in the co-simulation. ``modulator_dc_fine`` takes the
       pointer RTL on the kit's cells, which ngspice rolls back with the rest.
     - ``modulator_dc`` and ``modulator_dc_fine`` rotation errors (none in
       the last CI run)
   * - RF27
     - With a -3 dBFS sine at ff_cold, V2 reaches 19 mV above ground, outside
       OTA2's linear swing.
     - costs margin on ``model_sndr`` at ff_cold
     - Not mended yet. The model will show the cost with V2 clipped at the
       measured swing.
     - ``make swing`` at ff_cold (``swing_ff_cold`` in the pending list);
       model (not yet run)
   * - RF28
     - A -3 dBFS sine through the whole modulator read an SNDR of 44.7 dB at
       tt and 39.0 dB at ss_hot, with a third harmonic of -45 and -40 dBc, and
       52.4 and 51.4 dB with DWA_EN low. Each DAC unit switched when its own
       comparator decided, and under rotation the unit nearest its threshold
       switches with the sign of the signal.
     - blocks the specification
     - A retiming latch between each NOR latch and its DAC unit, opened by a
       clock delayed past the slowest decision, drives the units and C_eld,
       with C_eld at 13.9 fF (k0 of 0.44) for the loop delay of 0.17 to 0.40
       of a period. It is in the top level, where the sine records read
       60.48 dB at tt and 55.96 dB at ss_hot with third harmonics of -81.6 and
       -67.5 dBc. The NOR latch's unequal
       edges were measured and left as they are, because they cost only
       0.02 fC per transition.
     - ``dac_edge_spread``, ``retime_margin`` and ``retime_errors`` at the five
       corners; ``dac_transitions`` and ``decision_time`` in the records
       configuration; the sine records at tt and ss_hot (TI-RDWA off not yet
       run on this top level)
   * - RF29
     - With DWA_EN high the DC means sat nearer mid-scale: under rotation the
       slowest comparator's unit mostly turns off, so units stayed on 0.3 ns
       longer than their codes.
     - blocks ``dc_transfer``
     - Retiming latches in the top level.
     - ``dc_transfer_fine``, ``unit_timing``
