# Gyrerail

Gyrerail is a second-order continuous-time delta-sigma modulator on SKY130 for on-die rail and current-sense telemetry. It converts a ±0.3 V differential input at 0.9 V common mode, driven from a 1 kΩ differential source, into a one-bit stream at 64 MHz, for 64 dB SNDR over 500 kHz from 1.62 V to 1.98 V and from -40 C to 125 C, in at most 2.0 mW.

Its feedback path is insensitive to latch metastability. A StrongARM latch decides, a master-slave flip-flop retimes the decision, and a return-to-zero current-steering DAC is gated to the second half of each clock period, after the flip-flop has settled. The charge of each DAC pulse therefore does not depend on how long the latch took to resolve, as long as the flip-flop settles before the window opens (see the open item on the slow corner below).

This release is the whole loop at transistor level. The core (clock buffers and delay line, latch, flip-flop, DAC gate, DAC with its reference and filter, and the switch-rail decoupling) is drawn by one klayout.db script and simulated from its extraction in every bench that instantiates it. The real-number model, the sinc3 decimator, the datasheet and two of the four planted faults are not built yet, and stand in `signoff/pending`.

## Block diagram

```
             +----------+   o1p/o1n   +-------------+  o2p/o2n  +----------------------------------+
 inp/inn --->| gm_input |------------>| integrator1 |---------->| integrator2 |--> core:           |
 (1 kOhm)    | Gm, Rs   |      ^      | C1, CMFB1   |           | gm2, C2+Rz, |   strongarm        |--> q
             +----------+      |      +-------------+           | CMFB2       |   -> msff          |
                               |                                +-------------+   -> dac_gate      |
                               +---- dacp/dacn: two gated half sources, second half  <- dac        |
 vref --> bias --> bias currents, vcm (1.1 V), vsw (1.4 V)        clk --> clock buffer, clkd, clks |
```

The transconductor and the DAC sum their currents on the first integrator's capacitors. The second integrator has a small resistor in series with each of its large capacitors, whose zero keeps the loop stable while the o2 node's own capacitance stays far from the loop's timing. The latch is clocked by `clks`, after the DAC current has fallen at the window close, so every DAC pulse ends before the next decision. The DAC's half sources take their gate through a 2 MOhm filter of about 100 pF with their own gates, which `rst` precharges from a replica.

## Results

Every figure below comes from one of two runs of this revision, named in each table's Run column. Corners: tt (1.8 V, 27 C), ss_cold (ss, 1.62 V, -40 C, high R and C), ff_hot (ff, 1.98 V, 125 C, low R and C); `noise` runs each corner at 125 C, and the mismatch samples run at tt.

- CI: `.ci/run` on a clean clone of commit 52efaf5, whose circuits, benches and drawing this revision keeps (`signoff run -j 6 signoff/gyrerail.toml`), read from its logs in `build/signoff/gyrerail/spec/` as each run finished. The loop's mismatch samples 3 to 6, `o1_swing_cold` and `dac_charge` inside the modulator's configuration were still running when this page was written, so they are not in the table; CI prints them.
- sim: `signoff sim signoff/gyrerail.toml BENCH --corner tt,ss_cold,ff_hot` on the same netlists (`bias_loop`, `cmfb1`, `cmfb2`, `integrator2_ac`, `gm_input_sweep`, `integrator1_split`, `full_scale` at tt, `startup`, `noise`).
- core: `signoff run -j 2 signoff/core.toml` in the same CI run, whose verdict was SIGNOFF PASS: DRC, LVS, the extraction and every row passed, and both planted faults (the switch drivers on the undelayed clock, a half-source unit drawn as a dummy) were caught.

The Core column says how the core is simulated: extracted (from `make layout` and Magic), schematic (`loop_dc_schematic` only), or none where the bench holds no core. The bias block, the front end and the integrators are always schematics. `input_noise` is an estimate from `.noise` with the DAC held steered and held split, the mean of the two spectra, because ngspice has no periodic noise analysis.

### The modulator (`signoff/gyrerail.toml`)

