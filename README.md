# tourdwa

tourdwa is a second-order continuous-time sigma-delta modulator hard macro for the
baseband of a low-IF receiver on IHP SG13G2. It samples at 200 MS/s and resolves a
6.25 MHz band (oversampling ratio 16) with a 5-level quantizer. Its feedback DAC is
linearised by time-interleaved reference data-weighted averaging (TI-RDWA): instead
of rotating DAC units, a pointer rotates the ladder taps that the comparators see,
so each comparator drives its own DAC unit through its NOR latch and a
retiming latch, and no logic sits in the loop. Two half-rate quantizer channels alternate, and each channel's references
settle while its comparators sit in reset. The technique comes from "A 5GS/s 156MHz
BW 70dB DR Continuous-Time Sigma-Delta Modulator with Time-Interleaved Reference
Data-Weighted Averaging" (section "CT ΣΔ TI-RDWA ADC Architecture").

```
            R_in                    R2
 VINP/N ──/\/\──┬──[OTA1]──V1──┬──/\/\──┬──[OTA2]──V2 = y ──────┬──────────────┐
                │  C1          │  C_ff   │  C2                   │              │
                │              └───||────┤  CMFB ref = ladder    │              │
                ├── R_res from V2        │  centre               │              │
                │                        └── C_eld from Q[3:0]   │              │
        DAC ────┘  4 units of 10 uA                ladder (rppd, 4 taps, 200 uA)│
         ▲                                           │              │           │
         │                                       channel A      channel B       │
         │                                      4 StrongARM    4 StrongARM ─────┘
         │                                      4x4 switches   4x4 switches
         └─ Q ◄ retiming latches ◄ D ◄ NOR latches ◄─┴──────────────┘
                                   └──► pointer logic ── SEL_NEXT[3:0] ──► select latches
 VREF ──► bias (VREF across R_ref) ──► amplifier, DAC and ladder currents
 CLK  ──► clock generator ──► CKA, CKB, latch enables, logic clock ──► retiming clock
```

## Results

Every figure below names the run that made it and whether it comes from the
schematic (transistors), an extracted layout or the model. The model is not
built yet. The ladder and one quantizer channel are drawn, and every bench
that contains them simulates their extraction (capacitance only) inside
schematic transistors of the other blocks.

All figures in this table come from one clean-clone `bash .ci/run` of the
revision that put the retiming latches into the top level, with
`reltol=1e-3 method=gear xtrtol=5 klu` for the whole circuit
(`signoff/tourdwa.toml`) and `reltol=1e-3 method=gear xtrtol=3` for the block
configurations. A figure with a corner is the worst over the corners that its
row names. That run took 65 minutes on 8 cores with three other simulations
running beside it, and its bench times add up to 220 minutes (fault reruns
included). Each DC deck at the 0.1 ns step took 13 to 27 minutes, and
`modulator_dc_fine` 44 minutes; signoff started it only once a DC deck had
finished, so it sets the wall time.

