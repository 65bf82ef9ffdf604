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

The figures in signoff/pending are those of the current design, with the flip gates widened and
the OTA resized, from the model_transient bench's transistor runs in the comparison run of
Sign-off time (extraction). The bench takes slewing to end where the output's slope, once the
error has fallen to 40 % of the step, drops below half the slew rate between the error's 60 and
40 % crossings: 4.17 ns after F2 rises at slow_cold, 5.13 ns at slow_hot and 4.41 ns at
typical. The held value is 0.346 mV from
its end-of-hold value 14 ns into the hold at slow_cold, 0.210 mV at slow_hot and 0.150 mV at
typical.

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

Two devices missed the 100 mV rule at slow_cold. With vcm at 0.93 V the output's top is 1.23 V at
1.7 V, and the folding source (vdsat 0.171 V) and the pmos cascode (0.109 V) needed 0.28 V of the
0.47 V left, so the cascode kept 72 mV. With vcm at 0.87 V the summing nodes sit 30 mV lower and
the tail kept 93 mV. Moving vbpc only trades the cascode's margin against the source's (their sum
was 189 mV), and a wider cascode does not help, because its vds - vdsat is vbpc + |Vtp| - Vout
whatever its width, while its gates load the folding node.

The folding sources were therefore shortened from 8/1 to 8/0.6 at the same drain area, which
took their vdsat at slow_cold from 0.171 to 0.142 V, and the tail from 5/1 to 5/0.6 (vdsat
0.093 V). The vbpc diode went from 1.35 to 1.85 um wide, which raises vbpc so that the cascode
gets the room that the source gave up. The bias block's pmos units (the folding-source reference,
the vbnc and tail sources and the replica's 18 units) and its tail reference and replica tail
follow the same lengths, so that the sinks' current still matches what vbcm sets, and the vbnc
diode went from 1.25 to 1.2 um long. layout/ota.py draws the sources and tail rows at the new
length. The same headroom run after the change (schematic), in mV:

.. list-table::
   :header-rows: 1

   * - Device
     - slow_cold 0.87 V
     - slow_cold 0.93 V
     - fast_hot 0.87 V
     - fast_hot 0.93 V
   * - tail
     - 111
     - 162
     - 164
     - 215
   * - input pair
     - 1161
     - 1109
     - 1194
     - 1141
   * - folding source
     - 109
     - 109
     - 150
     - 150
   * - pmos cascode
     - 171
     - 111
     - 294
     - 234
   * - nmos cascode
     - 159
     - 219
     - 114
     - 174
   * - sink
     - 140
     - 141
     - 112
     - 113