| Row | Limit | tt | ss_cold | ff_hot | Other | Core | Run |
|---|---|---|---|---|---|---|---|
| `dc_error_schematic` | ≤ 2.0 % FS | 0 | - | - | - | schematic | CI |
| `dc_error` | ≤ 4.5 % FS | 0.781 | 0.781 | 1.56 | - | extracted | CI |
| `dc_error_mismatch` | ≤ 4.5 % FS | - | - | - | worst 1.56 of 2 mismatch samples at tt | extracted | CI |
| `power` | ≤ 2.0 mW | 1.97 | - | - | - | extracted | CI |
| `cmfb1_phase_margin` | ≥ 50 deg | 64.6 | 66.9 | 60.7 | - | none | sim |
| `cmfb2_phase_margin` | ≥ 50 deg | 91.5 | 95.8 | 87.6 | - | extracted | sim |
| `bias_phase_margin` | ≥ 50 deg | 60.5 | 62.6 | 60.3 | - | extracted | sim |
| `startup` | ≤ 2.0 us | 1.72 | 1.80 | 1.45 | - | extracted | sim |
| `input_noise` | ≤ 35 uV | 30.1 | 31.2 | 28.6 | - | none | sim |
| `full_scale_typical` | ≥ -1.0 and ≤ 1.0 % | 0.284 | - | - | - | extracted | sim |
| `input_gm_flatness` | ≤ 1.0 % | 0.121 | 0.145 | 0.269 | - | none | sim |
| `input_headroom` | ≥ 0.03 V | 0.101 | 0.116 | 0.0735 | - | none | sim |
| `tail_headroom` | ≥ 0.15 V | 0.294 | 0.228 | 0.375 | - | none | sim |
| `tail_saturation` | ≥ 0.03 V | 0.121 | 0.0721 | 0.178 | - | none | sim |
| `input_hd3` | ≤ -75 dBc | -82.7 | -90.3 | -76.9 | - | none | sim |
| `integrator1_leakage` | ≥ 100 | 903 | 685 | 818 | - | none | sim |
| `switch_rail_phase_margin` | ≥ 50 deg | 60.8 | 67.6 | 66.5 | - | extracted | sim |
| `startup_reached` | ≥ 1 | 1.00 | 1.00 | 1.00 | - | extracted | sim |
| `startup_dac_current` | ≤ 2.0 us | 0.75 | 1.02 | 0.563 | - | extracted | sim |
| `o1_swing` | ≤ 120 mV | 56.5 | 38.3 | 79.1 | - | extracted | CI |
| `load_headroom` | ≥ 0.05 V | 0.359 | 0.222 | 0.501 | - | extracted | CI |
| `integrator2_zero_pole` | ≤ 0.03 | 0.0206 | 0.0239 | 0.0179 | - | extracted | sim |
| `integrator2_leakage` | ≥ 50 | 423 | 394 | 412 | - | extracted | sim |
| `switch_rail_excursion` | ≤ 16 mV | 7.52 | 34.7 | 7.48 | - | extracted | CI |
| `bias_phase_margin_cold` | ≥ 50 deg | - | - | - | 54.7 at ff_hot temp=-40 | extracted | sim |

`switch_rail_excursion` misses at ss_cold and stands in `signoff/pending`: at that corner a late latch decision can leave the flip-flop's master metastable into the DAC window (see the design notes). The loop runs took 1.8 to 2.0 s of CPU per clock with the extracted core, and `loop_dc_schematic` 1.0 s, on a host running eight runs at once; CI prints these figures at the end of its log. Each loop run has an hour before its time-out; from the loop runs' CPU time, a whole CI run takes about an hour on eight cores, above the 30 minutes that CI aims at.

### The drawn core alone (`signoff/core.toml`)

The core is 196 by 295 um (57,883 um²), drawn by `layout/core.py`. signoff's DRC and LVS (through Magic and Netgen) are clean, and the extraction (capacitance only) goes into every bench that instantiates the core.

| Row | Limit | tt | ss_cold | ff_hot | Other | Core | Run |
|---|---|---|---|---|---|---|---|
| `core_dac_charge` | ≤ 0.5 % | 0.000233 | 0.0993 | 1.03e-05 | - | extracted | CI |
| `core_window_margin` | ≥ 0.3 ns | 1.71 | 2.56 | 1.33 | - | extracted | CI |
| `core_delta` | ≥ 0.1 and ≤ 1.25 ns | 0.36 | 0.341 | 0.395 | - | extracted | CI |
| `core_one_after_one` | ≥ -0.5 and ≤ 0.5 % | 0.118 | 0.126 | 0.044 | - | extracted | CI |
| `core_charge_share` | ≥ 0.975 and ≤ 1.025 | 0.991 | 0.997 | 0.99 | - | extracted | CI |

