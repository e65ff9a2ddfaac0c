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
   the start. At ss_hot the first codes came about 360 ns after the release, so
   its first window opened at 420 ns. The deck now starts at zero input, where
   the DAC units cancel whatever their current, and the loop holds code 2
   from about 100 ns after the release at ss_hot, so the first window opens
   at 260 ns and the deck ends at 1542 ns. The recovery from a -0.5
   full-scale input at release is therefore no longer run in CI.

DC gain short by about 4 %
   The first whole-modulator runs read mean codes of 1.031 and 2.953 at -0.5 and
   +0.5 of full scale at tt, a gain of about 0.96. R_in and R_ref had been sized
   from a nominal sheet resistance, and the kit's rsil model left R_ref/(4 R_in)
   at 1.0015, so the 2 % that offsets the resonator was missing. The DAC mirrors
   also ran 0.15 V from their diodes' drain voltage. R_in and R_ref now come
   from one rsil unit with the ratio carrying 1 + g, and the mirrors copy at
   their diodes' drain voltage.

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

Amplifier swing short at the fast corners
   Fed from the real bias block, OTA1's output stage left 244 mV of swing per
   side at ff_cold and 237 mV at ff_hot, against 250 mV. The output sink's
   Vdsat set the low side. The sink is now 64 um wide instead of 48 um, for 256
   and 249 mV.

First integrator near its rail at ff_cold
   With one unit of x1 worth 0.29 V per side at ff_cold, V1 came within 0.1 V of
   ground in the review's run. C1 and C_ff are now 1.3 times larger and R2 1.3
   times smaller, which keeps the coefficients. A -3 dBFS sine at ff_cold now
   keeps V1 between 0.155 and 0.629 V, 6 mV inside OTA1's swing, while V2
   still swings far beyond OTA2's (an open item).

Threshold search off centre with the real ladder
   Fed from the bias block, the ladder's scale at ss_hot is 0.8 of typical, and
   every trip point fell outside a search centred on the typical thresholds.
   The steps now centre on each tap difference, held from the operating point
   on a slow RC so that kickback does not move them.

Comparator offset above its budget
   Thirty fixed-seed samples gave an offset sigma of 11.9 mV against 10 mV. The
   kit's mismatch model draws the channel length with an absolute sigma of
   2 nm, which does not average over width, so the 0.2 um input pairs carry
   1 % of current mismatch whatever their width. Trials on a copy of the cell
   gave 11.1 mV with twice the width, 10.6 mV at 8/0.3 um and 8.5 mV at
   12/0.4 um. The input pairs need a longer channel, which also loads the
   reference lines, so the change waits for the drawn channel.

Operating point singular at a ladder node
   Decks that started in power-down, and the reference bench, fell back from
   their operating point to a transient one with a singular matrix at an inner
   ladder node. The rppd model loses its conductance at the kilovolt-level
   voltages of Newton's first guesses, and an ideal 200 uA source, or the
   floating switched supply in power-down, drove the ladder there. The
   reference bench now feeds the ladder from the bias block's mirror.

Reference bench with a second stable state
   With resistive feedback, OTA2 in the reference bench has a second DC
   solution with its outputs at VDD and its inputs above the input pair's
   range, and source stepping found it at ss_cold. The operating point is now
   taken with V2 and OTA2's inputs held near the intended state.

Select latch input through an NMOS pass device
   An NMOS-only pass device into the select latch, meant to keep the logic's
   select lines out of the switched domain's wells, passed only 0.54 V at
   ss_cold and the latch did not switch. The input is now a clocked inverter,
   so the select lines reach gates only.

Second DC solution in the switch bench
   An unclocked keeper, with one shared 2 kohm drive for twelve low select
   inputs, gave a second DC solution at ff_cold with several rows on, and the
   bench read a met 0.17 kohm. The bench now checks that each line sits on
   its own tap.

Select latch reset ended before its supply rose
   A reset taken from PD alone ended before the switched supply came up,
   because PD falls fast while the header ramps the supply over about 8 ns,
   and a row came up half set at ss_cold. A weak RC "wake" node, emptied by
   PD, now holds every row off until the supply is up.

