# tourdwa

tourdwa is a second-order continuous-time sigma-delta modulator hard macro for the
baseband of a low-IF receiver on IHP SG13G2. It samples at 200 MS/s and resolves a
6.25 MHz band (oversampling ratio 16) with a 5-level quantizer. Its feedback DAC is
linearised by time-interleaved reference data-weighted averaging (TI-RDWA): instead
of rotating DAC units, a pointer rotates the ladder taps that the comparators see,
so each comparator drives its own DAC unit through one latch and no logic sits in
the loop. Two half-rate quantizer channels alternate, and each channel's references
settle while its comparators sit in reset. The technique comes from "A 5GS/s 156MHz
BW 70dB DR Continuous-Time Sigma-Delta Modulator with Time-Interleaved Reference
Data-Weighted Averaging" (section "CT ΣΔ TI-RDWA ADC Architecture").

```
            R_in                    R2
 VINP/N ──/\/\──┬──[OTA1]──V1──┬──/\/\──┬──[OTA2]──V2 = y ──────┬──────────────┐
                │  C1          │  C_ff   │  C2                   │              │
                │              └───||────┤  CMFB ref = ladder    │              │
                ├── R_res from V2        │  centre               │              │
                │                        └── C_eld from D[3:0]   │              │
        DAC ────┘  4 units of 10 uA                ladder (rppd, 4 taps, 200 uA)│
         ▲                                           │              │           │
         │                                       channel A      channel B       │
         │                                      4 StrongARM    4 StrongARM ─────┘
         │                                      4x4 switches   4x4 switches
         └──── D[3:0] ◄── 4 merged NOR latches ◄─────┴──────────────┘
                  └──► pointer logic ── SEL_NEXT[3:0] ──► select latches
 VREF ──► bias (VREF across R_ref) ──► amplifier, DAC and ladder currents
 CLK  ──► clock generator ──► CKA, CKB, latch enables, logic clock
```

## Results

Every figure below names the run that made it and whether it comes from the
schematic (transistors), the model or an extracted layout. Nothing is drawn or
modelled yet, so every figure is from schematic transistors.

The figures come from one run of `make test` (signoff run of `signoff/tourdwa.toml`
and `signoff/blocks.toml`) on a clean clone of the project, all on schematic
transistors with the kit's models. Block figures marked with their corner are
the worst over the five corners unless the row names fewer.

| Row | Limit | Figure | Corners | Status |
|---|---|---|---|---|
| function_typical, DC transfer at tt | 2 % FS | 2.34 % (mean codes 1.031, 2.000, 2.953) | tt | not met, pending |
| dc_transfer | 2 % FS | 0.78 % (ss_cold) to 3.91 % (ff_hot); 2.34 % at tt, ss_hot and ff_cold | all five | not met, pending |
| rotation errors in the DC runs | 0 | 0 | all five | met |
| power | 13 mW | 5.59 mW | tt | met |
| reference_settling | 0.25 LSB | 0.137 LSB | ss_hot | met on the schematic |
| startup_bias | 5 % | 0.034 % | ss_cold | met |
| startup_codes | 0 end codes | 0 | ss_cold | met |
| powerdown_current | 5 uA | 0.56 uA | ff_hot | met |
| ota1_stability, ota2_stability | 45 deg | 77.6 and 93.8 deg | all five | met |
| cmfb1_stability, cmfb2_stability | 45 deg | 61.0 and 64.7 deg | all five | met |
| bias_stability | 45 deg | 54.4 deg | all five | met |
| bias_startup | 5 % | 1.51 % | all five | met |
| logic_reset | 0 unknown outputs | 0 | Icarus | met |
| model_agreement, model_sndr, model_sfdr | | | | model not built, pending |
| logic_bench and the flow's timing rows | | | | not built, pending |

Power in the DC runs is 3.65 mW at ss_hot, 4.75 mW at ss_cold, 6.46 mW at
ff_hot and 8.55 mW at ff_cold. One DC run takes 75 to 90 minutes of ngspice time
at each corner, so `make test` took 95 minutes on 8 cores. Thermal noise is not simulated in any of these runs.

Rows that are not met yet, and parts not built yet, are listed in
`signoff/pending`, which CI prints.

## Set-up and use

You need the machine's EDA tools (ngspice 45 with the Icarus co-simulation shim,
xschem, Icarus Verilog, the IHP SG13G2 kit under `PDK_ROOT`) and `signoff`, the
project's sign-off tool. Only a last line of `SIGNOFF PASS` from `signoff` is
signed off. `SIGNOFF OPEN` means that everything that failed is on the pending list.

| Command | What it does |
|---|---|
| `make run` | Builds the netlists and the co-simulated pointer, then runs the whole modulator at the typical corner and prints its figures. |
| `make test` | What CI runs: the unit tests, `signoff run` on every configuration in `signoff/`, each bench's time, and the pending list. |

`make netlists` turns every xschem leaf into `build/netlist/CELL.spice`.
`signoff sim signoff/tourdwa.toml BENCH --corner tt` runs one bench at one corner
while you design.

## Layout of the repository

| Folder | Contents |
|---|---|
| `xschem/` | Leaf cells: `ota`, `bias`, `dac_unit`, `strongarm`, `sr_latch`, `ref_switch`, `ladder`, `clock_gen` |
| `spice/` | Levels above the leaves: `loop_filter`, `channel`, `quantizer`, `tourdwa` |
| `rtl/` | Pointer logic in SystemVerilog and its co-simulation wrapper |
| `benches/` | ngspice testbenches and the DC code measurement |
| `signoff/` | `tourdwa.toml` (the specification's rows, with the locked limits), `blocks.toml` (block checks of this design), `pending` |
| `tests/` | Pointer testbench, tests of the measurement scripts, the CI driver |
| `doc/` | Design review, design failures, datasheet |

## Ports

| Port | Direction | Description |
|---|---|---|
| VDD, VSS | supply | 1.08 to 1.32 V |
| VINP, VINN | input | differential input, 0.40 V common mode, full scale 0.60 V peak differential |
| VREF | input | 0.30 V reference from the bench, through 1 kohm with 100 nF |
| CLK | input | 200 MHz clock |
| PD | input | power-down, active high |
| DWA_EN | input | TI-RDWA on when high; low holds the pointer at 0 |
| CODE[2:0] | output | quantizer code 0 to 4, registered on the rising clock edge |
