# Gyrerail datasheet

Gyrerail is a second-order continuous-time delta-sigma modulator for on-die rail and current-sense telemetry on SKY130. It converts a ±0.3 V differential input at 0.9 V common mode into a one-bit stream at 64 MHz, and a sinc3 decimate-by-64 filter on sky130_fd_sc_hd turns that stream into 19-bit words at 1 MHz. The modulator is built from the kit's 1.8 V devices, MIM capacitors and poly resistors, and runs from 1.62 V to 1.98 V over -40 C to 125 C.

The feedback path does not depend on how long the quantizer takes to decide. A StrongARM latch decides on the second integrator's output, a master-slave flip-flop retimes the decision at the falling clock edge, and a return-to-zero current-steering DAC delivers its charge only in the second half of the period, after the flip-flop has settled. A slow decision near the latch's trip point therefore delivers the same charge as a fast one. The latch's cross-coupled pairs and the inverters after it are LVT devices and the flip-flop is made of clocked inverters, so that the chain settles at `q` well before the window opens even at ss, 1.62 V and -40 C, for a decision only 10 nV from its own trip point.

## Features

- 64 dB SNDR over 500 kHz for a -6 dBFS tone at every corner (model with parameters from the corner's block runs); the transistor loop with the extracted core meets it at tt, ss_cold, ff_hot and ff, 1.98 V, -40 C (see Transistor spectrum)
- ±0.3 V differential full scale at 0.9 V common mode, from a 1 kΩ differential source
- Metastability-insensitive feedback, with a DAC charge that varies by less than 0.5% from 0.1 mV to 50 mV of latch overdrive (extracted core)
- Every decision settles at `q` at least 0.87 ns before the DAC window opens, even 10 nV from the quantizer chain's trip point, at every corner, and such a decision's charge is within 0.09% of a strong one's (`core_late_decision` and `core_late_charge`, extracted core alone)
- Under 2.0 mW at 1.8 V and 27 C, decimator excluded
- 19-bit unsigned sinc3 output at 1 MHz, with an output-valid strobe
- A real-number SystemVerilog model for chip-level simulation, with its parameters taken from transistor runs at each corner
- Quantizer, flip-flop and DAC drawn as one core of 196 µm by 295 µm

## Key parameters

| Parameter | Min | Typ | Max | Unit | Limit | Source |
|---|---|---|---|---|---|---|
| SNDR, -6 dBFS tone, 0 to 500 kHz | 67.3 | 68.2 | 68.2 | dB | ≥ 64 dB | model |
| Model against transistor loop, DC test | 0 | 0.781 | 0.781 | % FS | ≤ 1.5 % FS | extracted |
| DC error from ideal, 256 clocks, untrimmed | 0.781 | 0.781 | 1.56 | % FS | ≤ 4.5 % FS | extracted |
| Supply power while converting, 1.8 V, 27 C | 1.97 | 1.97 | 1.97 | mW | ≤ 2.0 mW | extracted |
| Input-referred noise, 1 Hz to 500 kHz, 125 C | 28.7 | 30.1 | 31.3 | uV | ≤ 35 uV | schematic |
| Full-scale error | 0.51 | 0.51 | 0.51 | % | ≥ -1.0 and ≤ 1.0 % | extracted |
| Front-end HD3 at -6 dBFS | -90.3 | -82.7 | -76.9 | dBc | ≤ -75 dBc | schematic |
| DAC charge change, 0.1 to 50 mV overdrive | 4.14e-05 | 0.000128 | 0.000616 | % | ≤ 0.5 % | extracted |
| Start-up, integrator common modes within 10 mV | 1.5 | 1.75 | 1.81 | us | ≤ 2.0 us | extracted |
| CMFB1 phase margin | 60.7 | 64.6 | 66.9 | deg | ≥ 50 deg | schematic |
| CMFB2 phase margin | 88.4 | 92.5 | 97.1 | deg | ≥ 50 deg | extracted |
| DAC bias loop phase margin | 60.8 | 60.8 | 61.8 | deg | ≥ 50 deg | extracted |
| DAC bias loop phase margin, ff, 1.98 V, -40 C | 54.2 | - | 54.2 | deg | ≥ 50 deg | extracted |
| Decimator setup slack, slow corner, 5% derate | 5.42 | 5.42 | 5.42 | ns | ≥ 0 ns | routed |
| Decimator hold slack, fast corner, 5% derate | 0.228 | 0.228 | 0.228 | ns | ≥ 0 ns | routed |

Min and Max are the least and greatest figures over the three CI corners (tt: 1.8 V, 27 C; ss_cold: ss, 1.62 V, -40 C, high R and C; ff_hot: ff, 1.98 V, 125 C, low R and C), Typ is the tt figure, the noise row takes each corner at 125 C, and the second bias-loop row is ff_hot moved to -40 C. Where a bench prints a figure more than once at a corner, as `bias_loop` does for the master loop with rst high and low, the worse one is taken. Every figure comes from one CI run, `.ci/run` with an empty HOME on a clean clone of commit b701eb2 with no other simulation on the host, which holds this revision's circuits, benches, model and logic, read from the logs of its finished runs with `python3 tools/results_table.py signoff/gyrerail.toml build/signoff/gyrerail --runs --keys ...`. The Source column says what each figure was simulated on: the model (with parameters from that corner's block runs, which use the extracted core), the extracted core (with the other blocks as schematics), the schematics alone, the RTL, or the routed decimator.