Drawn comparators decided one way
   In the first drawn channel every comparator decided low even 100 mV past
   its threshold, because one internal track ran beside the inverted clock and
   the clock edge kicked one side. Symmetric track order with shields,
   mirrored and flipped devices and equal spans brought the offset to 2 mV.

Drawn select latch failed to write
   A falling node coupled its partner below ground through adjacent tracks,
   and the weak pull-up could not recover while the latch was open. The
   pull-up is wider and the two tracks are apart.

Magic kept an old layout
   Magic exits with 0 after a script error and left the previous GDS in
   place, and once drew on top of an older cell in the build folder. The
   layout rule deletes the GDS first and the scripts delete stale cells.

Resistor ratio centred by accident
   The first ratio of R_in and R_ref looked centred only because the two were
   built from units of different widths, whose corner errors cancelled the
   source resistance term. With one unit for both, a full scale referred to a
   named source resistance spread by 1 % over the corners, so full scale is
   referred to the input pins.

Long-channel switches leaked into the bias amplifier
   An L = 0.5 um switch and power-down clamp on the V-to-I amplifier's output
   leaked 60 nA and 8 nA at ff_hot, which read as 4 mV and 0.6 mV of offset.
   Long lv devices have a lower threshold here. The switches are now minimum
   length and width, stacked where needed.

DAC replica bias that would not start
   A bias block that held replica DAC sources and sinks at 0.40 V with two
   amplifiers reached full scale within 0.2 % at every corner, but its
   operating point needed source stepping and its currents were 10 to 24 %
   off 0.5 us after PD release at four corners. It was taken out again.

Extracted comparators slow and offset
   On the first extracted channel the reference bench read 2.99 LSB at
   ss_hot, against 0.137 LSB on the schematic. Tracks that switch against each
   other ran side by side in the comparator rows (6.8 fF between the two
   internal nodes, 8.8 fF between the clock and its complement), and one
   output carried 0.4 fF more than the other, which moved the trip points by
   up to 2.25 mV and slowed decisions at 4 mV of overdrive from 0.44 ns to
   0.81 ns. The comparators went metastable, the select lines, timed from the
   slowest decision, then reached the other channel's latch after its enable
   fell, and the reference lines floated. The tracks now have supply shields
   and spacing, the output risers have equal lengths and each comparator's
   metal is trimmed, which brings the trip points within 0.75 mV of the
   schematic and the bench to 0.121 LSB.

Reference bench blind to late decisions
   The reference bench times the select lines from the slowest decision on
   one edge, but later edges decided up to 0.37 ns slower, so the select
   lines moved earlier than the logic would move them. Timed from the slowest
   decision, the extracted channel's select latches missed the pointer and the
   error rose to about 3 LSB. The bench now withholds its figure when any
   decision is slower than the one that timed the pointers.

Cascoded DAC mirrors that would not start
   Self-cascode stacks on every DAC source and sink and on the bias mirrors
   brought the DAC full scale within -0.60 to +0.70 % of its design value over
   the corners, but the large top devices loaded the bias lines, and the bias
   currents were 6 to 55 % off 0.5 us after PD release. pbias also sits below
   nbias at ss_cold, so no cascode can hold the pbias mirror's drain at its
   diode's level. The stacks were not kept; pbias must be generated another way.

Bias start-up device left on at 1.32 V
   At ff_slowrc_hot and ss_cold_high the voltage across R_ref sat 30 and 16 mV
   above VREF. The start-up sense node's pull-down, two long NMOS in series,
   drew as much current as the sensing PMOS supplied at 1.32 V, so the
   start-up device stayed half on and fed up to 0.8 uA into the V-to-I
   amplifier's output. Two inverters now drive the start-up device's gate, the
   sensing PMOS is stronger and the pull-down has a third device.
   ``bias_regulation`` holds the loop within 5 mV at the five corners and
   ``bias_regulation_crossed`` at the four crossed ones.

Bias start-up cycling near its switch-off point
   With the sensing PMOS the size of the core device it watches, the start-up
   let go within a factor of 1.6 of the final current, and at a VREF of 30 to
   60 mV it switched on and off with 100 to 170 mV peak to peak across R_ref.
   The sensing PMOS now gives 1.75 times the core device's current on half
   its gate area, so the start-up lets go at a quarter of the final current
   or less.

