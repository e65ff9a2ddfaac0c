tourdwa datasheet
=================

tourdwa is a second-order continuous-time sigma-delta modulator for a low-IF
receiver baseband on IHP SG13G2. It runs at 200 MS/s with a 5-level quantizer
and resolves a 6.25 MHz band. The feedback DAC is linearised by time-interleaved
reference data-weighted averaging: the pointer logic rotates the ladder taps that
each comparator sees, and each comparator drives its own DAC unit through a NOR
latch.

Every figure below comes from schematic transistors in ngspice, with the kit's
models, unless it says otherwise. No block is drawn and the real-number model is
not built yet, so there are no extracted or model figures.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Parameter
     - Value
   * - Supply
     - 1.08 to 1.32 V
   * - Temperature
     - -20 to 85 C
   * - Clock
     - 200 MHz from the bench, through 50 ohm with 50 ps edges
   * - Reference
     - VREF = 0.30 V through 1 kohm with 100 nF
   * - Input
     - 0.40 V common mode through 100 ohm, full scale 0.60 V peak differential
   * - Corners
     - tt (1.2 V, 27 C), ss_hot (1.08 V, 85 C), ss_cold (1.08 V, -20 C),
       ff_hot (1.32 V, 85 C), ff_cold (1.32 V, -20 C), with the matching
       resistor and capacitor corners

Loop
----

The loop filter has two active-RC integrators with feed-forward. OTA1 integrates
the input current through R_in against the DAC and a small resonator current
from V2. OTA2 integrates V1 through R2 and sums the feed-forward path through
C_ff and the excess-loop-delay path through C_eld from the latched code lines.

.. list-table::
   :header-rows: 1

   * - Element
     - Value
     - Sets
   * - R_in
     - 7.35 kohm rsil
     - input scale; 2 % under the DAC's equivalent 7.5 kohm so that the
       resonator leaves a DC gain of 1
   * - C1
     - 1.06 pF
     - first integrator, 1 per clock period
   * - R2, C2
     - 15 kohm rsil, 0.73 pF
     - kd = 0.80
   * - C_ff
     - 0.55 pF
     - ks = 1.29
   * - C_eld
     - 9.5 fF per code line
     - k0 = 0.30 at 1.2 V
   * - R_res
     - 125 kohm rppd
     - g = 0.02
   * - DAC
     - four units of 10 uA, PMOS source and NMOS sink
     - full scale 40 uA per side, from VREF across R_ref = 30 kohm rsil
   * - Ladder
     - 200 uA through 16 rppd units of 125 ohm
     - taps at the centre -75, -25, +25, +75 mV

Results
-------

Figures from one run of ``make test`` on a clean clone of the project, on
schematic transistors. The worst corner is named where a row runs at several.

.. list-table::
   :header-rows: 1

   * - Quantity
     - Figure
     - Limit
     - Where
   * - DC transfer error, -0.5, 0, +0.5 of full scale
     - 2.34 % of full scale
     - 2 %
     - tt (not met)
   * - DC transfer error over the corners
     - 0.78 % (ss_cold) to 3.91 % (ff_hot)
     - 2 %
     - not met
   * - Supply power at 200 MS/s
     - 5.59 mW
     - 13 mW
     - tt
   * - Power-down current, clock stopped
     - 0.56 uA
     - 5 uA
     - ff_hot
   * - Reference error at the sampling edge and through the decision
     - 0.137 LSB (0.142 LSB at ss_cold)
     - 0.25 LSB
     - ss_hot
   * - Bias currents 0.5 us after power-down release
     - 0.034 % from final
     - 5 %
     - ss_cold
   * - Phase margin, OTA1 and OTA2 differential loops
     - 77.6 and 93.8 deg
     - 45 deg
     - worst corner
   * - Phase margin, common-mode loops
     - 61.0 and 64.7 deg
     - 45 deg
     - ff_hot
   * - Phase margin, bias V-to-I loop
     - 54.4 deg
     - 45 deg
     - ff_cold
   * - OTA tail headroom
     - 56 mV
     - 50 mV
     - ss_cold
   * - OTA output swing per side
     - 256 mV
     - 250 mV
     - ss_cold
   * - OTA power, loaded gain-bandwidth
     - 2.34 mW, 684 MHz
     - 3 mW, 600 MHz
     - tt
   * - Loop coefficients first, kd, ks, k0, g
     - 1.018, 0.799, 1.288, 0.299, 0.0200
     - within 3 % of 1, 0.80, 1.29, 0.30, 0.02
     - tt
   * - Reference switch on-resistance
     - 2.60 kohm
     - 5 kohm
     - ss_hot
   * - Comparator threshold error against tap difference
     - 2.4 %
     - 5 %
     - ff_cold
   * - CKA against CKB skew
     - 0.47 ps
     - 10 ps
     - ff_hot
   * - Drop across the power-down header
     - 20.7 mV
     - 20 mV
     - ff_hot (not met)
   * - DAC unit current, spread of one unit against four (sigma, 30 samples)
     - 10.13 uA, 0.178 %
     - 9 to 11 uA, 0.26 %
     - tt

Known limitations
-----------------

The select latches of the reference switches have no reset, so after power-down
release they may hold several ones until their first enable. The header across
the switched blocks drops 20.7 mV at ff_hot, over its 20 mV budget. The
comparator offset comes from a ten-sample estimate (7.2 mV rms). Each DAC edge
follows its comparator's decision time, which the model must assess once it is
built. These items are on the pending list.