SQNR, the model's figure with its noise off, reads 70.2, 69.1 and 69.3 dB at tt, ss_cold and ff_hot (the CI run named above; `make spectrum_blocks` on 6c89ad8 read the same), so the loop's own noise shaping leaves room for the front end's noise at every corner. The transistor loop's own SNDR is given under Transistor spectrum, at the CI corners and at ff, 1.98 V, -40 C with low R and C, where Rz C2/T is 1.46 and o1 swings most. Rz C2/T is lowest, 1.43, at ss, 1.62 V, -40 C with low R and C, where no spectrum has been run. The model reads 67.77 dB of SNDR (68.30 dB of SQNR) there (`make spectrum_blocks CORNER=ff_cold`).

## Pins

### Modulator (`gyrerail`)

| Pin | Direction | Function |
|---|---|---|
| `inp`, `inn` | in | Differential input, 0.9 V common mode, ±0.3 V full scale, from up to 1 kΩ differential |
| `clk` | in | 64 MHz clock, full swing, with a 50% duty cycle and 0.1 ns edges as in the benches. Each DAC pulse lasts as long as the clock is low, so full scale is proportional to the clock's low time. Every figure is for a clock with no jitter, and jitter on either edge adds to the in-band noise |
| `rst` | in | Active high. Shorts both integrators, clears the flip-flop, holds the DAC split and precharges the DAC's gate filter |
| `vref` | in | 0.9 V reference, high impedance (the benches drive it through 5 kΩ) |
| `q` | out | Bitstream, full-swing CMOS, changes shortly after the falling clock edge, and 1 means a positive input. `q` also drives the core's DAC logic, so a load on it slows the decision that the DAC uses. Every figure holds with 20 fF on `q`, as in the benches, and a longer route or a pad needs a buffer |
| `vdd`, `vss` | supply | 1.62 V to 1.98 V |

### Decimator (`sinc3_decimate64`)

| Pin | Direction | Function |
|---|---|---|
| `clk` | in | The modulator's clock |
| `rst` | in | Synchronous reset, active high |
| `q` | in | The modulator's bitstream, sampled on the rising clock edge |
| `data[18:0]` | out | Output word, unsigned |
| `valid` | out | High for one clock when a new word is on `data`, once every 64 clocks |

## Reset and clock sequence

Start the clock with the supply, and hold `rst` high for at least 1.5 µs after the supply has reached its final value. During that time the bias block starts, the switch-driver rail settles under the running clock, and the DAC's gate filter is precharged. Release `rst` at a falling clock edge. The first decision after the release is taken at the next rising edge and appears on `q` after the falling edge that follows. The integrators' common modes settle within 2 µs of the supply ramp (the `startup` row below), so a release at 1.5 µs or later starts the loop from its reset state at every corner.

