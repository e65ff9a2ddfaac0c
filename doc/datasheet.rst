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

DATASHEET_TABLE

Known limitations
-----------------

The select latches of the reference switches have no reset, so after power-down
release they may hold several ones until their first enable. The header across
the switched blocks drops 20.7 mV at ff_hot, over its 20 mV budget. The
comparator offset comes from a ten-sample estimate (7.2 mV rms). Each DAC edge
follows its comparator's decision time, which the model must assess once it is
built. These items are on the pending list.
