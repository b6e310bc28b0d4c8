Design review
=============

The plan was reviewed before any circuit was designed, reviewed again after a first reading of it, and reviewed once more with the first cut built, before the noise work and the drawn core. Each case below is a fault that was shown in the plan, with its severity, the fix that the design carries or the reason there is none, and the test or run that covers it. Bench names refer to ``signoff/gyrerail.toml``. Where a case is still open, its row stands in ``signoff/pending``.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 1
     - Full scale came out at half its value, because the per-side Gm of the split-tail pair was used where the differential one applies.
     - Serious
     - Gm is always differential, 2/(Rs + 2/gm), and FS = Idac/(2 Gm). Idac is set to 222 uA and trimmed in design against Gm at tt.
     - ``full_scale`` prints Gm, the mean DAC current and FS at every corner. Row ``full_scale_typical`` holds FS within 1% at tt.
   * - 2
     - A DAC pulse running past the next decision lost 4 to 7 dB of SQNR at the corners.
     - Serious
     - The latch is clocked by ``clks``, about 0.44 ns after the window closes, so every pulse ends before the next decision and td drops out of the loop.
     - ``dac_charge`` prints delta and td - tcq. The ``model`` bench prints SQNR beside SNDR at every corner (row ``model_sndr``).
   * - 3
     - The DAC reference branch's noise was missing from the budget, and a split-state noise run hides it.
     - Serious
     - ``noise`` runs with the DAC held steered and held split and reports the mean. The DAC mirror gate is filtered by 2 MOhm and about 100 pF, which ``rst`` precharges from a replica, and the model puts the reference's share on the DAC charge.
     - ``noise`` at every corner, at 125 C (row ``input_noise``).
   * - 4
     - The noise budget was worked at nominal Gm, not at the slow, hot, low-supply corner.
     - Serious
     - The noise row runs every corner at 125 C, and the front end was rebuilt for it (see the design notes).
     - ``noise`` (row ``input_noise``).
   * - 5
     - The first integrator's loads could not have both their noise share and their headroom.
     - Serious
     - Degenerated PMOS bleeders supply 120 uA of each tail at the cascode sources with about 1 V of drop, and the loads carry the rest and the DAC current.
     - ``loop_dc`` prints the least Vsd - Vdsat of loads and bleeders (row ``load_headroom``).
   * - 6
     - In the split phase the DAC switches leaked the first integrator.
     - Moderate
     - o1 sits at 1.1 V, so the switches keep more than 0.3 V of Vds, and in the split phase each output is fed by its own half source.
     - ``integrator1_split`` prints Rout C1/T (row ``integrator1_leakage``).
   * - 7
     - ``dac_charge`` could not tell the gated DAC from plain retiming.
     - Moderate
     - The bench prints the charge of a one after a one against one after a zero, and td - tcq. The planted fault wires the switch drivers to the undelayed clock.
     - ``dac_charge`` in ``signoff/core.toml`` (row ``core_one_after_one``), fault ``core_timing``.
   * - 8
     - The first integrator swings most at low passives, not at ss_cold.
     - Moderate
     - C1 is 25 pF a side, so the swing stays near 0.1 V.
     - ``loop_dc`` prints the peak swing at every corner (row ``o1_swing``).
   * - 9
     - The offset budget had no room, and the tail headroom was worked only at zero input.
     - Moderate
     - The pair sits in its own p-well with its body on its source, and the tails run in weak inversion with L = 3.
     - ``gm_input_sweep`` prints the least tail Vds over ±0.3 V (row ``tail_headroom``). The mismatch run prints each sample's error.
   * - 10
     - CI time was not budgeted.
     - Moderate
     - The loop runs at about 0.3 s of CPU per clock with Gear integration and the KLU solver.
     - Every bench prints ``cpu_s``, and the loop benches ``cpu_s_per_clock``. CI prints its wall time.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 1
     - At full scale the input pair and cascodes run out of headroom at ff_hot, where the sources sit highest, and Gm then follows the swing of o1.
     - Serious
     - o1 sits at 1.1 V with a swing near 0.1 V, and the cascode gate comes from a replica whose source tracks the pair's sources.
     - ``gm_input_sweep`` at every corner, with the outputs at 1.1 V and 0.12 V either side (rows ``input_gm_flatness`` and ``input_headroom``).
   * - 2
     - A mirror filter that meets the noise budget cannot settle within the 2 us start-up, and a test of the common modes alone would not see it.
     - Serious
     - The case held. A filter bypassed while rst was high still left the DAC current wrong at ss_cold once rst released it, so the first cut had no filter. The filter that followed has its own precharge (case 12), and the start-up test requires the DAC current within 1% of an rst-low operating point.
     - ``startup`` (row ``startup_dac_current``).
   * - 3
     - The start-up test passes a circuit that never starts, because it measures settling against the circuit's own final value.
     - Serious
     - The test starts with every node discharged, requires the design values (1.1 V common modes, 0.2 V across each half source's degeneration), and reports the whole run as the settling time when they are not reached. It caught a DAC that never started at ss_cold.
     - ``startup`` (row ``startup_reached``).
   * - 4
     - The noise budget counted one tail of two and left out the split DAC switches.
     - Serious
     - The split-state switch noise was in fact flicker, at 97 uV rms, and is gone with the half-source DAC. The tails, the loads and the DAC reference were then cut as in the third review below.
     - ``noise`` at every corner (row ``input_noise``).

Review of the first cut
-----------------------

The first cut was read and run at tt, and the plan for the drawn core, the noise work and the faults was reviewed against the specification and the circuit.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 11
     - Input noise was 62 to 70 uV against 35 uV. The weak-inversion tails gave 26.6 uV each in the split state, and the unfiltered bias chain behind the DAC mirror about 55 uV in the steered state.
     - Serious
     - Tails degenerated by 0.1 V, loads by 0.15 V, the DAC reference filtered at about 0.8 kHz, and the bias mirrors degenerated by 0.15 V against flicker. See the third review.
     - ``noise`` at every corner at 125 C, which also prints the five largest contributors of each state (row ``input_noise``).
   * - 12
     - The filter capacitor's kT/C lands in the band, and the 40 uA reference would charge about 80 pF far too slowly for the 2 us start-up.
     - Serious
     - About 100 pF of MOS capacitance with the half sources' gates, sized from the kT/C line of the noise table. While rst is high a replica of sixteen units, fed with four copies of the reference current, precharges the filtered gate through a bypass.
     - ``noise`` (the filter's kT/C line); ``startup`` at every corner.
   * - 13
     - ``startup`` took its final value from its own last samples, so a slow filter tail would pass.
     - Moderate
     - The reference now comes from an operating point with rst low and the clock high, which must be valid, and the degeneration voltage must stay within 1% of it from the settling time to the end of the run.
     - ``startup`` (rows ``startup_dac_current`` and ``startup_reached``).
   * - 14
     - A 1% chord spread of Gm allows HD3 of about -64 dBc at -6 dBFS, while the SNDR budget needs -75 dBc.
     - Serious
     - Pair 960/1 with each cascode gate bootstrapped on its own source, and 220 uA tails.
     - ``gm_input_sweep`` prints HD3 at -6 dBFS at every corner (row ``input_hd3``).
   * - 15
     - The switch-driver rail drooped 85 mV when the clock started, and holding the DAC split in reset would move the droop into the counted clocks.
     - Moderate
     - The window logic takes rst, so the DAC stays split in reset. A dummy load draws the drivers' charge from vsw while rst is high, and the regulator is twice as fast. The window charge moves only 0.56% per 100 mV at ss_cold, so 16 mV of excursion keeps it within 0.1%.
     - ``loop_dc`` prints the rail's excursion over the counted clocks (row ``switch_rail_excursion``).
   * - 16
     - The planted timing fault could not be caught, because the window was measured on the ``clkd`` net and the charge of a one stopped the bench instead of printing a figure.
     - Serious
     - ``dac_charge`` reads the window edges in the DAC current, prints delta, the one-after-one error and the charge of a one as figures, and the core's configuration holds them.
     - ``signoff/core.toml`` rows ``core_window_margin``, ``core_delta``, ``core_one_after_one`` and ``core_charge_share``; its ``core_timing`` fault.
   * - 17
     - Rz C2/T spans 1.31 to 2.30 at the crossings, beyond the 1.4 to 2.2 of the behavioural sweep.
     - Moderate
     - No change of design. The crossings are run and recorded.
     - ``make crossings`` (``doc/crossings.md``), with ``loop_dc`` and ``model`` at ff 1.98 V -40 C and ss 1.62 V 125 C.
   * - 18
     - The o2 node's own capacitance, about 190 fF a side, put a pole of 0.13 T on the proportional path, which cost about 7 dB of noise shaping.
     - Serious
     - Rz is 1.67 kOhm and C2 16.4 pF a side, so Rz C2/T stays at 1.75 and Rz C_o2/T is about 0.02.
     - ``integrator2_ac`` at every corner (rows ``integrator2_zero_pole`` and ``integrator2_leakage``); ``o1_swing``; the model carries the o2 pole, and ``make spectrum`` sets its spectrum beside the transistor loop's.

Review of the noise plan
------------------------

The plan for the noise work (tail and load degeneration, a filtered DAC reference with a reset precharge, larger bias devices) was reviewed against the specification alone before it was built. Each case was worked with small ngspice decks of single devices on the kit.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 1
     - Lengthening the master PMOS to L = 8 and degenerating it puts its gate at 0.38 V at ss_cold, below the reference amplifier's tail node, so the bias loop loses regulation.
     - Serious
     - The mirror devices keep L = 2 and take 0.15 V of resistor degeneration instead. The master gate sits at 0.53 V at ss_cold, and the amplifier's output device keeps 0.14 V above saturation.
     - ``bias_loop`` and ``startup`` at every corner.
   * - 2
     - A replica fed 160 uA against a 40.6 uA reference precharges the gate 1.2% low, and the error then decays with a 160 us time constant.
     - Serious
     - The precharge current is four copies of the DAC's own mirror cell, each with a matched enable, so the replica runs at exactly the reference's current per unit. The precharged gate lies within 0.16% of the rst-low value at every corner.
     - ``startup`` (row ``startup_dac_current``).
   * - 3
     - Loads with 0.2 V of degeneration leave 0.018 V of margin at ss 1.62 V 125 C and enter triode at ff 1.62 V 125 C.
     - Moderate
     - Loads of 600/1.5 with 0.15 V of degeneration, which keep 0.10 and 0.08 V of margin at those crossings.
     - ``loop_dc`` (row ``load_headroom``); the crossings.
   * - 4
     - Tail degeneration costs the tails their saturation at ss_cold and HD3 with it, and a wider pair wins back only a quarter of the drop.
     - Moderate
     - Pair 960/1 with bootstrapped cascodes, tails at 0.1 V of degeneration.
     - ``gm_input_sweep`` (rows ``tail_saturation`` and ``input_hd3``).
   * - 5
     - The budget's items were taken at ff_hot, while ss at 1.62 V and 125 C with high resistors is worse by about 11%.
     - Moderate
     - The design was worked at that corner, which is ss_cold's process at 125 C.
     - ``noise`` at ss_cold (125 C).
   * - 6
     - 80 pF gives 8.3 uV of kT/C at 125 C, not 7, and the half source's gate sits near 1 V.
     - Minor
     - The filter is about 100 pF, and the kT/C line is read from the noise run.
     - ``noise`` (the filter's line in the table).
   * - 7
     - The tails are in moderate inversion at 125 C, so their gm is about 3 mS, not 4.5.
     - Minor
     - The degeneration was sized from simulated noise.
     - ``noise``.
   * - 8
     - The band of the noise row might start at 1 kHz rather than 1 Hz.
     - Minor
     - The specification's row runs from 1 Hz, and the bench prints its band.
     - ``noise``.

Review of the signed-off release
--------------------------------

The first release that stood whole was read as a designer would, and run on a clean clone and with one-decision decks on the extracted core down to 1 nV at tt and ss_cold. The cases below are the ones that the quantizer and switch-rail work answers; the numbers follow the review's own list.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 19
     - At ss_cold a decision near the chain's trip point was still moving at q when the DAC window opened, so part of that window was steered with the wrong sign, an error the loop does not shape. A noiseless transistor tone there read 37.4 dB of SQNR, and vsw dipped 34.7 mV. The charge row starts at 0.1 mV and the model returned a clean bit, so neither saw it.
     - Serious
     - LVT cross-coupled pairs in the StrongARM, LVT decision inverters and a flip-flop of clocked inverters with LVT data devices, so that no stage regenerates through a transmission gate near mid-rail. The model delivers the window at the old value until q settles.
     - ``late_decision`` in ``signoff/core.toml`` at every corner (rows ``core_late_decision`` and ``core_late_charge``); ``loop_dc`` (row ``switch_rail_excursion``); the ``model`` bench at ss_cold; ``make spectrum CORNER=ss_cold``.
   * - 20
     - The switch rail's phase margin was measured in reset, where vsw carries about 15 uA, while converting adds about 33 uA. The LVT pass device kept only 0.058 V above saturation at ss_cold with that load, and the rail amplifier's output device was in triode at ff_hot.
     - Moderate
     - ``bias_loop`` measures the converting load in its own transient and holds the margin at both loads. The pass device is a standard-Vt pfet of W = 120, L = 0.5, which sets its gate lower and leaves 0.139 V at ss_cold and 0.506 V on the amplifier at ff_hot.
     - ``bias_loop`` at every corner (row ``switch_rail_phase_margin``), which also prints both devices' margins.
   * - 21
     - The CPU figures were ngspice's analysis time, which is elapsed time on this build, so they measured the host's load, not the loop. The model's DC agreement ran a 960-clock transistor loop inside the bench that the planted model fault reruns at every corner.
     - Moderate
     - Every deck prints its own process statistics, and ``tools/bench_cpu.py`` reports process CPU and wall time apart. The DC agreement has its own bench, ``model_agreement``, so the fault reruns only the model.
     - ``bench_cpu.py`` on every bench; the ``model_agreement`` bench; the wall time and total CPU that CI prints.

Review of the plan for the quantizer chain and the signal path
--------------------------------------------------------------

The plan for the next work (the quantizer chain at every corner, the loop's distortion, the drawn signal path) was reviewed against the current design. The cases below are the ones that bear on the quantizer chain and CI; the numbers follow the review's own list.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 26
     - A late-decision margin at 10 nV would measure the bench. Bisecting on q just before the window settles inside the late band, the control language keeps six significant digits (a 10 nV step is lost beside a 1.5 mV trip point), and 16 steps stop at 153 nV.
     - Serious
     - ``late_decision`` bisects on q one period after the decision, passes the input as whole microvolts plus a separate offset in nanovolts, brackets each direction's trip point to 1 nV and fails a wider bracket or a one 10 nV under it, and integrates with Gear at a 10 ps maximum step from an option card, because ``reset`` drops options set in the control section. A rerun with reltol and vntol cut tenfold (``-D tolerances=...``) is recorded in the design notes.
     - ``late_decision`` at every corner (rows ``core_late_decision`` and ``core_late_charge``).
   * - 29
     - CI would not close once every loop carries more extractions: 14 loop runs of 960 clocks on seven cores take two rounds, and a later machine may have two cores.
     - Serious
     - Job counts come from the machine's core count, CI prints its total CPU beside its wall time, and the model fault no longer reruns a transistor loop. One transient per DC test with a brief reset between levels was tried and dropped: a second rst kicks the bias block, and each level would then need more than 100 clocks of reset (design notes).
     - CI's wall time and total CPU (``ci_wall_time`` in ``signoff/pending`` until they fit).
   * - 30
     - The quantizer's redesign and the start-up mend both spend the 33 uW left under 2.0 mW.
     - Moderate
     - The new chain may add at most 15 uW at tt. Its LVT devices and clocked inverters switch little more capacitance than the gates they replace.
     - ``loop_dc`` at tt (row ``power``).

Review of the quantizer chain
-----------------------------

Before it was built, the chain (LVT latch pairs and decision inverters, a clocked-inverter flip-flop on the pin clock) was given to one more reviewer with the specification, the plan and the circuit, who worked each case on the extracted core and small decks of the kit's devices.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 1
     - The late-decision margin is timed to the DAC current's half step, which trails clkd by 0.89 ns at ss_cold. A q that settles after clkd but before that point still moves the charge: with 80 fF added on the slave's output, a one settled 0.29 ns after clkd, passed the time row, and carried 0.67% less charge.
     - Moderate
     - ``late_decision`` also integrates the DAC current over the 10 nV decision's period and holds it to the 1 mV decision's, and prints clkd's falling edge beside the window.
     - ``late_decision`` (row ``core_late_charge``).
   * - 2
     - Taking clkb from clki through a minimum inverter, to stop the flip-flop's clocks overlapping low at the rising edge, delayed every one after a zero by the extra inverter: q settled 0.6 to 1.0 ns later, only 0.08 ns ahead of clkd at ff_hot, and a one after a one carried 0.30% more charge at fs, 1.98 V, 125 C.
     - Moderate
     - The buffer stays as it was, clkb from the pin and clki from clkb. The overlap it leaves was worked at every corner and is harmless: s rises at most 80 mV and q dips at most 10 mV, because the slave's keeper turns on early in clki's rise.
     - ``dac_charge`` (row ``core_one_after_one``) and ``late_decision`` at every corner.
   * - 3
     - Clocking the flip-flop later from the delay line cannot add margin, because clks to the window opening is fixed at 7.19 ns at ss_cold. It only moves time from the master to the latch, and a tap late enough to help puts q inside the window.
     - Minor
     - Not built. The flip-flop keeps the pin clock.
     - None needed.
   * - 4
     - ``late_decision`` took 1,309 to 1,489 s of CPU a corner in 68 transients.
     - Minor
     - The decision under test comes one period earlier and the settling points are four a direction, about 60 transients of 40 ns.
     - ``bench_cpu.py`` on ``late_decision``.

Later findings
--------------

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 31
     - ``bias_loop`` read the master loop through the vref pin, without the mirror's pole, so 46.5 degrees at ff, 1.98 V, -40 C read as 54.7.
     - Moderate
     - Return ratio at the gate of Xmref_b, mirror 4/2.
     - ``bias_loop``, both margin rows.
   * - 32
     - At ff, 1.98 V, -40 C, low R and C (Rz C2/T 1.30) the transistor loop read 61.1 dB of SNDR, 4 dB below the model.
     - Serious
     - Rz C2 = 1.96 T.
     - ``make spectrum`` at four corners.
   * - 33
     - ``make spectrum`` ran Gear, trtol 20, 0.5 ns steps, and read ss_cold 6.5 dB low with HD2 and HD3 near -62 dBc.
     - Moderate
     - Trapezoidal rule, 25 ps maximum step.
     - ``make spectrum CORNER=ss_cold_half_step``.