A reset while converting must last at least 2.1 µs, not 1.5 µs. Its rising edge shares charge from the DAC reference's precharge copies into the bias block's master gate, every bias current collapses for about 17 clocks, and the DAC current comes back within 0.1% 69, 79 and 102 clocks after the rise at ff_hot, tt and ss_cold, and the o2 common mode within 1 mV after 107, 121 and 134 clocks (extracted core, a copy of the `loop_dc` deck that raises `rst` again while converting, run outside CI). A shorter reset restarts the loop with a DAC current that is still low: after 32 clocks a +0.5 FS input read +0.531 instead of +0.5 at tt.

Assert the decimator's `rst` with the modulator's and release it on the same rising edge or later. Discard the first three words after the release, which hold the sinc3 response of fewer than 190 bits.

## Output coding

A one on `q` stands for +1 and a zero for -1. At a DC input Vin the bitstream mean is ideally Vin/0.3 V, so +0.15 V gives three ones in four clocks. The decimator counts ones as 1 and zeros as 0, so its word is the sinc3-weighted sum of the last 190 bits, 262,144 (2^18) for all ones and 0 for all zeros, and a DC input gives a word of 131,072 × (1 + Vin/0.3 V). The word rate is 1 MHz (64 MHz / 64). The filter's group delay is 94.5 modulator clocks, and a word is complete 7 clocks before its `valid` because of the input register and the staggered combs.

A sustained overload (a run of ones or zeros longer than 190 clocks) reads as exactly full scale or zero. The 19-bit arithmetic wraps inside the filter by design, and the word never wraps.

## Noise

The input-referred noise is an estimate from ngspice's `.noise`, because ngspice has no periodic noise analysis. The `noise` bench holds the DAC split (one half source into each output) and steered (both into one output), and reports the mean of the two spectra, because the DAC steers for half of each period. Inside the window the whole DAC current goes to one side, so the steered state carries the DAC reference's noise, of which the 2 MΩ gate filter's kT/C is the largest part. Every figure below is from `noise` at 125 C on the schematics (the DAC's filter and reference as in the core's schematic), in the CI run named under Key parameters.

| Corner at 125 C | Split (µV rms) | Steered (µV rms) | Mean of the states (µV rms) | Largest split contributor | Largest steered contributor |
|---|---|---|---|---|---|
| tt | 27.0 | 33.0 | 30.1 | tail degeneration resistors, 8.3 µV each | filter resistor kT/C, 13.6 µV |
| ss_cold | 28.3 | 34.1 | 31.3 | tail degeneration resistors, 8.8 µV each | filter resistor kT/C, 13.8 µV |
| ff_hot | 25.5 | 31.6 | 28.7 | tail degeneration resistors, 7.6 µV each | filter resistor kT/C, 13.2 µV |

The model injects the input share of this noise at its input and the DAC reference's share as noise on the DAC charge, each as a seeded random sequence shaped to the spectrum of its own corner's `.noise` run at that corner's temperature.

## Model

`gyrerail_model` (`model/gyrerail.sv`) steps the loop's equations 64 times a clock period: the transconductor's DC transfer as a table (so its distortion is in the loop), both integrators with their leakage, Rz and C2 with the pole of the o2 node's capacitance, the DAC charge of a one and a zero in its window, the one-after-one charge error, the quantizer chain's two trip points read at `q` (for a one after a zero and a zero after a one) and its settling time at `q` against overdrive, and the reset state. A decision that settles after the window opens steers the old bit's current until it settles, as the transistors do. Its parameter defaults are an ideal loop with no noise, so you can drop it into a chip simulation without a parameter file. The `model` and `model_agreement` benches each write `gyrerail_corner`, a wrapper with every parameter from their own block runs at a corner, which you can use in place of the defaults.

| Port | Type | Function |
|---|---|---|
| `clk` | logic | 64 MHz clock |
| `rst` | logic | Active high, as the modulator's |
| `vin` | real | Differential input in volts |
| `q` | logic | Bitstream, changes at the falling clock edge |

