Design review
=============

The plan was reviewed before any circuit was designed, and reviewed again after a first reading of it. Each case below is a fault that was shown in the plan, with its severity, the fix that the design carries or the reason there is none, and the test or run that covers it. Bench names refer to ``signoff/gyrerail.toml``. Where a case is still open, its row stands in ``signoff/pending``.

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
     - ``dac_charge`` prints delta and td - tcq. The model's SQNR is not built yet.
   * - 3
     - The DAC reference branch's noise was missing from the budget, and a split-state noise run hides it.
     - Serious
     - ``noise`` runs with the DAC held steered and held split and reports the mean. A filter on the mirror gate could not settle within the start-up time once reset released it, so the first cut has none, and the reference noise dominates the steered state. Still open.
     - ``noise`` at every corner, at 125 C. Row ``input_noise`` is pending.
   * - 4
     - The noise budget was worked at nominal Gm, not at the slow, hot, low-supply corner.
     - Serious
     - The noise row runs every corner at 125 C. The figure is above 35 uV. Still open.
     - ``noise``, pending.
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
     - The bench prints the charge of a one after a one against one after a zero, and td - tcq. The planted fault is not built yet.
     - ``dac_charge``. The fault is listed as not built.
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
     - The case held. A filter bypassed while rst was high still left the DAC current wrong at ss_cold once rst released it, so the first cut has no filter. The start-up test also requires the DAC current within 1% of its final value.
     - ``startup`` (row ``startup_dac_current``).
   * - 3
     - The start-up test passes a circuit that never starts, because it measures settling against the circuit's own final value.
     - Serious
     - The test starts with every node discharged, requires the design values (1.1 V common modes, 0.2 V across each half source's degeneration), and reports the whole run as the settling time when they are not reached. It caught a DAC that never started at ss_cold.
     - ``startup`` (row ``startup_reached``).
   * - 4
     - The noise budget counted one tail of two and left out the split DAC switches.
     - Serious
     - The split-state switch noise was in fact flicker, at 97 uV rms, and is gone with the half-source DAC. The tails, the loads and the unfiltered DAC reference remain above the budget. Still open.
     - ``noise``, pending.