Every device keeps at least 109 mV at slow_cold and 112 mV at fast_hot over the vcm tolerance,
and the ota-headroom-vcm row left signoff/pending. The folding-node pole, from
benches/ota_fold.sp (the current gain from the folding node through the pmos cascode to the
held output, ``signoff sim crossings/crossings.toml ota_fold --corner slow_cold,fast_hot
--at vcm=0.87,0.93``, OTA extracted, bias schematic), was 666 to 675 MHz before the change and is
644 to 669 MHz after it: the shorter sources add no capacitance to the folding node, and their
lower output resistance moves the pole by at most 3 %. The bench is one AC sweep, about 1 s a
run (six runs at vcm 0.87, 0.9 and 0.93 V took 6 s in ``make crossings``' command). The
open-loop gain of the
extracted OTA (``signoff run signoff/ota.toml``, bias block as schematic) fell from 67.18 to
65.88 dB at fast_hot, its worst corner, because the shorter folding sources have less output
resistance; the 60 dB row keeps 5.9 dB. The folding pole's factor over the differential crossover
fell from 3.8 and 3.6 to 3.6 and 3.4 (slow_cold and fast_hot), under the plan's 4, and stands in
signoff/pending; the margins that it protects are met, at least 67.9 degrees in sampling and 73.6
in hold over the vcm tolerance, both at slow_cold with vcm at 0.93 V, and 72.4 and 79.0 degrees
at slow_cold and 0.9 V (the stability bench in the comparison run of Sign-off time). The noise at
typical and 85 C is 239.13 uV in the same run, against 237.81 uV before the change.

The offset's sigma rose with the change, by 18 to 23 % at each corner of its row: from 0.144 to
0.173 mV at typical, 0.121 to 0.148 mV at slow_cold and 0.195 to 0.230 mV at fast_hot (30
samples a corner, on the design before and after the resize, with the offset bench at 0.05 ns
before its last four lead-in periods went to a relative tolerance of 1e-4). The
folding sources lost 40 % of their gate area, and their current mismatch reaches the input
through the ratio of their transconductance to the pair's, which is the likely cause; no run
isolated it. The offset row's \|mean\| + 3 sigma is 0.706 mV at fast_hot against 1.5 mV, and
offset_sigma keeps its stretch limit of 0.267 mV.

INL at the top of the vcm tolerance
-----------------------------------
The headroom fix was meant to bring the INL at slow_cold with vcm at 0.93 V from 0.28 mV to at
most 0.12 mV. It did not: the figures below are from ``signoff sim signoff/neesa.toml transfer
--corner slow_cold --at vcm=0.93`` on the changed design, one run each.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Netlist
     - INL
     - Gain error
   * - 1: folding sources and tail shortened, vbpc raised (kept)
     - OTA, CMFB, sampler extracted
     - 0.281 mV
     - 0.160 %
   * - the same with the next stage's switch held open (next_stage = 0)
     - OTA, CMFB, sampler extracted
     - 0.054 mV
     - 0.131 %
   * - the same as attempt 1
     - schematic
     - 0.295 mV
     - 0.097 %
   * - 2: vbpc diode widened further, from 1.85 to 2.6 um
     - schematic
     - 0.326 mV
     - 0.098 %
   * - 3: OTA current 22 % higher (tail 48 units, folding sources 44, the replica following)
     - schematic
     - 0.260 mV
     - 0.099 %

With the switch held open the INL is 0.054 mV, so what is left is the specified load, not the
OTA's headroom. The far plate of the next stage's capacitor floats while Neesa tracks, so at the
start of each hold it sits as far from vcm as the output has stepped (up to 0.5 V a side between
the transfer bench's alternating levels), and the nfet_01v8 switch, whose source is at vcm and
whose gate is 1.7 V, is near its threshold at slow_cold and is still pulling it back at the end of
the hold. That current flows through the held output's closed-loop impedance, about 1/(beta gm),
and the levels after the largest steps (+0.45 V after -0.6 V, -0.45 V after +0.6 V) lose about
0.4 mV. More headroom made it worse (attempt 2), and 22 % more current, which raises gm by about
as much, took off only 12 % (attempt 3) for 160 uA. The 0.12 mV target therefore stands in
signoff/pending with the figure of the sign-off run, and the inl_vcm row (1.5 mV) is met.

Tracking linearity at the slow corners
--------------------------------------
The sfdr bench gave 54.4 dB at slow_cold with the 40/80 input gates. At 80/160 it gave 59.8 dB,
and at 100/200 61.4 dB at slow_cold and 71.4 dB at slow_hot (schematic). The plan's 150 ohm gate
budget is not met near 1.0 V at slow_cold, where the pfet_01v8 is off, and it stands in
signoff/pending as a missed target. The project's sfdr_slow row holds the sfdr bench to the
specification's stretch figure of 55 dB at slow_cold and slow_hot, and the plan's own target
there, 60 dB, is listed in signoff/pending while it is missed. The wider gates load the clock
generator, whose F1 and F1b drivers were widened 2.5 times.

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
straddles the end of slewing, so at slow_hot it came out 0.32 ns against 0.66 ns at typical, and 5
ns into the hold the model was 119 mV from final where the transistors were 41 mV. The bench now
fits the time constant on the tail, from 0.2 % to 0.02 % of the step, and finds the knee where the
slew line meets that tail taken back in time, so the model slews to the knee and then settles with
the tail's time constant. The step with the slower tail gives both the time constant and the knee.
The sampling instant comes from a rising and a falling input ramp through zero, whose frozen charges
give the instant at which F1e froze them. The new model_transient bench runs the sfdr bench's
64-sample tone and full-scale steps of both signs, read 5, 8 and 14 ns into the hold, on its own
transistors and on the model. At slow_cold and fast_cold the tail taken back in time lies above the
slew line over the whole step, because a slower part (about 2.6 ns between 5 % and 0.5 % of the step
at slow_cold before the resize) follows the slew before the tail, so no knee exists. There the knee
is put at 5 % of the step, where the old fit window began, provided the tail starts within 100 time
constants of it. The figures of the design after the OTA's resize, from the model benches of the
comparison run in Sign-off time, with the OTA, CMFB and sampler extracted (the sign-off run prints
the same figures, because every run is deterministic):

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
     - 1.82
     - 0.59
     - 0.161
     - 1.37
     - 0.139
     - 0.028
     - 0.009
   * - slow_cold
     - 1.50
     - 5.0
     - 0.283
     - 2.91
     - 11.9
     - 0.296
     - 0.114
   * - slow_hot
     - 1.88
     - 3.84
     - 0.150
     - 22.4
     - 0.405
     - 0.016
     - 0.011
   * - fast_cold
     - 0.61
     - 5.0
     - 
     - 
     - 
     - 
     - 0.006
   * - fast_hot
     - 0.87
     - 0.72
     - 
     - 
     - 
     - 
     - 0.006

model_transient runs at typical, slow_cold and slow_hot only. The model still differs from the
transistors by up to 22.4 mV 5 ns into the hold (slow_hot) and 11.9 mV at 8 ns (slow_cold),
because a slew line and one tail cannot follow the transistors' knee, and those figures are
printed but not judged. From 14 ns on and at the end of every hold the model is within 0.30 mV,
and model_sndr at slow_hot is 63.87 dB. The datasheet states from how far into the hold the
model follows the transistors within 1 mV at each corner.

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
Wall time of each simulation in the clean-clone CI run on 8 cores, with the OTA, CMFB and sampler as
their extractions, before the benches were changed (Sign-off time, below). Every run shares the
cores with the others, so a run alone is faster.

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

Sign-off time
-------------
The sign-off run of the drawn core at the fourth review spent 17,400 CPU seconds on the rows of
signoff/neesa.toml and about 1,100 on its faults (one ngspice thread a run, from the run
folders), and make test about 18,700, which a 2-core machine would need about 150 minutes for.
Every clocked bench starts from start values and runs twelve lead-in periods, which only the
20 mV common-mode gate reads, and most of its steps were spent there at the 0.1 ns limit. The
benches were changed by their own means; no row, corner or sample was dropped and no period was
taken out of a lead-in:

- function, transfer, startup, sfdr and the transients of the model benches run the lead-in
  with ngspice's own steps (``set nostepsizelimit`` up to a ``stop when`` 5 ns before the first
  measured F1e fall) and the old step limit from there on. The model bench does this through
  one function, ``stepped_tran``, that writes the lines into each of its decks.
- offset runs the same lead-in, its last four periods at a relative tolerance of 1e-4, and the
  measured periods at a 0.05 ns step and 1e-4 (below).
- stability and noise, which freeze the clock, take the solver's own steps up to 300 ns and the
  0.1 ns limit over the last period, which holds both freeze instants. The stability bench's AC
  sweeps take 10 points a decade to 1 GHz, except the zero-input differential sweeps, which keep
  20 points a decade to 10 GHz.

Three attempts at the budget are recorded.

1. Fine steps only in windows across each sampling edge and each read of the measured periods,
   in every clocked bench. On the design before the OTA's resize, ten benches took 4,353 CPU
   seconds against 11,045 (``signoff sim signoff/neesa.toml`` with the ten benches, -j 4, in
   the old and the changed tree), but their figures moved past the 2 % rule: the offset by up
   to 22 uV, the INL at fast_hot by 0.034 mV (two levels 31 uV off), the model agreement by
   0.06 mV, sfdr at typical by 1.25 dB and function's held value at slow_cold with vcm at 0.93 V
   by 0.37 mV. Not kept.
2. The lead-in at the solver's own steps and the old limit from 5 ns before the first measured
   edge, in every clocked bench, with the offset bench's own change below. Kept.
3. The offset bench at its old 0.1 ns step and a relative tolerance of 1e-4 from the first
   measured edge: it cost as much as 0.05 ns at 1e-4 (about 27 s a run on that design), so it
   gave nothing. Not kept.

The offset bench
~~~~~~~~~~~~~~~~
The old bench (0.1 ns from the start, relative tolerance 1e-3) was not itself accurate to the
2 uV that its offset_input_cm row needs: against a reference run at 0.025 ns and 1e-4 throughout,
the same deck otherwise, it was up to 38 uV off on a mismatch sample, and on one sample (13 at
typical, on the design before the resize) its held value jittered between 321 and 365 uV from
period to period where a run at 0.05 ns was smooth. The
changed bench is therefore compared with the reference, and the old bench's figures are kept
beside it. Variants tried on the three samples at typical that were furthest from the
reference, each a hand run of the sample's deck from ``signoff sim signoff/neesa.toml offset
--corner typical`` with its lines edited, all fifteen at once on 8 cores (CPU seconds from GNU
time, the mean of the three; the machine was loaded, so only the ratios count):

.. list-table::
   :header-rows: 1

   * - Step from 620 ns
     - Relative tolerance
     - Sample 7, uV from reference
     - Sample 8
     - Sample 9
     - CPU s a run
   * - 0.05 ns
     - 1e-4 from 620 ns (attempt 2 as first made)
     - -2.37
     - +1.10
     - -2.25
     - 48.8
   * - 0.03 ns
     - 1e-4 from 620 ns
     - -0.77
     - +1.99
     - -0.36
     - 59.0
   * - 0.05 ns
     - 1e-4 from 420 ns (kept)
     - -1.64
     - +0.58
     - -0.73
     - 58.7
   * - 0.03 ns
     - 1e-4 from 420 ns
     - -0.02
     - +1.47
     - +0.31
     - 66.0
   * - 0.05 ns
     - 1e-4 throughout
     - -1.52
     - +0.48
     - -1.51
     - 73.5

The 0.03 ns step fixed samples 7 and 9 but moved sample 8 the other way, so the rest of the
error came from the common mode that the lead-in leaves at 1e-3 (its cm_first was 0.3 to
0.8 mV from the reference's). The last four lead-in periods at 1e-4 cost the same as the finer
step and leave a smaller worst error (1.64 against 1.99 uV); both together cost 12 % more for
0.17 uV less, and the whole lead-in at 1e-4 costs a quarter more for none. The bench keeps the
0.05 ns step, with 1e-4 from 420 ns on.

Figures of the offset bench, old, changed and reference, on the design of this commit, at every
corner of the offset_input_cm row and on the 30 mismatch samples at typical (``signoff sim
signoff/neesa.toml offset --corner typical`` and ``--corner slow_cold,slow_hot,fast_cold,fast_hot
--samples 0``, in three trees that differ only in benches/offset.sp). Every changed figure is
within 1.64 uV of the reference; 26 of the old bench's 40 are more than 2 uV off:

.. csv-table::
   :header: Run, Old bench mV, New bench mV, Reference mV, New - reference uV, Old - reference uV

   fast_cold_input_cm_-0.05, -0.030254, -0.033324, -0.033224, -0.10, +2.97
   fast_cold_input_cm_0.05, 0.028670, 0.025735, 0.025830, -0.10, +2.84
   fast_hot_input_cm_-0.05, -0.031653, -0.031441, -0.031389, -0.05, -0.26
   fast_hot_input_cm_0.05, 0.026670, 0.027793, 0.027862, -0.07, -1.19
   slow_cold_input_cm_-0.05, -0.021599, -0.021783, -0.021720, -0.06, +0.12
   slow_cold_input_cm_0.05, 0.025603, 0.025480, 0.025555, -0.07, +0.05
   slow_hot_input_cm_-0.05, -0.023056, -0.023053, -0.023016, -0.04, -0.04
   slow_hot_input_cm_0.05, 0.023305, 0.023434, 0.023464, -0.03, -0.16
   typical_input_cm_-0.05, -0.025358, -0.026097, -0.026141, +0.04, +0.78
   typical_input_cm_0.05, 0.027662, 0.026115, 0.026080, +0.03, +1.58
   typical_sample_1, -0.020512, -0.025672, -0.025519, -0.15, +5.01
   typical_sample_2, -0.239322, -0.247802, -0.247114, -0.69, +7.79
   typical_sample_3, -0.141531, -0.145780, -0.145368, -0.41, +3.84
   typical_sample_4, 0.373376, 0.353723, 0.353608, +0.11, +19.77
   typical_sample_5, -0.180457, -0.187017, -0.187054, +0.04, +6.60
   typical_sample_6, 0.084915, 0.098811, 0.098217, +0.59, -13.30
   typical_sample_7, -0.205567, -0.205256, -0.203617, -1.64, -1.95
   typical_sample_8, 0.258895, 0.253567, 0.252985, +0.58, +5.91
   typical_sample_9, -0.254775, -0.272730, -0.272003, -0.73, +17.23
   typical_sample_10, 0.031381, 0.029748, 0.029619, +0.13, +1.76
   typical_sample_11, 0.102659, 0.090758, 0.091050, -0.29, +11.61
   typical_sample_12, 0.214728, 0.211109, 0.210743, +0.37, +3.98
   typical_sample_13, 0.212792, 0.216143, 0.215901, +0.24, -3.11
   typical_sample_14, 0.095593, 0.096069, 0.096037, +0.03, -0.44
   typical_sample_15, 0.397381, 0.402578, 0.402965, -0.39, -5.58
   typical_sample_16, 0.072117, 0.066386, 0.066137, +0.25, +5.98
   typical_sample_17, 0.029848, 0.032719, 0.032728, -0.01, -2.88
   typical_sample_18, 0.055350, 0.067424, 0.067302, +0.12, -11.95
   typical_sample_19, -0.096479, -0.095656, -0.095528, -0.13, -0.95
   typical_sample_20, 0.108585, 0.114548, 0.113508, +1.04, -4.92
   typical_sample_21, 0.015749, 0.014075, 0.013953, +0.12, +1.80
   typical_sample_22, -0.092887, -0.105738, -0.105358, -0.38, +12.47
   typical_sample_23, -0.086786, -0.097586, -0.097301, -0.29, +10.51
   typical_sample_24, -0.102469, -0.104395, -0.104329, -0.07, +1.86
   typical_sample_25, -0.123046, -0.133134, -0.132702, -0.43, +9.66
   typical_sample_26, -0.043269, -0.045525, -0.045458, -0.07, +2.19
   typical_sample_27, 0.015108, 0.018444, 0.018494, -0.05, -3.39
   typical_sample_28, -0.017912, -0.029106, -0.028908, -0.20, +11.00
   typical_sample_29, -0.169853, -0.208560, -0.207533, -1.03, +37.68
   typical_sample_30, 0.188967, 0.203602, 0.202125, +1.48, -13.16

The other benches
~~~~~~~~~~~~~~~~~
Figures before and after, on the design of this commit, from ``signoff sim signoff/neesa.toml
function transfer startup sfdr stability noise model model_sndr model_transient -j 2`` in the
changed tree and ``-j 3`` in a tree with the old benches, run at the same time. Every run of
every row's corners is in the table; the largest change of each judged figure is far inside 2 %
of the tightest limit that it feeds:

.. list-table::
   :header-rows: 1

   * - Bench
     - Figure
     - Largest change
     - Where
     - 2 % of its tightest limit
   * - function
     - held_error_mv
     - +0.004
     - slow_cold_vcm_0.87
     - 0.102
   * - function
     - end_error_mv
     - +0.0041
     - slow_cold_vcm_0.87
     - 0.102
   * - function
     - idd_ma
     - +0.000411
     - slow_hot
     - 0.032
   * - model
     - agreement_mv
     - +0.0004
     - fast_cold
     - 0.02
   * - model_sndr
     - sndr_db
     - +0
     - slow_hot
     - 1
   * - model_transient
     - transient_mv
     - -0.0035
     - typical
     - 0.02
   * - noise
     - noise_uv
     - +0.002
     - typical_temp_85
     - 6
   * - sfdr
     - sfdr_db
     - -0.059
     - typical
     - 1.1
   * - stability
     - pm_sample_deg
     - -0.0707
     - slow_cold
     - 1.2
   * - stability
     - pm_hold_deg
     - -0.0757
     - fast_cold
     - 1.2
   * - stability
     - pm_cm_sample_deg
     - -0.073
     - slow_cold_vcm_0.87
     - 0.9
   * - stability
     - pm_cm_hold_deg
     - -0.042
     - fast_cold
     - 0.9
   * - startup
     - held_error_mv
     - +0.0007
     - fast_cold
     - 0.102
   * - transfer
     - gain_error_pct
     - +3.78e-05
     - fast_cold
     - 0.012
   * - transfer
     - inl_mv
     - +8.97e-05
     - typical
     - 0.03

.. csv-table::
   :header: Bench, Run, Figure, Before, After

   function, fast_cold, held_error_mv, 1.0489, 1.0497
   function, fast_cold, end_error_mv, 0.8774, 0.8776
   function, fast_cold, idd_ma, 1.04852, 1.04813
   function, fast_hot, held_error_mv, 1.0244, 1.0249
   function, fast_hot, end_error_mv, 0.9232, 0.9236
   function, fast_hot, idd_ma, 1.07239, 1.07265
   function, slow_cold, held_error_mv, 0.8658, 0.8651
   function, slow_cold, end_error_mv, 0.7788, 0.7781
   function, slow_cold, idd_ma, 1.00638, 1.00658
   function, slow_cold_vcm_0.87, held_error_mv, 0.866, 0.87
   function, slow_cold_vcm_0.87, end_error_mv, 0.7573, 0.7614
   function, slow_cold_vcm_0.87, idd_ma, 1.00648, 1.00619
   function, slow_cold_vcm_0.93, held_error_mv, 7.9709, 7.9725
   function, slow_cold_vcm_0.93, end_error_mv, 1.8679, 1.8682
   function, slow_cold_vcm_0.93, idd_ma, 1.00622, 1.0064
   function, slow_hot, held_error_mv, 0.9615, 0.9614
   function, slow_hot, end_error_mv, 0.9103, 0.9103
   function, slow_hot, idd_ma, 1.02431, 1.02472
   function, slow_hot_vcm_0.87, held_error_mv, 0.9492, 0.9488
   function, slow_hot_vcm_0.87, end_error_mv, 0.8805, 0.8801
   function, slow_hot_vcm_0.87, idd_ma, 1.02428, 1.02388
   function, slow_hot_vcm_0.93, held_error_mv, 1.0001, 1.0002
   function, slow_hot_vcm_0.93, end_error_mv, 0.9647, 0.965
   function, slow_hot_vcm_0.93, idd_ma, 1.02427, 1.02463
   function, typical, held_error_mv, 0.9304, 0.9303
   function, typical, end_error_mv, 0.8244, 0.8244
   function, typical, idd_ma, 1.03268, 1.03284
   model, fast_cold, agreement_mv, 0.0059, 0.0063
   model, fast_hot, agreement_mv, 0.0054, 0.0058
   model, slow_cold, agreement_mv, 0.1141, 0.1141
   model, slow_hot, agreement_mv, 0.0111, 0.0111
   model, typical, agreement_mv, 0.0094, 0.0093
   model_sndr, slow_hot, sndr_db, 63.868, 63.868
   model_transient, slow_cold, transient_mv, 0.2959, 0.2959
   model_transient, slow_hot, transient_mv, 0.1502, 0.1502
   model_transient, typical, transient_mv, 0.164, 0.1605
   noise, slow_hot_temp_85, noise_uv, 230.952, 230.953
   noise, typical_temp_85, noise_uv, 239.124, 239.126
   sfdr, slow_cold, sfdr_db, 59.909, 59.909
   sfdr, slow_hot, sfdr_db, 69.986, 69.987
   sfdr, typical, sfdr_db, 82.953, 82.894
   stability, fast_cold, pm_sample_deg, 76.2639, 76.262
   stability, fast_cold, pm_hold_deg, 78.2787, 78.203
   stability, fast_cold, pm_cm_sample_deg, 103.835, 103.764
   stability, fast_cold, pm_cm_hold_deg, 93.1603, 93.1183
   stability, fast_hot, pm_sample_deg, 77.0019, 76.9974
   stability, fast_hot, pm_hold_deg, 79.5889, 79.5329
   stability, fast_hot, pm_cm_sample_deg, 103.832, 103.816
   stability, fast_hot, pm_cm_hold_deg, 93.6348, 93.6276
   stability, slow_cold, pm_sample_deg, 72.4776, 72.4069
   stability, slow_cold, pm_hold_deg, 79.0036, 79.0104
   stability, slow_cold, pm_cm_sample_deg, 101.437, 101.382
   stability, slow_cold, pm_cm_hold_deg, 87.9665, 87.97
   stability, slow_cold_next_stage_0, pm_sample_deg, 73.0982, 73.0392
   stability, slow_cold_next_stage_0, pm_hold_deg, 70.7302, 70.7628
   stability, slow_cold_next_stage_0, pm_cm_sample_deg, 101.421, 101.36
   stability, slow_cold_next_stage_0, pm_cm_hold_deg, 86.4476, 86.4389
   stability, slow_cold_vcm_0.87, pm_sample_deg, 75.8935, 75.8238
   stability, slow_cold_vcm_0.87, pm_hold_deg, 79.9454, 79.9465
   stability, slow_cold_vcm_0.87, pm_cm_sample_deg, 101.374, 101.301
   stability, slow_cold_vcm_0.87, pm_cm_hold_deg, 87.1084, 87.1138
   stability, slow_cold_vcm_0.93, pm_sample_deg, 67.9038, 67.8855
   stability, slow_cold_vcm_0.93, pm_hold_deg, 73.6125, 73.6309
   stability, slow_cold_vcm_0.93, pm_cm_sample_deg, 101.58, 101.544
   stability, slow_cold_vcm_0.93, pm_cm_hold_deg, 89.991, 89.9802
   stability, slow_hot, pm_sample_deg, 77.0584, 77.0135
   stability, slow_hot, pm_hold_deg, 80.7837, 80.7797
   stability, slow_hot, pm_cm_sample_deg, 101.439, 101.393
   stability, slow_hot, pm_cm_hold_deg, 88.2804, 88.2683
   stability, slow_hot_next_stage_0, pm_sample_deg, 77.2122, 77.209
   stability, slow_hot_next_stage_0, pm_hold_deg, 75.5276, 75.5416
   stability, slow_hot_next_stage_0, pm_cm_sample_deg, 101.434, 101.394
   stability, slow_hot_next_stage_0, pm_cm_hold_deg, 86.1793, 86.1787
   stability, slow_hot_vcm_0.87, pm_sample_deg, 77.9194, 77.8825
   stability, slow_hot_vcm_0.87, pm_hold_deg, 80.5841, 80.5804
   stability, slow_hot_vcm_0.87, pm_cm_sample_deg, 101.424, 101.415
   stability, slow_hot_vcm_0.87, pm_cm_hold_deg, 88.3003, 88.2985
   stability, slow_hot_vcm_0.93, pm_sample_deg, 76.0814, 76.0407
   stability, slow_hot_vcm_0.93, pm_hold_deg, 81.4005, 81.3924
   stability, slow_hot_vcm_0.93, pm_cm_sample_deg, 101.479, 101.406
   stability, slow_hot_vcm_0.93, pm_cm_hold_deg, 88.5851, 88.5661
   stability, typical, pm_sample_deg, 77.5294, 77.4927
   stability, typical, pm_hold_deg, 79.2919, 79.2751
   stability, typical, pm_cm_sample_deg, 102.475, 102.452
   stability, typical, pm_cm_hold_deg, 91.1679, 91.1348
   stability, typical_next_stage_0, pm_sample_deg, 77.6488, 77.6303
   stability, typical_next_stage_0, pm_hold_deg, 76.3337, 76.2918
   stability, typical_next_stage_0, pm_cm_sample_deg, 102.451, 102.413
   stability, typical_next_stage_0, pm_cm_hold_deg, 89.4092, 89.3843
   stability, typical_vcm_0.87, pm_sample_deg, 77.7819, 77.7793
   stability, typical_vcm_0.87, pm_hold_deg, 79.0962, 79.0759
   stability, typical_vcm_0.87, pm_cm_sample_deg, 102.405, 102.351
   stability, typical_vcm_0.87, pm_cm_hold_deg, 91.3085, 91.2667
   stability, typical_vcm_0.93, pm_sample_deg, 77.1156, 77.0766
   stability, typical_vcm_0.93, pm_hold_deg, 79.6119, 79.5981
   stability, typical_vcm_0.93, pm_cm_sample_deg, 102.553, 102.554
   stability, typical_vcm_0.93, pm_cm_hold_deg, 91.0156, 90.9917
   startup, fast_cold, held_error_mv, 0.8777, 0.8784
   startup, fast_hot, held_error_mv, 0.9249, 0.9252
   startup, slow_cold, held_error_mv, 0.7787, 0.778
   startup, slow_hot, held_error_mv, 0.9105, 0.9106
   startup, typical, held_error_mv, 0.8244, 0.8244
   transfer, fast_cold, gain_error_pct, 0.145031, 0.145069
   transfer, fast_cold, inl_mv, 0.00636171, 0.00641979
   transfer, fast_hot, gain_error_pct, 0.153551, 0.153581
   transfer, fast_hot, inl_mv, 0.00350702, 0.00350454
   transfer, slow_cold, gain_error_pct, 0.127223, 0.127223
   transfer, slow_cold, inl_mv, 0.0463203, 0.0463421
   transfer, slow_cold_vcm_0.87, gain_error_pct, 0.127241, 0.127267
   transfer, slow_cold_vcm_0.87, inl_mv, 0.064568, 0.0645196
   transfer, slow_cold_vcm_0.93, gain_error_pct, 0.176743, 0.176747
   transfer, slow_cold_vcm_0.93, inl_mv, 0.266631, 0.26663
   transfer, slow_hot, gain_error_pct, 0.14505, 0.145062
   transfer, slow_hot, inl_mv, 0.039735, 0.0398204
   transfer, typical, gain_error_pct, 0.129673, 0.129667
   transfer, typical, inl_mv, 0.0460149, 0.0461047

CPU seconds of one bench at typical, the old and the changed bench run side by side with -j 1
each (``signoff sim signoff/neesa.toml BENCH --corner typical``, offset with ``--samples 2``),
from GNU time of each command, its ngspice runs included; several pairs shared the machine at
once, so only each pair's ratio counts:

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs
     - Before, CPU s a run
     - After, CPU s a run
     - After / before
   * - offset
     - 4
     - 65.1
     - 43.4
     - 0.67
   * - function
     - 3
     - 75.1
     - 41.2
     - 0.55
   * - transfer
     - 3
     - 90.6
     - 61.5
     - 0.68
   * - startup
     - 1
     - 127.9
     - 46.4
     - 0.36
   * - sfdr
     - 1
     - 307.7
     - 263.9
     - 0.86
   * - stability
     - 4
     - 97.6
     - 57.5
     - 0.59
   * - noise
     - 1
     - 45.7
     - 23.9
     - 0.52
   * - model
     - 1
     - 237.9
     - 198.6
     - 0.83
   * - model_sndr
     - 1
     - 257.8
     - 235.8
     - 0.91
   * - model_transient
     - 1
     - 468.4
     - 429.8
     - 0.92

The budget
~~~~~~~~~~
Figures of the clean-clone CI run (.ci/run with an empty HOME on 8 cores, at the commit
"Datasheet: from how far into the hold the model follows the transistors within 1 mV"); make
test's CPU is user and system time from GNU time, its ngspice runs included, and each wall time
is what the Makefile and .ci/run print:

.. list-table::
   :header-rows: 1

   * - Part of make test
     - Budget, CPU s
     - Wall, 8 cores
   * - pytest (254 tests) and layout
     - 100
     - 20 s and 2 s
   * - signoff/neesa.toml, rows and faults
     - 6,800
     - 1,308 s (spec check 1,143 s, faults 164 s)
   * - signoff/cmfb.toml, ota.toml and sampler.toml
     - 300
     - 5, 7 and 8 s
   * - make test
     - 7,500 before the macro and the stage
     - 1,349 s (22.5 minutes) and 7,917 CPU s (7,812 user, 105 system)
   * - the whole of .ci/run
     -
     - 1,356 s

Each bench's runs and seconds a run, from the wall time of each run, which had one core and one
thread (``python3 doc/runtimes.py`` on that run's build/signoff/neesa/spec and faults folders).
The rows come to 7,428 s and the faults to 714 s, 8,142 s together against the 6,800 of the
budget; the sum of the runs' times is above make test's CPU because a run that shares a core
waits:

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs
     - Seconds a run
     - Sum, s
   * - offset
     - 100
     - 23 to 42 s
     - 2917
   * - model_transient
     - 3
     - 366 to 425 s
     - 1202
   * - stability
     - 14
     - 40 to 96 s
     - 876
   * - model
     - 5
     - 128 to 222 s
     - 833
   * - sfdr
     - 3
     - 210 to 230 s
     - 667
   * - transfer
     - 7
     - 35 to 44 s
     - 273
   * - function
     - 9
     - 25 to 39 s
     - 257
   * - model_sndr
     - 1
     - 184 to 184 s
     - 184
   * - startup
     - 5
     - 27 to 33 s
     - 149
   * - clkgen
     - 5
     - 7 to 8 s
     - 38
   * - noise
     - 2
     - 15 to 17 s
     - 32
   * - total
     - 154
     - 
     - 7428

.. list-table::
   :header-rows: 1

   * - Fault
     - Runs
     - Seconds a run
     - Sum, s
   * - ota_pair_crossed
     - 6
     - 40 to 129 s
     - 343
   * - sampler_pmos
     - 2
     - 158 to 163 s
     - 321
   * - f1e_late
     - 2
     - 22 to 27 s
     - 49
   * - total
     - 10
     - 
     - 714

make test is 417 CPU seconds, 5.6 %, over its 7,500, and neesa's rows and faults are about 1,100
over their 6,800, after the three attempts above. The offset bench is the largest part: 100 runs
of about 29 s, of which about 16 s go to the twelve lead-in periods (the lead-in alone of sample 7
at typical took 16.0 of the whole run's 29.7 CPU seconds on the idle machine). The lead-in stays
whole because six periods left mismatch samples 20 to 36 mV off the common mode, past the 20 mV
gate; with twelve the largest error over the 100 runs is 14.7 mV. model_transient comes next,
because its figure is read sample by sample on a 64-sample tone and after each step, at the fine
step throughout. The shortfall stands in signoff/pending with these figures. The wall time on 8
cores, 22.5 minutes, is within the 30 minutes that CI aims at, and 7,917 CPU seconds would take
about 66 minutes on 2 cores, within CI's 120.

Figures too small to read
-------------------------
signoff takes a figure that seems to lack its unit's prefix for one that was not measured, and
it failed the transfer bench's INL of 0.026 mV (typical, 85 C) and 0.046 mV (slow_hot, vcm
0.87 V) that way while 0.063 mV passed, so a better OTA would have failed CI. The transfer bench
now has ``as_printed = ["inl_mv"]``, and the INL's unit is held by the known-answer case of an
INL below a tenth of a millivolt in tests/test_measurements.py, which runs the bench's own
lines. Every bench's figures were then run once over the tolerances, on the design of this
commit:

- ``signoff sim signoff/neesa.toml function transfer offset startup sfdr stability noise clkgen
  model model_sndr model_transient --corner typical --samples 0 --at vcm=0.87,0.93``
  (3,356 CPU seconds);
- the same with ``--at temp=0,85`` (3,719 CPU seconds);
- ``signoff sim signoff/neesa.toml transfer function --corner
  typical,slow_cold,slow_hot,fast_cold,fast_hot --samples 0 --at vcm=0.87,0.93`` (894
  CPU seconds);
- the offset at every corner with the input common mode 50 mV above and below vcm, the
  offset_input_cm row, in the offset comparison above.

Every row printed a figure and none was failed as not measured. The smallest figures read were an
INL of 0.0047 mV (fast_cold, vcm 0.93 V), a model agreement of 0.0061 mV (typical, 85 C) and an
offset without mismatch of 0.026 mV. The third run ended with a missed row, as expected: the
function row, which judges the value that the specified load took, was 7.97 mV at slow_cold with vcm
at 0.93 V, where the load's own switch stops settling (The specified load over vcm). Its project row
function_vcm judges the IP's own output there (1.87 mV), and the datasheet states the vcm range of
the specified load.

Datasheet read the model bench's log under a deck's name
--------------------------------------------------------
The datasheet's statement of how far into the hold the model follows the transistors read
spec/model_transient/CORNER/run.log, and its tests built the same file, but signoff logs a bench
that runs a command to command.log, so ``make datasheet`` on the CI run stopped with the file
missing. doc/datasheet.py now reads command.log and tests/test_datasheet.py builds what signoff
writes for a command bench.

Standby leakage of the clock generator
--------------------------------------
With the clock held, the clock generator alone drew about 2.4 uA at fast_hot (1.9 V, 85 C). An
off pfet_01v8 leaks about 29 nA/um there at 0.15 um and 0.27 nA/um at 0.18 um, while an off
nfet_01v8 leaks about 12 pA/um, so nearly all of it came from the pfets of the drivers that are
off in standby (f1b, f1eb, f2, f2e and their alignment pairs). Every short pfet of the clock
generator is now 0.18 um long and 1.3 times as wide, which keeps its drive at 0.77 times that of
the 0.15 um device scaled back up, and the stages ahead of the drivers are 1.3 times as wide to
keep their fanout. The powerdown bench gives 22.2 nA at fast_hot and 1.1 nA at typical on the
extracted cells (``signoff sim signoff/neesa.toml powerdown --corner typical,fast_hot``).

The heavier gates stretched the gap from F2 low to F1 high to 1.62 ns at slow_hot on the
schematic, over the 1.5 ns of clock_gap_max. The delay stages were shortened (delay1 from 0.8 to
0.6 um, delay2 from 1.1 to 0.85 um) and the stages ahead of the drivers widened, which gave
1.41 ns. The drawn clock generator's wiring raised it to 1.70 ns at slow_cold on its extraction,
about 14 fF on each phase node and 11.5 fF on late1; halving all the wiring in a netlist trial
still left 1.53 ns, so the latch's pfet pairs were made three times the single pfet and delay1
0.5 um long, which gives 1.42 ns (signoff/clkgen.toml, extraction).

Standby current read from coarse steps
--------------------------------------
The first powerdown bench took the solver's own steps through standby and averaged the vdd pin's
current over 400 ns. It gave -6 nA over one stretch and -112 nA over the next at typical, because
each clock edge still moves charge in and out of the pin through the first gate's overlap
capacitance, and a trapezoid over a 20 ns step cannot integrate a 0.2 ns spike. With the 0.1 ns
limit kept through standby the edges cancel over whole periods and the figure is 1.1 nA. The
average also ends before the first level is applied, because an input step charges the input
gates' wells from vdd.

An ideal 10 uA source into the open iref path drove the pin to kilovolts. The bench feeds iref from
a pmos mirror, as a chip's reference does, so the pin rises only to vdd in standby.

Summing nodes of the macro
--------------------------
The sampler leaves xp and xn on met4 in its ring gaps, 1.93 um wide between wide top plates.
A via4 needs a met4 pad of 1.18 um and 0.4 um from metal wider than 3 um, so it does not fit
there (drc m4.5ab). The met5 jumpers start instead on a top-row unit of each net (r1c2 for xp, r1c4
for xn), whose top plate encloses the via4, and cross the top dummy row over a dummy unit's centre
each. xn's unit is further from the axis, so xp's met4 jog runs on past its own end by the
difference and both jogs are 12.35 um long.

On the first flat extraction xp saw 0.051 fF of f1 and xn none: the nearest of the clock runs
under the sampler ran beside the switches of xp's half only. A vss run between the clock runs and
the sampler took it to 0.014 fF. xp also saw 1.03 fF more of vss than xn, of which 1.11 fF is the
OTA's own (its inp bar against its inn bar in signoff/ota.toml's extraction), so a 10 um vss run
hung from a dummy unit's top plate under xn's jog makes it up: 0.205 fF.

The offset without mismatch on the flat extraction was still 0.19 mV at typical and 0.33 mV at
fast_hot, against 0.2 mV and the leaves' 0.033 mV. The clock taps into the sampler sat between its
input columns, and f1eb, which rises at the very instant that the summing nodes are frozen, ran
beside inp: inp saw 3.35 fF of f1eb and inn 0.53 fF. With the taps reordered so that f2 and f2b,
which stand still at that instant, run beside the input columns and the sampling pair in the
middle, the offset is -0.092 mV at typical, -0.050 mV at slow_cold and -0.136 mV at fast_hot
(``signoff sim signoff/macro.toml offset --corner typical,slow_cold,fast_hot``). A vss run beside
each input column would have been better still, but its via2 landing does not fit between the
input columns and the taps at the 0.3 um spacing of met3.

Channels beside the capacitor arrays
------------------------------------
The first macro ran its channel tracks 0.3 um from the sampler's met3 frame, which is the dummy
units' bottom plate, and from the cmfb's capacitors. capm.2b wants 1.2 um from any met3 to a
bottom plate, so each channel grew by 0.9 um. The tracks are 0.34 um wide at a 0.66 um pitch,
because a via2 needs 0.065 um of met3 on each side and 0.085 um on two adjacent sides, which a
0.3 um track cannot give.

Sign-off time with every block drawn
------------------------------------
In the clean-clone CI run at the commit "Model bench reads the exported phases at the top level;
crossings and characterisation configurations on the drawn clock generator and bias; datasheet
writes the macro's rows and layout", make test used 10,225 CPU seconds (10,093 user, 132 system)
in 1,712 s on 8 cores, against 7,917 in the run before the clock generator and the bias block were
drawn. The seconds a run below are read from the run folders (``python3 doc/runtimes.py``) of that
run and of the one before:

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs
     - Seconds, schematic clkgen and bias
     - Seconds, every block drawn
   * - offset
     - 100
     - 2,917
     - 3,570
   * - model_transient
     - 3
     - 1,202
     - 1,362
   * - stability
     - 14
     - 876
     - 1,073
   * - model
     - 5
     - 833
     - 1,043
   * - sfdr
     - 3
     - 667
     - 869
   * - powerdown (new)
     - 5
     - not built
     - 268
   * - clkgen
     - 5
     - 38
     - 76
   * - signoff/neesa.toml faults
     - 10
     - 714
     - 836
   * - signoff/macro.toml rows (new)
     - 6
     - not built
     - 180

The extracted clock generator carries 245 fF of wiring on about three times as many nodes as its
schematic, and every clocked bench simulates it, so each became 20 to 30 % dearer. The powerdown
bench's first cut held the 0.1 ns step through its wake-up too and took about 120 s a run on the
extracted cells; with the solver's own steps after pd falls it takes 47 to 65 s, and its wake-up at
typical went from 10 to 9 periods, one period at the 5.1 mV threshold, against a limit of 20.
signoff/clkgen.toml and signoff/bias.toml take 15 and 4 s and signoff/macro.toml 39 s with its
drc, lvs, pex and lef. The total is over the 8,200 CPU seconds that the plan's budget leaves
before the gain-of-two stage, which stands in signoff/pending.

Rows that moved when the clock generator and bias were drawn
------------------------------------------------------------
With the drawn clock generator and bias block and without the schematic's wire loads, the INL at
slow_cold rose from 0.046 to 0.127 mV and at vcm 0.93 V from 0.267 to 0.361 mV, sfdr at slow_cold
fell from 59.91 to 59.74 dB, and the F1e skew at typical rose from 24 to 44 ps on the extraction,
because the layout's wiring weighs more on early1_bar than on early1_pass. Every row stays met.
The OTA's tail runs 4 to 8.5 % above 400 uA in the bias block's own bench, because the tail
source is not cascoded and works at about 1.1 V of vds against the reference's 0.23 V.

Statements of the datasheet that the circuit did not bear out
-------------------------------------------------------------
Four statements of the datasheet and the README were written from the plan or from the cells' own
runs, and runs on the flat extraction of the whole macro did not bear them out. The first hold
after wake-up was called a valid sample, but the OTA is off in standby and its bias recovers
through the iref mirror before the loop holds anything; the powerdown bench counts the periods to
the last bad hold, so no row looked at the first one. A common-mode error was said to at least
halve in every period, from Cr/(Cs + Cr) with equal capacitors, but the drawn CMFB removes less
than half of it each period, and no bench had measured the factor. The electrical
characteristics read as the macro's, while their rows take the top-level wiring as a schematic,
which on the macro adds systematic offset and gain error. The clock timing paragraph still called
the clock generator a schematic after it was drawn, because that sentence was fixed text in the
datasheet script, and its table is the cell's own, without the macro's wiring. The datasheet and
the README now say that held values are valid only after the wakeup row's periods, the halving
sentence is withdrawn, and the electrical characteristics and clock timing say what was
simulated; the datasheet script takes the clock generator's kind from the run.
