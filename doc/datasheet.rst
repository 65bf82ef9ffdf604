Neesa track-and-hold
====================

Neesa is the track-and-hold at the front of each channel of a 64-channel ultrasound receiver in
SKY130. It is a fully differential, offset-compensated flip-around circuit that samples a
1.2 Vpp differential echo at 20 MS/s and holds it for the first 1.5-bit stage of a pipelined ADC.
It runs from 1.7 to 1.9 V over 0 to 85 C. Five blocks make up the cell: a folded-cascode OTA with
an nfet_01v8_lvt input pair, its switched-capacitor common-mode feedback (CMFB), the sampling
network of 1 pF of MIM capacitance per side with its transmission gates, a static-CMOS clock
generator and a cascode bias block fed by an external current. The five are placed in one macro
with a LEF and a symbol, and pd puts the channel in standby.

Operation
---------

The clock generator makes three phases from clk, each with a complement for the p-channel halves
of the gates: F1 (tracking), its early-off copy F1e, and F2 (hold). F1, F2 and F2e, an early-off
copy of F2, are exported with their complements for the next stage.

.. list-table:: Switches of the sampling network
   :header-rows: 1
   :widths: 20 12 40

   * - Switch
     - Phase
     - Connects
   * - input gates
     - F1
     - inp to plate_p, inn to plate_n
   * - feedback gates
     - F1e
     - outp to xn, outn to xp
   * - flip gates
     - F2
     - plate_p to outp, plate_n to outn
   * - sampling capacitors
     - always
     - plate_p to xn, plate_n to xp, MIM top plate on the summing node

While clk is high the cell tracks. The input gates connect the inputs to plate_p and plate_n, and
the F1e gates close the OTA in unity gain from each output to the opposite summing node. Each
sampling capacitor therefore charges to its input less the OTA's input voltage, so the OTA's
offset is stored on the capacitors. The outputs sit at vcm during tracking.

The sampling instant is the falling edge of F1e, which comes before F1 falls. Apart from the OTA's
input gates, the capacitors and two always-off cancelling switches, the F1e gates are the only
devices on xp and xn. The charge on the summing nodes is therefore frozen before the input gates
open, and the input gates' charge injection cannot reach it (bottom-plate sampling).

After the non-overlap gap F2 closes the flip gates, and each capacitor flips onto the output that
shared its summing node during tracking (plate_p onto outp, plate_n onto outn). Charge
conservation on xp and xn then gives outp - outn = inp - inn at the sampling instant. The offset
stored in tracking cancels the OTA's offset in hold to within Vos(1 + Cp/CS)/A0, where Vos is the
OTA's offset, Cp the summing-node capacitance, CS the sampling capacitance and A0 the OTA's DC
gain. Because each capacitor is its own
feedback element, capacitor mismatch does not enter the gain. F2e falls before F2, so the next
stage takes its sample while the flip gates still hold the output.

The CMFB holds the output common mode at vcm in both phases. Two sense capacitors from the outputs
to cmc, the gate line of the OTA's sinks, form the common-mode average. During F1 two refresh
capacitors of the same size are charged to vcm - vbcm, where vbcm is the nominal cmc from the
bias block, and during F2 they are placed across the sense capacitors.

Block diagram
-------------

::

                    +--------------------------- neesa (macro) ---------------------------+
                    |  +------------------------ sampler ------------------------+        |
    inp --100R----->|  | F1 gates --> plate_p, plate_n --||-- xn, xp <-- F1e gates |        |
    inn --100R----->|  |              plate_p, plate_n --> F2 flip gates ---------+--+-----+--> outp, outn
                    |  +------------------+-----------------------------------+---+  |     |
                    |             xp, xn  v                                   ^      |     |
                    |  +------------------+--+   cmc    +--------+            |      |     |
                    |  |         ota         |<---------|  cmfb  |<-----------+------+     |
                    |  +---------------------+          +--------+                   |     |
                    |     ^ vbn vbnc vbp vbpc                ^ vbcm, vcm             |     |
    iref ---------->|  +---------------------+               |                       |     |
    vcm ----------->|  |        bias         |---------------+                       |     |
    pd ------------>|  +---------------------+                                       |     |
    clk ----------->|  +---------------------+                                       |     |
                    |  |       clkgen        |--> f1 f1e f2 and complements (inside) |     |
                    |  +---------------------+--> f1 f1b f2 f2b f2e f2eb ----------------+--> next stage
                    +---------------------------------------------------------------------+