The `model` bench at each corner also prints the parameters that it took from its block runs, and `model_agreement` the bitstream mean's gap to the transistor loop. These are from the CI run named under Key parameters; the trip points and settling come from the late-decision deck at the 20 ps step that the model's benches use.

| Parameter | tt | ss_cold | ff_hot |
|---|---|---|---|
| SNDR, -6 dBFS (dB) | 68.2 | 67.6 | 67.3 |
| SQNR, noise off (dB) | 70.2 | 69.1 | 69.3 |
| Transconductor Gm (µS) | 375 | 347 | 403 |
| Its HD3 at -6 dBFS, from the table (dBc) | -82.8 | -90.1 | -76.9 |
| Second integrator gm (µS) | 122 | 118 | 125 |
| C1 a side (pF) | 28.1 | 31.4 | 24.9 |
| Rout C1/T | 947 | 882 | 829 |
| Rz C2/T | 1.96 | 2.42 | 1.57 |
| Rz Co2/T | 0.023 | 0.027 | 0.020 |
| Rout C2/T | 580 | 565 | 554 |
| Charge of a one (pC) | 1.764 | 1.608 | 1.934 |
| One after one (%) | 0.063 | 0.045 | 0.069 |
| Window opening after the falling edge (ns) | 2.65 | 4.06 | 2.05 |
| Window width (ns) | 7.99 | 8.03 | 8.01 |
| Latch clock after the window (ns) | 0.35 | 0.33 | 0.39 |
| Trip point at `q`, one after a zero (mV) | 0.740 | 0.960 | 0.437 |
| Trip point at `q`, zero after a one (mV) | 0.468 | 0.686 | 0.163 |
| `q` settled, 10 nV past the trip point, one / zero (ns) | 1.19 / 1.54 | 2.25 / 2.37 | 0.95 / 1.18 |
| Full scale (V) | 0.3000 | 0.2961 | 0.3066 |
| Input noise at the corner's temperature (µV rms) | 23.5 | 22.1 | 25.5 |
| DAC reference noise on the charge (ppm rms) | 28.5 | 27.0 | 30.0 |
| Bitstream mean gap to the transistor loop (% FS) | 0.781 | 0.781 | 0 |

## Decimator

`sinc3_decimate64` (`rtl/sinc3_decimate64.sv`) is a Hogenauer filter: three integrators at the modulator clock, three combs updated once every 64 clocks on staggered enables, and 19-bit arithmetic that wraps by design. It runs from the modulator's clock in one clock domain. On sky130_fd_sc_hd it takes 1,553 cells, 182 of them flip-flops and 330 taps, with 11,491 µm² of cell area on a die of 26,548 µm². The kit's stock OpenROAD flow (`flow/decimator.sh`) routes it with no violation, and at 64 MHz with a 5% early and late derate its worst setup slack is 5.42 ns at the slow corner (ss, 1.60 V, 100 C) and its worst hold slack 0.23 ns at the fast corner (ff, 1.95 V, -40 C), from the `decimator_flow` run of the same CI run. The self-checking testbench drives it from the model's bitstream, with a tone, DC levels and forced overloads, and compared 797 words with a reference computed apart from the RTL with no failure; the reset test in Icarus found no unknown output bit after reset (`decimator_sim`, RTL, same CI run).

## Limitations

- At ss, 1.62 V, 125 C with high R and C, a crossing outside CI, the integrators' common modes settle in 2.52 µs and the core's charge share reads 0.9725 (`doc/crossings.md`, last `make crossings` run).
- Noise figures are estimates from `.noise` of the DAC held split and steered, because ngspice has no periodic noise analysis and its devices are silent in transient. The model's noise is a seeded sequence shaped to those spectra.
- The model holds no latch noise and no clamping of the integrator states beyond the ends of its transfer tables. The charge of a zero after a zero is taken to carry the same error as a one after a one.
- The model switches a late decision's DAC current when `q` settles, about 0.7 ns before the transistors' DAC current does, so it would be optimistic where decisions are late. On the present chain none is late at the CI corners (its late band is empty at tt, ss_cold and ff_hot).
- A reset while converting must last 2.1 µs (see Reset and clock sequence).
- The model, which the SNDR row judges, reads 1.80 to 2.15 dB above the transistor loop on the same records at tt, ff_hot and ff, 1.98 V, -40 C (Transistor spectrum); the mechanism of that gap has not been isolated.

