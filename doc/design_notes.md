# Design notes

Each entry records a design failure met while building Gyrerail, with its cause and the fix that was kept. Figures are from the schematic, in the bench and corner named.

## Loop and feedback path

**Input pair and cascodes out of headroom at ff_hot.** With o1 at 0.9 V and a ±0.2 V swing, the cascode sources had to sit below 0.5 V, while the upper input source reaches about 0.6 V at ff_hot with a full-scale input. o1 now sits at 1.1 V, C1 is 25 pF a side so the swing stays near ±0.1 V, and the cascode gate comes from a replica whose source tracks the pair's sources. `gm_input_sweep` holds Gm flat within 0.2% over the swing at tt.

**Split-phase flicker noise of the DAC switches.** In the split phase the two switches of one current source form a differential pair, and their flicker noise reached the input at 97 uV rms (`noise`, tt at 125 C, DAC held split). The DAC is now two half sources of 110 uA, each with its own switch pair, so each output takes its own source in the split phase and no pair of switches shares a source.

**Make-before-break in the split DAC.** Each half source now swaps outputs at a window edge, and a gap between the two gates starves it. The vsw-rail inverters rise fast and fall slowly, so the switch being turned on conducts before its partner lets go. The overlap is the same at both window edges.

**DAC charge follows the switch-driver rail.** The slow gate fall makes the window charge depend on vsw, by about 1.4% for 45 mV (`full_scale`, tt). The rail settles in about 1 us after the clock starts, so `full_scale` averages after 1 us, and full scale is trimmed there.

**Bias loop too slow for the start-up.** The reference amplifier slewed its 3 pF compensation with 2 uA, so the bias currents arrived near 1 us, and the DAC filter was released by rst before its gate had charged. The DAC current then never started within the run (`startup`, tt, bias points not reached). The amplifier tails carry 4 uA, the transconductor's bias line carries 40 uA into shorter tails, and the test releases rst near 1.5 us.

**Filter capacitance against start-up time.** A 45 pF mirror filter would lower its kT/C noise, but the degenerated reference diode charges it through about 15 kOhm during reset, which takes longer than the 2 us start-up. The first cut therefore had no filter. The filter that followed is precharged from a replica of its own (see Noise).

**Trapezoidal ringing in the DAC charge.** At 0.5 ns steps the trapezoidal rule gave a one 2.10 DAC units of charge and a zero 1.99, so the loop's mean missed its ideal by 2.3% FS (`loop_dc_schematic`, tt). Gear integration gives 2.02 and 2.02, as 0.1 ns steps do. The loop benches use Gear with trtol = 12 and the KLU solver, which bring the loop to 0.24 s of CPU per clock. A charge tolerance of 1e-13 made the latch decide wrongly, so chgtol keeps its default.

## Bias and references

**Switch-driver rail from a source follower.** An NMOS follower cannot deliver the 1.35 V rail from a 1.62 V supply. The DAC switch (nfet_01v8, W=50 L=1, 110 uA, 0.5 V source-body voltage) needs 0.81 V of Vgs at tt, and a follower above a replica of it would need a gate near 1.9 V. The rail is now a small regulator with a PMOS pass device, a divider to 2/3 and a Miller capacitor.

**Regulator margin with the core's decoupling.** The core holds about 15 pF on vsw, and with the regulator's first 1.5 pF Miller capacitor the loop had 36 degrees of margin (`bias_loop`, tt). The Miller capacitor is now 4.5 pF and the amplifier runs at 2 uA, which gives 75 degrees.

**Reference amplifiers with a PMOS input pair.** With vref at 0.6 V the amplifier's output could not rise above about 1.05 V, while the PMOS master's gate must sit at 1.43 V at ff_hot. The reference is now 0.9 V, and both amplifiers use an NMOS LVT input pair with a PMOS mirror load.

**Regular PMOS in the bias mirrors.** sky130_fd_pr__pfet_01v8 needs about 1.2 V of Vsg at 20 uA (W=40, L=2) at tt and 1.36 V at ss_cold, which leaves the mirror gate below the amplifier's range at 1.62 V. The bias mirrors use pfet_01v8_lvt.

**MOS capacitor with no model.** A 30 um by 30 um nfet_01v8 fails with "could not find a valid modelname" because the kit's bins end at L = 20 um.

**Loop-gain probe inside a block.** A Middlebrook injection needs a source in series with the loop, and a deck cannot place one inside a subcircuit without editing the product. `cmfb1` and `cmfb2` take the loop gain as H/(1 - H) of the closed-loop response from vcm, because their sense pairs weigh vcm and the output common mode alike. A break at the load gates with the loading kept agreed within 1 degree for CMFB1. The bias block's reference amplifier is not symmetric in that way, so `bias_loop` breaks the master loop in a copy of the netlist (see Bias and references).

## Front end

**Cascode gate at ss_cold.** A degenerated PMOS feed cannot reach the 1.3 to 1.45 V cascode gate from 1.62 V. The feed is a plain L = 4 PMOS mirror, and the LVT cascodes have their bodies tied to their sources.

**Bleeder gate at ss_cold.** pfet_01v8 needs about 1.24 V of Vsg there, so the bleeder gate sits at 0.15 V and the bleeders can be degenerated by only 0.2 V.

**CMFB1 could not pull the load gate low.** An NMOS-pair CMFB could not reach the 0.2 V load gate at ss_cold. The sense current is folded onto a degenerated replica diode that sets the load gate.

**Leaky loads.** With W of 40 to 100 um the loads had 0.22 to 0.26 V of Vdsat, and Rout fell to 38.6 kOhm a side at ff_hot with 1.62 V. The loads are W = 200, L = 1, and the replica ratio is 1:5 to keep the phase margin.

**Sense pairs saturating.** Undegenerated weak-inversion sense pairs steer fully at ±0.12 V of o1. Each sense device has 14 kOhm of degeneration.

**o1 common-mode offset.** Mirror errors left o1 about 30 mV from vcm. A balance diode on the reference drains and a cascode on the replica took most of it out.

**Transconductor tail length.** L = 8 tails cut flicker noise but their gates charged too slowly for the start-up. The tails are L = 3.

## Second integrator and core

**CMFB2 headroom.** The sense-pair drains had no headroom at ss_cold with a standard-Vt PMOS diode. LVT diodes and LVT controlled loads fixed it, with a standard-Vt fixed share.

**Integrator 2 leakage.** An L = 0.5 pair and L = 1 LVT loads gave Rout·C2/T of 44. The pair is L = 2 and the loads L = 3.

**o2 common-mode drift.** NMOS mirror Vds mismatch moved o2 by 36 mV at ss_cold. All mirror devices are L = 4.

**CMFB2 opening at large swing.** The sense pairs steered fully. They are L = 4 and run in strong inversion.

**Window width across corners.** Unequal rise and fall delays in the delay line changed the charge of a one by -7% to +3%. The delay line is two matched RC and inverter sections, and the NOR pull-ups are LVT, which holds the spread near ±0.3%.

**DAC current back to split before the decision.** The switch turns on only near the top of its gate swing, so delta was raised to about 0.44 ns.

**Latch decisions at long steps.** With the trapezoidal rule the latch decided wrongly at steps of 50 ps or more even at ±5 mV. The DAC charge bench uses Gear.

## Mends from the crossings

