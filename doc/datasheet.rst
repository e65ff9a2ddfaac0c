tourdwa datasheet
=================

tourdwa is a second-order continuous-time sigma-delta modulator for a low-IF
receiver baseband on IHP SG13G2. It runs at 200 MS/s with a 5-level quantizer
and resolves a 6.25 MHz band. The feedback DAC is linearised by time-interleaved
reference data-weighted averaging: the pointer logic rotates the ladder taps that
each comparator sees, and each comparator drives its own DAC unit through a NOR
latch and a retiming latch, which moves every unit edge at one clock phase
after the slowest decision.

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
C_ff and the excess-loop-delay path through C_eld from the retimed unit lines.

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
     - 13.9 fF per unit line
     - k0 = 0.44 at 1.2 V, for the loop delay of the retimed unit lines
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
     - 1.0008
     - 0.9991
     - 0.9972
     - 1.0035
     - 1.0018
   * - DAC sink against I_ref
     - 0.9994
     - 0.9984
     - 0.9984
     - 0.9995
     - 0.9995
   * - I_ref against the copy that sets I_u
     - 0.9999
     - 1.0012
     - 1.0022
     - 0.9985
     - 0.9993
   * - V-to-I, VREF/V(x)
     - 0.9995
     - 1.0009
     - 1.0012
     - 0.9982
     - 0.9986
   * - Resonator, 1/(1 + g)
     - 0.9799
     - 0.9808
     - 0.9808
     - 0.9791
     - 0.9789
   * - Gain from a 100 ohm source
     - 0.9859
     - 0.9929
     - 0.9904
     - 0.9826
     - 0.9787
   * - Full scale at the pins against design
     - +0.07 %
     - -0.29 %
     - -0.43 %
     - +0.43 %
     - +0.32 %

The terms come from the clean-clone CI run of this revision. Every DAC source
and sink sits under a cascode, and the bias legs that set pbias and nbias are
cascode diodes with the same cascodes, so each mirror copies at its diode's
drain voltage whatever the virtual ground does. The V-to-I device and its copy
are cascoded the same way, and the V-to-I amplifier's output device sits at
its load's current density, which keeps R_ref within 0.6 mV of VREF. The
largest remaining terms are the DAC source copy (-0.28 % at ss_cold,
+0.35 % at ff_hot) and the amplifier's residual offset (0.12 to 0.18 %).

Results
-------

Every figure below comes from one clean-clone ``bash .ci/run`` of this
revision: schematic transistors with the extracted channel and ladder
wherever a bench holds them. The worst corner is named where a row runs at
several.

.. list-table::
   :header-rows: 1

   * - Quantity
     - Figure
     - Limit
     - Where
   * - DC transfer error, 0, -0.5, +0.5 of full scale
     - 0.67 % of full scale
     - 2 %
     - tt
   * - DC transfer error over the corners, DWA_EN high
     - 0.13 % (ff_cold) to 0.69 % (ss_cold)
     - 2 %
     - all five
   * - DC transfer error at +0.5 of full scale, 10 ps step, pointer on the
       kit's cells
     - 0.50 % of full scale
     - 2 %
     - ss_hot
   * - DAC units' mean on-time less the mean code, same run
     - 0.002 % of full scale (1.88 % before the retiming latches)
     - 0.5 %
     - ss_hot
   * - DC transfer error, DWA_EN low, -0.5 and +0.5 of full scale
     - 0.69 % of full scale
     - 2 %
     - ss_cold
   * - Pointer rotation errors in the DC runs
     - 0
     - 0
     - all five
   * - Supply power at 200 MS/s
     - 5.98 mW
     - 13 mW
     - tt
   * - Power-down current, clock stopped, logic pins included, once the
       clock generator's switched supply has decayed (entered from a running
       state with the clock stopped low, the input pins first draw current
       from the input source for some microseconds)
     - 0.91 uA
     - 5 uA
     - ff_hot
   * - Reference error at the sampling edge and through the decision, extracted channel and ladder
     - 0.236 LSB (0.237 LSB at ss_cold)
     - 0.25 LSB
     - ss_hot
   * - Bias currents 0.5 us after power-down release
     - 0.006 % from final
     - 5 %
     - ss_cold
   * - Bias start and regulation, V(R_ref) against VREF
     - 0.59 %, 0.55 mV (1.21 mV at the crossed corners)
     - 5 %, 1.5 mV (5 mV at the crossed corners)
     - worst corner
   * - Phase margin, OTA1 and OTA2 differential loops
     - 56.9 and 96.7 deg
     - 45 deg
     - worst corner
   * - Phase margin, common-mode loops
     - 60.2 and 64.3 deg
     - 45 deg
     - worst corner
   * - Phase margin, bias V-to-I loop
     - 55.6 deg
     - 45 deg
     - worst corner
   * - OTA tail headroom
     - 54.5 mV
     - 50 mV
     - ss_cold
   * - OTA output swing per side
     - 282.3 mV
     - 250 mV
     - ff_cold (292.5 mV at ss_cold, 269.9 mV at ff_hot_low)
   * - OTA1 offset referred to the input, sigma of 30 samples
     - 0.186 % of full scale
     - 0.2 %
     - tt
   * - OTA power, loaded gain-bandwidth
     - 2.42 mW, 692 MHz
     - 3 mW, 600 MHz
     - tt
   * - Loop coefficients first, kd, ks, k0, g
     - 1.003, 0.796, 1.285, 0.442, 0.0197
     - within 3 % of 1, 0.80, 1.29, 0.44, 0.02
     - tt
   * - Reference switch on-resistance
     - 2.60 kohm
     - 5 kohm
     - ss_hot
   * - Comparator threshold error against tap difference, extracted channel
     - 2.54 % (2.19 % at ff_hot_low)
     - 5 %
     - ff_cold
   * - Comparator offset, sigma of 30 samples
     - 7.25 mV
     - 10 mV
     - tt
   * - CKA against CKB skew
     - 0.47 ps
     - 10 ps
     - ff_hot
   * - Select-latch enable low before its own channel samples
     - 1.12 ns
     - 1 ns
     - ss_hot
   * - Drop across the power-down header
     - 15.6 mV
     - 20 mV
     - ff_hot
   * - DAC unit current, spread of one unit against four (sigma, 30 samples)
     - 10.01 uA, 0.147 %
     - 9 to 11 uA, 0.26 %
     - tt
   * - DAC full scale against its design value
     - -0.43 % to +0.43 %
     - 0.5 %
     - ss_cold, ff_hot
   * - DAC full scale, sigma of 30 samples
     - 1.57 %
     - 0.3 %
     - tt (not met)