| Row | Limit | Figure | Corners | Status |
|---|---|---|---|---|
| function_typical | 2 % FS | 0.67 % (mean codes 2.000, 1.016, 3.000 against 2, 1.013, 2.987 from the pins) | tt | met |
| dc_transfer | 2 % FS | 0.69 % at ss_cold; 0.67 % tt, 0.28 % ss_hot, 0.66 % ff_hot, 0.13 % ff_cold | all five | met |
| dc_transfer_fine (own row, 10 ps step, pointer on the kit's cells) | 2 % FS | 0.50 % at +0.5 FS (mean code 3.000 against 2.990) | ss_hot | met |
| unit_timing (own row, same run) | 0.5 % FS | 0.002 % (1.88 % on the circuit before the retiming latches, `signoff sim`) | ss_hot | met |
| dc_transfer_nodwa (own row, DWA_EN low) | 2 % FS | 0.69 % (mean codes 1.000 and 3.000 against 1.014 and 2.986 from the pins) | ss_cold | met, with the loop idling on codes 1 and 3 |
| rotation errors in the DC runs | 0 | 0 | all five, and the 10 ps deck at ss_hot | met |
| power | 13 mW | 5.98 mW | tt | met |
| reference_settling | 0.25 LSB | 0.236 LSB, extracted channel and ladder | ss_hot | met |
| startup_bias | 5 % | 0.006 % | ss_cold | met |
| startup_codes | 0 end codes | 0 | ss_cold | met |
| powerdown_current | 5 uA | 0.91 uA, the logic's select lines included, once the clock generator's switched supply has decayed; entered from a running state with the clock stopped low, the input pins first draw current from the input source for some microseconds | ff_hot | met |
| ota1_stability, ota2_stability | 45 deg | 56.9 and 96.7 deg | all five | met |
| cmfb1_stability, cmfb2_stability | 45 deg | 60.2 and 64.3 deg | all five | met |
| bias_stability | 45 deg | 55.6 deg | all five | met |
| bias_startup | 5 % | 0.59 % | all five | met |
| bias_regulation (own row) | 1.5 mV | 0.55 mV | all five | met |
| logic_reset | 0 unknown outputs | 0 | Icarus | met |
| model_agreement | 1.5 % FS | | | model not built, pending |
| model_sndr, model_sfdr | 52 dB, 66 dB | model not built; on transistors the sine records read 60.48 dB SNDR and 66.65 dB SFDR at tt and 55.96 dB and 61.0 dB at ss_hot, each SFDR set by the noise of a 1024-point record (see Sine) | | pending |
| logic_bench and the flow's timing rows | | | | not built, pending |

The DC deck takes the inputs in the order 0, -0.5 and +0.5 of full scale, each
for 32 settling clocks and 64 measured ones, so that the DAC units cancel
while their bias settles after power-down release. Power in the DC runs is
3.93 mW at ss_hot, 5.08 mW at ss_cold, 6.89 mW at ff_hot and 9.04 mW at
ff_cold. Earlier runs counted rotation errors at ff_cold, traced once to a
select line that the co-simulated logic left high after its outputs stepped
through partial counts (see `doc/failures.rst`); this run counts none. The
reference figure counts each decision where the NOR latch's code line holds
it, and the select lines move 1.5 ns of logic after the slowest one; a
comparator at 5 % overdrive and its latch take up to 1.29 ns there, so the
figure sits 0.014 LSB under its limit (0.237 LSB at ss_cold in
`signoff/blocks.toml`).

`modulator_dc_fine` runs the same top level at a 10 ps maximum step, which
resolves the comparators' decision times, with the pointer RTL on the kit's
cells (see Set-up and use). It holds the input at zero for 500 ns after PD
release and then at +0.5 of full scale for 96 clocks, at ss_hot. Besides the
mean code it reads `unit_timing`: the mean number of DAC units on over the 64
measured clocks, each unit taken as on while its two steering lines read
positive, less the mean code, with the window placed at the median delay of
the unit edges so that a delay common to every edge does not count. Each
unit line of this top level comes from a retiming latch, so every edge sits
at one clock phase after the slowest decision. Before the retiming latches,
each unit followed its own comparator's decision, and under rotation the
unit of the comparator that decides slowest is mostly the one that turns off,
so the units stayed on longer than their codes: the same deck read
`unit_timing` at 1.88 % and the mean code at 1.84 % of full scale there
(`signoff sim` at ss_hot), and the 0.1 ns DC deck read 1.68 % at ff_hot and
1.65 % at ss_cold in CI.

The second DC deck, `modulator_dc_nodwa`, holds DWA_EN low, so the pointer
stays at 0. It holds the input at zero for 500 ns after PD release and then at
-0.5 and +0.5 of full scale for 96 clocks each, and runs at ss_cold, where the
DAC full scale sits furthest from its design value (-0.43 %). A 64-clock mean
moves in steps of one code in 64, 0.78 % of full scale. With that full scale
the long-run mean code at -0.5 of full scale is about 1.010 against the ideal
1.014, so a window reads 1.000 or 1.016 (0.69 % or 0.09 %). Thermal noise
is not simulated in any of these runs. The block rows of `signoff/blocks.toml`
and the drawn blocks' own rows are in `doc/datasheet.rst`. Rows that are not
met yet, and parts not built yet, are listed in `signoff/pending`, which CI
prints.

### Sine

The sine records with TI-RDWA on (`signoff sim records/sine.toml sine
--corner C`, two of the four runs of `make sine`) read on this top level,
schematic transistors with the extracted channel and ladder, -3 dBFS at
1.367 MHz, 1024-point Hann record:

| Corner | SNDR | SNR without harmonics | HD2 | HD3 | SFDR (largest other bin) |
|---|---|---|---|---|---|
| tt | 60.48 dB | 61.74 dB | -72.9 dBc | -81.6 dBc | 66.65 dB (a noise bin) |
| ss_hot | 55.96 dB | 57.02 dB | -74.3 dBc | -67.5 dBc | 61.0 dB (a noise bin) |

The runs with TI-RDWA off were not run on this top level. A review run of
the top level before the retiming latches, whose DAC mirrors had no
cascodes, read 44.7 dB at tt and 39.0 dB at ss_hot with TI-RDWA on, from a
third harmonic of -45 and -40 dBc that the comparators' decision time put on
the DAC edges under rotation (see `doc/failures.rst`). The retiming edge has
not been shown to hold against the real V2 at every corner
(`dac_retime_source` in the pending list).

![Spectrum of the sine record at tt with TI-RDWA on](doc/sine_spectrum.png)

### Crossed corners

Each block's shortest bench was run once at four crossings that the
specification's ranges allow, with `make crossed` on the circuits before the
DAC mirrors and bias legs were cascoded and before the clock generator's deck
took its 10 ps step limit (schematic
transistors, with the extracted ladder and channel where a bench holds them).
These corners are not part of the five of the specification. The cases that
missed before and are mended now run in CI as rows of `signoff/blocks.toml`
(`bias_regulation_crossed`, `ota_swing_crossed`,
`comparator_thresholds_crossed`).

| Crossing | Process, supply, temperature, passives | What missed |
|---|---|---|
| ss_fastrc_cold | ss, 1.08 V, -20 C, fast rsil and MIM | OTA tail headroom 34 mV against 50 mV |
| ff_slowrc_hot | ff, 1.32 V, 85 C, slow rsil and MIM | comparator thresholds 6.9 % inside the taps against 5 % |
| ff_hot_low | ff, 1.08 V, 85 C, fast rsil and MIM | nothing |
| ss_cold_high | ss, 1.32 V, -20 C, slow rsil and MIM | nothing |

Everything else held at every crossing: amplifier and common-mode phase
margins of 58.3 deg or more and bias loop margins of 57.2 deg or more, OTA
swing of 265 mV or more per side, the bias loop within 3.8 mV of VREF, bias
start within 0.76 %, switch on-resistance at most 1.97 kohm, no latch
errors, CKA to CKB skew at most 0.54 ps, header drop at most 15.0 mV and each
select-latch enable low at least 1.35 ns before its own channel samples.
Thresholds read 4.03 % at ss_fastrc_cold. In the first run of `make crossed`,
before the bias start-up and OTA sink changes, the bias loop sat 30 and 16 mV off VREF
at ff_slowrc_hot and ss_cold_high, because its start-up device stayed partly
on at 1.32 V, the OTA swing read 243 and 247 mV at ff_hot_low and
ss_fastrc_cold, and the threshold deck stopped with 'timestep too small' at
ff_hot_low; those thresholds were then within 3.5 % at every crossing with
the smaller comparator input pairs. The two misses above are listed in
`signoff/pending`.

## Set-up and use

You need the machine's EDA tools (ngspice 45 with the Icarus co-simulation shim,
xschem, Icarus Verilog, Yosys, tclsh with tcllib, the IHP SG13G2 kit under
`PDK_ROOT`) and `signoff`, the project's sign-off tool. Only a last line of `SIGNOFF PASS` from `signoff` is
signed off. `SIGNOFF OPEN` means that everything that failed is on the pending list.

