Design notes
============

Each entry is a failure met while the blocks were brought up, with its cause and its fix.
Figures are from schematic simulations at the corner named, made with
``signoff sim signoff/neesa.toml BENCH --corner CORNER`` for the bench named, or with the block
benches under benches/blocks in plain ngspice where a block is named alone.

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
budget row stays unmet, and the tracking linearity it protects is judged by the sfdr and
model_sndr rows instead.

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
