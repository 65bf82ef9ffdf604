Layout
======

Every block is drawn, each by a short klayout.db script in layout/ that places its devices from
layers with the helpers of layout/devices.py and wires them at explicit coordinates, and
layout/neesa.py places the five leaves' GDS as instances in the macro and wires them with straight
runs. ``make layout`` writes build/gds/CELL.gds. Each leaf has a configuration of its own in
signoff/ (kind analog) that runs Magic's and KLayout's DRC, netgen LVS against the cell's schematic
and one bench on the cell alone, and signoff/neesa.toml simulates the Magic extraction of every
leaf in every locked row. signoff/macro.toml runs the same checks and the lef check on the
flattened macro, and its rows simulate the flat extraction, top-level wiring included.

.. list-table::
   :header-rows: 1

   * - Cell
     - Size (um)
     - Floorplan and matching
     - Own row
   * - ota
     - 50.0 by 92.1
     - Folding sources in two rows of 36 fingers each, interdigitated ABAB and BABA with end
       dummies; pmos cascodes either side of the axis; input pair ABBAABBA in two-finger units
       with dummies on their own diffusion; tail in two rows of 20 fingers; nmos cascodes mirrored
       about the axis; sinks interdigitated like the sources; the eight output capacitor units as
       a 2 by 4 block on one vss plate, outp on the left and outn on the right
     - dc_gain, at least 60 dB
   * - cmfb
     - 38.8 by 21.4
     - The four capacitors in a row in mirror order (sense_p, refresh_p, refresh_n, sense_n),
       the eight transmission gates below them, nfet row at the bottom and pfet row above it
     - cm_error, within +-10 mV
   * - sampler
     - 55.7 by 92.3
     - The 4 by 4 capacitor array common-centroid as in the schematic's map inside a ring of 20
       dummy units on vss, top plates on met4 in the gaps (xp's tracks are xn's turned or mirrored),
       bottom plates on met2 and met1; the
       switches below, the p half on the right and the n half mirrored, with the always-off
       cancelling switches outermost
     - cs_mismatch, within +-5 fF
   * - clkgen
     - 48.6 by 19.4
     - nfet row at the bottom, a met2 channel, pfet row in one well at the top; drivers in
       fingers of up to 4 um (nfet) and 10 um (pfet), each stage one line of a net table; each
       complementary pair's met3 outputs 0.8 um apart and of equal length
     - clock_f1e_lead, at least 0.2 ns
   * - bias
     - 54.5 by 20.3
     - nfet row at the bottom and pfet row at the top, every gate in one direction; each mirror's
       units in one diffusion (the 18 replica sources beside the reference sources, the replica
       tail with its reference at its end)
     - tail_ratio, 0.95 to 1.15 of 400 uA

Every port is labelled on metal in the top cell, and so are plate_p and plate_n in the sampler,
which benches probe.

Rules that shaped the drawing
-----------------------------

These are in addition to the rules that the kit's drawing notes list.

- met3 and met4 need 0.24 um2, so a single via2 or via3 landing needs a 0.5 um pad.
- KLayout's deck flags met2, met3 and met4 shapes that touch no via, MIM plates included.
- Magic keeps via2 0.1 um from capm (capm.8), so no via2 sits under a unit, and it wants 1.34 um
  from capm to any other met3 (capm.11), which sets the sampler's 1.78 um ring gap.
- lvtn devices and plain devices are kept 0.36 um apart (lvtn.3a).
- A poly contact is kept 0.235 um from p-diffusion, and diffusion extends 0.25 um past a gate.
- Two rows that share one gate bar need 1.5 um between their diffusions.
- Small gaps between n-diffusions leave nsdm slivers (nsdm.1, 0.38 um), so the OTA's pair and its
  dummies sit under one implant box.
- A MIM unit with both plates on one net is dropped by lvs, so the sampler's dummy ring is not in
  the schematic.

Extraction
----------

The extraction is capacitance only. The OTA carries 620 fF of wiring, about 92 fF on each fold
node, which cost 11 degrees of sampling-phase margin until the F1e gates were doubled. In the
sampler the feedback gates' strips couple each output to its own summing node by
35 fF, which the always-off cancelling switches balance with an equal coupling to the other
output (see the design notes).

Summing-node balance
--------------------
In hold xp and xn are virtual grounds, so any difference in their capacitance to a rail turns an
input common-mode error into offset, and any difference to a clock line that moves after F1e
falls is offset in every channel. xp runs in the left interior column gap, the top ring gap and
the right ring gap, and xn in their images turned by 180 degrees or mirrored about the axis, so
both summing nodes pass the same kinds of units and the same length of ring and leave at mirrored
points. The switches below are mirror images, so every clock line meets xp and xn alike. xp passes
its own units where xn passes xp's, which left xp 0.55 fF lower to vss, so xp's bottom ring track
runs 4.5 um past its column. plate_n carries a spine and a centre line across the full width, and
lines under its top and bottom pairs, because plate_p's two row lines joining the corner units
would otherwise give plate_p 5.6 fF more to vss.

