Design notes
============

Each entry is a failure met while the blocks were brought up, with its cause and its fix.
Figures come from ``signoff sim signoff/neesa.toml BENCH --corner CORNER`` for the bench named, at
the corner named, or from the block benches under benches/blocks in plain ngspice where a block is
named alone. Each figure says whether the schematic or the extraction of the drawn cells was
simulated. Until the OTA, CMFB and sampler were drawn every figure is from the schematic.

Subcircuit parameters collided with the PDK
-------------------------------------------
A trial OTA with its sizes in a subcircuit ``.param`` line stopped ngspice with
``Undefined parameter [swx_nrds]`` inside the PDK's transistor subcircuits. The PDK models read
parameters by names such as ``w`` and ``l`` from the enclosing scope, and the trial's names
shadowed them. Every circuit now carries literal sizes and no ``.param``.

Bias reference left the tail gate floating
------------------------------------------
The first bias block tied the gate of the low-voltage cascode reference diode to the iref pin,
so the vbn port had no connection and the operating point settled with iref at the source's
compliance. The tail gate now comes from its own cascoded reference leg fed by a folding-source
copy.

Mirror ratios missed by up to 7 percent
---------------------------------------
With single wide devices the current density of a 40 um tail was 4.6 uA/um against
4.13 uA/um in the 2.5 um reference (narrow-width threshold shift), and the replica's nominal
cmc came out 57 mV from the value the OTA needed at typical. Every ratioed device is now a unit
cell of the bias block repeated with ``m`` and ``mult`` set together. Note that ``mult`` alone
only scales the PDK's mismatch term and does not multiply the current. The error is 4 mV at
typical.

OTA sinks in triode
-------------------
vbnc at 1.02 V left the sinks at 0.19 V of drain voltage against 0.25 V of saturation
voltage, and the DC gain fell to 61 dB. The sinks were widened to 3 um units and the vbnc
diode weakened, which gives 0.31 V across the sinks and 66 dB. The sink unit later became
6 um by 2 um, the same W/L with four times the area, so that its threshold mismatch moves the
output common mode less.

Input and flip gates above 150 ohm at slow_cold
-----------------------------------------------
At 1.7 V and 0 C both halves of a transmission gate are nearly off near 1.0 V (the pfet_01v8
threshold is close to 1 V), so the 150 ohm budget would need gates 21 times the starting width
and about 1.3 pF of junction on each output in hold. The gates were set to 40 um (nfet) and
80 um (pfet), which give 144 ohm at typical, 218 ohm at slow_hot and 785 ohm at slow_cold. The
150 ohm figure was a design target of the plan, never a row. It stands in signoff/pending as a
missed target, and the tracking linearity it protects is judged by the sfdr, sfdr_slow and
model_sndr rows.

Held error at slow_hot from the next stage's switch
---------------------------------------------------
The function bench missed its limit at slow_hot with 5.69 mV. A 4 um nfet_01v8 switch on the
next stage's far plate was so weak near 1 V that the far plate was still settling at the end
of the hold, and its charging current through the OTA needed 4 mV at the OTA input. The bench
switch went to 20 um, which gave 0.73 mV at slow_hot, but at slow_cold the far plate still
settled for most of the hold (5.69 mV), because an nfet_01v8 with its source at vcm and 1.7 V on
its gate is barely on at 0 C. The bench's next stage now has a 30 um switch, and the error is
0.42 mV at slow_cold.

Operating points fell back to transient ones
--------------------------------------------
At slow_cold the stability bench's frozen sampling-phase operating point failed to converge in
signoff's HSPICE-compatible mode and silently became a transient operating point, 142 mV from
the transient's common mode. The operating-point gate voided the run as intended. The loop
fixture now gives a ``.nodeset`` for the outputs, summing nodes and cmc, and the gate passes.
A guess for the bias nodes as well made the first operating point of the clocked benches fail
instead, and finer gmin stepping (``gminsteps=20``) broke the frozen hold-phase operating point,
so neither is used.