Pins
----

The macro abuts its neighbours left and right. Inputs reach its lower edge and outputs its upper
edge on met2 or met3, and vdd and vss are met4 straps across the full width, so that abutting
channels share them. build/lef/neesa.lef (``make lef``, through Magic) gives each pin's direction
and use, and circuits/neesa.sym is the xschem symbol with the same pins.

.. list-table::
   :header-rows: 1
   :widths: 12 8 10 34 36

   * - Pin
     - Edge
     - Direction
     - Level
     - Source or load
   * - inp, inn
     - lower
     - input
     - 1.2 Vpp differential, common mode within 50 mV of vcm
     - 100 ohm in each leg
   * - clk
     - lower
     - input
     - 0 to vdd, 20 MHz, high for tracking
     - 100 ohm with 200 ps edges
   * - pd
     - lower
     - input
     - 0 to vdd, high for standby
     - a logic output of the chip
   * - iref
     - lower
     - input
     - 10 uA into the pin, about 0.6 V; rises to the source's compliance in standby
     - a pmos mirror from vdd
   * - vcm
     - lower
     - input
     - 0.9 V, within 30 mV
     - shared reference
   * - outp, outn
     - upper
     - output
     - outp - outn equals inp - inn at the sampling instant, held while F2 is high, common mode
       at vcm
     - the next stage, 0.5 pF of cap_mim_m3_1 per side whose far plate an nfet_01v8 switch on f2e
       ties to vcm
   * - f1, f1b, f2, f2b
     - upper
     - output
     - 0 to vdd, the tracking and hold phases and their complements
     - the next stage's own phase buffers (one inverter each in the clkgen testbench)
   * - f2e, f2eb
     - upper
     - output
     - 0 to vdd, falls (rises) before F2 falls at the end of each hold
     - the next stage's summing-node gates (two 48 um transmission gates in the clkgen testbench)
   * - vdd, vss
     - both sides
     - supply
     - 1.7 to 1.9 V
     - supply source

Power-down
----------

pd high puts the channel in standby. The clock generator holds F1 and F1e high and F2 and F2e low
and passes no clock edge beyond its first gate, so the summing nodes and plates stay tied. Held
values are valid only once the wake-up time of the wakeup row has passed after pd falls, and the
holds before it are not. The bias block opens the iref path and clamps vbn and vbnc to vss and vbp
and vbpc to vdd, which turns off the OTA and every mirror. The CMFB ties the outputs to vcm and cmc
to vbcm, which the bias block leaves on its capacitors, so the sense capacitors keep their nominal
charge. Every short pfet of the clock generator is 0.18 um long, because at 0.15 um the drivers that
are off in standby leak about 2.4 uA at fast_hot.

The powerdown testbench starts from the operating point with pd high, which is where an arbitrarily
long standby leaves every node that standby does not drive, runs six periods of standby with the
clock running and the inputs still, then lets pd fall in a tracking phase and applies the function
testbench's four levels in turn. The standby current is the average current into the vdd pin over
four whole periods of that transient. The wake-up is the number of periods after pd falls until
every held value stays within 5.1 mV. Their rows (standby_current_fast_hot, standby_current_typical
and wakeup) are in the table of electrical characteristics.

The whole channel
-----------------

The macro's own rows simulate the flat Magic extraction of all five blocks and the top-level wiring
(signoff/macro.toml). The offset row has no mismatch, because the wiring adds only systematic
offset.

.. include:: datasheet_macro.rst

Operating conditions
--------------------

Every figure in this manual is taken at the corners below, which are those of the locked limits
of the sign-off configuration, unless its row names other conditions. The corners move process,
supply and temperature together, and set the kit's resistor and capacitor corners with the
process.

.. include:: datasheet_conditions.rst

Common-mode range and the next stage
------------------------------------

vcm comes from a shared reference and may sit 30 mV either side of 0.9 V, and the input common
mode may sit 50 mV from vcm. Every margin is held over both, by the project's rows at vcm of 0.87
and 0.93 V and with the input common mode at vcm +-50 mV. The next stage that the specification
names ties its far plate to vcm through an nfet_01v8 switch on f2e, and at slow_cold that switch
barely conducts once vcm rises above about 0.92 V. The table gives the held error of the IP's own
output at the end of the hold and of the value that this load took as f2e fell, in mV, from
``signoff sim signoff/neesa.toml function --corner CORNER --at vcm=...`` with the OTA, CMFB and
sampler extracted, at the commit of the sign-off run above.

