# Gyrerail

Gyrerail is a second-order continuous-time delta-sigma modulator on SKY130 for on-die rail and current-sense telemetry. It converts a ±0.3 V differential input at 0.9 V common mode, driven from a 1 kΩ differential source, into a one-bit stream at 64 MHz, for 64 dB SNDR over 500 kHz from 1.62 V to 1.98 V and from -40 C to 125 C, in at most 2.0 mW.

Its feedback path is insensitive to latch metastability. A StrongARM latch decides, a master-slave flip-flop retimes the decision, and a return-to-zero current-steering DAC is gated to the second half of each clock period, after the flip-flop has settled. The charge of each DAC pulse therefore does not depend on how long the latch took to resolve.

This release is the first transistor-level cut of the whole loop, simulated from its schematics. The drawn core, the real-number model, the sinc3 decimator and the planted faults are not built yet, and stand in `signoff/pending`.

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

The transconductor and the DAC sum their currents on the first integrator's capacitors. The second integrator has a resistor in series with each capacitor, whose zero keeps the loop stable. The latch is clocked by `clks`, 0.44 ns after the DAC window closes, so every DAC pulse ends before the next decision.

## Results

Every figure below is from the schematic (no layout is drawn yet) and comes from the sign-off run of CI, `signoff run signoff/gyrerail.toml` in `.ci/run` on a clean clone, which left them in `build/signoff/gyrerail/spec/`. Corners: tt (1.8 V, 27 C), ss_cold (ss, 1.62 V, -40 C, high R and C), ff_hot (ff, 1.98 V, 125 C, low R and C). The noise bench runs each corner at 125 C. The mismatch samples run at tt.

| Row | Limit | tt | ss_cold | ff_hot | Bench |
|---|---|---|---|---|---|
| DC error, ±0.5 FS, 256 clocks | 2.0% FS (tt) | 0.78% | - | - | `loop_dc_schematic` |
| DC error, every corner | 4.5% FS | 0.78% | 1.56% | 1.56% | `loop_dc` |
| DC error, six mismatch samples | 4.5% FS | 3.13% worst | - | - | `loop_dc` |
| Power while converting | 2.0 mW (tt) | 1.91 mW | - | - | `loop_dc` |
| DAC charge spread, 0.1 to 50 mV | 0.5% | 0.0002% | 0.0001% | 0.0007% | `dac_charge` |
| CMFB1 phase margin | 50 deg | 77.6 | 78.4 | 75.0 | `cmfb1` |
| CMFB2 phase margin | 50 deg | 86.6 | 95.9 | 78.3 | `cmfb2` |
| Bias loop phase margin | 50 deg | 68.8 | 67.8 | 71.4 | `bias_loop` |
| Start-up | 2.0 us | 1.02 us | 1.06 us | 0.94 us | `startup` |
| Input noise, 1 Hz to 500 kHz, 125 C | 35 uV | 66.4 uV | 70.2 uV | 61.8 uV | `noise` (estimate from .noise) |

The input noise misses its row and is listed as pending. It is an estimate from `.noise`, because ngspice has no periodic noise analysis. The DAC is held steered and held split, and the mean of the two spectra is reported.

The design's own rows, from the same run:

| Row | Limit | tt | ss_cold | ff_hot | Bench |
|---|---|---|---|---|---|
| Full scale Idac/(2 Gm) against 0.3 V | ±1% (tt) | -0.24% | - | - | `full_scale` |
| Gm change over ±0.3 V and the o1 swing | 1% | 0.17% | 0.14% | 0.48% | `gm_input_sweep` |
| Least Vds - Vdsat, input pair and cascodes | 0.03 V | 0.106 V | 0.160 V | 0.053 V | `gm_input_sweep` |
| Least tail Vds at full scale | 0.15 V | 0.242 V | 0.179 V | 0.319 V | `gm_input_sweep` |
| Rout C1/T, DAC split, ±0.12 V | 100 | 396 | 401 | 338 | `integrator1_split` |
| Switch-rail regulator phase margin | 50 deg | 73.8 | 78.0 | 77.3 | `bias_loop` |
| Bias points reach their design values | yes | yes | yes | yes | `startup` |
| DAC current within 1% | 2.0 us | 0.92 us | 1.06 us | 0.88 us | `startup` |
| td - tcq | 0.3 ns | 0.77 ns | 1.31 ns | 0.53 ns | `dac_charge` |
| Peak o1 state, half the differential swing | 120 mV | 91 mV | 60 mV | 152 mV | `loop_dc` |
| Least Vsd - Vdsat, loads and bleeders | 0.05 V | 0.331 V | 0.252 V | 0.384 V | `loop_dc` |

The peak o1 state reaches 152 mV at ff_hot, above the 120 mV that C1 was sized for, and its row is pending. Low capacitors, a high DAC current and a low Rz C2/T add up at that corner. The loads keep 0.38 V of Vsd - Vdsat there, and Gm stays flat over the swing.

The loop simulated in 0.32 s of CPU per clock in the typical-corner `loop_dc_schematic` run, and in 0.28 s to 0.40 s across the ten loop runs, which CI prints. The figure moves with the load on the host. The whole sign-off run took 496 s of wall time on 8 cores.

## Tools

`signoff` is required. It is the project's sign-off command: it runs every bench at every corner and holds each figure to the specification's rows. Its last line is the verdict, and only `SIGNOFF PASS` means the design is signed off. `SIGNOFF OPEN` means that everything that failed is on the pending list in `signoff/pending`.

The benches also need ngspice 45, the sky130A PDK under `$PDK_ROOT` (default `/opt/pdk`), Python 3 and GNU make.

## Getting started

You run the typical-corner loop and print its DC transfer with

    make

and you run the project's own tests followed by the whole sign-off with

    make test

`make bench BENCH=noise CORNER=ss_cold` runs one bench at one corner while you design. CI runs `.ci/run`, which installs what it needs, runs `make test`, prints `signoff/pending` and its wall time, and fails on `SIGNOFF FAIL`.

## Ports

| Port | Direction | Function |
|---|---|---|
| `inp`, `inn` | in | Differential input, 0.9 V common mode, ±0.3 V full scale |
| `clk` | in | 64 MHz clock, full swing |
| `rst` | in | Active high. Shorts both integrators and clears the flip-flop. Hold it high for 1.5 us after the supply ramp |
| `vref` | in | 0.9 V reference, high impedance |
| `q` | out | Bitstream, full-swing CMOS, changes shortly after the falling clock edge; 1 means a positive input |
| `vdd`, `vss` | supply | 1.62 V to 1.98 V |

The ideal bitstream mean at a DC input Vin is Vin/0.3 V, where a one counts +1 and a zero -1.

## Files

| Path | Contents |
|---|---|
| `netlist/` | One block a file: `gm_input`, `integrator1`, `integrator2`, `bias`, `strongarm`, `msff`, `dac_gate`, `dac`, the `core` and the top `gyrerail` |
| `bench/` | ngspice decks, one for each row and review check |
| `signoff/` | The sign-off configuration, the specification's locked limits and the pending list |
| `tools/bench_cpu.py` | Reads ngspice's CPU time from a bench log and prints it per clock |
| `tests/` | Tests of the project's own scripts; their inputs are in `tests/cases/` |
| `doc/design_review.rst` | The faults found in the plan, their fixes and the runs that cover them |
| `doc/design_notes.md` | Design failures met while building, with cause and fix |