The first operating point of some mismatch samples at slow_cold still falls back to a transient
one, which starts cmc up to 250 mV away from its .ic value. With six lead-in periods those
samples reached the first measured hold with 20 to 36 mV of common-mode error and voided their
runs. The clocked benches now run twelve lead-in periods, but one sample at slow_cold still
started 21 mV off after them. Every simulation now carries ``rshunt=1e13`` (10 TOhm from every
node to ground, 0.1 pA at 1 V), with which that sample converges directly. Three of the 90
offset samples still fall back, and the worst of them is 13 mV from vcm at the first measured
hold.

Output common mode offset by the CMFB switches
----------------------------------------------
With 75 fF refresh capacitors and 1 um switches the output common mode settled 13 mV above vcm
at typical while cmc was only 2 mV from vbcm. The p-channel halves of the switches at vbcm and
cmc are off near 0.8 V, so the n-channel channel charge goes uncancelled into the refresh
capacitors every period. The refresh capacitors now equal the 150 fF sense capacitors and the
switches are of minimum size, which leaves 7 mV at typical. A scaled replica in the bias block
had also multiplied its own current mismatch into the common mode (sigma 4.6 mV), because the
sink current is the small difference of the folding-source and input currents, so the replica is
now full size (sigma 3.2 mV).

Clock generator latched
-----------------------
A first clock generator put the cross-coupled pair that aligns each phase with its complement
on the driver inputs. It was strong enough to latch and stopped the clock. The pair now sits on
the outputs and is kept well below the drivers. The long-channel delay inverters use L = 1.1 um
because the PDK's nfet model reports a negative Eta0 at L = 1.0 um at ss.

First noise estimate measured the wrong node
--------------------------------------------
The first noise bench took the sampling-phase term from the output, 248 uV at typical, and the
total missed the limit with 329 uV. In tracking the charge is frozen across the sampling
capacitor, which sits behind the F1e gate's resistance and sees the summing node, not the
output. The bench now takes that term at xn and xp, which gives 178 uV and 280 uV in total.
A feedback factor measured with voltage injection also overstated Cp by about 3.4 times,
because the injected voltage moved the OTA output away from outp and the input pair's
gate-drain overlap then loaded the summing node. Current injection keeps the two together.

Benches that judged too little
------------------------------
Four benches were changed so that they judge what the next stage and the noise really see. The
figures below are from the first circuit (every block as it was before the changes in the
following entries), on the schematic, before and after each bench change.

.. list-table::
   :header-rows: 1

   * - Bench
     - Change
     - Before
     - After
   * - function, slow_cold
     - held_error_mv is the worse of the output at the end of the hold and the value the load
       took as f2e fell
     - 2.03 mV
     - 4.48 mV
   * - transfer, slow_cold
     - the nine levels alternate in sign, so the previous sample's error does not fold into the
       fitted line
     - 0.144 % and 0.16 mV
     - 0.200 % and 0.32 mV
   * - stability, slow_cold
     - margins at inputs of 0 and +-0.6 V, least printed
     - 76.0 and 83.7 degrees at zero input (sampling and hold)
     - 67.0 and 83.7 degrees
   * - noise, slow_hot
     - the F1 term is the charge that F1e freezes, v(plate, x) less Cp/CS times v(x), and the
       flip gates count in the F2 sum
     - 283 uV (93, 165 and 210 uV)
     - 284 uV (93, 144 and 227 uV)

The sampling-phase margin is lowest at +-0.6 V, where the input gates' resistance is lowest and
the sampling capacitor's pole behind the F1e gate moves toward the crossover.

Slewing the next stage's load
-----------------------------
At slow_cold the value the next stage took was 4.48 mV off, because the OTA's 60 uA output branch
slewed the 0.5 pF load for most of the hold. The tail went to 400 uA (40 units of 5/1), the
folding sources to 360 uA and the output branch to 160 uA, which took the slow_cold figure to
2.37 mV on the schematic at 0.96 mA. Probing the hold showed that the rest came from the next
stage's own far plate, which was still 1.6 mV from vcm 14 ns into the hold, because its 30 um
nfet_01v8 switch sits at vcm, where it is barely on at slow_cold. The testbench's next stage now
has a 60 um switch, which is what a stage with a 0.5 pF sampling capacitor needs to settle in its
own hold, and the figure fell to 0.55 mV.

