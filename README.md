# Gyrerail

Gyrerail is a second-order continuous-time delta-sigma modulator on SKY130 for on-die rail and current-sense telemetry. It converts a ±0.3 V differential input at 0.9 V common mode, driven from a 1 kΩ differential source, into a one-bit stream at 64 MHz, for 64 dB SNDR over 500 kHz from 1.62 V to 1.98 V and from -40 C to 125 C, in at most 2.0 mW.

Its feedback path is insensitive to latch metastability. A StrongARM latch decides, a master-slave flip-flop retimes the decision, and a return-to-zero current-steering DAC is gated to the second half of each clock period, after the flip-flop has settled. The charge of each DAC pulse therefore does not depend on how long the latch took to resolve, as long as the flip-flop settles before the window opens. The chain is built so that it does at every corner: the latch's cross-coupled pairs and the inverters after it are LVT devices, and the flip-flop is made of clocked inverters, so that even a decision 10 nV from the chain's own trip point is within 10% of its rail at `q` more than 0.3 ns before the window opens (`core_late_decision`).

This release is the whole product. The loop is at transistor level, and the core (clock buffers and delay line, latch, flip-flop, DAC gate, DAC with its reference and filter, and the switch-rail decoupling) is drawn by one klayout.db script and simulated from its extraction in every bench that instantiates it. A real-number SystemVerilog model of the loop takes its parameters from block runs at each corner, a sinc3 decimate-by-64 filter on sky130_fd_sc_hd turns the bitstream into 19-bit words at 1 MHz, and `doc/datasheet.md` describes the IP for integration.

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