OTA swing short at the low supply
   At 1.08 V with fast rsil, where the bias current is highest, OTA1's output
   swing read 243 mV at ff_hot_low and 247 mV at ss_fastrc_cold against 250 mV.
   The output sink left saturation on the low side. It is now twice as wide
   (128 um), which gives 265 and 270 mV there and 274.5 mV at ff_cold, and
   OTA1's phase margin falls from 65.3 to 57.2 deg at ff_cold.

Select latch closed before the pointer arrived
   The latch enables lea and leb fell with the other channel's clock, 2.5 ns
   after its sampling edge, while the comparators and NOR latches take up to
   1.3 ns at small overdrive and the logic 1.5 ns. The pointer then reached
   the latch after it had closed, which gave 17, 18 and 5 rotation errors in
   the DC runs at ss_hot, ss_cold and ff_cold and the withheld reference
   figure. Both edges of each enable now come from the long-L delay chain, so
   the latch closes about 3.9 ns after the other channel's edge at ss_hot and
   at least 1.1 ns before its own. With a chain of L = 0.4 um one late
   decision at ss_cold still met a closing latch in the DC run, and with
   0.5 um the reference bench still missed one pointer at ss_cold once it
   counted the NOR latch (2.92 LSB); the chain is now 0.6 um.

Reference bench timed from a decision it could not see
   Timing every edge from one slowest decision did not converge, because at
   5 % overdrive the decisions depend on when the select lines move (0.76,
   1.03 and 1.30 ns at ss_cold for timings of 0.5, 0.81 and 1.08 ns). The
   bench now moves the select lines 1.5 ns after each edge's own slowest
   decision, as the logic does. It first counted a decision at the comparator
   output and left out the NOR latch, which adds up to 0.5 ns at ss_hot where
   a code line moves; counted at the code line, the figure at ss_hot moved
   from 0.215 to 0.242 LSB, and at ss_cold the latch missed a pointer until
   the enable delay grew.

Bench checks that passed without running
   In ngspice an `if` on a missing vector is false, and a vector made before
   a `tran` is not visible in the new plot, so two checks of the reference
   bench passed without being evaluated. Each check now prints its figure
   only on a condition that evaluated true, and its vectors are made after
   the run.

Comparator offset held by the latch pair
   Longer input pairs alone left 6.8 mV of the comparator's offset sigma,
   most of it from the cross-coupled PMOS at 3/0.13 um, whose 2 nm length
   draw is a large part of their length. Widened to 7 um they cut the offset
   and regenerate faster; with input pairs of 8/0.4 um the sigma reads 8.69 mV
   over 30 samples at tt.

Thresholds compressed by reference kickback
   With 10/0.4 um input pairs the reference pair kicked its lines up about
   90 mV in common mode at each sampling edge while V2 on its larger
   capacitance barely moved, so the reference pair took less of the tail and
   every threshold shrank by 5 %. The pairs are 8 um wide, and two
   0.5/0.4 um PMOS on the complementary clock cancel the common-mode kick.

Time step too small at a comparator's balance point
   The threshold decks stopped with 'timestep too small' at ff_hot_low when a
   comparator regenerated from within a few tenths of a millivolt of balance,
   naming a quiet node. The circuit is not at fault; reltol 5e-4 in those two
   decks runs every case.

Thresholds compressed at a crossed corner by the new comparator
   With the 8/0.4 um input pairs and the kickback-cancelling devices, the
   extracted channel trips 3 to 4 mV inside the taps at ff_slowrc_hot, 6.9 %
   of the inner threshold against 5 %; the smaller pairs had stayed within
   3.5 % at every crossing. The cancellation is sized at the five corners and
   leaves a residual kick where the ladder step is smallest. Not mended; it is
   on the pending list.

Bias block idle after an operating point with power-down low
   A trial of the DC deck at ss_hot that held PD low from the start, to skip
   the wake-up, gave only codes 0 and 4 for 400 ns and 3.6 mW, as if the bias
   block had settled at an operating point without current and its start-up
   had not pulled it out. This ran on the bias block before its start-up was
   changed and was not traced or repeated; the decks keep their power-down
   release.

