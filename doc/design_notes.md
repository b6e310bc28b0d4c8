# Design notes

Each entry records a design failure met while building Gyrerail, with its cause and the fix that was kept. Figures are from the schematic, in the bench and corner named.

## Loop and feedback path

**Input pair and cascodes out of headroom at ff_hot.** With o1 at 0.9 V and a ±0.2 V swing, the cascode sources had to sit below 0.5 V, while the upper input source reaches about 0.6 V at ff_hot with a full-scale input. o1 now sits at 1.1 V, C1 is 25 pF a side so the swing stays near ±0.1 V, and the cascode gate comes from a replica whose source tracks the pair's sources. `gm_input_sweep` holds Gm flat within 0.2% over the swing at tt.

**Split-phase flicker noise of the DAC switches.** In the split phase the two switches of one current source form a differential pair, and their flicker noise reached the input at 97 uV rms (`noise`, tt at 125 C, DAC held split). The DAC is now two half sources of 110 uA, each with its own switch pair, so each output takes its own source in the split phase and no pair of switches shares a source.

**Make-before-break in the split DAC.** Each half source now swaps outputs at a window edge, and a gap between the two gates starves it. The vsw-rail inverters rise fast and fall slowly, so the switch being turned on conducts before its partner lets go. The overlap is the same at both window edges.

**DAC charge follows the switch-driver rail.** The slow gate fall makes the window charge depend on vsw, by about 1.4% for 45 mV (`full_scale`, tt). The rail settles in about 1 us after the clock starts, so `full_scale` averages after 1 us, and full scale is trimmed there.

**Bias loop too slow for the start-up.** The reference amplifier slewed its 3 pF compensation with 2 uA, so the bias currents arrived near 1 us, and the DAC filter was released by rst before its gate had charged. The DAC current then never started within the run (`startup`, tt, bias points not reached). The amplifier tails carry 4 uA, the transconductor's bias line carries 40 uA into shorter tails, and the test releases rst near 1.5 us.

**Filter capacitance against start-up time.** A 45 pF mirror filter would lower its kT/C noise, but the degenerated reference diode charges it through about 15 kOhm during reset, which takes longer than the 2 us start-up. The half sources' own gates, about 18 pF, are the filter capacitor.

**Trapezoidal ringing in the DAC charge.** At 0.5 ns steps the trapezoidal rule gave a one 2.10 DAC units of charge and a zero 1.99, so the loop's mean missed its ideal by 2.3% FS (`loop_dc_schematic`, tt). Gear integration gives 2.02 and 2.02, as 0.1 ns steps do. The loop benches use Gear with trtol = 12 and the KLU solver, which bring the loop to 0.24 s of CPU per clock. A charge tolerance of 1e-13 made the latch decide wrongly, so chgtol keeps its default.

## Bias and references

**Switch-driver rail from a source follower.** An NMOS follower cannot deliver the 1.35 V rail from a 1.62 V supply. The DAC switch (nfet_01v8, W=50 L=1, 110 uA, 0.5 V source-body voltage) needs 0.81 V of Vgs at tt, and a follower above a replica of it would need a gate near 1.9 V. The rail is now a small regulator with a PMOS pass device, a divider to 2/3 and a Miller capacitor.

**Regulator margin with the core's decoupling.** The core holds about 15 pF on vsw, and with the regulator's first 1.5 pF Miller capacitor the loop had 36 degrees of margin (`bias_loop`, tt). The Miller capacitor is now 4.5 pF and the amplifier runs at 2 uA, which gives 75 degrees.

**Reference amplifiers with a PMOS input pair.** With vref at 0.6 V the amplifier's output could not rise above about 1.05 V, while the PMOS master's gate must sit at 1.43 V at ff_hot. The reference is now 0.9 V, and both amplifiers use an NMOS LVT input pair with a PMOS mirror load.

**Regular PMOS in the bias mirrors.** sky130_fd_pr__pfet_01v8 needs about 1.2 V of Vsg at 20 uA (W=40, L=2) at tt and 1.36 V at ss_cold, which leaves the mirror gate below the amplifier's range at 1.62 V. The bias mirrors use pfet_01v8_lvt.

**MOS capacitor with no model.** A 30 um by 30 um nfet_01v8 fails with "could not find a valid modelname" because the kit's bins end at L = 20 um.

**Loop-gain probe inside a block.** A Middlebrook injection needs a source in series with the loop, and a deck cannot place one inside a subcircuit without editing the product. Each of these loops closes through its amplifier's own inverting input, so `bias_loop`, `cmfb1` and `cmfb2` take the loop gain as H/(1 - H) of the closed-loop response from vref or vcm. A break at the load gates with the loading kept agreed within 1 degree for CMFB1.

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