OTA1's input offset sits 7 % under its limit and the tail headroom at ss_cold
9 % over its floor. With the bias block before the cascoded legs they read
0.169 % and 58.8 mV; which of the bias block's changes moved them was not
run apart.

Sine
----

The sine records with TI-RDWA on (``signoff sim records/sine.toml sine``,
two of the four runs of ``make sine``, not part of CI) put a -3 dBFS sine at
1.367 MHz through the whole modulator and read a 1024-point Hann record of
the unit lines. At tt they read an SNDR of 60.48 dB, a second harmonic of
-72.9 dBc and a third of -81.6 dBc; at ss_hot 55.96 dB, -74.3 dBc and
-67.5 dBc. The largest other bin in the band is a noise bin in both (SFDR
66.65 and 61.0 dB). The runs with TI-RDWA off were not run on this top
level.

.. image:: sine_spectrum.png

Integrator swing
----------------

``make swing`` runs the whole modulator with a -3 dBFS sine at 1.5625 MHz at
ff_cold, where R_in C1 is smallest, and reads the extremes of V1 and V2 over
two signal periods once the loop has settled (520 to 1800 ns). Its run on
the present amplifier and extracted channel, with the bias block before its
cascoded legs and the select latch enables on a 0.5 um delay chain (0.6 um
now), kept V1 within 240 mV of
its 0.40 V common mode, inside OTA1's measured swing of 282.3 mV per side. V2
swung 354 mV per side about the ladder centre and came within 19 mV of
ground (339 mV in the first 400 ns), beyond the linear swing of the same
amplifier cell. Whether the loop loses SNDR there is not known yet; the model
must clip y at the measured swing and show it. Read over the start as well
(120 to 1400 ns), the same target gave 261 and 444 mV per side on the
present amplifier, and 245 and 404 mV before OTA1's output sink was
widened.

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
     - 19,353 um2, common-centroid StrongARM input quads of 8/0.4 um
     - comparator thresholds within 1.25 % of the inner tap difference, found
       in 0.5 mV steps at two pointers, and the slowest decision 0.591 ns at
       5.25 mV either side of each trip point, at ss_hot (5 %, 1.1 ns)
     - a swapped tap in the switch matrix, caught by LVS

The channel's own rows feed the ladder at its ss_hot operating point from an
ideal 200 uA source, because a configuration of kind analog takes drawn blocks
only; the same thresholds with the real bias block are judged on the
extracted channel in ``signoff/blocks.toml``. The first drawn channel read
2.99 LSB in the reference bench, because coupled tracks made its comparators
slow and offset; shields, spacing and trimmed outputs brought the trip points
within 0.75 mV of the schematic's. The redrawn channel carries the longer
input pairs that bring the comparator offset within its budget, and its
output trims were derived again from the extracted thresholds.

.. image:: ladder.png
.. image:: channel.png

Known limitations
-----------------

The DAC full scale spreads with a sigma of 1.57 % in mismatch. The reference
error at ss_hot and ss_cold sits within 0.014 LSB of its limit once the NOR
latch's delay is counted, because a comparator at 5 % overdrive and its latch
take up to 1.3 ns (ss_hot) and 1.6 ns (ss_cold) to settle a code line,
against the plan's 0.5 ns. Each DAC unit edge sits at the retiming clock's
phase, except after a decision that outlasts it (under about 0.5 mV of
overdrive at ss_hot, from the ``decision_time`` record); such an
edge follows that decision time, which the model must assess once it is
built. At ff_cold V2 swings beyond OTA2's linear range with a -3 dBFS sine.
At the crossed corners the OTA tail headroom reads 34 mV at ss_fastrc_cold
and the thresholds 6.9 % at ff_slowrc_hot (see the README). These items are
on the pending list.