Two select lines high in co-simulation
   The DC runs at ff_cold counted rotation errors, always the pattern 1010.
   A rerun that saved the comparator outputs showed every comparator deciding
   in time, against references from two select rows at once: SEL0 and SEL2
   were both high for 4.5 ns. The pointer's select outputs are combinational
   from the code lines, so they step through partial counts while the four
   NOR latches settle a few tens of picoseconds apart, and after those steps
   the co-simulated logic left a stale select line high until the next
   decision. A small deck with the same steps through d_cosim and the output
   bridges gave the right final value, so the stale line was not reproduced
   outside the whole circuit. Moving the 1.5 ns delay into the co-simulation
   wrapper as an inertial assignment removed the errors at ff_cold up to
   930 ns, but the Icarus shim then ran ahead of ngspice after rejected time
   steps ('time reversal') at tt and ss_cold, so it was taken out. Not
   mended; on the pending list.

DC deck measured after 16 settling clocks
   To save simulation time the DC deck was shortened to 16 settling clocks
   after each step, while the DC transfer rows ask for 32. The deck is back to
   32 clocks after each step and after the first label at 100 ns, 80 ns after
   power-down release.

DC deck stopped at an exact balance
   With the zero input first, the DC deck stopped at ff_hot 11 ns after
   power-down release with 'timestep too small' at a comparator's clock node.
   The ladder current was still zero, so every comparator saw equal references
   and an input of exactly zero, a balance that no real comparator meets. A
   5 mV input until 80 ns breaks the tie, and the deck then ran at every
   corner. Rotation errors are counted from the first measured clock, because
   the decisions made while the ladder current rises broke the rotation once
   or twice at ss_hot and ss_cold.

Retiming clock fast at the cold corner
   The first retiming clock came from four inverters of L = 0.6 um, like the
   select-latch enables. At ss_cold it rose 1.39 ns after the clock pin, 29 ps
   before the NOR latches had settled at an input 0.2 mV from a zero tap
   difference (``dac_retime``),
   because long channels speed up in the cold while the comparators and the
   latches slow down at 1.08 V. Four short-channel inverters with 3.2 um MIM
   loads tracked the cold but put the unit lines 2.07 ns after the clock edge
   at ss_hot, 0.41 of a period. The chain now has two short-channel stages
   with MIM loads and two long-channel stages, which keeps 214 to 471 ps
   between the last settled latch and the retiming edge at the five corners.
   That bench feeds its comparators through 1 kohm, which is kinder than the
   real V2. The ``decision_time`` record, with V2 through an impedance like
   OTA2's and the overdrive taken from the measured trip point, puts the NOR
   latch output 1.97 ns after the clock pin at 0.1 mV at ss_hot, later than
   that corner's retiming edge at about 1.77 ns, so decisions under about
   0.5 mV pass the latch late there. That record ran with the NOR latch's
   earlier, heavier load. Not mended; on the pending list.

Third harmonic from the comparators' decision time under TI-RDWA
   A -3 dBFS sine through the whole modulator read an SNDR of 44.7 dB at tt
   and 39.0 dB at ss_hot, with a third harmonic of -45 and -40 dBc, while the
   same runs with DWA_EN low read 52.4 and 51.4 dB. Each DAC unit switched when
   its own comparator decided, and under rotation the unit whose comparator
   sits nearest its threshold turns on or off with the sign of the signal, so
   the extra decision time at small overdrive (50 to 100 ps) became a charge
   error that follows the signal. ``dac_transitions`` (records, schematic)
   showed a unit's charge moving by 2 I_u per ns of set delay (19.9 fC/ns at
   tt, 14.7 fC/ns at ss_hot) and only 0.02 fC of error per unit transition
   from the NOR latch's unequal edges, which cross at 93 % of the supply, about
   a thousand times too little for the harmonic. A behavioural loop with the
   measured decision time against overdrive gave -46.5 dBc at tt and
   -41.4 dBc at ss_hot with rotation and -66 and -57 dBc without it. A
   retiming latch between each NOR latch and its DAC unit, opened at one clock
   phase after the slowest decision (``dac_latch`` and ``dac_clock``), with
   C_eld grown from 9.5 to 13.9 fF for the longer loop delay, was tried in
   the top level. There ``make sine`` read 54.3 dB at ss_hot with TI-RDWA on
   (third harmonic -71.0 dBc) and 56.3 dB with it off, and 60.5 dB at tt
   with it on (third harmonic -91.3 dBc) and 61.1 dB with it off. It was
   kept out of the top level, because the DC deck at ss_cold then read 2.25 %
   of full scale against 2 %: the loop no longer idled on code 1 at -0.5 of
   full scale, so the DAC's -3.77 % full-scale error at ss_cold reached the
   mean codes. That error is mended by the cascoded mirrors below, and the
   latches are now in the top level (the last entry). Their retiming edge has
   not been shown to hold against the real V2 (``dac_retime_source`` in the
   pending list).

