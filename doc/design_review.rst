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