| Command | What it does |
|---|---|
| `make run` | Builds the netlists and both forms of the pointer, then runs the whole modulator at the typical corner and prints its figures. |
| `make test` | What CI runs: the unit tests, `signoff run` on every configuration in `signoff/`, each bench's time, and the pending list. |

`make netlists` turns every xschem leaf into `build/netlist/CELL.spice`, and
`make layout` runs each Magic script in `layout/` into `build/gds/CELL.gds`.
`make sine` runs the whole modulator with a -3 dBFS sine at 1.367 MHz (bin 7
of 1024) at tt and ss_hot, with TI-RDWA on and off, four runs side by side
(`records/sine.toml`). It prints each run's SNDR, SNR without harmonics, HD2,
HD3, SFDR and largest noise bin over the 6.25 MHz band, copies the code
records to `build/sine/` and draws `doc/sine_spectrum.png` from the typical
run with TI-RDWA on (gnuplot). Each run takes about two hours of one core. `make swing` records the integrators' swing with a -3 dBFS sine at
ff_cold, and `make crossed` runs each block's shortest bench at the crossed
corners. These three are too long for CI, and their results are recorded here
and in the datasheet.
`signoff sim signoff/tourdwa.toml BENCH --corner tt` runs one bench at one corner
while you design.

The top level takes the pointer logic as subcircuit `pointer` in one of two
forms. `spice/pointer_cosim.spice` co-simulates the RTL in Icarus, with the
full 1.5 ns logic budget as its delay; `make logic` also synthesises the same
RTL with Yosys onto the kit's standard cells (slow library) and writes it as
`build/logic/pointer_cells.spice` (`rtl/cells_to_spice.tcl`). The DC decks at
the 0.1 ns step of `benches/dc_body.spice`, the start-up, power-down and sine
decks take the co-simulated form. The co-simulated pointer cannot take back a
time step that ngspice rejects, and at a 10 ps maximum step the top level was
seen to stop with 'timestep too small' at ss_hot, so `modulator_dc_fine`, which
runs at 10 ps, takes the pointer on the kit's cells.