Two targets for the hold are not met after two recorded attempts. With the 160 uA branch alone
(schematic, 30 um next-stage switch) slewing ended 3.3 ns after F2 rose and the held value was
5.4 mV from final 14 ns into the hold at slow_cold. With the 60 um next-stage switch and the
output capacitors of the noise entry below (extraction, slow_cold) slewing ends about 5 ns after F2
rises, against 3 ns, and the held value is 0.38 mV from final 14 ns into the hold, against
0.1 mV, and within 0.1 mV after 17 ns.

The third attempt halved the output capacitors to 0.3 pF a side (schematic, slow_cold, read from
the 20 MS/s levels of the model bench's transient, worst of the eight steps). Slewing, taken to
end where the output's slope falls below half its peak, ended 3.1 ns after F2 rose against
3.8 ns with 0.6 pF, but the held value was still 0.21 mV from its end-of-hold value 14 ns into
the hold, the same as with 0.6 pF. The noise at slow_cold rose from 221 to 249 uV and the hold
margin fell to 68.1 degrees, so the capacitors stay at 0.6 pF. The 14 ns figure is set by a slow
part of the settling that the output capacitance does not move, and a 200 uA branch, the other
candidate, needs wider folding-source rows than the drawn OTA has, for targets that serve a
figure already within 0.9 mV at every corner. After these three attempts both targets stand in
signoff/pending with their best figures.

OTA headroom at 1.7 V
---------------------
With the larger currents the pmos cascode kept only 63 mV of vds - vdsat with its output at 1.2 V
at slow_cold, and the sinks 87 mV at fast_hot. The cascodes were widened to 20 units of 8/0.35
(vdsat 0.11 V), the vbpc diode to 1.35 um so that the folding sources and cascodes share the
0.5 V at the top, and the vbnc diode shortened to 1.25 um so that the sinks keep more of the bottom.
benches/ota_headroom.sp holds the outputs at 0.6 and 1.2 V (both polarities), with cmc at vbcm, and
prints vds - vdsat of every device. It runs on the schematic, because it reads device operating
points, with ``make crossings`` (headroom step). Least margins in mV:

.. list-table::
   :header-rows: 1

   * - Device
     - slow_cold
     - fast_hot
   * - tail
     - 118
     - 169
   * - folding source
     - 118
     - 154
   * - pmos cascode, output at 1.2 V
     - 102
     - 220
   * - nmos cascode, output at 0.6 V
     - 186
     - 144
   * - sink
     - 140
     - 107
   * - input pair
     - 1096
     - 1125

The least margin is 101.5 mV at slow_cold (pmos cascode) and 106.6 mV at fast_hot (sink). These
figures are from the headroom step of ``make crossings``. The folding source and the
pmos cascode share the top 0.5 V with about 15 mV to spare at slow_cold, so vbpc must track the
process, which the diode does.

OTA headroom over the vcm tolerance
-----------------------------------
vcm comes from a shared reference within 30 mV of 0.9 V. benches/ota_headroom.sp now holds the
outputs 0.3 V either side of vcm, so it follows the reference. The least vds - vdsat of each
device, from ``signoff sim crossings/crossings.toml ota_headroom --schematic --corner
slow_cold,fast_hot --at vcm=0.87,0.9,0.93`` (schematic, because it reads device operating points),
in mV:

.. list-table::
   :header-rows: 1

   * - Device
     - slow_cold 0.87 V
     - slow_cold 0.93 V
     - fast_hot 0.87 V
     - fast_hot 0.93 V
   * - tail
     - 93
     - 144
     - 144
     - 195
   * - input pair
     - 1122
     - 1070
     - 1151
     - 1099
   * - folding source
     - 118
     - 117
     - 154
     - 154
   * - pmos cascode
     - 131
     - 72
     - 250
     - 191
   * - nmos cascode
     - 157
     - 216
     - 114
     - 174
   * - sink
     - 139
     - 140
     - 106
     - 107

Two devices miss the 100 mV rule at slow_cold. With vcm at 0.93 V the output's top is 1.23 V at
1.7 V, and the folding source (vdsat 0.171 V) and the pmos cascode (0.109 V) need 0.28 V of the
0.47 V left, so the cascode keeps 72 mV. With vcm at 0.87 V the summing nodes sit 30 mV lower and
the tail keeps 93 mV. Moving vbpc only trades the cascode's margin against the source's (their sum
is 189 mV), so the fix is a lower saturation voltage in the drawn OTA (wider cascodes and
sources), which was not made. The shortfall stands in signoff/pending. The rows that it could
move are met at both ends of the range: the phase margins, and the IP's own held error at vcm of
0.87 and 0.93 V (function_vcm).

Tracking linearity at the slow corners
--------------------------------------
The sfdr bench gave 54.4 dB at slow_cold with the 40/80 input gates. At 80/160 it gave 59.8 dB,
and at 100/200 61.4 dB at slow_cold and 71.4 dB at slow_hot (schematic). The plan's 150 ohm gate
budget is not met near 1.0 V at slow_cold, where the pfet_01v8 is off, and it stands in
signoff/pending as a missed target. The project's sfdr_slow row holds the sfdr bench to the
specification's stretch figure of 55 dB at slow_cold and slow_hot, and the plan's own target
there, 60 dB, is listed in signoff/pending while it is missed. The wider gates load the clock generator, whose F1 and F1b
drivers were widened 2.5 times.

Noise rose with the OTA current
-------------------------------
The larger OTA raised the estimate at slow_hot from 284 to 332 uV on the schematic, because its
noise factor rose from 2.2 to 2.4, the larger pair lowered the feedback factor from 0.93 to 0.89,
and the faster hold loop peaked. Noise does not fall with current, but it does fall with the load
capacitance, so the OTA now carries 0.6 pF of MIM on each output (four 150 fF units). That brought
the estimate to 243 uV at slow_hot and the hold-phase margin to 74 degrees (schematic).

Sampling-phase margin fell on the extracted OTA
-----------------------------------------------
With the OTA drawn, the sampling-phase margin at slow_cold fell from 64.4 to 53.3 degrees at
+-0.6 V, because the fold nodes carry about 92 fF of wiring each. More output capacitance did not
help (0.3 pF more gave 54.3 degrees), because the limit is the pole of the sampling capacitor
behind the F1e gate. The F1e gates went from 24/48 to 48/96, which gave 64.0 degrees with the
extracted OTA and the sampler schematic. The F1e drivers in the clock generator were doubled, and
the F1 delay inverter shortened from L = 1.1 to 0.8 um, because the heavier F1 edges had pushed
the F2-to-F1 gap to 1.52 ns at slow_hot against 1.5 ns. It is 1.35 ns now.

Gain lost to the feedback gates' strips
---------------------------------------
With the sampler drawn the held error at typical jumped to 15.4 mV and the gain error to 2.9 %
(extraction). The source and drain strips of each F1e gate couple its output to its summing node
by 27 fF (outp to xn). That capacitance holds no charge at the sampling instant, because F1e
shorts it, and in hold it joins the 1 pF feedback capacitor, so the gain falls by about
C/CS = 2.6 %. The sampler's own bench could not see it, because it measures in the tracking
configuration. An always-off copy of each F1e gate now sits between the summing node and the
opposite output, and its equal coupling (26.3 fF against 26.8 fF) cancels the error
differentially. A test with ideal 26.7 fF capacitors in the extracted netlist gave 0.056 %, and
the drawn copies give 0.10 % at slow_cold.

CMFB switches did not settle at slow_cold
-----------------------------------------
The CMFB's own bench, with the outputs driven 50 mV above vcm and their difference toggling by
+-0.3 V, gave -18.2 mV of common-mode error at slow_cold on the extraction (-16.2 mV on the
schematic). At 1.7 V and 0 C the 0.42 um nfet_01v8_lvt and 0.84 um pfet_01v8 switches barely
conduct near 0.8 to 0.95 V, and their 23 ns time constant on 150 fF never settles in a 24 ns
phase. The switches are now twice as wide, and the row passes at -2.7, -6.2 and -3.1 mV
(typical, slow_cold, fast_hot, extraction).

Common-mode start value after the bias change
---------------------------------------------
The new bias puts the nominal cmc near 0.74 V instead of 0.82 V. Started from the old value, the
frozen-clock benches, which run only seven clocked periods, still had the output common mode
127 mV low in tracking at typical when they froze the clock, and the noise bench linearised the
OTA there. Every bench now starts cmc at 0.74 V. The startup bench, which starts from 0 V with no
start values, still settles within its lead-in at every corner.

Model bench froze out of tracking at slow_hot
---------------------------------------------
The model bench takes the tracking delay at thirteen input levels from an operating point with
the clock frozen high. At slow_hot on the extraction one of them, at +0.5 V, converged through
gmin stepping to f1 at 0 V with f1e high, a state the clock generator never takes, and gave a
14 ns delay against 0.7 ns at its neighbours. The model's SNDR fell to 28.5 dB. The deck now gives
the tracking phases as a .nodeset, and the bench refuses an operating point in which f1 or f1e is
below 90 % of vdd, or f1b or f2 above 10 %. With it the delays run from 0.63 to 0.71 ns and the
SNDR is 63.8 dB (``signoff sim signoff/neesa.toml model_sndr --corner slow_hot``).

Step reading cut short by the next level
----------------------------------------
The model bench reads slew and time constant from 75 ns holds after full-scale steps. The next
level ramps in 20 ns before the end of each hold, and its edge couples into the held output by
0.43 mV, which the first reading took for a 32 ns settling tail. The hold is now read only up to
that edge, with the error taken against the value just before it. The time constant comes from
the error's fall from 5 % to 0.5 % of the step. A finer window (to 0.05 %) also found the slow
part of the settling, which leaves less than 0.01 mV at the end of a 20 MS/s hold, and failed
outright on the faulted sampler below, whose hold still drifts 50 ns after the step.

Phase margin over the vcm tolerance
-----------------------------------
With vcm at 0.93 V the extracted core gave 58.3 degrees of sampling margin at slow_cold (at
+-0.6 V), and without the next stage's load (its switch held open, next_stage = 0 in
benches/next_stage.spice) the hold margin at 0.9 V was 63.0 degrees (``signoff sim
signoff/neesa.toml stability --corner slow_cold --at vcm=0.93`` and ``--at next_stage=0``, with
the OTA, CMFB and sampler extracted). The F1e and flip gates sit at the output common mode, where
the pfet_01v8 is off at slow_cold, so the nfet alone sets their resistance and its pole with the
sampling capacitor moves toward the crossover as vcm rises. On the schematic at slow_cold, the
F1e nfet at 96 um raised the sampling margin at 0.93 V from 58.6 to 66.5 degrees, and the flip
nfet at 80 um as well raised the hold margin at 0.93 V from 62.9 to 70.4 degrees and the unloaded
hold margin from 60.7 to 67.3 degrees. The same pair of changes left the function bench at
0.45 mV (slow_cold), gain error at 0.057 % (slow_cold), noise at 235 uV (slow_hot) and sfdr at
61.6 dB (slow_cold), all on the schematic. Both changes were kept, the always-off cancelling
switches follow the F1e gates, and the clock generator's loads in benches/clkgen.sp follow both.
The f1e load now matches the f1eb load, so the F1e skew at typical fell from 45 to 24 ps with
the same drivers (schematic).