The first crossings run (`python3 crossings/run_crossings.py --schematic`, on the core's schematic before the layout) missed five rows. Three were mended below, and two of them now stand as rows of the design at ff_hot moved to -40 C, which is ff, 1.98 V, -40 C with low R and C. The other two, `core_delta` at ff_cold (-0.012 ns) and ff_high_passives (0.055 ns), were read on the core's schematic; the run on the extraction reads 0.107 and 0.364 ns, within their row (`doc/crossings.md`). That run misses two rows, which stand in `signoff/pending`: `startup` at ss_hot (2.50 us, o2 common mode) and the core's charge share at ss_hot (0.9745 against 0.975).

**Master loop at ff, 1.98 V, -40 C.** `bias_loop` read 49.2 degrees there, because the reference amplifier pair's gm peaks at that crossing. A 7.5 kOhm unit in each source of the pair cuts its gm by about a quarter and keeps its slew current. The row `bias_phase_margin_cold` holds 50 degrees there. The crossings run then read 54.7 degrees, a figure that the next note shows was high.

**Master loop margin read through the vref pin.** `bias_loop` took the master loop's gain as H/(1 - H) of the response from the vref pin to `feedback`, which holds only where the amplifier's output follows the difference of its inputs alone. The vref pair drives the master gate directly, while the feedback pair drives the diode side of the PMOS mirror (then 8/4 LVT), so the formula lost the mirror's pole and read 7 to 8 degrees high at every corner. Broken at the gate of Xmref_b and measured by return ratio, the loop had 53.6, 55.3 and 53.9 degrees at tt, ss_cold and ff_hot with rst low, and 46.5 degrees (unity gain at 6.6 MHz) at ff, 1.98 V, -40 C, low R and C, where the formula read 54.7 (`signoff sim signoff/gyrerail.toml bias_loop --corner X`, extracted core). The mirror devices are now 4/2, the same W/L with a quarter of the gate area, which moves the mirror pole (gm over the gate and junction capacitance at the operating point) from about 11 MHz to about 35 MHz at that crossing. The same runs then read 60.8, 61.4 and 61.8 degrees, and 54.2 degrees at 7.1 MHz at ff, 1.98 V, -40 C. Copies of the deck's AC analyses alone read 58.1 degrees at ff, 1.62 V, -40 C, 57.7 at ss, 1.98 V, -40 C and 58.3 at ss, 1.62 V, -40 C with low R and C, against 50.6, 51.3 and 51.4 before. This first attempt was kept.

The smaller mirror adds 0.1 uV of input noise at ss_cold (31.19 to 31.29 uV, `noise` at 125 C, schematic) and moves full scale from 0.579% to 0.510% at tt (`full_scale`, extracted core). The master gate now settles sooner after the supply ramp, which ends the bias currents' start-up overdrive sooner, and that overdrive is what charges the DAC's gate filter fastest. The DAC current therefore reaches its band later, at 0.766, 1.032 and 0.672 us at tt, ss_cold and ff_hot against 0.751, 1.02 and 0.563 us, and at 1.079 us against 1.047 us at ss, 1.62 V, 125 C, high R and C. Start-up as a whole reads 1.735, 1.813 and 1.485 us against 1.719, 1.80 and 1.454 us, and 2.516 us against 2.501 us at ss, 1.62 V, 125 C, which stays listed (`signoff sim ... startup --corner X`, extracted core, each pair run on this revision and the one before it on the same host, except the ss_cold figures before the change, which are from the last CI run). The model at ff, 1.98 V, -40 C, low R and C reads 64.87 dB of SNDR with the new mirror and 64.77 dB with the old one (`signoff sim crossings/gyrerail.toml model --corner ff_cold`, both on the present quantizer chain), so the fall from 66.15 dB on the chain before is the chain's, not the mirror's. At tt the model reads 67.45 dB of SNDR and 68.96 dB of SQNR against 67.59 and 69.73 dB with the old mirror (`signoff sim signoff/gyrerail.toml model --corner tt`, both runs on this host), on model parameters that moved by about 0.07%. That is within the scatter of one record of the tone, about 0.9 dB.

**o1 swing at ff, 1.98 V, -40 C.** `loop_dc` read 120.4 mV of peak o1 state against 120 mV, where low capacitors, the highest DAC current and the lowest Rz C2/T meet. C1 is 15 units a side (27 pF) instead of 14, and the row `o1_swing_cold` holds 120 mV there; the crossings run reads 96.7 mV with the extracted core.

**Tail saturation and HD3 at ss, 1.62 V, -40 C, low passives.** HD3 at -6 dBFS read -73.3 dBc, because the tails sat near their saturation edge where the tail current is highest and the pair's sources lowest. Every cell of the transconductor's mirror is 100/2 instead of 75/3 (W/L 50 against 25); a longer cell at the same W/L did not help. Each tail is two 550/2 devices, because the kit has no nfet_01v8 bin at W = 1100. The crossings run reads -79.9 dBc there.

**o2 start-up at ss, 1.62 V, 125 C, high passives (open).** `startup` reads 2.50 us there, from o2: its common mode reads 0.95 V at the release and closes on 1.08 V with about 0.37 us of time constant, CMFB2's own pace with 16.4 pF a side. With the second integrator's reference at half a cell, 18 uW more at tt, o2 starts higher and the run reads 1.94 us (extracted core, rerun of the crossing's deck). Not kept within the power row; the crossing stands in `signoff/pending`.

**Charge share at ss, 1.62 V, 125 C, high passives (open).** `dac_charge` on the extracted core reads 0.9745 against 0.975: the window is 8.04 ns wide there, but its slow edges take 2.5% of Idac T/2. It stands in `signoff/pending`.

## Noise

The noise row was worked at ss_cold's process at 125 C, its worst corner. Each attempt below is from `noise` on the schematic, split, steered and mean of the two in uV.

| Attempt | Change | ss_cold at 125 C |
|---|---|---|
| 0 | first cut | 48.6 / 86.6 / 70.2 |
| 1 | tails degenerated by 76 mV, pair 240/0.5 | 32.7 split, steered not yet filtered |
| 2 | pair 960/1, bootstrapped cascodes, tails at 0.1 V, loads 600/1.5 at 0.15 V, LVT bleeders at 0.4 V | 28.5 split |
| 3 | DAC reference filter (2 MOhm, 81 pF), bias mirrors not degenerated | 28.5 / 40.4 / 35.0 |
| 4 | bias mirrors degenerated by 0.15 V, reference amplifier pair 24/3 | 28.5 / 34.8 / 31.8 |
| 5 | tails at 220 uA for HD3, filter of kit resistors (2 MOhm) and 24 MOS capacitor units | 28.1 / 33.1 / 30.7 |
| 6 | transconductor mirror cells 100/2, C1 27 pF, DAC reference diode at 20.5 uA, second integrator and vcm references a quarter cell | 28.3 / 33.9 / 31.2 |

**Degenerated tails lost Gm.** Degenerating the tails dropped Gm from 370 to 361 uS (`gm_input_sweep`, tt) at the same tail current. The first cut's tails (750/3, about 110 kOhm of output resistance) had taken signal current from the source nodes and added about 9 uS of temperature-dependent transconductance. The DAC mirror was trimmed again (40.6 to 42.2 um), and `full_scale` reads -0.08% at tt.

**HD3 at 125 C.** With 200 uA tails and a fixed cascode bias, HD3 at -6 dBFS was -74.3 dBc at ff_hot (`gm_input_sweep`). The weak-inversion pair's own limit is about -75.5 dBc at 125 C, and the L = 0.5 pair's DIBL added to it as its Vds followed the input. A 960 um pair under the fixed cascode made it worse (-67.5 dBc), because its sources rose towards the cascode sources. The pair is now 960/1, each cascode gate is bootstrapped on its own pair source through a replica and 38 kOhm, so the pair keeps about 0.2 V of Vds, and the tails carry 220 uA. HD3 is -77.9 dBc at ff_hot.

**LVT model bin.** An nfet_01v8_lvt of W = 1440 um in one instance fails with "could not find a valid modelname". The pair stays at W = 960 um.

**Tail saturation at ss_cold.** 0.12 V of tail degeneration left 0.043 V of Vds - Vdsat at -FS (`gm_input_sweep`, ss_cold). The tails take 0.1 V, which leaves 0.058 V.

**Loads at hot, low supply.** W = 200, L = 1 loads with 0.2 V of degeneration had 0.018 V of Vsd - Vdsat at ss, 1.62 V, 125 C with o1 at 1.22 V, and were in triode at ff, 1.62 V, 125 C (operating point with o1 held 0.24 V apart). The loads are 600/1.5 with 0.15 V of degeneration, which leaves 0.10 and 0.08 V there.

**Precharge copies leaked.** With the four precharge copies switched by an LVT PMOS in their drain, the off switch leaked about 5 uA at ff_hot and the DAC current ran 12% high with rst low. A standard PMOS drain switch of 20/1 dropped 0.42 V at ss_cold and starved the DAC mirror by 15%. Every mirror cell now has a standard PMOS enable (L = 0.5) at its source, always on except in the four copies, and the precharged gate lies within 0.16% of its rst-low value at every corner.

**Replica switch drop.** A 20/1 switch in the replica's drain cost 0.21% of precharge accuracy at ss_cold. It is 40/0.5, which costs 0.15%.

**Release kick.** When rst fell, the copies' sources collapsed and coupled 50 mV into the master gate, vcm rose to 1.16 V, and o1 settled at 1.83 us (`startup`, tt). The copies' gates leave the master gate through a transmission gate and are pulled to vdd while rst is low, and o1 settles at 1.11 us.

**Bias loop without the copies.** With the copies' gates off the master gate, the master loop is faster and has 56.5 degrees of margin at tt, against 66.3 degrees with rst high. `bias_loop` reports the lower of the two.

**Start-up reference with the clock low.** In an operating point with the clock low the window is open and the latches settle mid-rail, so both half sources ran at 72% of their current. The reference operating point holds the clock high, which keeps the DAC split.

**Filter kT/C.** The filter's kT/C is the largest single line of the steered state, 13.9 uV, and 9.8 uV in the mean at ss_cold (125 C), with about 100 pF and a gain of about 2 from gate to input at that corner.

## Second integrator and switch rail

**Rz C_o2 pole.** The o2 node carries 193 fF a side at tt, and with Rz = 10.9 kOhm Rz C_o2/T was 0.134 at tt, 0.155 at ss_cold and 0.117 at ff_hot (`integrator2_ac`). Rz is 1.67 kOhm and C2 16.4 pF a side, which keeps Rz C2/T at 1.75 and brings Rz C_o2/T to about 0.02.

**Latch decisions in the loop bench.** With the smaller Rz, o2 swings about seven times less, and the latch in the loop bench decided wrongly on inputs of up to 60 mV (58 to 93 wrong decisions in 255 at ss_cold), which raised the peak o1 state to 178 mV. The cause was numerical. The latch's inner nodes hold a few fC, under ngspice's default charge tolerance of 10 fC, so their steps went unchecked. `loop_dc` sets chgtol = 1e-15 with trtol = 12, and no decision above 1 mV is wrong. A latch run with 10 ps steps decides correctly at 2 mV at every corner.

**o2 common mode slower with the large C2.** With 16.4 pF on each side, CMFB2 crossed unity at 0.30 MHz instead of 1.8 MHz, and o2 settled 1.75 us after the supply ramp (`startup`, tt). The sense pairs are W = 2, L = 2 instead of 1/4, which doubles their gm, and CMFB2 crosses unity at 0.61 MHz with 86 to 93 degrees of margin.

**DAC steered against the reset switches.** While rst was high the flip-flop held q at zero, so each window steered both half sources into dacp and o1 started about 100 mV from zero at the release. Both window NORs take rst as a third input, so the DAC stays split and the drivers stay still in reset.

**Window edges with rst.** A third series PMOS of the first width moved the window's opening but not its close, and cut the mean DAC current by 0.58% at tt. The three PMOS of each NOR are W = 6.

**Switch-rail droop.** The window charge moves 0.27% per 100 mV of vsw at tt, 0.56% at ss_cold and 0.12% at ff_hot, measured with vsw forced and q held, a tenth of the first cut's estimate. With the drivers still in reset, the rail's load stepped by 29 uA at the release and vsw fell 85 mV over the first counted clocks. A dummy load in `dac_gate` draws the charge of two switch gates each clock while rst is high, the regulator's Miller capacitor went from 4.5 to 3 pF and its degeneration from 22 to 11 kOhm (unity gain at 0.95 MHz, 61 degrees at tt), and the loop benches run the clock for 40 clocks in reset, as after power-up. The excursion over the counted clocks is about 6 to 7 mV against the 16 mV that 0.1% of charge allows.

**DAC current still steered at the decision.** Read in the DAC current, the window closed 0.20 to 0.26 ns after the latch clock, although the clkd edge led it by 0.44 ns. The first inverter of the latch clock was made longer.

**Rail excursion from a slow decision at ss_cold.** One CI run of `loop_dc` on the extraction read 21.1 mV of vsw excursion at ss_cold against the 16 mV row. A rerun of that case with reltol 1e-3 (+0.5 FS) showed the cause at about 3.93 us: the StrongARM resolved about 4 ns after clks, the flip-flop's master then took about 7 ns, and q fell inside the DAC window, so two extra switch gates charged from vsw mid-window and the rail dipped about 36 mV (1.399 to 1.363 V); the sampled span read 21.3 mV. At ss_cold clkd comes about 3.2 ns after clk (1.2 ns at tt), which leaves the latch about 4 ns before the master closes. With reltol 2e-3 the same case takes another path and reads 7.3 mV; -0.5 FS and 0 FS read about 7 mV. The event is a real limit of the retiming at the slow corner, not of the solver. With the final design and the default tolerance the CI run reads 34.7 mV at ss_cold (its waveform was not examined), and the row stays open in `signoff/pending` until the flip-flop's master has more time or gain.

**Relative tolerance in the loop bench.** reltol = 2e-3 cut the extracted loop's run by about a quarter, but on the core's schematic the latch then decided wrongly near zero: `loop_dc_schematic` read 2.34% FS at tt with 135 mV of peak o1 state, against 0.0% FS and 63 mV at the default 1e-3 (0.47 and 0.69 s of CPU per clock). `loop_dc` keeps the default.

**Rail step at the release.** At ss_cold the rail sits at 1.4077 V in reset, reads 1.392 V at the first counted clock and settles at 1.399 V, because the dummy load in reset draws less than the drivers in operation.

## Power

**Power over the row at tt.** With the drawn core in the loop, `loop_dc` at tt read 2.020 mW against 2.0 mW (extracted core, CI run of the first drawn revision); a run of the blocks' schematics at tt drew about 1.91 mW, so the drawn core's wiring adds about 42 uA. The bias block (about 0.2 mA) gave the current, not the front end. The cuts kept are: the vcm reference a quarter cell (5 uA into 219 kOhm), the second integrator's reference a quarter cell that its tails mirror up six times, and the DAC's reference diode at 20.5 uA in two units instead of 41 uA in four, which the gate filter allows because the diode's noise now lies above the filter's corner. The precharge copies keep their size, so the replica, still sixteen units, sees eight times the reference. `loop_dc` at tt then read 1.968 mW with reltol 2e-3 (extracted core, `signoff sim signoff/gyrerail.toml loop_dc --corner tt --samples 0`) and 1.967 mW at the default tolerance (extracted core, CI run), and `noise` read 30.1, 31.2 and 28.6 uV at tt, ss_cold and ff_hot (125 C, schematic).

**First integrator's reference as a quarter cell.** Its sink mirror holds about 16 pF of gate at L = 4, and at 5 uA o1 reached its common mode only near the release at ss_cold. The half sources' drains were still moving when rst fell and pulled the reference node, so the filter held a gate 0.9% high and the DAC current sat 2.8% off its rst-low value to the end of the run (`startup`, ss_cold, DAC settling 4.0 us, extracted core). The first integrator keeps half a cell.

**First integrator's mirror at L = 2.** A quarter of the gate area with the quarter cell brought o1 up by 1.0 us and the DAC within 1% at 1.2 us (`startup`, ss_cold), but the second integrator's pair was then on from the start, CMFB2 had to lift o2 against it, and o2 settled only at 3.5 us. Not kept.

**Second integrator's load reference at 5 uA.** o2 settled at 2.19 us at ss_cold and 2.02 us at tt (`startup`), because the loads' gate, about 5 pF, charged from 5 uA. It takes 10 uA, twice the reference diode, and o2 settles at 1.80 us at ss_cold.

**Switch-rail divider at 7.5 uA.** The regulator's margin fell to 47 degrees at tt (`bias_loop`). A 14.4 pF MIM capacitor on vsw in the bias block gave 48.8 degrees at tt. The divider keeps 15 uA and no capacitor was added.

**First integrator's replica at a tenth of a load.** CMFB1 had 35 degrees at ff_hot (`cmfb1`), and 52 degrees with the fold halved, two degrees above the row at a CI corner before any crossing. Not kept.

## Drawn core

**P-taps in place of PMOS.** Magic read the PMOS of a first test GDS as p-taps, because the devices were subcells and the n-well sat in the top cell. `layout/core.py` flattens the top cell before it writes the GDS.

**Via pad notches.** Via pads on one met2 track left notches (m2.2, met2.2). The pads are flush with the wire they land on.

**Latch-up spacing.** The 18 um decap fingers and the 16 um DAC units broke LU.2 (n-diffusion within 15 um of a p-tap). Those rows get a second p-tap beyond their gate contacts.

**Latch asymmetry.** The first drawing put the trip point outside +/-5 mV (`dac_charge`, tt, extracted), because inn's met2 track ran over the latch output sap and the two outputs carried 11.30 and 10.82 fF. A schematic check shows how sensitive the latch is: 0.5 fF more on sap moves the trip point by 8 mV, and 0.1 fF from o2p to the pair drain by 7 mV. The latch and its decision inverters are one mirror-symmetric block with an X crossover of its outputs on the axis, the inputs come down in met3 onto their gates, and clks comes down on two mirrored risers. Outputs now carry 15.39 and 15.41 fF, and the trip point is 0.06 mV at tt.

**Latch clock for the drawn wiring.** On the extraction delta rose to 1.29 ns at tt, because the L = 4 first inverter of the latch clock drove about 6 fF of wiring on clksb. The first inverter is L = 2.2 and the second twice as wide, which gives 0.46 to 0.50 ns on the extraction.

**dac_charge with a slow delay line.** On the extraction at ss_cold the window opens 3.9 ns after the clock edge, and the bench's fixed steering window cut into it. The charge period starts at the falling pin edge, the steered current is averaged between the two half-current crossings, and a low q may sit a fraction of a millivolt below 0 V.

**Implant rules on resistor strips.** One rpm per 0.35 um strip breaks rpm.1a and rpm.2. One psdm and one rpm cover each group of strips.

**Filter node coupling.** The first drawing coupled 30.8 fF from filt to cs_a, because the array's risers took their slots in name order. The quiet nets take their slots first, and filt keeps no coupling above 0.05 fF to any clock or switch gate.

**Inner nets of the drawn core.** signoff names the inner nets of a matched extraction from the schematic (xdac_sdeg_a) and rewrites a probe only where the deck instantiates the core itself. `startup` therefore wires the modulator's blocks at the top of its deck, as the top level does.

**The schematic loop with a drawn core.** Every deck that instantiates the core gets its extraction. `loop_dc_schematic` is therefore a command bench (`tools/run_schematic.sh`) that includes the core's schematic itself.

## Model and decimator

**Means read from a log.** The model bench first took the transistor loop's means as printed by ngspice, to six digits, and the agreement read 5e-5 % FS where both loops gave the same bits (`model`, tt). The bench now rounds a printed mean to the count of ones over 256 clocks that it stands for, and refuses a value that lies near no count.

**SQNR of one record.** The model's SQNR at -6 dBFS moves by about 0.7 dB with small changes to its parameters on one 65,536-clock record. A hand run with other ngspice settings for the block decks gave 68.97 dB at tt, against 70.49 dB from the bench. The rows are judged on the bench's own record at a fixed seed.

**Decimator adders.** With the flow's default synthesis, ABC turned the 19-bit adders into ripple chains and the slow corner's setup slack was 3.05 ns (`decimator_flow`). SYNTH_ARGS = -noabc keeps the parallel-prefix adders, and the slack is 5.42 ns.

**Noise spectra for the datasheet.** The first `noise` deck that wrote its steered spectrum switched to that plot before it had computed its figures, so ngspice could not find the integrated totals and the run gave no value (`noise`, tt at 125 C). The deck now writes the steered spectrum after its figures are printed.

## Switch rail at its converting load

The switch-driver rail carries its divider's 15 uA in reset with the clock stopped. While the loop converts, the drivers charge two switch gates from vsw every clock, whatever the bit, and that load is now measured by `bias_loop` in a transient of its own at the corner it runs at. The transient starts from the reset state with the clock stopped, runs the clock for 24 clocks in reset and then converts for 40 clocks at 0 FS. The converting load is the mean pass-device current over the last 16 clocks less its mean with the clock stopped. It does not depend on the input, and a longer run of the same transient at tt read 33.47 uA at +0.5 FS against 33.41 uA at 0 FS. A bench sink of that current on vsw stands for the drivers in a second AC analysis of the rail, and `switch_rail_phase_margin` holds the margins at both loads. The same transient gives the least Vsd - Vdsat of the pass device and of the rail amplifier's two output devices (Xpsw_out and Xmsw_a) over the 40 converting clocks.

The figures below come from `signoff sim signoff/gyrerail.toml bias_loop --corner X` (extracted core, the other blocks as schematics). The amplifier column gives the lesser of its two output devices.

| Corner | Converting load | Margin, reset load | Margin, converting load | Pass Vsd - Vdsat | Amplifier Vds - Vdsat | vsw converting |
|---|---|---|---|---|---|---|
| tt | 33.4 uA | 63.9 deg | 78.8 deg | 0.303 V | 0.353 V | 1.4001 V |
| ss_cold | 32.1 uA | 69.9 deg | 82.1 deg | 0.139 V | 0.107 V | 1.3983 V |
| ff_hot | 35.3 uA | 59.5 deg | 75.7 deg | 0.465 V | 0.506 V | 1.3999 V |

The same deck run on the previous rail (LVT pass device, W = 20, L = 0.5) read the following.

| Corner | Converting load | Margin, reset load | Margin, converting load | Pass Vsd - Vdsat | Amplifier Vds - Vdsat | vsw converting |
|---|---|---|---|---|---|---|
| tt | 33.4 uA | 60.8 deg | 74.0 deg | 0.192 V | 0.391 V | 1.4003 V |
| ss_cold | 32.1 uA | 67.6 deg | 79.2 deg | 0.058 V | 0.436 V | 1.3982 V |
| ff_hot | 35.1 uA | 66.6 deg | 70.5 deg | 0.299 V | 0.066 V | 1.4052 V |

At the corner crossings at 1.62 V and 125 C the rail now reads 0.106 V on the pass device, 0.276 V on the amplifier and 67.0 and 81.1 degrees at ss, high R and C, and 0.105 V, 0.267 V, 69.3 and 79.0 degrees at ff, low R and C (`signoff sim crossings/gyrerail.toml bias_loop --corner ss_hot`, and `ff_low_supply_hot`). At ff, 1.98 V, -40 C the rail reads 63.2 and 77.0 degrees (the `ff_hot` run at -40 C), against 57.8 degrees at the reset load before. The two crossings with opposite passives read 66.4 degrees at ss with low R and C and 63.7 degrees at ff with high R and C, the lower of their two margins (`ss_low_passives` and `ff_high_passives`), against 63.1 and 70.7 degrees at the reset load in the last `make crossings` run.

**Rail margin held at the reset load.** `bias_loop` took the rail's margin from one operating point with the clock stopped, where vsw carries 14 to 17 uA, so the 32 to 35 uA that the drivers add while converting never reached the AC analysis. The deck now measures that load and adds the bench sink. The margin rises with the load, so the reset-load figure is the lower one at every corner. A resistor of vsw over the load in place of the sink reads 0.4 to 0.9 degrees more (operating points of the deck with a 35 uA load), so the current sink is kept as the harder case.

**Pass device near triode at ss_cold.** The LVT pass device kept only 0.058 V of Vsd - Vdsat at ss_cold with the converting load (table above), and with a 35 uA sink it was in triode at 1.62 V and 125 C, at -0.050 V at ss with high R and C and -0.095 V at ff with low R and C (operating points of the `bias_loop` deck). A wider LVT device did not mend it. With the same sink, W = 40 gave 0.098 V at ss_cold, but W = 100 still left 0.042 V at ff, 1.62 V, 125 C, and every step in width moved the pass gate closer to vdd at ff_hot (next note).

**Rail amplifier's output PMOS in triode at ff_hot.** The Vsd of Xpsw_out is the pass device's Vsg, only 0.25 V at ff_hot with the reset load, while its Vdsat there is 0.32 V. It read -0.067 V with the clock stopped and 0.066 V while converting, and with the clock stopped vsw sat at 1.426 V on 29 dB of loop gain. With a W = 40 LVT pass device, mirrors of 16/2 and 32/2 left only 0.006 and 0.048 V with the clock stopped (operating points of the `bias_loop` deck, ff_hot). The pass device is now a standard-Vt pfet_01v8 of W = 120, L = 0.5. Its higher threshold sets its gate about 0.5 V lower at ff_hot (1.24 V against 1.73 V with the clock stopped), and its width keeps it out of triode at 1.62 V. The least device margin is now the amplifier's input device Xmsw_a at ss_cold, 0.107 V, because the pass gate sits near 0.46 V there.

**Rail offset with the standard-Vt pass device.** With the pass gate lower, the amplifier's two drains sit farther apart, and vsw fell to 1.391 V at tt while converting (operating point with a 35 uA sink). XRsw_top is 145.1 um (33.9 kOhm) instead of 142.4 um, and vsw reads 1.4001 V at tt while converting, against 1.4003 V before.

The change adds no current, and the divider draws about 0.1 uA less through the longer top resistor. `loop_dc` at tt reads 1.966 mW, 6.2 mV of vsw excursion (7.5 mV in the last CI run), 0.78% FS of DC error, 56.3 mV of peak o1 state and 0.359 V of load headroom (`signoff sim signoff/gyrerail.toml loop_dc --corner tt --samples 0`, extracted core). `startup` reads 1.72, 1.80 and 1.45 us, and the DAC current settles at 0.75, 1.02 and 0.56 us at tt, ss_cold and ff_hot, as before (`signoff sim signoff/gyrerail.toml startup --corner X`, extracted core). At ss_cold vsw now comes within 20 mV of its final value 1.03 us after the start of the supply ramp instead of 0.73 us, because the pass gate has farther to fall, which is still 0.46 us before the release (the `startup` deck with vsw sampled every clock). `full_scale` reads 0.288% at tt against 0.284% in the last CI run (`signoff sim signoff/gyrerail.toml full_scale --corner tt`, extracted core). `bias_loop` now takes about 120 s of CPU at each corner instead of about 4 s, for its 1.3 us transient (user time of `signoff sim ... bias_loop --corner ss_cold -j 1`, which runs the deck twice).

## Bench timing and CPU

**CPU read from ngspice's analysis time.** On this ngspice build "Total analysis time" and `rusage totalcputime` are elapsed time, not CPU. The CPU figures per clock earlier in these notes (0.24, 0.47 and 0.69 s) and the loop figures of the CI runs up to 65e0432 are therefore elapsed analysis time. Every deck that `tools/bench_cpu.py` reads now ends its control section with `shell cat /proc/$$/stat /proc/uptime`. ngspice puts its own process id in place of `$$`, so the line is ngspice's own stat, and the script takes user plus system ticks (fields 14 and 15) as `cpu_s` and the time since the process started as `wall_s`. On a small RC deck the line read 9.36 s, against 7.85 s of user and 1.52 s of system CPU from `/usr/bin/time` for the whole process. ngspice does not flush its output before a shell command, so the script finds the line wherever it lands, `tools/run_schematic.sh` runs ngspice line-buffered as signoff does, and `loop_dc`, which the `model` bench runs fully buffered, prints the line before its figures.

**A second reset kicks the bias block.** When rst rises during operation, the four precharge copies' gates, which are held at vdd while rst is low, share their charge with the master gate. At tt the master gate jumps from 0.857 to 1.048 V within 25 ns, every bias current collapses for about 17 clocks, vcm falls from 1.108 to 0.897 V, and the DAC's filtered gate, which the bypass ties to the replica, falls by 0.10 V and then recharges through the replica (extracted core, ngspice on a copy of `loop_dc` at each corner that raises rst again for 192 clocks after 32 counted clocks). The table gives the DAC current (the sum of both degeneration voltages) and the clocks after the rise that it takes to come back, against its value at the end of the first reset.

| Corner | Deepest DAC current | After 32 clocks | Within 0.1% | o2 common mode within 1 mV |
|---|---|---|---|---|
| tt | -27.6% | -5.9% | 79 clocks | 121 clocks |
| ss_cold | -32.6% | -13.6% | 102 clocks | 134 clocks |
| ff_hot | -21.5% | -3.1% | 69 clocks | 107 clocks |

A reset in operation must therefore last about 2.1 us (134 clocks at ss_cold), against the 1.5 us after the supply ramp. The fix, which lies in the bias block and is open, is to hold the copies' gates near the master gate while rst is low. With a second reset of 32 clocks inside one transient, a copy of `loop_dc` read +0.53125 at +0.5 FS (3.1% FS) instead of +0.5 (tt, extracted core). `loop_dc` keeps one transient for each level, each from its own operating point with rst high, because a second reset that long would cost more clocks than the 64 of the first.

**The core's supply current in the loop bench.** `.probe i(X,node)` reaches only instances at the top of a deck. For the core inside the top level (`xdut.xcore`) ngspice warns that it cannot find the instance line and ignores the probe, with the extraction and with the schematic alike. A copy of `loop_dc` that wires the modulator's blocks at its top, as `startup` does, and feeds the core through a 0 V source of its own read 83.8 uA and 150.8 uW for the core over the counted clocks, of 1.967 mW in all (the copy in place of the deck, `signoff sim signoff/gyrerail.toml loop_dc --corner tt`, extracted core). The reordered netlist also changed the count at -0.5 FS by one (-0.5 against -0.507812). `loop_dc` itself keeps the top level, because the `model` bench's assembly test reads it as its example of a deck that includes the top level.

## Quantizer chain at every corner

The figures in this section come from `late_decision` on the extracted core (`signoff sim signoff/core.toml late_decision --corner X`), which bisects the chain's trip point at q to 1 nV for a one after a strong zero and for a zero after a strong one, and times q and qb to within 10% of their rails. Times are after the pin's falling edge.

**Late decisions at ss_cold.** With the first chain (standard-Vt StrongARM, minimum decision inverters, a flip-flop of minimum transmission gates) a one 10 nV over its trip point (3.155 mV) settled 11.7 ns after the falling edge and a zero 12.9 ns, while the window opens at 4.0 ns, so the margin read -8.92 ns and the 10 nV decision carried 180% less charge than a 1 mV one (its window steered mostly the wrong way). q still moved in the window 100 uV from the trip point (2.4 ns at 100 uV, 6.1 ns at 10 uV, 8.3 ns at 1 uV). At tt and ff_hot the same chain settled in 1.08 to 1.33 ns and 0.86 to 0.99 ns, margins 1.28 and 1.02 ns. The latch's outputs balance near 0.75 V at ss_cold, where standard devices carry little current, the flip-flop's master closes 3.66 ns after clks, and it then regenerates through transmission gates of about 2.7 MOhm near mid-rail. The same event set the 34.7 mV of `switch_rail_excursion` at ss_cold.

**Options lost at reset.** ngspice's `reset` drops every option that the `option` command set in a control section, even one given between `reset` and `tran`; only `.option` cards survive. `dac_charge` set Gear that way before its alterparam and reset loop, so its transients ran the trapezoidal rule. Its Gear option is now a card, as are `late_decision`'s (Gear, chgtol 1e-15).

**LVT latch pairs alone.** With only the StrongARM's cross-coupled pairs LVT, the margin at ss_cold rose to -1.33 ns: 10 nV settled at 5.3 ns and 100 nV at 2.1 ns (one after a zero). The latch then resolved 10 nV about 3.5 ns after clks, inside the master's 1.1 ns setup, and the master's own slow regeneration set the rest. Not kept alone.

**The chain as built.** The StrongARM's cross-coupled pairs are LVT (nfet 1/0.15, pfet 1/0.35), the decision inverter and its dummy are LVT, and the flip-flop's master and slave are clocked inverters whose data devices are LVT, so nothing regenerates through a transmission gate. An LVT inverter pair at its trip point at ss_cold carries 126 uS of gm against 13.4 uS for the standard one. The flip-flop keeps the pin clock.

| | tt | ss_cold | ff_hot |
|---|---|---|---|
| Trip point at q, one / zero | 0.737 / 0.464 mV | 0.957 / 0.684 mV | 0.434 / 0.160 mV |
| q settled at 10 nV, one / zero | 1.19 / 1.54 ns | 2.25 / 2.37 ns | 0.95 / 1.18 ns |
| q settled at 1 mV, one / zero | 1.19 / 1.54 ns | 1.81 / 2.37 ns | 0.95 / 1.18 ns |
| clkd falls / window opens | 1.97 / 2.65 ns | 3.18 / 4.06 ns | 1.47 / 2.05 ns |
| `late_decision_margin_ns` | 1.11 | 1.68 | 0.87 |
| `late_charge_error_pct` | 0.0004 | 0.087 | 0.0008 |

`dac_charge` on the same extraction reads a spread of 0.00013, 0.00062 and 0.00005% from 0.1 to 50 mV, one after one -0.041, 0.004 and -0.080%, td - tcq 1.69, 2.51 and 1.32 ns and delta 0.35, 0.33 and 0.39 ns at tt, ss_cold and ff_hot, against a spread of 0.099% at ss_cold before, where the 0.1 mV decision was itself late. A zero carries 0.43, 0.33 and 0.35% less charge than a one (1.757 against 1.765 pC at tt), a small gain and offset term of the DAC that the loop's DC transfer includes. With the old bias block, `loop_dc` read 7.6 mV of vsw excursion at ss_cold and 1.9717 mW at tt against 1.9666 mW for the first chain, so the chain costs about 5 uW at tt (`signoff sim signoff/gyrerail.toml loop_dc --corner X --samples 0`). The core's own supply current cannot be printed in `loop_dc`, because ngspice's `.probe` does not reach an instance inside the top level, so the chain's cost is the difference of the two runs of one bench.

**Clocks overlapping at the rising edge.** clkb comes from the pin and clki from clkb, so both are low for 0.24 to 0.51 ns at the rising edge, when only the flip-flop's pMOS clock devices conduct and a zero from the precharged latch could race through the master and the slave to q while the window is still open. Taking clkb from clki through another inverter, so that both are high instead, delayed every one after a zero by that inverter: q settled 0.6 to 1.0 ns later (1.19 to 1.79 ns at tt), only 0.08 ns ahead of clkd at ff_hot. Worked on the extraction at every corner, the race of the original order moves s by at most 80 mV and q by at most 10 mV, because the slave's keeper turns on early in clki's rise, so the original order is kept.

**Tolerances of `late_decision`.** With reltol and vntol cut tenfold (`signoff sim signoff/core.toml late_decision --corner ss_cold -D tolerances="reltol=1e-4 vntol=1e-7"`) the trip points moved by 1.5 uV (0.9553 and 0.6822 mV) and the margins by less than 1 ps (1.8039 and 1.6848 ns against 1.8042 and 1.6849 ns), so the figure measures the chain and not the solver; the printed trip point is good to a few microvolts, not to its 1 nV bracket.

**Bench time of `dac_charge` and `late_decision`.** About 60 transients of 40 ns at a 10 ps step take 1,050 to 1,080 s of CPU a corner on a host running seven simulations (`cpu_s` of the runs above). The decision under test comes in the second period, after a strong decision made while rst is still high, rather than in the third, and the settling points were four a direction; the model reads five, so the deck has five again (10 nV, 1 uV, 10 uV, 100 uV and 1 mV). Under load the first version passed signoff's 30-minute time-out, so the bench has an hour. `dac_charge` did the same: its decision under test now follows the strong one in the first period, with rst falling at the first falling clock edge so that the first window is whole, and it bisects to 2.4 uV in 12 steps, which is ample for its 0.1 mV lowest overdrive. It takes 330 s of CPU a corner against 568 s before, and reads the same charge of a one to 0.02%.

## Late decisions in the model

At ss_cold the quantizer chain can still be moving at q when the DAC window opens, and a noiseless transistor tone there (loop with the extracted core, -6 dBFS at 140.6 kHz, 4,096 clocks after 64 reset and 64 settling clocks) reads 37.4 dB of SQNR. The model used to return a clean bit for every decision that reached q, so it read 69.3 dB at that corner. It now takes the chain's behaviour at q from the late-decision deck, which it runs inside the `model` bench on the extracted core at the bench's corner.

| Parameter | Meaning | Source in the deck |
|---|---|---|
| `TRIP_ONE` | Trip point at o2 for a one after a zero, read at q | `trip_one_coarse_uv`, `trip_one_fine_nv` |
| `TRIP_ZERO` | Trip point at o2 for a zero after a one, read at q | `trip_zero_coarse_uv`, `trip_zero_fine_nv` |
| `SETTLE_OVERDRIVE` | 10 nV, 1 uV, 10 uV, 100 uV and 1 mV past the trip point | the `settle_point` lines |
| `SETTLE_ONE`, `SETTLE_ZERO` | Time from the falling clock edge until q and qb settle within 10% of their rails, for each change of bit | the `settle_point` lines |

When the bit changes and q settles after the window opens, the window carries the previous bit's current until q settles and the new bit's current after that. The settling time is read on the curve linearly in ln(overdrive) and held beyond its end points. Because the trip points are read at q, they already hold the decisions that resolve too late for the flip-flop's master, so they replace the latch offset and its resolution fit (`OFFSET`, `RESOLVE_1MV`, `RESOLVE_TAU`). The defaults are still the ideal loop.

**Choice of deck.** `bench/late_decision.sp` takes 862 s of CPU at ss_cold, 1,084 s at tt and 1,097 s at ff_hot inside the `model` bench. Most of that goes into its two bisections to 1 nV, which a shorter ladder in `bench/model/core_timing.sp` would also need, so a ladder of its own would have saved at most about a quarter. It would also have given the model a second trip point beside the one that the core's row reads. The model bench therefore runs the deck itself, and `core_timing.sp` keeps only a one after a zero and a one after a one at +10 mV and a zero after a one at -10 mV, outside the deck's ±5 mV bounds. `core_timing.sp` fell from 337 s to 54 s of CPU at ss_cold, and the `model` bench takes 974 to 1,230 s of CPU at the three corners, against 363 to 393 s before.

**Options dropped by reset.** `core_timing.sp` set Gear with the `option` command in its control section, and `reset` dropped it, so every transient ran with the trapezoidal rule and the default chgtol. Gear and chgtol = 1e-15 are now a `.option` card. With only that change, the latch offset moved by 5 uV at each corner (3.1726 to 3.1775 mV at ss_cold, 0.4578 to 0.4627 mV at tt, -0.8826 to -0.8777 mV at ff_hot), the resolution fit by under 0.5%, and the charges, the excess charge of a repeated one and the window edges by under 0.3%. The model's SNDR and SQNR moved by up to 1.1 dB (table below), which is the sensitivity of one record to small parameter changes and not a change of the loop.

### Model figures before and after

Each figure comes from `signoff sim signoff/gyrerail.toml model --corner CORNER --samples 0 --out build/model_CORNER` on the model with parameters from the bench's own block runs on the extracted core. SNDR is with the model's noise on, SQNR with it off, on the bench's record of 65,536 clocks at bin 105.

| Model | tt SNDR / SQNR (dB) | ss_cold SNDR / SQNR (dB) | ff_hot SNDR / SQNR (dB) |
|---|---|---|---|
| Clean bits, as before | 68.35 / 70.49 | 67.91 / 69.29 | 67.37 / 68.27 |
| Clean bits, options as a card | 68.36 / 69.42 | 67.96 / 69.84 | 66.88 / 69.11 |
| Late decisions | 67.74 / 69.52 | 47.48 / 44.23 | 66.90 / 68.87 |

At tt and ff_hot q settles 1.08 and 0.86 ns after the falling edge for a one and 1.33 and 0.99 ns for a zero, before the window opens (2.60 and 2.01 ns), so no decision is late there. The change at those corners comes from the two trip points in place of one offset (0.464 and 0.191 mV at tt against 0.458 mV). Rebuilt by hand from the tt run's `gyrerail_corner.sv` with the old single offset in place of the two trip points, the model reads 68.40 dB of SNDR, and with their midpoint 67.73 dB. At ss_cold the deck reads trip points of 3.1528 and 2.6668 mV, and q settles 11.66, 8.30, 6.14, 2.39 and 1.64 ns after the falling edge for a one at the five overdrives and 12.91, 8.52, 5.95, 2.48 and 2.15 ns for a zero, with the window opening at 3.99 ns. On the model's curve q settles after the window opens below about 37 uV of overdrive.

The `model_agreement` bench, which runs the same block simulations and then the model's and the transistor loop's 256-clock DC tests (`signoff sim signoff/gyrerail.toml model_agreement --corner tt --samples 0 --out build/agree_tt`, and `ss_cold`), reads 0.78% FS at both corners with the late decisions in the model, one bit of 256 at one input. It took 2,756 s of CPU at tt and 2,635 s at ss_cold, of which the transistor loop took 1,602 and 1,399 s.

On the chain that now settles every decision before the window, the `model` bench at ss_cold (`signoff sim signoff/gyrerail.toml model --corner ss_cold --samples 0 --out build/model_ss_cold`, extracted core, the late-decision deck at a 20 ps step) reads 67.94 dB of SNDR and 68.95 dB of SQNR, against 47.48 and 44.23 dB with late decisions on the chain before it. q settles 2.25 ns after the falling edge for a one and 2.37 ns for a zero at 10 nV past the trip points (0.9601 and 0.6863 mV), and the window opens at 4.06 ns, so the model's late band is empty at both. The bench took 775 s of CPU, 613 s of it in the late-decision deck.

### Model against the transistors at ss_cold

The model does not fall as far as the transistors. On the transistor tone's own record (tone at bin 9 of 4,096 clocks, 64 reset and 64 settling clocks), the noiseless model built by the ss_cold run reads 45.3 dB against 37.4 dB. About 10 of its 4,161 decisions on that record are late, with 8 to 29 uV of overdrive, and each moves between 5% and 29% of its window to the wrong sign. Taken as white error spread over the band, these give 44.2 dB, so the late windows account for the whole fall of the model.

The gap was traced to the size of the late charge, with the direction and the curve's points checked as follows.

- A probe deck, run by hand on the assembled late-decision deck of the ss_cold model run with signoff's `.spiceinit`, offset the input from the deck's own trip points and integrated the DAC charge of the window under test. Every late decision steers the old bit's charge first, in both directions, as the model does.
- Near the window opening the curve agrees with the transistors. At 30 uV past the trip point a one carries 1.45 pC against 1.47 pC in the model, and a zero -1.59 pC against -1.49 pC.
- From 1 to 10 uV the transistors move more charge to the wrong sign than the model does. A one after a zero carries -0.41 pC at 1 uV and 0.49 pC at 10 uV against -0.10 and 0.76 pC in the model, and a zero after a one 0.49 and -0.57 pC against 0.20 and -0.83 pC (a clean one is 1.614 pC, a clean zero -1.606 pC). The DAC current changes about 0.7 ns after q and qb are within 10% of their rails, which is the delay through the DAC gate and the switch drivers that the deck's settling time leaves out.
- A decision within 10 nV of a trip point that does not change the bit still pulls q part-way (a one after a one carries 1.25 pC, a zero after a zero -1.55 pC). These inputs are too rare in the loop to matter.
- Rebuilt by hand from the ss_cold run's `gyrerail_corner.sv` with 0.7 ns added to every point of the curve, the noiseless model reads 40.4 dB on the bench's record and 37.2 dB on the transistor's record.
- One record of 4,096 clocks holds only about ten late decisions, and the error power is dominated by the few that land within a microvolt of the trip point. Over 64 records of 4,096 clocks cut from one run of 262,144 clocks of the same tone, the noiseless ss_cold model reads 38.5 to 62.3 dB (median 45.7 dB), so the transistor's single record cannot fix the gap to better than a few dB.

The model takes the deck's settling time as the moment the window switches, and it is therefore optimistic at ss_cold by roughly 4 dB on the bench's record. Measuring the DAC current's own crossing in the late-decision deck, in place of q's settling, would close most of that gap.

**Trip point outside the sign-off environment.** Run by hand without the `.spiceinit` that signoff writes (`ngbehavior=hsa` and the others), the same late-decision deck finds the ss_cold trip point for a one at 3.102 mV in place of 3.153 mV. Probe runs of the core must use signoff's `.spiceinit`, or their trip points will not match the model's.

## Transistor loop at ff, 1.98 V, -40 C

**Loop SNDR at ff, 1.98 V, -40 C, low R and C.** With Rz 1.67 kOhm and nine C2 units (Rz C2 = 1.75 T), `make spectrum CORNER=ff_cold` (four records of 2,048 counted clocks of a -6 dBFS tone at 156.25 kHz, starting phases 0, 90, 180 and 270 degrees, extracted core) read 63.23, 57.69, 63.36 and 66.14 dB of SQNR, 61.42 dB pooled, and 61.14 dB of SNDR with the 23.2 uV of input noise that `.noise` gives at that crossing, against 64 dB. HD2 and HD3 reached -61 dBc on one record. The noiseless model read 65.51 dB on the same records. Rz C2/T is 1.30 there (about 1.28 at ss, 1.62 V, -40 C, low R and C, scaled from the present Rz's `integrator2_ac` run there; no spectrum was run at that crossing), and o1 swings most. The SNDR row judges the model, which was 4.1 dB optimistic there, and no bench ran a transistor spectrum at a crossing, so the CI runs passed.

What was run to find the cause:

- A DC sweep of the current into integrator 1 against a forced o1 difference of ±0.3 V, with the DAC held split and held steered (bias, transconductor, both integrators and the DAC from their schematics), departs from a straight line by 0.002 uA at ±0.25 V at ff_cold, against the 134 uA the source carries with the DAC steered. A static nonlinearity at o1 is not the cause.
- The ff_cold model (parameters of its model bench run) with Rz scaled, pooled SQNR on the same four records and on four records of 65,536 clocks at bins 105 to 111: Rz C2/T 1.30, 65.5 and 66.4 dB; 1.43, 67.8 and 67.6 dB; 1.50, 69.3 and 68.7 dB; 1.56, 69.5 and 68.7 dB; 1.69, 68.7 and 69.5 dB; 2.30, 69.1 and 69.6 dB; 2.60, 67.6 and 68.9 dB; 2.80, 67.6 and 68.4 dB. The loop's shaping falls fast below about 1.5, and the passive corners and temperature spread Rz C2/T by 1.8 times, so a nominal 1.75 put ff_cold on that slope.
- Copies of the spectrum deck at ff_cold (Rz 2.0 kOhm, record at 90 degrees, run by hand with signoff's `.spiceinit`) with ideal sources at their mean values on the switch rail, on the bias lines and vcm, on the DAC's filtered gate, and on all of them read 63.85, 63.76, 65.29 and 63.43 dB, against 63.42 dB as built. The rail, the bias network and the DAC reference do not carry the error. The same run shows the tone's harmonics at o2 (0.66 mV of HD3 against 6.9 mV of tone), and the transistor loop's in-band floor 3 to 5 dB above the model's on the same records, with 2.5 dB less noise near half the clock rate: its noise transfer is less aggressive than the model's. The mechanism of that remaining gap was not isolated.

Attempts, each run at ff_cold with the four records:

1. Rz 2.0 kOhm (Rz C2 = 2.10 T): 63.84, 67.31, 64.08 and 63.42 dB, 64.42 dB pooled, 63.88 dB of SNDR. Rz C_o2/T then read 0.0320 at ss, 1.62 V, 125 C, high R and C, above the 0.03 of `integrator2_zero_pole`. Not kept.
2. Rz 1.84 kOhm and ten C2 units (Rz C2 = 2.14 T), which kept Rz C_o2/T at 0.0293 there: `startup` read 2.11 us at ss_cold and 1.98 us at tt, because o2's common mode settles later with more C2. Not kept; its spectra were stopped.
3. Rz 1.87 kOhm with nine C2 units (Rz C2 = 1.96 T), kept: 67.51, 67.11, 63.95 and 65.56 dB, 65.80 dB pooled, 65.07 dB of SNDR with 23.2 uV. The same four records then read 64.57 dB of SNDR at tt, 66.19 dB at ff_hot and 60.51 dB at ss_cold, which misses 64 dB with HD2 and HD3 up to -63 and -61 dBc (`make spectrum` on commit 6c89ad8, the README's Transistor spectrum). At ss_cold the loop with Rz at 1.67 kOhm read 62.45, 65.83, 64.83 and 62.15 dB on the same records, 63.55 dB pooled and 63.04 dB of SNDR with the same noise (the spectrum bench on commit 849fab3), so it missed 64 dB there before as well; the present Rz lowers it by about 2.5 dB while it raises ff_cold by 3.9 dB, and the model, flat from Rz C2/T 2.2 to 2.6, does not show that fall. On the same records Rz at 1.67 kOhm read 63.88 dB at tt and 64.88 dB at ff_hot (849fab3, with the present noise figures), so it missed 64 dB at tt, ss_cold and ff_cold. Rz was kept at 1.87 kOhm because it meets 64 dB at three of the four corners, gains 0.7, 1.3 and 3.9 dB at tt, ff_hot and ff_cold, and its worst corner (60.51 dB) is within 0.6 dB of the earlier worst (61.14 dB at ff_cold). Rz 1.87 kOhm, not 2.0, met ff_cold here, within the spread of four 2,048-clock records, whose single records spread by up to 6 dB at one corner.

`integrator2_ac` at the CI corners and the crossings (schematic) then reads Rz C2/T from 1.43 (ss, 1.62 V, -40 C, low R and C) to 2.66 (ff, 1.98 V, 125 C, high R and C), and Rz C_o2/T at most 0.0299 (ss, 1.62 V, 125 C, high R and C). `startup` reads 1.813, 1.751 and 1.501 us at ss_cold, tt and ff_hot against 1.813, 1.735 and 1.485 us, and `cmfb2` 97.1, 92.5 and 88.4 degrees (`signoff sim signoff/gyrerail.toml startup cmfb2 --corner X`, extracted core). The model at ff_cold reads 67.77 dB of SNDR (68.30 dB of SQNR) against 64.87 dB before (`make spectrum_blocks CORNER=ff_cold`).

## CI time

**CI past its time-out.** A CI run of the chain above, before the model bench was split, did not finish within the 7,200 s that CI is given. The modulator's configuration spent 5,227 s on its rows with five jobs, while the core's took three cores until its own runs had ended and then left them idle; the planted faults, which run after the rows, did not finish. Its loop runs took 1.61 to 1.90 s of process CPU a clock with eight runs on eight cores, and the `model` bench 1,484 to 1,563 s a corner. An estimate from the CPU of those runs and of single bench runs puts the rows, the faults and the core's configuration at about 44,000 s of CPU under that load once the model benches also run the late-decision deck, or 5,500 s on eight cores if no core ever idled. Three changes cut that, and none changes a circuit or a row.

- Scheduling. The modulator's configuration now takes every core and the core's configuration a quarter of them besides (`make signoff`), so the host carries ten runs on eight cores only while the core's runs last (about 5,000 s of CPU on two jobs), and no core idles after them. The order of the benches in a configuration does not set when they run: in the CI run below signoff started them in the order of the rows that read them, the lock's rows first, so the ten `loop_dc` runs started first and the two model benches only after `noise`, about 40 minutes in.
- Loop integration. One level of `loop_dc` at tt, run alone for 81 clocks, took 77.5 s of CPU (0.96 s a clock): 14,791 time points, 3,909 of them rejected, 54,777 Newton iterations, with 70% of the time in device evaluation and 15% in factoring. A higher iteration limit (itl4 = 40) gave the same counts, so the rejections are truncation-error rejections. Over one level of 320 clocks at 0 FS at tt the loop took 239,569 iterations at trtol = 12, 180,361 at 20 and 123,970 at 40. Counting the decisions against the sign of o2 read just before the falling clock edge by more than 2 mV, trtol 12 and 20 gave none and 40 gave 53 (chgtol = 1e-14 at trtol 12 gave 71). Over 63 clocks at 0 FS, the DAC charge of a one and of a zero read 1.76232 and -1.74870 pC at trtol 12, 1.75894 and -1.74520 pC at 20, and 1.75865 and -1.74855 pC at a 50 ps step with the default trtol, so trtol 20 holds the charge of a full-scale step ((one - zero)/2) within 0.09% of the fine run where 12 held it within 0.11%. The loop benches now run at trtol = 20 (explore decks of one level of `loop_dc` with the extracted core, run by hand at tt with ngspice alone).
- The late-decision deck in the model's benches. The model's two benches run `bench/late_decision.sp` at a 20 ps step (its `tstep`), the core's row at 10 ps. At 20 ps the trip points read 0.7400 and 0.4684 mV at tt and 0.9601 and 0.6863 mV at ss_cold, against 0.7368 and 0.4636 mV and 0.9568 and 0.6837 mV at 10 ps, and the margins for a one and a zero 1.4606 and 1.1115 ns at tt and 1.8142 and 1.6886 ns at ss_cold, against 1.4565 and 1.1084 ns and 1.8042 and 1.6849 ns. The run took 606 and 687 s of CPU against 1,051 and 1,082 s (`signoff sim signoff/core.toml late_decision --corner X --samples 0` with the step changed, extracted core alone, on a host running ten simulations and seven).


**CI run after the changes.** `.ci/run` with an empty HOME on a clean clone of 9a5e803, with no other simulation on the host, took 4,402 s of wall time and 27,922 s of CPU (the shell's own and its waited-for children's user plus system time) and ended SIGNOFF PASS for both configurations. The modulator's rows took 3,624 s and its planted faults 744 s; the core's rows 2,710 s and its faults 902 s, beside them. The loop with the extracted core took 1.07 to 1.15 s of CPU a clock, the `model` bench 639 to 690 s a corner and `model_agreement` 1,593 to 1,635 s. `dc_error` reads 0.78, 1.56 and 1.56% FS at tt, ss_cold and ff_hot and the worst mismatch sample 2.34% FS, against 0.78, 0.78 and 1.56% FS and 1.56% FS in the last CI run, which had the chain and the switch rail before the present ones and trtol 12; each difference is one bit of 256. `make spectrum`'s deck, outside CI, now uses the same trtol of 20.

**Loop cost against the first release.** One DC level of `loop_dc` at tt with 16 counted clocks (241 clocks in all, `signoff sim signoff/gyrerail.toml loop_dc --corner tt --samples 0 --at counted=16 -j 1`, two runs on eight cores) took 303 s of ngspice's analysis time on a checkout of 65e0432, whose decks print no process CPU (elapsed time, about equal to CPU at that load), and 220 s of process CPU on this revision: 1.26 against 0.91 s a clock. The loop has not grown slower since the first release; the 0.47 s a clock quoted for it earlier was not reproduced on this host.

## Integration settings of the spectrum deck

**Spectrum read low by its settings.** `make spectrum`'s deck ran the loop benches' settings, Gear with trtol = 20, chgtol = 1e-15 and a 0.5 ns maximum step, which were checked only on the charge of a full-scale step (CI time, above). That check bounds a gain error, not an error that follows the signal, and 64 dB at -6 dBFS leaves about 0.02% of full scale rms for all the in-band noise and distortion. With those settings every ss_cold record carried HD2 and HD3 near -62 dBc, and the four records read 60.51 dB of SNDR. Every spectrum figure earlier in these notes (Transistor loop at ff, 1.98 V, -40 C) was read with those settings.

Cost of the candidates: one record of the deck at ss_cold with 64 counted clocks (256 clocks in all, with the tone at 5 MHz, where the deck puts bin 5 of so short a record), run by hand with signoff's `.spiceinit`, eight at once on eight cores, took 0.40 s of process CPU a clock with the old settings, 0.51 s with a 100 ps step, 0.68, 0.73 and 0.88 s with Gear at the default trtol and 0.5 ns, 100 ps and 50 ps, and 0.54 and 0.82 s with the trapezoidal rule at the default trtol and 100 and 50 ps (chgtol = 1e-15 and KLU in each; 0.56 s with no options at all and 100 ps). The trapezoidal rule was taken, because it is the cheaper at each step.

Full records at ss_cold, eight each, starting at 0 to 315 degrees in steps of 45 (trapezoidal rule, default trtol, chgtol = 1e-15, extracted core, the model and noise benches at ss_cold on the same circuits):

| Maximum step | SQNR at 0 / 45 / 90 / 135 / 180 / 225 / 270 / 315 degrees (dB) | Pooled SQNR (dB) | SNDR with 24.9 uV (dB) | Noiseless model above the loop (dB) | CPU a clock (s) |
|---|---|---|---|---|---|
| 50 ps | 70.33 / 69.24 / 67.10 / 70.16 / 68.20 / 70.37 / 68.34 / 61.76 | 67.10 ± 1.53 | 66.02 | 0.94 | 0.84 to 0.90 |
| 25 ps | 69.27 / 66.39 / 70.83 / 73.33 / 68.52 / 66.90 / 66.05 / 71.67 | 68.47 ± 0.83 | 67.05 | -0.43 | 1.50 to 1.55 |

The ± is one standard error of the pooled figure from the spread of the records' in-band noise (`spectrum_compare.py` prints it). Halving the step from 50 to 25 ps raised the pooled figure by 1.37 dB, with 1.74 dB of standard error on that difference: eight records of 2,048 clocks, which each leave nine bins of noise in band, cannot show a move of a few tenths, and doing so would take about thirty times as many. Pooled in power, HD2 and HD3 (their bins ±1 with the floor under them) read -78.7 and -68.0 dBc at 50 ps and -75.2 and -70.7 dBc at 25 ps. The 25 ps records were run as the half-step corner while the deck held 50 ps; they are the same deck and settings that `make spectrum CORNER=ss_cold` now runs.

**Step judged clock by clock.** A loop's decisions part within tens of clocks at any two steps, so the records above differ by chance as much as by the step. Three copies of the ss_cold deck at 0 degrees, stopped at 4.5 us (224 clocks after the release), saved o1 and o2 at 50, 25 and 12.5 ps (run by hand with signoff's `.spiceinit`), and were compared clock by clock with the 12.5 ps run up to their first differing decision. The 25 ps run made the same decisions for 81 clocks, with o1 within 0.065 mV, and the change of o1 over each clock off by 0.0033 mV rms, 0.0073% of the 45.3 mV that one full-scale DAC step moves o1. The 50 ps run made the same decisions for 40 clocks, with o1 within 0.385 mV and the change over each clock off by 0.0234 mV rms, 0.052% of the step. An error of 0.0073% of full scale rms is about 9.7 dB below the 0.022% that 64 dB leaves, so even if all of it fell in band it would move the SNDR by at most 0.45 dB, and by about 0.01 dB if it spread evenly to half the clock rate. At 50 ps the error could move the SNDR by several dB if it fell in band. The deck therefore runs at 25 ps, and its half-step corner, `ss_cold_half_step`, at 12.5 ps. Full records at 12.5 ps (about 2.8 s of CPU a clock in the copy above, some 6,000 s a record) have not been run; the clock-by-clock comparison stands in for them.

**The four corners at 25 ps.** At 25 ps, with four records at 0, 90, 180 and 270 degrees at tt, ff_hot and ff, 1.98 V, -40 C (run as `make spectrum`'s bench, twelve at once on eight cores, 1.80 to 1.95 s of CPU a clock), the pooled SQNR reads 68.88 ± 1.05, 67.38 ± 0.79 and 67.89 ± 0.54 dB, and the SNDR 67.16, 65.92 and 66.77 dB with the noise bench's input noise; ss_cold reads 67.05 dB (the 25 ps records above). Every corner meets 64 dB and the loop's SQNR meets the project's 66 dB, so the circuit stays as it is. The model now reads 1.92, 2.15 and 1.80 dB above the loop at tt, ff_hot and ff_cold, and 0.43 dB below it at ss_cold, against 1.78 to 7.17 dB above with the old settings: most of the gap that those settings showed was theirs, and about 2 dB remains at three corners.