.. list-table:: Held error against vcm, own output / value the load took (mV)
   :header-rows: 1
   :widths: 14 17 17 17 17

   * - Corner
     - vcm 0.85 V
     - vcm 0.87 V
     - vcm 0.93 V
     - vcm 0.95 V
   * - typical
     - 0.78 / 0.92
     - 0.76 / 0.89
     - 0.80 / 0.88
     - 0.81 / 0.88
   * - slow_cold
     - 0.71 / 0.84
     - 0.71 / 0.82
     - 1.91 / 8.31
     - 3.64 / 141.07
   * - slow_hot
     - 0.83 / 0.91
     - 0.85 / 0.92
     - 1.04 / 1.06
     - 1.20 / 1.20
   * - fast_cold
     - 0.77 / 0.96
     - 0.80 / 0.99
     - 0.85 / 0.98
     - 0.86 / 0.97
   * - fast_hot
     - 0.81 / 0.90
     - 0.84 / 0.94
     - 0.90 / 1.00
     - 0.91 / 1.02

At slow_cold the load took its value within 0.83 mV at vcm of 0.91 V, 1.19 mV at 0.92 V and
2.59 mV at 0.925 V. The specified nfet_01v8 load therefore settles within the 5.1 mV limit for
vcm from 0.85 to 0.925 V at every corner, and from 0.85 to 0.95 V at every corner but slow_cold.
A next stage that must work to 0.93 V at slow_cold needs a stronger far-plate switch (for
example nfet_01v8_lvt, or a transmission gate). The IP's own output stays within 3.7 mV over the
whole table.

Clock timing
------------

One period is 50 ns. On the falling edge of clk, F1e falls first, then F1, and F2 rises after a
gap. On the rising edge, F2e falls first, then F2, and F1e and F1 rise after a gap. The leads, gaps
and the hold window have limits at every corner, and the skew of each phase against its
complement has a limit at the typical corner. The clock testbench measures both edges of each
phase with the clock generator driving the gate loads of the sampler, the CMFB and the next
stage. The table also gives figures that no row judges.

.. include:: datasheet_clock.rst

Electrical characteristics
--------------------------

The table lists every row of the specification and every row that the project adds, with the figures
of one sign-off run. The Source column gives, for each row, the cells that were simulated as their
extracted layouts (Magic, capacitance only) and those simulated as schematics, or says that the
figure comes from the model. In every row the top-level wiring that joins the cells is a schematic
(circuits/neesa.spice), so the figures are those of the cells, not of the whole macro. On the whole
macro the wiring adds the systematic offset of the macro's own offset row (``macro_offset``, under
The whole channel) to the offset row's mean and to the offset without mismatch
(``offset_input_cm``). The sign-off run marks a row "met on the schematic" when any of its cells is
a schematic, and the Status column gives such a row as met. ngspice has no periodic noise analysis,
so the noise row is an estimate from .noise with the clock frozen in each phase plus 2kT/CS. A row
that the run did not measure, or that misses its limit, is listed with its status.

.. include:: datasheet_characteristics.rst

Plots
-----

Held value against input
~~~~~~~~~~~~~~~~~~~~~~~~

The transfer testbench applies nine DC levels across the full scale, in an order that alternates
in sign, and reads the held value at the end of each hold at 20 MS/s. The left plot gives the held
value less the input at each corner, which contains the offset and the gain error. The right plot
gives the residual from the best-fit line, whose largest magnitude is the INL row.

.. image:: img/transfer_error.png
   :alt: Held value less input, and residual from the best-fit line, against input at each corner

Loop gain
~~~~~~~~~

The stability testbench freezes the clock in each phase after a clocked settling run, keeps the
floating capacitors at their frozen voltages with noiseless DC keepers, and measures the
differential loop gain by double injection at the OTA outputs. The plot gives magnitude and phase
at the typical corner with zero input, in the sampling (unity-gain) and hold (flipped)
configurations. The phase margin rows take the least margin over inputs of 0 and +-0.6 V.