Every figure below comes from one CI run, `.ci/run` with an empty HOME on a clean clone of commit b701eb2, with no other simulation on the host, which holds this revision's circuits, benches, model and logic. The clone had no lock beside it, so signoff's lock comparison read N/A in that run, and `signoff lock` in the project read LOCK PASS. Corners: tt (1.8 V, 27 C), ss_cold (ss, 1.62 V, -40 C, high R and C), ff_hot (ff, 1.98 V, 125 C, low R and C); `noise` runs each corner at 125 C, and the mismatch samples run at tt. The Source column says what each figure was simulated on: extracted (the drawn core's extraction, the other blocks as schematics), schematic, model (the real-number model with parameters from its own block runs at that corner), RTL (the decimator in Verilator and Icarus) or routed (the decimator after OpenROAD). The tables were made by `tools/results_table.py` from the logs of the runs of the modulator's configuration (`--runs`, so that the Source column can tell the drawn core's extraction from a schematic) and from `spec/values.csv` of the core's configuration.

### The modulator (`signoff/gyrerail.toml`)

| Row | Limit | tt | ss_cold | ff_hot | Other | Source |
|---|---|---|---|---|---|---|
| `dc_error_schematic` | ≤ 2.0 % FS | 0.781 | - | - | - | schematic |
| `dc_error` | ≤ 4.5 % FS | 0.781 | 1.56 | 1.56 | - | extracted |
| `dc_error_mismatch` | ≤ 4.5 % FS | - | - | - | worst 2.34 of 6 mismatch samples | extracted |
| `dac_charge` | ≤ 0.5 % | 0.000128 | 0.000616 | 4.14e-05 | - | extracted |
| `power` | ≤ 2.0 mW | 1.97 | - | - | - | extracted |
| `cmfb1_phase_margin` | ≥ 50 deg | 64.6 | 66.9 | 60.7 | - | schematic |
| `cmfb2_phase_margin` | ≥ 50 deg | 92.5 | 97.1 | 88.4 | - | extracted |
| `bias_phase_margin` | ≥ 50 deg | 60.8 | 61.4 | 61.8 | - | extracted |
| `startup` | ≤ 2.0 us | 1.75 | 1.81 | 1.5 | - | extracted |
| `input_noise` | ≤ 35 uV | - | - | - | 28.7 at ff_hot temp=125; 31.3 at ss_cold temp=125; 30.1 at tt temp=125 | schematic |
| `model_sndr` | ≥ 64 dB | 68.2 | 67.6 | 67.3 | - | model |
| `model_dc_agreement` | ≤ 1.5 % FS | 0.781 | - | - | - | extracted |
| `model_sndr_typical` (stretch) | ≥ 68 dB | 68.2 | - | - | - | model |
| `model_dc_agreement_corners` (stretch) | ≤ 1.5 % FS | 0.781 | 0.781 | 0 | - | extracted |
| `decimator_failures` | ≤ 0 | 0 | - | - | - | RTL |
| `decimator_unknown_outputs` | ≤ 0 | 0 | - | - | - | RTL |
| `decimator_route_violations` | ≤ 0 | 0 | - | - | - | routed |
| `decimator_setup_slack_slow` | ≥ 0 ns | 5.42 | - | - | - | routed |
| `decimator_hold_slack_slow` | ≥ 0 ns | 0.827 | - | - | - | routed |
| `decimator_setup_slack_fast` | ≥ 0 ns | 5.48 | - | - | - | routed |
| `decimator_hold_slack_fast` | ≥ 0 ns | 0.228 | - | - | - | routed |
| `full_scale_typical` | ≥ -1.0 and ≤ 1.0 % | 0.51 | - | - | - | extracted |
| `input_gm_flatness` | ≤ 1.0 % | 0.121 | 0.145 | 0.269 | - | schematic |
| `input_headroom` | ≥ 0.03 V | 0.101 | 0.116 | 0.0735 | - | schematic |
| `tail_headroom` | ≥ 0.15 V | 0.294 | 0.228 | 0.375 | - | schematic |
| `tail_saturation` | ≥ 0.03 V | 0.121 | 0.0721 | 0.178 | - | schematic |
| `input_hd3` | ≤ -75 dBc | -82.7 | -90.3 | -76.9 | - | schematic |
| `integrator1_leakage` | ≥ 100 | 905 | 689 | 820 | - | schematic |
| `switch_rail_phase_margin` | ≥ 50 deg | 63.9 | 69.9 | 59.5 | - | extracted |
| `startup_reached` | ≥ 1 | 1 | 1 | 1 | - | extracted |
| `startup_dac_current` | ≤ 2.0 us | 0.766 | 1.03 | 0.672 | - | extracted |
| `window_margin` | ≥ 0.3 ns | 1.69 | 2.51 | 1.32 | - | extracted |
| `o1_swing` | ≤ 120 mV | 56.3 | 38.2 | 77.8 | - | extracted |
| `load_headroom` | ≥ 0.05 V | 0.36 | 0.222 | 0.504 | - | extracted |
| `integrator2_zero_pole` | ≤ 0.03 | 0.0231 | 0.0267 | 0.02 | - | extracted |
| `integrator2_leakage` | ≥ 50 | 423 | 394 | 412 | - | extracted |
| `switch_rail_excursion` | ≤ 16 mV | 6.56 | 6.3 | 7.09 | - | extracted |
| `bias_phase_margin_cold` | ≥ 50 deg | - | - | - | 54.2 at ff_hot temp=-40 | extracted |
| `o1_swing_cold` | ≤ 120 mV | - | - | - | 85.1 at ff_hot temp=-40 | extracted |

Every row is met, and both configurations end SIGNOFF PASS with both planted faults of each caught. Where a bench prints a row's figure more than once at a corner, the table gives the worse one: the master loop's margin with rst low, and the switch rail's at its reset load. The quantizer chain settles every decision at `q` before the DAC window opens at every corner, so the switch rail's excursion at ss_cold now reads 6.3 mV (34.7 mV on the chain before). The stretch row `model_sndr_typical` reads 68.2 dB at tt against its 68 dB; it is printed only. The model's SNDR rows read 1.8 to 2.2 dB above the transistor loop's at tt and ff_hot, which `make spectrum` measures: see Transistor spectrum. The model's rows take their parameters from the `model` and `model_agreement` benches' own block runs at each corner, which simulate the extracted core, and the agreement rows compare the model with the transistor loop with the extracted core over the same 256 clocks from reset. With its noise off the model reads 70.2, 69.1 and 69.3 dB of SQNR at tt, ss_cold and ff_hot.

The decks that signoff runs print ngspice's own process CPU (`cpu_s`, user plus system, read from `/proc` by the deck before it ends) and its elapsed time (`wall_s`), and the loop benches also print `cpu_s_per_clock`; the model benches print the CPU of their block runs, of the model and of their transistor loop. CI prints these at the end of its log, beside the run's wall time and the CPU of the whole run. In the CI run above the loop with the extracted core took 0.51 to 0.60 s of CPU a clock and the schematic loop 0.32 s, with eight to ten runs on eight cores; the `model` bench took 322 to 349 s of CPU a corner and `model_agreement` 781 to 789 s, of which its transistor loop took 444 to 466 s. The whole run took 2,206 s of wall time and 14,416 s of CPU on eight cores (from `/usr/bin/time` around `.ci/run`): 1,835 s for the modulator's rows and 349 s for its planted faults, beside 1,521 s and 484 s for the core's. The CI run of 15b99b2 took 1.49 to 1.74 s a clock and 6,019 s in all on the same circuits but the second integrator's Rz, so the host's own pace moves these figures by more than the circuits do. The run is within the 7,200 s that CI is given but not the 30 minutes that it aims at, and stands in `signoff/pending` as `ci_wall_time`.

### The drawn core alone (`signoff/core.toml`)

The core is 196 by 295 um (57,883 um²), drawn by `layout/core.py`. signoff's DRC and LVS (through Magic and Netgen) are clean, and the extraction (capacitance only) goes into every bench that instantiates the core.

| Row | Limit | tt | ss_cold | ff_hot | Other | Source |
|---|---|---|---|---|---|---|
| `core_dac_charge` | ≤ 0.5 % | 0.000128 | 0.000616 | 4.14e-05 | - | extracted |
| `core_window_margin` | ≥ 0.3 ns | 1.69 | 2.51 | 1.32 | - | extracted |
| `core_delta` | ≥ 0.1 and ≤ 1.25 ns | 0.35 | 0.325 | 0.388 | - | extracted |
| `core_one_after_one` | ≥ -0.5 and ≤ 0.5 % | -0.0412 | 0.00394 | -0.08 | - | extracted |
| `core_charge_share` | ≥ 0.975 and ≤ 1.025 | 0.99 | 0.991 | 0.989 | - | extracted |
| `core_late_decision` | ≥ 0.3 ns | 1.11 | 1.68 | 0.868 | - | extracted |
| `core_late_charge` | ≤ 0.5 % | 0.000681 | 0.0867 | 0.000517 | - | extracted |

### Corner crossings

`make crossings` runs each block's shortest bench at ss 1.62 V 125 C, ff 1.62 V 125 C, ff 1.98 V -40 C and each process with the opposite passive corner, outside CI, and the loop and the model at ff 1.98 V -40 C and ss 1.62 V 125 C, where Rz C2/T is furthest from nominal. `doc/crossings.md` holds the table of its last run, `python3 crossings/run_crossings.py --cores 2 --jobs 4` on commit db106a5 (extracted core). Its circuits are this revision's except the second integrator's Rz, which was 1.67 kOhm there and is 1.87 kOhm now, and `make crossings` has not been run since that change. Two of 127 rows miss there, `startup` at ss_hot (2.52 us) and the core's charge share at ss_hot (0.9725), and both stand in `signoff/pending`. The bias block's master loop has its least margin at ff_cold, 54.2 degrees. With the present Rz, `integrator2_ac` alone was rerun at every crossing (`signoff sim crossings/gyrerail.toml integrator2_ac --corner ...`, schematic): Rz C2/T spans 1.43 (ss_low_passives) to 2.66 (ff_high_passives), and Rz C_o2/T reaches 0.0299 at ss_hot, within its 0.03. The model at ff_cold, where Rz C2/T is 1.46, reads 67.77 dB of SNDR (68.30 dB of SQNR) in `make spectrum_blocks CORNER=ff_cold`, against 64.87 dB with the earlier Rz in the crossings run.

### Transistor spectrum

`make spectrum CORNER=X` runs, outside CI, the transistor loop with the extracted core for records of 2,048 counted clocks of a -6 dBFS tone at 156.25 kHz (bin 5, so that HD2 and HD3 fall in the band), one at each starting phase of `TONE_PHASES` (eight, 0 to 315 degrees in steps of 45, by default), after 64 reset clocks and 128 settling clocks (`make -j2 spectrum` runs the model and noise benches at the corner beside them). The deck integrates with the trapezoidal rule at ngspice's default truncation tolerance, chgtol = 1e-15 and a 25 ps maximum step. Halving that step at ss_cold moves the change of o1 over each clock by 0.0073% of a full-scale DAC step rms, under the 0.02% of full scale rms that 64 dB at -6 dBFS leaves for all in-band error (`doc/design_notes.md`, Integration settings of the spectrum deck); `make spectrum CORNER=ss_cold_half_step` runs the bench at half the step, about 6,000 s of CPU a record, and has not been run in full. It pools the tone and the in-band noise and distortion in power over the records, prints one standard error of the pooled figure from the records' spread, adds the input noise that the noise bench gives at the corner's own temperature, and holds the SNDR to the specification's 64 dB. It also runs the noiseless model built by the corner's model bench on the same records, and holds the loop's own SQNR to 66 dB and the model to at most 1.5 dB above the loop, bars of the project's own. The transistors are silent in transient, so the records hold no device noise.

These are the runs of `make spectrum`'s bench on the circuits of commit 02f42b2, which are those of 6c89ad8 (extracted core; the model and noise benches at each corner on the same circuits), eight records at ss_cold and four, at 0, 90, 180 and 270 degrees, at the other corners:

| Corner | Records, SQNR in order of starting phase (dB) | Pooled SQNR (dB) | Input noise (uV rms) | SNDR (dB) | Noiseless model, same records (dB) |
|---|---|---|---|---|---|
| tt (1.8 V, 27 C) | 74.38 / 68.21 / 68.03 / 67.61 | 68.88 ± 1.05 | 26.6 at 27 C | 67.16 | 70.80 |
| ss_cold (ss, 1.62 V, -40 C, high R and C) | 69.27 / 66.39 / 70.83 / 73.33 / 68.52 / 66.90 / 66.05 / 71.67 | 68.47 ± 0.83 | 24.9 at -40 C | 67.05 | 68.04 |
| ff_hot (ff, 1.98 V, 125 C, low R and C) | 65.67 / 69.60 / 67.49 / 67.65 | 67.38 ± 0.79 | 28.7 at 125 C | 65.92 | 69.54 |
| ff_cold (ff, 1.98 V, -40 C, low R and C) | 68.46 / 66.53 / 68.60 / 68.34 | 67.89 ± 0.54 | 23.2 at -40 C | 66.77 | 69.69 |

The transistor loop meets 64 dB at all four corners, with 65.92 dB at ff_hot the least, 1.9 dB to spare; the records' spread leaves each pooled figure about ±0.5 to ±1.1 dB uncertain. Its SQNR meets the project's own 66 dB at each. The noiseless model reads 1.92, 2.15 and 1.80 dB above the loop on the same records at tt, ff_hot and ff_cold, over the project's 1.5 dB, and 0.43 dB below it at ss_cold, so the model that signs off the SNDR row is about 2 dB optimistic at three corners; that stands in `signoff/pending`.

## Tools

`signoff` is required. It is the project's sign-off command: it runs every bench at every corner, checks the drawn core's DRC, LVS and extraction, applies the planted faults, and holds each figure to the specification's rows. Its last line is the verdict, and only `SIGNOFF PASS` means the design is signed off. `SIGNOFF OPEN` means that everything that failed is on the pending list in `signoff/pending`, and `SIGNOFF FAIL` that something else failed.

The benches and the layout also need ngspice 45, the sky130A kit under `$PDK_ROOT` (default `/opt/pdk`), Magic and Netgen (for signoff's DRC, extraction and LVS), KLayout's Python module `klayout` in `$PYTHON_EXE`, Python 3 with NumPy, and GNU make. The model needs Verilator 5, the decimator's reset test Icarus Verilog, and its flow OpenROAD-flow-scripts under `$FLOW_HOME` (default `/opt/orfs/flow`) with Yosys and OpenROAD. `make plots` installs matplotlib from PyPI into a virtual environment under `build/`.

## Getting started

You run the typical-corner loop on the schematics and print its DC transfer with

    make

and you run the project's own tests followed by the whole sign-off with

    make test

`make test` draws the core (`make layout`, into `build/layout/core.gds`), then runs `signoff run signoff/core.toml` (the drawn core alone) beside `signoff run signoff/gyrerail.toml` (the modulator, with the core's extraction), and fails if either fails. `make bench BENCH=noise CORNER=ss_cold` runs one bench at one corner while you design; a bench that instantiates the core needs `make layout` first. `make crossings` runs each block's shortest bench at the corner crossings, outside CI, and writes `doc/crossings.md`. `make spectrum CORNER=ss_cold` runs the transistor loop with the extracted core for eight records of 2,048 counted clocks of a -6 dBFS tone at one corner (tt by default), outside CI, beside the model and noise benches at that corner (see Transistor spectrum). `make plots` makes the datasheet's plots from the last sign-off runs. CI runs `.ci/run`, which installs what it needs, runs `make test`, and prints `signoff/pending`, each loop run's process CPU per clock, and its own wall time and total CPU.

## Ports

| Port | Direction | Function |
|---|---|---|
| `inp`, `inn` | in | Differential input, 0.9 V common mode, ±0.3 V full scale |
| `clk` | in | 64 MHz clock, full swing, with a 50% duty cycle as in the benches. Each DAC pulse lasts as long as the clock is low, so full scale is proportional to the clock's low time. Every figure is for a clock with no jitter, and jitter on either edge adds to the in-band noise |
| `rst` | in | Active high. Shorts both integrators, clears the flip-flop, holds the DAC split and the switch drivers still, and precharges the DAC's gate filter. Hold it high for 1.5 us after the supply ramp |
| `vref` | in | 0.9 V reference, high impedance |
| `q` | out | Bitstream, full-swing CMOS, changes shortly after the falling clock edge, and 1 means a positive input. `q` also drives the core's DAC logic, so a load on it slows the decision that the DAC uses. Every figure holds with 20 fF on `q`, as in the benches, and a longer route or a pad needs a buffer |
| `vdd`, `vss` | supply | 1.62 V to 1.98 V |

The ideal bitstream mean at a DC input Vin is Vin/0.3 V, where a one counts +1 and a zero -1. Inside, `rst` also reaches the bias block, which adds the precharge copies of the DAC reference while it is high, and the core.

## Model and decimator

`gyrerail_model` in `model/gyrerail.sv` has the modulator's ports as `clk`, `rst`, `vin` (a `real`, the differential input in volts) and `q`. Its parameter defaults are an ideal loop with no noise. The `model` and `model_agreement` benches each write a wrapper, `gyrerail_corner`, with every parameter taken from their block runs at the corner, into their run folder, and `model_params.txt` beside it lists the same values. `model` then runs the model's tone and `model_agreement` the model's DC test beside the transistor loop's. `sinc3_decimate64` in `rtl/` takes `clk`, `rst` and `q` and gives `data[18:0]` with a `valid` strobe every 64 clocks. The datasheet describes both.

## Files

| Path | Contents |
|---|---|
| `netlist/` | One block a file: `gm_input`, `integrator1`, `integrator2`, `bias`, `strongarm`, `msff`, `dac_gate`, `dac`, the `core` and the top `gyrerail` |
| `layout/core.py` | The klayout.db script that draws the core |
| `model/` | The real-number model (`gyrerail.sv`), its Verilator driver and `run_model.py`, the `model` and `model_agreement` benches |
| `rtl/` | The sinc3 decimator, `sinc3_decimate64.sv` |
| `flow/` | The decimator's OpenROAD flow script, configuration and constraints |
| `bench/` | ngspice decks, one for each row and review check, `return_ratio.ctl` (the loop-gain measurement that `bias_loop` includes), the model's block decks in `bench/model/`, and the decimator's testbenches in `bench/decimator/` |
| `signoff/` | The sign-off configurations (`gyrerail.toml`, `core.toml`), the specification's locked limits and the pending list |
| `crossings/` | The corner crossings' configurations and `run_crossings.py`, which writes `doc/crossings.md` |
| `spectrum/` | The configuration of `make spectrum` |
| `tools/` | `bench_cpu.py` (ngspice's process CPU, elapsed time and CPU per clock from a bench log), `loop_break.py` (runs a deck on a copy of the netlist with a loop-gain probe at one device pin), `noise_table.py` (the noise bench's contributor table), `run_schematic.sh` (the loop on the core's schematic), `spectrum.py` (in-band SNDR), `loop_spectrum.py` and `spectrum_compare.py` (`make spectrum`), `results_table.py` (the results tables of this page and the datasheet) |
| `tests/` | Tests of the project's own scripts, their inputs in `tests/cases/`, and the planted faults in `tests/faults/` |
| `doc/datasheet.md`, `doc/plots/` | The datasheet, its plots and `make_plots.py`, which made them |
| `doc/design_review.rst` | The faults found in the plan, their fixes and the runs that cover them |
| `doc/design_notes.md` | Design failures met while building, with cause and fix |
| `doc/crossings.md` | Each block's shortest bench at the corner crossings |
