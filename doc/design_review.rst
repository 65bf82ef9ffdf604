Design review
=============

The architecture was reviewed before design work by reviewers who had no part in it (R1 to R9),
the first circuit was reviewed on the schematic from ngspice runs at the corners named
(C1 to C6), and the drawn core was reviewed from runs on its extraction and an audit of the
records, the model and the tests (D1 to D8). E5 comes from the review of the plan for the vcm
tolerance. G1 to G5 come from the review after the tolerances landed, which ran CI from a clean
clone, and H1 to H5 from the review of the plan's changes that followed it (the sign-off time
budget, the OTA's headroom and the stage's time budget). E2 and the lesser points on wake-up come
from the review of the plans for the macro, power-down and the gain-of-two stage; E1, E3 and E4
concern the stage and join the table when it is built. Each finding was worked through with
a concrete failing case. The table keeps the case, its severity, the fix, and the bench or run
that now covers it.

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
     - drc and lvs of signoff/ota.toml, signoff/cmfb.toml and signoff/sampler.toml, and the
       sampler_missing_via fault, which lvs of signoff/sampler.toml catches.
   * - R4
     - A fault patched into a schematic does not reach an extracted netlist, and two planned
       faults aimed at rows that cannot see them.
     - high
     - A fault in a drawn block patches its schematic and its layout script. The F1e fault aims
       at function_typical, the p-channel fault at model_sndr, the OTA bias slip at gain_error
       or inl.
     - The f1e_late and ota_cascode_bias faults in signoff/neesa.toml (the second patches
       circuits/ota.spice and layout/ota.py and rebuilds the GDS, and spec:gain_error catches
       it on the extraction) and sampler_missing_via in signoff/sampler.toml. The p-channel
       fault stands in signoff/pending until the model exists.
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
     - model_agreement at every corner, which runs the model's own noise deck at its corner
       and compares with the noise off, and tests/test_model.py (noise on and off, fixed seed).
   * - R9
     - With the exported phase equal to F2, the next stage and the flip gates open on one edge,
       and the flip gates' charge moves the output while the next stage still samples.
     - medium
     - The clock generator makes F2e, which falls at least 0.2 ns before F2, and the next
       stage's switch is on f2e.
     - benches/blocks/clkgen.sp (F2e lead) and the load_error_mv figure of the function bench.
   * - C1
     - At slow_cold the function row read the output 0.1 ns before the end of the hold. The load
       capacitor took the value with 4.48 mV of error, because the OTA slewed the next stage's
       0.5 pF for most of the hold.
     - high
     - held_error_mv is the worse of the two readings. The output branch went from 60 to
       160 uA, and the testbench's next stage has a switch that settles in its own hold.
     - function and function_typical. The slewing and 14 ns settling targets stand in
       signoff/pending with their best figures.
   * - C2
     - The sfdr bench gave 54.4 dB at slow_cold, where the input gates' resistance peaks near
       1 V, and no row saw it.
     - medium-high
     - Input gates of 100/200, which give 61.4 dB at slow_cold on the schematic.
     - The project's sfdr_slow row at slow_cold and slow_hot, ``make crossings``, and the
       model's tracking delay against level, taken at the corner that the model runs at
       (model_sndr at slow_hot).
   * - C3
     - The rising staircase of the transfer bench folded the previous sample's error into the
       fitted line.
     - medium
     - The nine levels alternate in sign, and the model carries a previous-sample term.
     - gain_error and inl, and model_agreement on the same nine alternating levels. The model
       carries a previous-sample term fitted at each corner.
   * - C4
     - Phase margin was measured at zero input only. The sampling-phase margin is lowest at
       +-0.6 V.
     - medium
     - The stability bench measures at 0 and +-0.6 V and prints the least margin. The F1e gates
       were doubled when the extracted OTA cost 11 degrees there.
     - phase_margin_sample, phase_margin_hold and the common-mode rows.
   * - C5
     - The pmos cascode kept 56 mV of vds - vdsat at 1.21 V out at slow_cold.
     - medium
     - Wider cascodes and a re-sized vbpc diode. Every OTA device keeps at least 100 mV at
       slow_cold and fast_hot.
     - benches/ota_headroom.sp, run by ``make crossings`` and recorded in the design notes.
   * - C6
     - The noise estimate read the summing node for the F1 term and left the flip gates out of
       the F2 sum.
     - medium
     - The F1 term is the charge that F1e freezes, the flip gates count in hold, and 0.6 pF on
       each OTA output brings the estimate to 243 uV at slow_hot on the schematic.
     - noise, with its printed terms.
   * - D1
     - With vcm at 0.95 V the sampling margin fell to 55.4 degrees and the hold margin to
       58.9 degrees at slow_cold, and without the next stage's load the hold margin at 0.9 V
       was 62.5 degrees. The F1e and flip gates sit at the output common mode, where the
       pfet_01v8 is off at slow_cold.
     - high
     - The nfet_01v8_lvt of the F1e gates went from 48 to 96 um and that of the flip gates
       from 40 to 80 um (the always-off cancelling copies follow the F1e gates). The testbench's
       next stage can hold its switch open (next_stage = 0).
     - The project's rows phase_margin_sample_vcm and phase_margin_hold_vcm (vcm 0.87 and
       0.93 V) and phase_margin_hold_unloaded, at typical, slow_cold and slow_hot.
   * - D2
     - At slow_cold with vcm at 0.95 V the specified next stage's nfet_01v8 switch barely
       conducts, and the load took a value 136 mV off while the IP's own output was 2.2 mV off.
     - medium
     - The load is the specification's, so its range is stated: the datasheet gives the vcm
       range over which the load takes its value, from the function bench at every corner.
     - The project's row function_vcm (the IP's own output at vcm 0.87 and 0.93 V, slow_cold
       and slow_hot) and the datasheet's conditions.
   * - D3
     - The drawn summing nodes were unbalanced (xp 14.57 fF and xn 5.84 fF to vss), so a 50 mV
       input common mode gave 0.34 mV of offset at slow_cold without mismatch.
     - medium
     - xp and xn are routed alike in the sampler, and both carry an equal estimated wire load
       for the route to the OTA in circuits/neesa.spice.
     - The project's row offset_input_cm (input common mode 50 mV either side of vcm, every
       corner, at most 0.1 mV), and the balance figures of doc/layout.rst.
   * - D4
     - The model's settling time constant was fitted across the end of slewing, and no row
       read the hold before its end, so a factor of two in tau or slew went unseen.
     - high
     - tau is fitted on the tail of the hold step after slewing.
     - The project's row model_transient (the model against the transistors sample by sample
       on the sfdr tone and 14 ns into the hold after a full-scale step, at typical, slow_cold
       and slow_hot) and the unit tests of benches/model.py.
   * - D5
     - The measurements behind the locked rows had no known-answer tests, and seven of eight
       single mutations of the model bench passed every test.
     - medium
     - Known-answer decks for each measurement, run through the bench's own lines, and unit
       tests of the model bench's extraction with unequal values in both orders.
     - tests/test_measurements.py with tests/cases, and tests/test_model_bench.py. The
       mutation records are in the design notes.
   * - D6
     - The planted faults' records did not match their runs, and the OTA fault was caught at
       two corners by 1.4 to 1.8 times the limit.
     - medium
     - The OTA fault is now the input pair's drains crossed, and the fault table is written
       from runs of each faulted copy at every corner of its row.
     - The faults check of signoff/neesa.toml and signoff/sampler.toml, and the fault table
       of the design notes.
   * - D7
     - Missed design targets of the plan were not in the pending list, and stale comments
       still called a removed row unmet.
     - medium
     - Every missed target stands in signoff/pending with its best figure, and the comments
       were corrected.
     - signoff/pending, which CI prints.
   * - D8
     - The OTA cell's row runs on a schematic bias block and an ideal common-mode loop, and
       the records presented it as the extracted OTA's figure.
     - low
     - signoff/ota.toml lists the bias block as a schematic cell, so its row is labelled as
       met on the schematic, and the README says so.
     - signoff's own label, and the pending row for ota:spec:dc_gain until the bias block is
       drawn.
   * - E5
     - vcm of 0.9 V plus or minus 50 mV did not fit the headroom budget or the phase margins.
     - medium
     - vcm is held to 30 mV of 0.9 V by its reference, and the input common mode may sit 50 mV
       from vcm.
     - The rows at vcm 0.87 and 0.93 V above and offset_input_cm. The headroom rule of
       100 mV is missed at slow_cold at both ends of the range (the design notes record the
       operating points), and stands in signoff/pending.
   * - G1
     - Sign-off cost 17,400 CPU seconds of rows and about 1,100 of faults; CI took 46 to 56
       minutes on 8 cores and would take about 150 on 2, past CI's 120-minute limit.
     - high
     - The benches were made cheaper by their own means: the solver's own steps through the
       lead-in and the old step limit from 5 ns before the first measured sampling edge on
       (function, transfer, startup, sfdr and the model benches), the same with a finer step and
       tolerance for the offset, the last period alone at the fine step in the frozen-clock
       benches (stability, noise), and coarser AC sweeps where no datasheet curve is drawn. Fine
       steps only across each sampling edge were tried first and moved the figures too far.
     - The sign-off time table of the design notes, with make test's CPU from GNU time, and each
       changed bench's figures before and after.
   * - G2
     - signoff failed the INL of 0.026 mV (typical, 85 C) and 0.046 mV (slow_hot, vcm 0.87 V) as
       "not measured", because a figure that small seems to lack its unit's prefix; a better OTA
       would fail CI.
     - medium
     - ``as_printed = ["inl_mv"]`` on the transfer bench, its unit held by the known-answer case
       of an INL below a tenth of a millivolt; every bench's figures run once over the
       tolerances to find any other such figure.
     - The transfer rows at every corner and over vcm, tests/test_measurements.py, and the
       tolerance run of the design notes.
   * - G3
     - With vcm at 0.93 V at slow_cold the pmos cascode kept 72 mV and the transfer bench gave an
       INL of 0.28 mV and a gain error of 0.173 %; the tail kept 93 mV with vcm at 0.87 V.
     - medium
     - Folding sources, tail and the bias block's units shortened from 1 to 0.6 um, the vbpc
       diode widened from 1.35 to 1.85 um; project rows gain_error_vcm and inl_vcm. The INL at
       0.93 V is set by the specified load's switch, not by the OTA's headroom (three recorded
       attempts in the design notes), and its 0.12 mV target stands in signoff/pending.
     - The rows gain_error_vcm and inl_vcm, the headroom step of ``make crossings`` and the
       headroom table of the design notes.
   * - G4
     - The offset's \|mean\| + 3 sigma at fast_hot rose from 0.465 to 0.611 mV with the F1e nfet
       doubled from 48 to 96 um, whose charge mismatch grows with the square root of its area.
     - low
     - None: the row keeps its margin and the stretch row is met; recorded against the offset
       goal of 0.5 mV. The OTA's resize for headroom (G3) raised it to 0.706 mV and the sigma by
       18 to 23 %, recorded as a trade-off in the design notes.
     - The offset and offset_sigma rows.
   * - G5
     - The model is within 0.34 mV of the transistors 14 ns into the hold but 5.5 to 33 mV off at
       5 ns and 11 mV off at 8 ns at slow_cold.
     - low
     - The datasheet states from how far into the hold the model's held value follows the
       transistors within 1 mV, from the model_transient bench's reads at 5, 8 and 14 ns.
     - model_transient's printed figures, the datasheet's model table and
       tests/test_datasheet.py.
   * - H1
     - The time budget's parts summed to 36 minutes against a 30-minute total, and it gave no
       CPU seconds for faults and cells.
     - high
     - The budget is kept in CPU seconds for each part, faults and cells included, and each
       figure is replaced by its measurement.
     - The sign-off time table of the design notes and the README.
   * - H2
     - The offset bench can only be made cheaper where its figure is not made: fewer lead-in
       periods left samples 20 to 36 mV off the common mode, and 0.1 % of the 45 fC injected at
       the F1e edge is 45 uV.
     - high
     - The twelve lead-in periods stay, and only their step changes; the fine step stays from
       5 ns before the F1e edge on. The old bench was found to be up to 38 uV from a run at
       0.025 ns and a relative tolerance of 1e-4, so the step there is now 0.05 ns at 1e-4, the
       last four lead-in periods run at 1e-4 too, and every figure of the row's corners and of
       the 30 samples at typical is within 1.64 uV of that run.
     - The offset comparison of the design notes, and the cm_valid gate of every run.
   * - H3
     - A wider cascode cannot give the cascode its 100 mV, because its vds - vdsat is set by vbpc,
       and raising vbpc starves the folding source unless its vdsat falls.
     - high
     - The folding source's vdsat lowered from 0.171 to 0.142 V at slow_cold by a shorter device
       at the same drain area, vbpc raised through a wider diode, the bias block's units
       following.
     - The headroom step of ``make crossings`` at vcm 0.87, 0.9 and 0.93 V.
   * - H4
     - Folding-node capacitance costs about 0.12 degree of sampling margin a femtofarad.
     - high
     - The cascodes keep their width; the folding sources keep their drain area. The folding
       pole was measured before and after the resize, and the margins rerun at vcm 0.87 and
       0.93 V.
     - benches/ota_fold.sp in the crossings configuration, and the stability rows at vcm 0.87
       and 0.93 V.
   * - H5
     - The stage's 150 runs did not fit its 7 minutes.
     - medium
     - A first budget of 3,000 CPU seconds for the stage, to be replaced by its first runs.
     - The stage's row of the sign-off time table; the stage is not built yet and stands in
       signoff/pending.
   * - E2
     - In hold xp and xn are virtual grounds, so a clock line that moves after F1e falls and
       couples 1 fF more to one of them moves the output by 1.8 mV in every channel, and no
       locked row sees the macro's top-level wiring.
     - high
     - Complementary clocks in pairs, a vss run between the clock runs and the sampler, the
       clock taps ordered so that only phases that stand still at the sampling instant run
       beside the input columns, xp's and xn's runs of equal length, and a vss run under xn's
       jog for the 1.1 fF that the OTA's own input bars differ by. layout/balance.py --macro
       prints each summing node's capacitance to every rail and clock line from the flat
       extraction (doc/layout.rst).
     - macro_offset in signoff/macro.toml, the offset without mismatch on the flat extraction,
       at most 0.2 mV at typical, slow_cold and fast_hot.
   * - E (wake-up)
     - The sense capacitors float while the OTA is off, so after a long standby their error is
       unbounded, and vbp recharges its 6.3 pF from the 10 uA mirror, up to 14 periods at
       slow_cold.
     - medium
     - In standby the cmfb ties the outputs to vcm and cmc to vbcm, which the bias block leaves on
       the capacitors, so the sense capacitors keep their nominal charge. The powerdown bench
       starts from the operating point with pd high, which is where an arbitrarily long standby
       leaves every node that standby does not drive.
     - wakeup in signoff/neesa.toml, at most 20 periods at every corner.
   * - Documents
     - The datasheet called the first hold after wake-up valid, said a common-mode error halves
       each period, and gave the cells' figures as the macro's.
     - medium
     - Each statement corrected or withdrawn (design notes).
     - wakeup and macro_offset rows.