The specified load over vcm
---------------------------
The next stage's far-plate switch is the specification's nfet_01v8 with its source at vcm. The
function bench was run on the schematic at every corner with vcm at 0.85, 0.87, 0.93 and 0.95 V
(``signoff sim signoff/neesa.toml function --schematic --corner ... --at vcm=...``). The IP's own
output stayed within 3.1 mV of the input everywhere (1.46 mV at 0.93 V and 3.09 mV at 0.95 V,
slow_cold). The value the load took stayed within 0.9 mV at every corner but slow_cold, where the
switch barely conducts. There it was 0.81 mV off at 0.92 V, 2.23 mV at 0.925 V, 8.19 mV at 0.93 V
and 142 mV at 0.95 V. The IP's own output is therefore the project's row function_vcm, and the
datasheet states the vcm range for the specified load.

Model settling after slewing
----------------------------
The model's time constant was fitted on the error's fall from 5 % to 0.5 % of the step, which
straddles the end of slewing, so at slow_hot it came out 0.32 ns against 0.66 ns at typical, and
5 ns into the hold the model was 119 mV from final where the transistors were 41 mV. The bench now
fits the time constant on the tail, from 0.2 % to 0.02 % of the step, and finds the knee where the
slew line meets that tail taken back in time, so the model slews to the knee and then settles with
the tail's time constant. The step with the slower tail gives both the time constant and the
knee. The sampling instant comes from a rising and a falling input ramp through zero, whose frozen
charges give the instant at which F1e froze them. The new model_transient bench runs the sfdr
bench's 64-sample tone and full-scale steps of both signs, read 5, 8 and 14 ns into the hold, on
its own transistors and on the model. At slow_cold and fast_cold the tail taken back in time
lies above the slew line over the whole step, because a slower part (about 2.6 ns between 5 % and
0.5 % of the step at slow_cold) follows the slew before the 1.6 ns tail, so no knee exists. There
the knee is put at 5 % of the step, where the old fit window began, provided the tail starts
within 100 time constants of it. The figures of ``signoff run signoff/neesa.toml`` at the commit
that wrote the README's table, with the OTA, CMFB and sampler extracted:

.. list-table::
   :header-rows: 1

   * - Corner
     - tau, ns
     - knee, % of step
     - tone, mV
     - 5 ns, mV
     - 8 ns, mV
     - 14 ns, mV
     - model_agreement, mV
   * - typical
     - 2.10
     - 0.40
     - 0.168
     - 8.0
     - 0.26
     - 0.029
     - 0.010
   * - slow_cold
     - 1.61
     - 5.0
     - 0.290
     - 5.5
     - 11.1
     - 0.337
     - 0.123
   * - slow_hot
     - 1.94
     - 3.49
     - 0.154
     - 33.2
     - 0.22
     - 0.011
     - 0.014
   * - fast_cold
     - 0.50
     - 5.0
     - 
     - 
     - 
     - 
     - 0.007
   * - fast_hot
     - 1.10
     - 1.26
     - 
     - 
     - 
     - 
     - 0.006

model_transient runs at typical, slow_cold and slow_hot only. The model still differs from the
transistors by up to 33 mV 5 ns into the hold and 11 mV at 8 ns, because a slew line and one tail
cannot follow the transistors' knee, and those figures are printed but not judged. From 14 ns on
and at the end of every hold the model is within 0.34 mV, and model_sndr at slow_hot is 63.86 dB.

The tests of benches/model.py use synthetic waveforms with known slew, knee, tail, tracking delay
and held values, with unequal values in both orders where a worst is taken. Each of these single
mutations of a copy of benches/model.py was run against tests/test_model_bench.py and
tests/test_model.py, and each made a test fail:

.. list-table::
   :header-rows: 1

   * - Mutation
     - Failing test
   * - least slew replaced by the greatest
     - test_step_parameters_take_the_slowest_slew_and_the_slower_tail
   * - slower tail replaced by the faster
     - test_step_parameters_take_the_slowest_slew_and_the_slower_tail
   * - tracking delay doubled
     - test_tracking_delays_of_a_known_single_pole
   * - noise doubled
     - test_noise_parameter_is_in_volts
   * - held value read 5 ns late
     - test_held_value_is_read_at_the_end_of_the_hold
   * - F1e read on its rising edge
     - test_clock_timing_reads_the_falling_f1e_and_the_f2_edges
   * - previous-sample column reordered
     - test_level_fit_takes_each_previous_held_value_in_order
   * - slew line's sign swapped at the knee
     - test_step_response_of_a_known_slew_knee_and_tail

No mutation of this set survives. The level order of the transfer test is read from
benches/transfer.sp itself.

Measurement tests
-----------------
The measurements of the transfer, stability, clkgen, function and offset benches are tested
against known answers in tests/test_measurements.py. Each test joins the bench's own .tran,
.save, .meas and .control lines, read from the bench as written, to a netlist in tests/cases
that drives the same nodes and elements with ideal sources, and runs it in ngspice 45. The
expected figures are computed by hand: a bowed gain over the nine symmetric levels, held errors
with the worse reading at the end of the hold in one case and at the fall of f2e in the other,
pulse clocks with known crossings in two orders, and a two-pole loop whose margin changes with
the input, the phase and the mode. A common mode more than 20 mV from vcm, an operating point off
its transient and a missing node must each leave the figures unprinted or raise an ngspice
error. 36 single mutations of copies of the five benches were each caught, among them gain error
or INL doubled, the output sign swapped, held values one period late, the worse held reading
replaced by the better, the load read on the rising edge of f2e, the loop modes or the loop sign
swapped, the greatest margin kept instead of the least, f1e read on its rising edge and the skew
taken from the better edge.