DAC mirrors trimmed by replica loops that settled too slowly
   The full-scale error of the DAC comes from its mirrors, which copy at drain
   voltages up to 0.3 V away from their diodes, and from the V-to-I
   amplifier's systematic offset. The offset came from the load mirror: the
   amplifier's output sits at the gate voltage of the device it drives
   (M4, 4u/1u), 24 mV below the diode of the load at ff_hot and 11 mV above it
   at ss_cold, which put R_ref 0.3 to 3.3 mV off VREF. M4 at the load's
   current density and length (3.5u/2u) holds it within 0.7 mV at the five
   corners, with the bias start-up still met and the loop's phase margin 62 to
   73 deg. Alone, that change moves the full scale to -4.14 % at ss_cold and
   -1.03 % at tt, because the offset had partly cancelled the mirror error,
   so it went in together with the cascoded mirrors below.

   For the mirrors, the V-to-I device was moved onto an rsil string whose top
   sits at 0.40 V (four thirds of VREF), and two trim loops held replicas of a
   DAC unit's sink and source, each behind a replica of its switch, at that
   same voltage. The sink side kept a diode that carried a fixed copy of the
   reference current and added a pair's difference current to it, and the
   source side did the same through a three-mirror amplifier. Both compared
   against a separate 0.40 V string, because the pairs' gates on the V-to-I
   string cut its phase margin to 24 to 39 deg. On the schematic
   (``full_scale`` on netlists that were not committed) the full scale held
   within -0.37 to +0.23 % at the five corners, and the V-to-I margin read 54
   to 69 deg. The trim loops failed the start-up: their integrating nodes
   start at a supply rail after PD release, slew through several hundred ns,
   and ring against the large gate capacitance of the unit lines, so
   ``bias_start`` read 3 to 83 % at 0.5 us over the variants tried. Larger
   integrating capacitors, a four times stronger fixed path, a slow ramp of
   the trim pairs' tail current and an enable that held the trim nodes at
   0.40 V for the first 200 ns each mended some corners and broke others.
   A trim loop needs a dominant pole that is not the replica node, so that it
   can start from zero correction, and the loops were not kept.

DAC full scale set by the mirrors' drain voltages
   The DAC sink copied its diode at 0.34 V against 0.49 V at ss_cold, the
   source at 0.45 V against 0.73 V, and the V-to-I device's copy at 0.78 V
   against 0.59 V, so the full scale read -3.77 % at ss_cold and +1.67 % at
   ff_hot (``full_scale``). A trial gave every DAC source and sink a cascode,
   and made each bias leg a cascode diode with the same cascode, so the
   mirror device in the leg and in the unit sit at one drain voltage whatever
   the virtual ground does. The V-to-I device and its copy were cascoded the
   same way. A first cut with the old sink size left -1.3 % at ss_cold, because a
   sink under its cascode sat at 0.22 V of drain voltage, near the edge of
   saturation. Sinks 1.5 times wider and an nbias leg at twice the reference
   current bring the full scale within -0.43 to +0.43 % at the five corners,
   with the bias settled within 0.6 % at 0.5 us after PD release
   (``full_scale`` and ``bias_start`` on the schematic). Together
   with the V-to-I amplifier's offset fix above, R_ref sits within 0.6 mV of
   VREF at the five corners. The mirrors were taken out once more after the
   DC deck stopped at ff_hot (the next entry), and are now in the design.

