tourdwa datasheet
=================

tourdwa is a second-order continuous-time sigma-delta modulator for a low-IF
receiver baseband on IHP SG13G2. It runs at 200 MS/s with a 5-level quantizer
and resolves a 6.25 MHz band. The feedback DAC is linearised by time-interleaved
reference data-weighted averaging: the pointer logic rotates the ladder taps that
each comparator sees, and each comparator drives its own DAC unit through a NOR
latch.

Every figure below comes from schematic transistors in ngspice, with the kit's
models, unless it says otherwise. The ladder and one quantizer channel are
drawn, and every bench that contains them simulates their extraction. The
real-number model is not built yet, so there are no model figures.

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
     - 0.40 V common mode, full scale 0.60 V peak differential at the pins,
       tested through 100 ohm per side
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
     - 7.35 kohm, 7 units of 1.05 kohm rsil
     - input scale
   * - C1
     - 1.42 pF
     - first integrator, 1 per clock period
   * - R2, C2
     - 11.5 kohm rsil, 0.73 pF
     - kd = 0.80
   * - C_ff
     - 0.71 pF
     - ks = 1.29
   * - C_eld
     - 9.5 fF per code line
     - k0 = 0.30 at 1.2 V
   * - R_res
     - 125 kohm rppd
     - g = 0.02
   * - DAC
     - four units of 10 uA, PMOS source and NMOS sink
     - full scale 40 uA per side, from VREF across R_ref = 28 + 4/7 units of
       the R_in unit (29.98 kohm), so that R_ref/(4 R_in) = 1 + g
   * - Ladder
     - 200 uA through 16 rppd units of 125 ohm
     - taps at the centre -75, -25, +25, +75 mV

Full scale and gain
-------------------

Full scale is 0.60 V peak differential at the VINP and VINN pins with
VREF = 0.30 V. It is set by the ratio of R_ref to R_in, both built from one
rsil unit, and by the DAC's copies of VREF/R_ref, so it does not follow the
rsil spread. A source resistance R_S on each side lowers the gain by
R_in/(R_in + R_S). R_in is 7.35 kohm at tt and 5.41 to 9.88 kohm over the
corners, so the 100 ohm test source costs 1.34 % of gain at tt, 1.00 % at
ss_hot and 1.82 % at ff_cold. A full scale referred to a named 100 ohm source
was not chosen, because that resistor does not track rsil and would alone
spread full scale by about 0.85 % over the corners. The DC benches therefore
take their ideal codes from the pin voltage behind the 100 ohm sources.

The DC gain is the product of the terms below, each from
``benches/full_scale.sp`` at its corner (schematic, real bias block, DAC
outputs at 0.40 V). The product is the gain from a 100 ohm source, and the
last line is the DAC full scale at the pins against its design value.

.. list-table::
   :header-rows: 1

   * - Term
     - tt
     - ss_hot
     - ss_cold
     - ff_hot
     - ff_cold
   * - R_ref/(4 R_in)
     - 1.0204
     - 1.0204
     - 1.0204
     - 1.0204
     - 1.0204
   * - Source, R_in/(R_in + 100 ohm)
     - 0.98657
     - 0.98998
     - 0.98621
     - 0.98679
     - 0.98185
   * - DAC source against I_ref
     - 0.9979
     - 0.9792
     - 0.9572
     - 1.0238
     - 1.0157
   * - DAC sink against I_ref
     - 0.9803
     - 0.9779
     - 0.9634
     - 0.9863
     - 0.9818
   * - I_ref against the copy that sets I_u
     - 1.0111
     - 1.0219
     - 1.0414
     - 0.9950
     - 1.0013
   * - V-to-I, VREF/V(x)
     - 0.9936
     - 0.9949
     - 0.9971
     - 0.9889
     - 0.9918
   * - Resonator, 1/(1 + g)
     - 0.9802
     - 0.9809
     - 0.9808
     - 0.9797
     - 0.9795
   * - Gain from a 100 ohm source
     - 0.9913
     - 1.0074
     - 1.0248
     - 0.9706
     - 0.9746
   * - Full scale at the pins against design
     - -0.48 %
     - -1.73 %
     - -3.77 %
     - +1.67 %
     - +0.75 %

The DAC mirrors copy at drain voltages up to 0.15 V away from their diodes,
which leaves full scale within 0.5 % of its design value at tt only. The
measured mean codes sit up to two codes in 64 further from the ideal than
these terms predict (tt: 1.047 and 2.969 against 1.013 and 2.987 from the
pins), which is the resolution of a 64-clock mean near a quantizer level.

Results
-------

The DC, power, power-down, start-up and reference figures come from
``signoff sim`` runs of this revision with the extracted channel and ladder;
the block figures from one ``make test`` run of the same revision on the work
tree, on schematic transistors with the extracted ladder. The worst corner is
named where a row runs at several.

