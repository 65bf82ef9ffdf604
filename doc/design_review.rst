Design review
=============

The architecture was reviewed before design work by reviewers who had no part in it. Each
finding below was worked through with a concrete failing case. The table keeps the case, its
severity, the fix that went into the plan, and the bench or run that now covers it.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - With the clock frozen, cmc (and in hold xp and xn) touch only capacitors and junctions,
       so a 1 TOhm tie loses to junction gmin, the loops open at DC and the outputs rail.
     - high
     - Each capacitor that floats in the frozen phase has a keeper in parallel: a source set
       by alter to its voltage at the freeze instant, behind 1 GOhm marked noisy=0. The deck
       voids its figures unless the operating point's output common mode and difference are
       within 10 mV and 1 mV of the transient's.
     - The keepers and operating-point gates of benches/fixture_loop.spice, used by the
       stability and noise benches.
   * - R2
     - Every clocked bench starts with cmc floating, and the switched-capacitor CMFB removes a
       start-up error only geometrically, so short benches measure start-up.
     - high
     - Clocked benches start from .ic values, run twelve lead-in periods, and void their figures
       through a failed measure when the output common mode at the first measured hold is more
       than 20 mV from vcm. The refresh capacitance equals the sense capacitance.
     - The cm_valid gate of the function, transfer, offset and sfdr benches. The startup bench
       covers the case with no .ic.
   * - R3
     - A configuration of kind models runs no DRC, LVS or extraction, so layout would never be
       judged and the via fault would name a check that does not exist.
     - high
     - Each drawn cell gets a configuration of kind analog of its own, and its layout key in
       signoff/neesa.toml.
     - Not built yet. The drawn views and their configurations stand in signoff/pending.
   * - R4
     - A fault patched into a schematic does not reach an extracted netlist, and two planned
       faults aimed at rows that cannot see them.
     - high
     - A fault in a drawn block patches its schematic and its layout script. The F1e fault aims
       at function_typical, the p-channel fault at model_sndr, the OTA bias slip at gain_error
       or inl.
     - The f1e_late fault in signoff/neesa.toml. The other three faults stand in
       signoff/pending until their parts exist.
   * - R5
     - The CI time budget did not add up, and faults aimed at offset would run 90 samples.
     - high
     - Short startup ramp, lead-in from .ic, no fault on offset or on an every-corner row.
     - .ci/run prints the time of each step.
   * - R6
     - The F1 noise term ignored that the charge frozen on the summing node is read out across
       CS alone, so the estimate was low.
     - medium
     - The F1 term is scaled by (1 + Cp/CS) squared, and the design target is nf at most 2.2.
     - tests/test_budget.py and the terms printed by the noise bench.
   * - R7
     - DC keepers and switches counted in .noise, and flicker noise below the clock rate,
       which offset sampling removes.
     - medium
     - Keepers are noisy=0, sweeps start at 1 kHz, and the switches and source count once as
       2kT/CS.
     - The noise bench's per-term printout.
   * - R8
     - The model had no noise parameter at three corners, and with its noise on it would add
       about 245 uV to each held value against noiseless transistors.
     - medium
     - The model's command runs its own .noise at its corner, and agreement is judged with
       the model's noise off.
     - Not built yet. The model rows stand in signoff/pending.
   * - R9
     - With the exported phase equal to F2, the next stage and the flip gates open on one edge,
       and the flip gates' charge moves the output while the next stage still samples.
     - medium
     - The clock generator makes F2e, which falls at least 0.2 ns before F2, and the next
       stage's switch is on f2e.
     - benches/blocks/clkgen.sp (F2e lead) and the load_error_mv figure of the function bench.