Two weaknesses were found and left as they are. When every operating-point gate of the stability
bench fails, it still prints its start value of 1000 degrees, and the function bench prints
3000 mV when the load readings fail, from the start values of its error vectors. In both cases
the failed measures put ngspice errors in the log, and signoff voids any run with an ngspice
error, so neither figure is judged.

Planted faults
--------------
Four faults are planted by CI, each as a patch to a copy of the project. The figures below come
from the faults check of ``signoff run signoff/neesa.toml`` (and of signoff/sampler.toml for the
via) at the commit that wrote this table, which runs each faulted copy at every corner of the row
that catches it, with the OTA, CMFB and sampler as their extractions.

.. list-table::
   :header-rows: 1

   * - Fault
     - Slip
     - Caught by
     - Faulted figure
   * - f1e_late
     - F1e and F1eb taken after the last F1 delay, so the summing nodes are released after the
       input gates
     - spec:function_typical
     - held error 38.15 mV at typical, against 0.87 mV on the design and the 5.1 mV limit
   * - ota_pair_crossed
     - the input pair's drains crossed, inp onto foldp and inn onto foldn, in circuits/ota.spice
       and in layout/ota.py, the GDS rebuilt
     - spec:gain_error
     - 99.14 % at typical, 99.46 % at fast_cold and 99.14 % at fast_hot, against 0.6 %. At
       slow_cold and slow_hot the common-mode gate voids the run, because the latched outputs
       leave their common mode more than 20 mV from vcm, so the row fails there too.
   * - sampler_missing_via
     - no via3 under the top plate of one xcap_p unit (r2c3) in layout/sampler.py, the GDS
       rebuilt
     - lvs of signoff/sampler.toml
     - the unit's top plate is a net of its own, and lvs fails
   * - sampler_pmos
     - the pfet_01v8 half of both input gates left out, in circuits/sampler.spice and in
       layout/sampler.py (the f1b gate track kept as a stub for the port), the GDS rebuilt
     - spec:model_sndr
     - 24.68 dB at slow_hot, against 63.86 dB on the design and the 50 dB limit

The sampler_pmos patch had stopped giving a matching layout before the sampler was redrawn: without
the input pfets, the flip pfets' plate strips lost their track to the plate column, so the patched
layout no longer matched the patched schematic. It was remade against the redrawn cell and now
leaves out the devices but keeps their tracks, and on a patched copy the cell builds and matches.
The f1e_late patch was remade after a driver comment in its context changed.

The crossed pair turns the OTA's differential gain negative, so the tracking loop latches and every
held value sits near -1.8 V whatever the input. It replaced a fault that tied the pmos cascode
gates to vss, which moved gain error to only 0.28 to 1.06 % over the corners and so was caught at
two of five corners by at most 1.8 times the limit.

With the nfet_01v8_lvt alone the input gate cannot take a leg to 1.2 V at slow_hot, because its
gate is 1.7 V and its threshold rises with the source, so the tracking delay grows to about 21 ns
at the top of the swing against 0.7 ns. The faulted delay table, not the fitted cubic term, sets
the model's SNDR. Finding D6 of the design review (Review of the drawn core) gives 25.35 dB with the
faulted delay table alone and 36.02 dB with the faulted level fit alone. Those two runs were not
repeated here.