The figures below are printed by ``python3 layout/balance.py build/extracted/sampler.spice``
from the Magic extraction that ``signoff extract signoff/sampler.toml sampler`` writes, summing
the Cw elements between each pair of nets, in fF. Before is the first drawn sampler against its
own schematic.

.. list-table::
   :header-rows: 1

   * - Net
     - vss
     - vdd
     - f1
     - f1b
     - f1e
     - f1eb
     - f2
     - f2b
   * - xp, before
     - 14.574
     - 3.783
     - 0
     - 0
     - 0.899
     - 2.109
     - 0
     - 0.031
   * - xn, before
     - 5.843
     - 3.783
     - 0
     - 0
     - 0.899
     - 2.109
     - 0
     - 0.031
   * - xp
     - 10.944
     - 3.761
     - 0
     - 0
     - 1.624
     - 2.104
     - 0
     - 0.031
   * - xn
     - 10.975
     - 3.761
     - 0
     - 0
     - 1.624
     - 2.104
     - 0
     - 0.031
   * - plate_p
     - 22.115
     - 3.403
     - 1.868
     - 4.030
     - 0.054
     - 0.148
     - 1.330
     - 1.796
   * - plate_n
     - 22.284
     - 3.403
     - 1.868
     - 4.030
     - 0.054
     - 0.148
     - 1.330
     - 1.796

xp and xn differ by 0.03 fF to vss and by nothing measurable to vdd and to every clock line,
within the 1 fF and 0.1 fF that the offset allows. The doubled feedback nfets raised each output's
coupling to its own summing node from 27 to 35.1 fF, which the cancelling switches match with
34.5 fF to the other output. The route from the sampler to the OTA is not drawn yet, so
circuits/neesa.spice gives xp and xn an equal 5 fF estimate.

The macro
---------

The macro is 65.64 by 256.73 um. From its lower edge up it holds the clock generator, a band of nine
met2 runs that carry the clock generator's phases across to the sampler's taps and the channels,
the sampler, the OTA turned by 180 degrees so that its input pair faces the sampler, the CMFB
mirrored so that outp is on the right as in the sampler and the OTA, a band of three met2 runs for
the bias lines, and the bias block, flipped so that its outputs face down. A channel 4.97 um wide
runs up each side with six met3 tracks at a 0.66 um pitch: on the left vss, iref, pd, f1b, f1 and
outn, on the right vdd, f2eb, f2e, f2b, f2 and outp, the outputs innermost at mirrored places. The
bias lines and cmc run down the space beside the OTA and the CMFB, each bias line between two runs
of its own rail. xp and xn leave the sampler on met5 from a top-row unit each, over the top dummy
row, and reach the OTA's input bars on met4 3 um apart. vdd and vss are met4 straps across the
full width over the clock generator and the bias block, so that abutting channels share them, and
met3 spines in the channels tie every leaf's rails to them.

The channels and the two bands cost area: the macro's 16,851 um2 is over the 15,000 um2 of
macro_area, and stands in signoff/pending. The leaves alone take 12,620 um2.

The summing nodes' capacitances to every rail and clock line in the flat extraction, printed by
``python3 layout/balance.py --macro build/extracted/neesa.spice`` from the extraction that
``signoff extract signoff/macro.toml neesa`` writes at the commit "Macro: clock taps reordered so
the sampling pair stands between the input columns, clkgen drawn in every configuration", in fF:

.. list-table::
   :header-rows: 1

   * - To
     - xp
     - xn
     - Difference
   * - vss
     - 17.445
     - 17.240
     - +0.205
   * - vdd
     - 4.346
     - 4.370
     - -0.025
   * - f1
     - 0.014
     - 0
     - +0.014
   * - f1b
     - 0
     - 0
     - 0
   * - f1e
     - 1.624
     - 1.624
     - 0
   * - f1eb
     - 2.104
     - 2.104
     - 0
   * - f2
     - 0
     - 0.014
     - -0.014
   * - f2b
     - 0.031
     - 0.031
     - 0
   * - f2e, f2eb
     - 0
     - 0
     - 0

Every difference is within the 1 fF to a rail and 0.1 fF to a clock line that the offset allows.
Each output couples 35.5 fF to the summing node whose capacitor flips onto it and 34.5 fF to the
other, as in the sampler alone. The offset without mismatch on the flat extraction is the row
macro_offset of signoff/macro.toml.
