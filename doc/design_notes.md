# Design notes

Each entry records a design failure met while building Gyrerail, with its cause and the fix that was kept.

## Bias and references

**Switch-driver rail from a source follower.** An NMOS follower cannot deliver the 1.35 V rail from a 1.62 V supply. The DAC switch (nfet_01v8, W=50 L=1, 110 uA, 0.5 V source-body voltage) needs 0.81 V of Vgs at tt, and a follower above a replica of it would need a gate near 1.9 V. The rail is now a small regulator with a PMOS pass device, a divider to 2/3 and a Miller capacitor, and its own loop margin is printed by the `bias_loop` bench.

**Reference amplifiers with a PMOS input pair.** With vref at 0.6 V the amplifier's output could not rise above about 1.05 V, while the PMOS master's gate must sit at 1.43 V at ff_hot. The master current then ran away at the fast corner. The reference is now 0.9 V, and both amplifiers use an NMOS LVT input pair with a PMOS mirror load, whose output reaches within a saturation voltage of vdd.

**Regular PMOS in the bias mirrors.** sky130_fd_pr__pfet_01v8 needs about 1.2 V of Vsg at 20 uA (W=40, L=2) at tt and 1.36 V at ss_cold, which leaves the mirror gate below the amplifier's range at 1.62 V. The bias mirrors use pfet_01v8_lvt.

**MOS decoupling capacitor with no model.** A 30 um by 30 um nfet_01v8 fails with "could not find a valid modelname" because the kit's bins end at L = 20 um. The decoupling capacitors are drawn as 20 um by 20 um devices.

**Loop-gain probe inside a block.** A Middlebrook injection needs a source in series with the loop, and a deck cannot place one inside a subcircuit without editing the product. The bias loops close through the amplifier's own inverting input, so the `bias_loop` bench takes the loop gain as H/(1 - H) of the closed-loop response from the vref pin.