Schematic against extraction
----------------------------
Each locked row's worst figure over its corners, from ``signoff sim signoff/neesa.toml`` with
every bench, once with ``--schematic`` and once with the OTA, CMFB and sampler as their Magic
extractions (capacitance only), at the commit that drew the cancelling switches. The clock
generator and bias block are schematics in both.

.. list-table::
   :header-rows: 1

   * - Row
     - Schematic
     - Extraction
     - Shift
   * - function_typical, mV
     - 0.383
     - 0.750
     - +96 %
   * - function, mV
     - 0.580
     - 0.881
     - +52 %
   * - offset, \|mean\| + 3 sigma, mV
     - 0.684
     - 0.465
     - -32 %
   * - gain_error, %
     - 0.084
     - 0.133
     - +59 %
   * - inl, mV
     - 0.088
     - 0.080
     - -9 %
   * - phase_margin_sample, degrees
     - 64.2
     - 64.2
     - 0 %
   * - phase_margin_hold, degrees
     - 71.7
     - 72.7
     - +1 %
   * - phase_margin_cm_sample, degrees
     - 96.4
     - 97.6
     - +1 %
   * - phase_margin_cm_hold, degrees
     - 83.9
     - 84.8
     - +1 %
   * - startup, mV
     - 0.579
     - 0.839
     - +45 %
   * - noise, uV
     - 247.0
     - 240.5
     - -3 %
   * - supply_current, mA
     - 1.010
     - 1.014
     - 0 %
   * - sfdr (stretch), dB
     - 77.6
     - 79.8
     - +3 %
   * - offset_sigma (stretch), mV
     - 0.220
     - 0.144
     - -34 %
   * - sfdr_slow (project), dB
     - 61.7
     - 59.7
     - -3 %

The held errors and the gain error grow on the extraction because the summing nodes carry their
wiring: Cp/CS rises from 0.235 to 0.322 at typical (noise bench), and the finite-gain error
(1 + Cp/CS)/A0 rises with it, while the cancelling switches leave about 0.4 fF of the feedback
gates' coupling unbalanced. Every held error is still under 0.9 mV against 5.1 mV. The offset
and its sigma fall on the extraction because the schematic writes each repeated OTA device as one
instance with m, whose copies share one mismatch draw, while the extraction has every finger as
a device with a draw of its own, so the extraction averages more. The sfdr_slow figure on the
extraction, 59.7 dB at slow_cold, is under the 60 dB that the input gates were sized for on the
schematic and above the row's 55 dB.

Run times with the drawn core
-----------------------------
Wall time of each simulation in the clean-clone CI run on 8 cores, with the OTA, CMFB and sampler
as their extractions. Every run shares the cores with the others, so a run alone is faster.

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs
     - Each
     - Sum
   * - offset
     - 90
     - 34 to 47 s
     - 3540 s
   * - sfdr
     - 3
     - 201 to 215 s
     - 630 s
   * - stability
     - 5
     - 82 to 115 s
     - 461 s
   * - startup
     - 5
     - 56 to 66 s
     - 306 s
   * - transfer
     - 5
     - 54 to 63 s
     - 290 s
   * - function
     - 5
     - 44 to 49 s
     - 232 s
   * - noise
     - 2
     - 22 to 23 s
     - 45 s
   * - clkgen
     - 5
     - 7 to 9 s
     - 38 s

The spec check of signoff/neesa.toml took 829 s and its two faults 110 s. The three cell
configurations took about 10 s each, and the whole of .ci/run 966 s. On 2 cores the same
5,540 CPU seconds of simulation would take about 50 minutes.

The model benches came later. In the clean-clone CI run at the commit that added the
characterisation record, each model run took 196 to 275 s (1,098 s for five) and the model_sndr
run 243 s, with the other benches about 25 % slower than in the table above because they shared
the cores with them. The spec check took 1,180 s, the three faults 249 s and the whole of .ci/run
1,483 s on 8 cores. With about 7,100 CPU seconds of simulation, 2 cores would need about
65 minutes.
