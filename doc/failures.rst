Design failures
===============

Each failure met while designing tourdwa, with its cause and the fix.

Co-simulated pointer read its ports in reverse
   The first co-simulation left every select line unknown. XSPICE hands the
   co-simulated module its first port as the leftmost bit of the input vector,
   so the clock and power-down landed on the data bits. The wrapper now declares
   ascending vectors and maps each port by name.

``sim_args`` without the image's extension
   The shim looked for a file named exactly as given and loaded nothing, with
   only a warning about mismatched port counts. The model names the ``.vvp``
   file in full.

Slow NOR latch
   A NOR latch built from three-high PMOS stacks, driving the DAC switches and
   the excess-loop-delay capacitors itself, set in 320 ps at tt. The latch is now
   a ratioed cross-coupled pair with strong NMOS set and reset pull-downs and a
   single feedback PMOS, buffered by output inverters.

Bias amplifier tail collapsed at power-down release
   The start-up overshot, the diode line went high, the amplifier's
   self-biased tail went to zero and the compensation capacitor slewed for about
   0.4 us (82 % error at tt). The tail now has a floor device gated by PD, and
   the start-up senses current in the diode line and injects into the amplifier
   output rather than into the line.

Mirror error from channel-length modulation
   Low-overdrive NMOS mirrors at unequal drain voltages made the amplifier bias
   6 % and the ladder current 10 % high. Strong-inversion mirrors with L = 2 um
   bring both within 0.6 %.

Header drop
   A 2000 um thick-oxide header dropped 23 mV at 1.45 mA. It is now 3000 um with
   30 pF of MIM decoupling, for a peak drop of 17 to 18 mV.

Pulse with zero width in a testbench
   ngspice reads a zero pulse width as the whole run, so a current spike source
   stayed on. Spikes use a width of 1 ps.

Amplifier output common mode off by 50 mV
   The common-mode loop drove only a third of the first-stage load and could not
   cover a 27 % error in the fixed part of the mirror. Every load device is now
   driven by the common-mode loop.

Common-mode loop with 36 degrees of margin
   The full-gain loop met a pole at the large load gates. The load is split 7/8
   and 1/8, driven in opposite senses, which halves the common-mode gain with no
   static error, and the sense resistors got 150 fF bypass capacitors. The margin
   is now 61 to 77 degrees over the corners.

Common-mode loop not seen at the amplifier pins
   Middlebrook's injection at the outputs missed the common-mode loop, whose
   sense sits inside the cell. The stability bench uses Blackman's formula with
   the common-mode drive nets grounded at AC.

Amplifier output common mode 40 mV off at the slow corner
   The small sense pair needed a high source-gate voltage and starved its tail.
   A 40 um sense pair and a retuned diode ratio hold V1 within 0.396 to 0.402 V
   and V2 within 0.304 to 0.307 V.

Tail headroom of 10 to 18 mV at ss_cold
   Mirrors at 2.5 uA/um left 0.17 V of saturation voltage. Mirrors at 1.25 uA/um
   and a 300 um input pair give 56 mV.

Loaded bandwidth read from the unity crossing
   Feed-through held the gain above 1 past 1 GHz at ss_cold. The bandwidth is read
   as 50 MHz times the gain at 50 MHz.

Loop coefficients 3 to 4 % low
   Finite amplifier bandwidth lowers each integrator gain by 1/(1 + 1/(R C w_u)).
   The capacitors are sized 2 to 4 % below their ideal values.

First amplifier bench latched
   DC feedback tied OTA2's output to its 0.40 V input against the 0.30 V common
   mode. Benches hold the DC point with a resistor and a large inductor around
   each integrator.

Whole-modulator run far over its time budget
   The first DC run used a 20 ps print step, which also capped ngspice's largest
   time step, and took about 30 ms for each of 525 points a clock. A 0.1 ns step
   brings it to about 210 points a clock; the PSP devices still cost about 55 us
   each a point, about twice the estimate that the CPU budget was built on.

Comparator thresholds off by more than 16 mV
   When the comparator tail jumps, each input pulls a charge that depends on its
   own gate voltage. Four comparators share V2, so its kick did not match the
   kick on the reference lines. Every reference line now carries 100 fF of MIM
   capacitance, and the thresholds agree within about 1 mV at tt with V2 loaded
   as OTA2 loads it.

Comparator offset at the limit
   Because of the body effect the cross-coupled PMOS pair turned on only when the
   input pair was near triode, so its mismatch appeared almost fully at the
   input (9.9 mV). Wider inputs (6/0.2 um), longer latch NMOS and a 20 um tail
   bring a ten-sample estimate to 7.2 mV.

Select latches all high at the operating point
   The operating point came up with every select latch set, which shorts the
   taps together. The reference bench now measures from 20 ns and takes its
   expected thresholds from an unloaded copy of the ladder. The latch still has
   no reset, which stays open.

Pointer advanced twice a clock in co-simulation
   The first whole-modulator run rotated the units by two for every code of one.
   The input bridges reported an unknown state while a clock or data line crossed
   between their low and high thresholds, and the logic saw each rising edge as
   two, 0 to unknown and unknown to 1. The bridges now switch at a single
   threshold of half the supply. A standalone co-simulation deck with a known
   code sequence showed the fault and the fix.

Loop overloaded by a step during start-up
   A -0.5 full-scale step 100 ns after power-down release held the code at 0 for
   24 clocks. The DAC bias lines charge over 1.7 to 2.8 pF of mirror gates and
   took more than 100 ns to settle, so the DAC could not balance the input and
   both integrators saturated. The DC bench now applies its first input from
   the start and measures after 260 ns.

DC gain short by about 4 % (open)
   The first whole-modulator runs read mean codes of 1.031 and 2.953 at -0.5 and
   +0.5 of full scale at tt, a gain of about 0.96. R_in is already 2 % under the
   DAC's equivalent resistance for the resonator, and the source resistance and
   the DAC current explain about 1 % more. The d/db overlap in the DAC units,
   which adds about 1.5 fC to each 50 fC unit charge, is the first suspect.

Runs killed by the bench time limit
   The first full DC run at tt was stopped after 30 minutes by the bench's time
   limit, with no figures. The DC and start-up benches now carry limits of 110
   and 90 minutes.

Threshold search too narrow
   The ladder's 10 % spread moved the thresholds outside a search of 8 mV at
   ss_hot and ff_cold, and the bench withheld its figures. The search now covers
   20 mV on each side in 1 mV steps.

Bench instances read as behavioural sources
   ngspice read an instance named with a leading b as a behavioural source. The
   bias loop section names its elements with their element letter first.