## Transistor spectrum

`make spectrum CORNER=X` runs the transistor loop with the extracted core for records of 2,048 counted clocks of a -6 dBFS tone at 156.25 kHz, so that HD2 and HD3 fall in the band, each starting at its own phase of the tone. The tone and the in-band noise and distortion are pooled in power over the records, and the input noise of the noise bench at the corner's own temperature is added as power. The noiseless model of the corner's model bench runs the same records. The deck integrates with the trapezoidal rule, chgtol = 1e-15 and a 25 ps maximum step; halving the step at ss_cold moves the change of o1 over each clock by 0.0073% of a full-scale DAC step rms. The transistors are silent in transient, so the records hold no device noise.

From `make spectrum`'s bench on the circuits of commit 02f42b2, which are those of 6c89ad8 (extracted core; model and noise benches from the same circuits at each corner), eight records at ss_cold (0 to 315 degrees in steps of 45) and four at the other corners (0, 90, 180 and 270 degrees); ± is one standard error from the records' spread:

| Corner | Records, SQNR in order of starting phase (dB) | Pooled SQNR (dB) | Input noise (uV rms) | SNDR (dB) | Noiseless model, same records (dB) |
|---|---|---|---|---|---|
| tt (1.8 V, 27 C) | 74.38 / 68.21 / 68.03 / 67.61 | 68.88 ± 1.05 | 26.6 at 27 C | 67.16 | 70.80 |
| ss_cold (ss, 1.62 V, -40 C, high R and C) | 69.27 / 66.39 / 70.83 / 73.33 / 68.52 / 66.90 / 66.05 / 71.67 | 68.47 ± 0.83 | 24.9 at -40 C | 67.05 | 68.04 |
| ff_hot (ff, 1.98 V, 125 C, low R and C) | 65.67 / 69.60 / 67.49 / 67.65 | 67.38 ± 0.79 | 28.7 at 125 C | 65.92 | 69.54 |
| ff_cold (ff, 1.98 V, -40 C, low R and C) | 68.46 / 66.53 / 68.60 / 68.34 | 67.89 ± 0.54 | 23.2 at -40 C | 66.77 | 69.69 |

The transistor loop meets 64 dB of SNDR at every corner of the table, with 65.92 dB at ff_hot the least. The noiseless model reads 1.92 dB above the loop at tt, 2.15 dB at ff_hot and 1.80 dB at ff, 1.98 V, -40 C, and 0.43 dB below it at ss_cold, so the model's SNDR figures in the table above overstate the loop's by about 2 dB at those three corners.

The plot below is the weakest of those records, ff_hot at 0 degrees (65.67 dB), beside the noiseless model at that corner on the same record (`doc/plots/make_plots.py --spectrum` on that record's run folder).

![Transistor loop against the model](plots/spectrum_compare.png)

## Plots

Each plot below was made by `doc/plots/make_plots.py` (`make plots`) from the run folders named in its caption.

![Model output spectrum](plots/model_spectrum.png)

The model's output at -6 dBFS, tt, with and without its noise (`model` bench at tt, CI run).

![SNDR against input level](plots/sndr_levels.png)

The model's SNDR and SQNR against input level at tt, 16,384 clocks a level (the model built by the `model` bench at tt, CI run).

![DC transfer](plots/dc_transfer.png)

The bitstream mean's error over 256 clocks from reset: the model at tt against the transistor loop with the extracted core at every corner (`model` and `loop_dc`, CI run).

![Input noise](plots/input_noise.png)

The input-referred noise density at 125 C, the mean of the split and steered DAC states (`noise`, schematics, CI run).

![DAC charge against overdrive](plots/dac_charge.png)

The change of a one's DAC charge from its value at 0.1 mV of latch overdrive (`dac_charge` in `signoff/core.toml`, extracted core alone, CI run).

![Drawn core](plots/core_layout.png)

The drawn core, 196 µm by 295 µm, from `layout/core.py`.