### Corner crossings

`make crossings` runs each block's shortest bench at ss 1.62 V 125 C, ff 1.62 V 125 C, ff 1.98 V -40 C and each process with the opposite passive corner, outside CI; `doc/crossings.md` holds the table of the last run (extracted core). Two of 125 rows miss there, `startup` at ss_hot (2.50 us) and the core's charge share at ss_hot (0.9745), and both stand in `signoff/pending`.

## Tools

`signoff` is required. It is the project's sign-off command: it runs every bench at every corner, checks the drawn core's DRC, LVS and extraction, applies the planted faults, and holds each figure to the specification's rows. Its last line is the verdict, and only `SIGNOFF PASS` means the design is signed off. `SIGNOFF OPEN` means that everything that failed is on the pending list in `signoff/pending`, and `SIGNOFF FAIL` that something else failed.

The benches and the layout also need ngspice 45, the sky130A kit under `$PDK_ROOT` (default `/opt/pdk`), Magic and Netgen (for signoff's DRC, extraction and LVS), KLayout's Python module `klayout` in `$PYTHON_EXE`, Python 3 and GNU make.

## Getting started

You run the typical-corner loop on the schematics and print its DC transfer with

    make

and you run the project's own tests followed by the whole sign-off with

    make test

`make test` draws the core (`make layout`, into `build/layout/core.gds`), then runs `signoff run signoff/core.toml` (the drawn core alone) beside `signoff run signoff/gyrerail.toml` (the modulator, with the core's extraction), and fails if either fails. `make bench BENCH=noise CORNER=ss_cold` runs one bench at one corner while you design; a bench that instantiates the core needs `make layout` first. `make crossings` runs each block's shortest bench at the corner crossings, outside CI, and writes `doc/crossings.md`. CI runs `.ci/run`, which installs what it needs, runs `make test`, and prints `signoff/pending`, the loop's CPU time per clock and its wall time.

## Ports

| Port | Direction | Function |
|---|---|---|
| `inp`, `inn` | in | Differential input, 0.9 V common mode, ±0.3 V full scale |
| `clk` | in | 64 MHz clock, full swing |
| `rst` | in | Active high. Shorts both integrators, clears the flip-flop, holds the DAC split and the switch drivers still, and precharges the DAC's gate filter. Hold it high for 1.5 us after the supply ramp |
| `vref` | in | 0.9 V reference, high impedance |
| `q` | out | Bitstream, full-swing CMOS, changes shortly after the falling clock edge; 1 means a positive input |
| `vdd`, `vss` | supply | 1.62 V to 1.98 V |

The ideal bitstream mean at a DC input Vin is Vin/0.3 V, where a one counts +1 and a zero -1. Inside, `rst` also reaches the bias block, which adds the precharge copies of the DAC reference while it is high, and the core.

## Files

| Path | Contents |
|---|---|
| `netlist/` | One block a file: `gm_input`, `integrator1`, `integrator2`, `bias`, `strongarm`, `msff`, `dac_gate`, `dac`, the `core` and the top `gyrerail` |
| `layout/core.py` | The klayout.db script that draws the core |
| `bench/` | ngspice decks, one for each row and review check |
| `signoff/` | The sign-off configurations (`gyrerail.toml`, `core.toml`), the specification's locked limits and the pending list |
| `crossings/` | The corner crossings' configurations and `run_crossings.py`, which writes `doc/crossings.md` |
| `tools/` | `bench_cpu.py` (CPU time per clock from a bench log), `noise_table.py` (the noise bench's contributor table), `run_schematic.sh` (the loop on the core's schematic) |
| `tests/` | Tests of the project's own scripts, their inputs in `tests/cases/`, and the planted faults in `tests/faults/` |
| `doc/design_review.rst` | The faults found in the plan, their fixes and the runs that cover them |
| `doc/design_notes.md` | Design failures met while building, with cause and fix |
| `doc/crossings.md` | Each block's shortest bench at the corner crossings |