.. image:: img/loop_gain.png
   :alt: Magnitude and phase of the differential loop gain in the sampling and hold configurations

Model spectrum
~~~~~~~~~~~~~~

The model testbench runs the real-number model with its slow_hot parameters on a full-scale
coherent tone and writes the spectrum of its held values.

.. image:: img/model_spectrum.png
   :alt: Output spectrum of the model with slow_hot parameters

Layout
------

Every block is drawn, and ``make layout`` writes their GDS files and the macro's, which places the
five as instances. The table gives each block's size and whether its GDS is the file that the
sign-off run simulated. The macro is 65.64 by 256.73 um (16,851 um2, over the 15,000 um2 of its
area row, which stands in signoff/pending); the channels up its sides and the met5 jumpers of the
summing nodes are described in the layout notes (doc/layout.rst).

.. include:: datasheet_layout.rst

.. image:: img/layout_neesa.png
   :alt: Layout of the macro

.. image:: img/layout_ota.png
   :alt: Layout of the OTA

.. image:: img/layout_cmfb.png
   :alt: Layout of the CMFB

.. image:: img/layout_sampler.png
   :alt: Layout of the sampler

.. image:: img/layout_clkgen.png
   :alt: Layout of the clock generator

.. image:: img/layout_bias.png
   :alt: Layout of the bias block

Model
-----

model/neesa.sv is a real-number SystemVerilog model of the cell for Icarus Verilog
(``iverilog -g2012``), for system simulations of the ADC. It takes the differential input at each
sampling instant and holds

    y(k) = G x(ts) + Vos + a3 x(ts)^3 + b y(k-1) + n(k)

where x(ts) is the tracked input at the sampling instant ts, y(k-1) the previous held value and
n(k) a normal draw of rms noise_v from a fixed seed. The tracked input lags the input by a delay
that depends on its level, tau(x), which stands for the input gates' signal-dependent resistance,
so x(ts) solves x(ts) = x_in(ts - tau(x(ts))). In hold the output starts from a share of the previous
held value and slews at a limited rate until knee_share of the step is left, then settles with the
tail's time constant. In tracking it returns to vcm.

.. list-table:: Model ports
   :header-rows: 1
   :widths: 14 14 50

   * - Port
     - Type
     - Function
   * - inp, inn
     - input real
     - input legs in volts
   * - vcm
     - input real
     - output common mode in volts
   * - clk
     - input logic
     - sampling clock, high for tracking
   * - outp, outn
     - output real
     - vcm plus and minus half the held difference
   * - f2e
     - output logic
     - early-off hold phase

The parameters PARAMS (the parameter file), SEED, NOISE and STEP (the output update interval,
50 ps) are set on the instance. A testbench can instead call the model's ``configure`` task with
the file, the noise switch and the seed, which the project's own testbench model/tb_neesa.sv does
so that one compiled simulation serves every run. ``make model`` compiles both.

.. list-table:: Model parameters, written by the model bench at each corner
   :header-rows: 1
   :widths: 18 52

   * - Key
     - Source
   * - gain, offset_v, cubic_per_v2, previous
     - least-squares fit to nine levels in alternating order, each held for 75 ns
   * - delay (13 levels)
     - phase of the tracked charge at 500 kHz with the clock frozen in tracking, at each level
   * - slew_v_per_s, start_share
     - holds after full-scale steps, the error's fall from 60 % to 40 % of the step
   * - tau_s, knee_share
     - the same holds, the tail's fall from 0.2 % to 0.02 % of the step, and the share of the
       step left where the slew line meets that tail
   * - noise_v
     - the noise bench's deck at the corner, .noise in both phases plus 2kT/CS
   * - t_sample_s, t_hold_s, t_release_s, t_f2e_lead_s
     - clock phase crossings at 20 MS/s, from the clk edges

The model bench (``benches/model.py``) runs these block simulations at its corner on the extracted
cells, writes the parameter file, then runs the model with its noise off on the transfer bench's
nine levels at 20 MS/s and compares the held values with those of the transistors in the same
run (the model agreement row). The model SNDR row uses the slow_hot parameters with the noise on.
The model has no supply, bias or mismatch dependence. Its parameters are those of one corner with
no mismatch, and the file it reads names that corner.

.. include:: datasheet_model_hold.rst

Longer records
--------------

.. include:: datasheet_records.rst