DC deck stopped at ff_hot during the bias start
   With the cascoded DAC mirrors, the DC deck at ff_hot stopped 11 ns after
   PD release with 'timestep too small' at a comparator's clock node, under
   ``reltol=1e-3 method=gear xtrtol=7 klu``. The ladder had almost no current
   yet, so every reference line sat at one level, and the comparators of
   channel A regenerated from a near balance, their two internal nodes within
   20 mV of each other when the run stopped. The circuit is not at fault. The
   whole-circuit configuration and the sine records now use ``xtrtol=5``,
   with which the DC deck ran through at ff_hot (820 s) and ff_cold (869 s)
   in ``signoff sim`` on this revision. A clean-clone CI run with the same
   option had stopped the DC deck at ff_cold at its 40-minute time-out, with
   two other simulations running beside it, on a machine where that deck
   took about twice as long.

DC transfer at ss_cold hidden by the rotating pointer
   With DWA_EN high the DC deck read 0.69 % of full scale at ss_cold, because
   the loop idled on codes 1 and 3 at -0.5 and +0.5 of full scale and the
   DAC's -3.77 % full-scale error stayed in the first integrator. A DC deck
   with DWA_EN low (``modulator_dc_nodwa``), at zero input for 500 ns after
   PD release and then at -0.5 and +0.5 of full scale for 96 clocks each,
   read 2.25 % on that circuit (mean codes 0.969 and 3.031 against 1.014 and
   2.986 from the pins). With the cascoded mirrors, whose full scale sits
   0.43 % under its design value at ss_cold, the same deck reads 0.69 %. Its
   row ``dc_transfer_nodwa`` runs in CI at ss_cold. Its mean codes there are
   exactly 1.000 and 3.000, so the loop still idles at these inputs and the
   row shows a full-scale error only once it exceeds about one code in 64;
   ``full_scale`` remains the bench that measures the gain itself.

DC transfer moved by the comparators' decision time under rotation
   With DWA_EN high the DC means sat 1.5 to 3.4 codes in 64 nearer mid-scale
   than the pin ideal at every corner (1.68 % of full scale at ff_hot in a
   clean-clone CI run), and a review run at ss_hot with a 10 ps step read
   2.62 % at +0.5 of full scale. The DC decks' 0.1 ns step does not resolve
   the decisions, and the co-simulated pointer stops at a finer one, so
   ``modulator_dc_fine`` runs at 10 ps with the pointer RTL synthesised onto
   the kit's cells. On the circuit without retiming it read 1.84 % at ss_hot
   in ``signoff sim`` (1.06 % with PD released at 5 ns through 100 ohm, or
   without the 5 mV start input), so a single 64-clock window did not show
   the review run's miss. The code lines of that run showed the cause: at
   +0.5 of full scale, lines rose 1.06 ns after the clock (sigma 0.02 ns)
   and fell 1.36 ns after it (sigma 0.12 ns), against 1.32 and 1.33 ns with
   DWA_EN low. The comparator whose threshold lies next to V2 decides
   slowest, and under rotation its unit is mostly the one that turns off, so
   each unit stayed on longer than its codes. ``unit_timing``, the units'
   on-time less the mean code, with each unit taken as on while its two
   steering lines read positive, gave 1.88 % of full scale in the same deck
   (``signoff sim`` at ss_hot), against its own limit of 0.5 %, so that row
   shows the fault where one window of codes does not. With DWA_EN low the
   code line alone read 0.05 %. The retiming latches (``dac_latch``,
   ``dac_clock``) of the third-harmonic entry above now drive the units and
   C_eld (13.9 fF, k0 of 0.44), so every unit edge sits at one clock phase
   after the slowest decision. In the clean-clone CI run that followed,
   ``modulator_dc_fine`` read 0.50 % (mean code 3.000 against 2.990) and
   ``unit_timing`` 0.002 %, and the 0.1 ns DC deck read 0.13 to 0.69 % over
   the five corners with no rotation error.