## Layout of the repository

| Folder | Contents |
|---|---|
| `xschem/` | Leaf cells: `ota`, `bias`, `dac_unit`, `strongarm`, `sr_latch`, `ref_switch`, `ladder`, `clock_gen`, and the DAC retiming latch and its clock (`dac_latch`, `dac_clock`) |
| `spice/` | Levels above the leaves: `loop_filter`, `channel`, `quantizer`, `tourdwa`, and the co-simulated form of the pointer (`pointer_cosim`) |
| `layout/` | Magic Tcl scripts of the drawn channel and ladder, their procedures, the GDS post-processing and the picture scripts |
| `rtl/` | Pointer logic in SystemVerilog, its co-simulation wrapper, and the writer of its gate netlist as SPICE |
| `benches/` | ngspice testbenches and the DC code measurement |
| `signoff/` | `tourdwa.toml` (the specification's rows, with the locked limits), `blocks.toml` (block checks of this design), `channel.toml` and `ladder.toml` (the drawn blocks), `pending` |
| `records/` | Configurations of the runs too long for CI (`make swing`, `make crossed`, `make sine`) and of the DAC and decision-time benches |
| `tests/` | Pointer testbench, tests of the measurement scripts, the CI driver |
| `doc/` | Design review, design failures, datasheet, pictures of the drawn blocks |

## Ports

| Port | Direction | Description |
|---|---|---|
| VDD, VSS | supply | 1.08 to 1.32 V |
| VINP, VINN | input | differential input, 0.40 V common mode, full scale 0.60 V peak differential at the pins |
| VREF | input | 0.30 V reference from the bench, through 1 kohm with 100 nF |
| CLK | input | 200 MHz clock |
| PD | input | power-down, active high |
| DWA_EN | input | TI-RDWA on when high; low holds the pointer at 0 |
| CODE[2:0] | output | quantizer code 0 to 4, registered on the rising clock edge |