.. list-table::
   :header-rows: 1

   * - Quantity
     - Figure
     - Limit
     - Where
   * - DC transfer error, -0.5, 0, +0.5 of full scale
     - 1.67 % of full scale
     - 2 %
     - tt
   * - DC transfer error over the corners
     - 0.28 % (ss_hot) to 1.47 % (ss_cold)
     - 2 %
     - all five
   * - Pointer rotation errors in the DC runs
     - 17 (ss_hot), 18 (ss_cold), 5 (ff_cold), 0 (tt, ff_hot)
     - 0
     - not met
   * - Supply power at 200 MS/s
     - 5.64 mW
     - 13 mW
     - tt
   * - Power-down current, clock stopped, logic pins included
     - 0.93 uA
     - 5 uA
     - ff_hot
   * - Reference error at the sampling edge and through the decision
     - withheld; 0.121 LSB (0.109 LSB at ss_cold) with the pointers timed
       from the first edge, but later decisions came 0.37 ns (0.20 ns) slower
     - 0.25 LSB
     - ss_hot (not met)
   * - Bias currents 0.5 us after power-down release
     - 0.038 % from final
     - 5 %
     - ss_cold
   * - Phase margin, OTA1 and OTA2 differential loops
     - 65.3 and 95.4 deg
     - 45 deg
     - worst corner
   * - Phase margin, common-mode loops
     - 59.0 and 63.4 deg
     - 45 deg
     - worst corner
   * - Phase margin, bias V-to-I loop
     - 56.5 deg
     - 45 deg
     - worst corner
   * - OTA tail headroom
     - 57.7 mV
     - 50 mV
     - ss_cold
   * - OTA output swing per side
     - 250.8 mV
     - 250 mV
     - ff_cold (261.8 mV at ss_cold)
   * - OTA1 offset referred to the input, sigma of 30 samples
     - 0.106 % of full scale
     - 0.2 %
     - tt
   * - OTA power, loaded gain-bandwidth
     - 2.37 mW, 692 MHz
     - 3 mW, 600 MHz
     - tt
   * - Loop coefficients first, kd, ks, k0, g
     - 1.002, 0.795, 1.283, 0.298, 0.0196
     - within 3 % of 1, 0.80, 1.29, 0.30, 0.02
     - tt
   * - Reference switch on-resistance
     - 2.60 kohm
     - 5 kohm
     - ss_hot
   * - Comparator threshold error against tap difference, extracted channel
     - 2.52 %
     - 5 %
     - ss_hot
   * - Comparator offset, sigma of 30 samples
     - 11.5 mV
     - 10 mV
     - tt (not met)
   * - CKA against CKB skew
     - 0.45 ps
     - 10 ps
     - ff_hot
   * - Drop across the power-down header
     - 15.4 mV
     - 20 mV
     - ff_hot
   * - DAC unit current, spread of one unit against four (sigma, 30 samples)
     - 9.96 uA, 0.145 %
     - 9 to 11 uA, 0.26 %
     - tt
   * - DAC full scale against its design value
     - -3.77 % to +1.67 %
     - 0.5 %
     - ss_cold, ff_hot (not met)
   * - DAC full scale, sigma of 30 samples
     - 1.67 %
     - 0.3 %
     - tt (not met)

Integrator swing
----------------

``make swing`` runs the whole modulator with a -3 dBFS sine at 1.5625 MHz at
ff_cold, where R_in C1 is smallest (schematic, with the bias block of this
revision and the schematic channel). In its run V1 stayed between 0.155 and
0.629 V, 245 mV at most from its 0.40 V common mode and inside OTA1's measured
swing of 250.8 mV per side by only 6 mV. V2 swung 404 mV per side about the
ladder centre and reached 7 mV above ground, far beyond OTA2's linear swing.
Whether the loop overloads there is not known yet; the model must clip y at
the measured swing and show it. An earlier run of the same target, before the
resistor ratio was rebuilt, kept V1 within 201 mV and V2 within 286 mV.

Drawn blocks
------------

The ladder and one quantizer channel are drawn by Magic Tcl scripts
(``layout/ladder.tcl``, ``layout/channel.tcl``), and ``make layout`` writes
their GDS into ``build/gds``. Each has a configuration of kind analog in
``signoff/``, which requires zero DRC errors and an LVS match and simulates
its own row on the extracted netlist (capacitance only).

.. list-table::
   :header-rows: 1

   * - Block
     - Size
     - Own row, extracted
     - Planted fault
   * - Ladder
     - 1700 um2, sixteen rppd bars with a dummy at each end
     - tap source resistance 2.04 kohm at ss_hot (2.6 kohm)
     - none yet
   * - Channel
     - about 155 x 121 um, common-centroid StrongARM input quads
     - comparator thresholds within 2.50 % of their tap differences at
       ss_hot (5 %)
     - a swapped tap in the switch matrix, caught by LVS

The channel's own row feeds the ladder at its ss_hot operating point from an
ideal 200 uA source, because a configuration of kind analog takes drawn blocks
only; the same thresholds with the real bias block are judged on the
extracted channel in ``signoff/blocks.toml`` (2.52 % at ss_hot). The first
drawn channel read 2.99 LSB in the reference bench, because coupled tracks
made its comparators slow and offset; shields, spacing and trimmed outputs
brought the trip points within 0.75 mV of the schematic's. Its comparators
still decide in 0.7 to 1.05 ns at the bench's 5 % overdrive.

.. image:: ladder.png
.. image:: channel.png

Known limitations
-----------------

The DAC full scale tracks R_in within 0.5 % at tt only, and spreads with a
sigma of 1.67 % in mismatch. The comparator offset sigma is 11.5 mV against
its 10 mV budget. The drawn channel's comparators decide too slowly at small
overdrive for the select latch's window, so the DC runs count pointer rotation
errors at ss_hot, ss_cold and ff_cold and the reference figure is withheld. At the
crossed corners ff_slowrc_hot and ss_cold_high the bias block's V-to-I loop
leaves regulation (see the README). Each DAC edge follows its comparator's
decision time, which the model must assess once it is built. These items are
on the pending list.
