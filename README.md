# Neesa

Neesa is the per-channel front-end track-and-hold of a 64-channel wearable ultrasound patch chip
in SKY130, delivered as one placeable macro with its LEF and symbol. It is a fully differential,
offset-compensated flip-around track-and-hold that samples a 1.2 Vpp differential echo at 20 MS/s
and hands the held value to the first 1.5-bit stage of a pipelined ADC. During tracking the OTA
sits in unity gain, so its offset is stored on the sampling capacitors while the switched-capacitor
CMFB holds the outputs at vcm. The summing nodes are released first, on the early-off phase F1e
(bottom-plate sampling), and in hold each capacitor flips onto the output that shared its summing
node, which cancels the stored offset. Capacitor mismatch drops out of the gain because each
capacitor is its own feedback element. The clock generator exports its phases for the next stage,
and pd puts the channel in standby, from which it wakes within the periods of its wakeup row.

```
                 +--------------------------- neesa (macro) ----------------------------+
                 |  +------------------------ sampler -------------------------+        |
 inp --100R----->|  | F1 gates --> plate_p, plate_n --||-- xn, xp <-- F1e gates  |        |
 inn --100R----->|  |              plate_p, plate_n --> F2 flip gates ----------+--+-----+--> outp, outn
                 |  +------------------+------------------------------------+---+  |     |
                 |             xp, xn  v                                    ^      |     |
                 |  +------------------+--+   cmc    +--------+             |      |     |
                 |  |         ota         |<---------|  cmfb  |<------------+------+     |
                 |  +---------------------+          +--------+                    |     |
                 |     ^ vbn vbnc vbp vbpc                ^ vbcm, vcm              |     |
 iref ---------->|  +---------------------+               |                        |     |
 vcm ----------->|  |        bias         |---------------+                        |     |
 pd ------------>|  +---------------------+   pd high: bias off, cmfb holds charge |     |
 clk ----------->|  +---------------------+   pd high: held in tracking, no edges  |     |
                 |  |       clkgen        |--> f1 f1e f2 and complements (inside)  |     |
                 |  +---------------------+--> f1 f1b f2 f2b f2e f2eb ------------------+--> to the next stage
                 +-----------------------------------------------------------------------+
```

## First commands

Each of the project's two commands works by itself on a fresh clone, with the tools of Use below
installed:

    make function

draws the five leaves and the macro into build/gds and runs the whole circuit at typical on the
leaves' extractions, printing its held values, errors and supply current. It took 52 s on 8 cores
(116 CPU seconds) on a fresh clone.

    make test

draws the views, runs the pytest tests and then `signoff run` on each configuration in signoff/,
as CI does. In the clean-clone CI run with an empty HOME it took 28.5 minutes on 8 cores and
10,225 CPU seconds (user and system, from GNU time), which is about 85 minutes on 2 cores. Only a
configuration whose last line is SIGNOFF PASS is signed off.

## Results

Every figure below comes from the clean-clone CI run (.ci/run with an empty HOME, on 8 cores) at
the commit "Model bench reads the exported phases at the top level; crossings and characterisation
configurations on the drawn clock generator and bias; datasheet writes the macro's rows and
layout", and the tables are copied from build/signoff/NAME/spec/table.md of that run.
signoff/neesa.toml simulates the Magic extraction (capacitance only) of all five leaves, wired by
circuits/neesa.spice, at the corners of signoff/neesa.limits.toml; signoff/macro.toml simulates
the flat extraction of the whole macro, its top-level wiring included, at typical, slow_cold and
fast_hot. The noise figure is an estimate from .noise in both phases plus 2kT/CS, because ngspice
has no periodic noise analysis.

The specification's rows (signoff/neesa.toml, SIGNOFF PASS), here and in the next table with the
top-level wiring as a schematic, so that on the whole macro the wiring adds the systematic offset
of the macro's offset row below to the offset row's mean and to the offset without mismatch:

| Row | Limit | Worst | Unit | Corner | Source | Status |
|---|---|---|---|---|---|---|
| Held-value error on a full-scale DC staircase at 20 MS/s, typical corner | at most 5.1 | 0.9072 | mV | typical | extraction | met |
| Held-value error on a full-scale DC staircase at 20 MS/s | at most 5.1 | 0.9675 | mV | fast_cold | extraction | met |
| Residual differential offset, no trim, \|mean\| + 3 sigma of 30 mismatch samples | at least -1.5, at most 1.5 | -0.66769 | mV | fast_hot, 3sigma of 30 samples | extraction | met |
| Gain error \|G - 1\| from nine DC levels across +-0.6 V, end of hold at 20 MS/s | at most 0.6 | 0.15162 | % | fast_hot | extraction | met |
| Largest deviation of the held value from the best-fit line over nine DC levels | at most 1.5 | 0.12712 | mV | slow_cold | extraction | met |
| Phase margin of the differential loop, sampling configuration | at least 60 | 72.072 | deg | slow_cold | extraction | met |
| Phase margin of the differential loop, hold configuration | at least 60 | 78.035 | deg | fast_cold | extraction | met |
| Phase margin of the common-mode loop, sampling configuration | at least 45 | 101.05 | deg | slow_hot | extraction | met |
| Phase margin of the common-mode loop, hold configuration | at least 45 | 87.825 | deg | slow_cold | extraction | met |
| Held-value error after a supply ramp from 0 V with every node discharged | at most 5.1 | 0.9121 | mV | fast_hot | extraction | met |
| Output differential noise at 85 C, estimate from .noise in both phases plus kT/C | at most 300 | 239.28 | uV rms | typical temp=85 | extraction | met |
| Supply current at 1.8 V, 27 C and 20 MS/s | at most 1.6 | 1.0457 | mA | typical | extraction | met |
| Largest difference between model and transistor held values at nine DC levels, no mismatch | at most 1 | 0.1358 | mV | slow_cold | model against extraction | met |
| Model SNDR, full-scale coherent tone near 2.4 MHz, 4096 samples, slow-hot parameters | at least 50 | 63.769 | dB | slow_hot | model, parameters from the extraction | met |
| SFDR for a 64-sample coherent tone, typical corner | at least 55 | 78.423 | dB | typical | extraction | met (stretch) |
| Offset sigma, 3 sigma at most 0.8 mV | at most 0.266666 | 0.22022 | mV | fast_hot, sigma of 30 samples | extraction | met (stretch) |

The project's own rows of the same configuration:

| Row | Limit | Worst | Unit | Corner | Source | Status |
|---|---|---|---|---|---|---|
| F1e falls ahead of F1, the sampling instant ahead of the input gates | at least 0.2 | 0.66133 | ns | fast_cold | extraction | met |
| F2e falls ahead of F2, so the next stage samples before the flip gates open | at least 0.2 | 0.77331 | ns | fast_cold | extraction | met |
| Non-overlap from F1 low to F2 high | at least 0.3 | 0.7698 | ns | fast_cold | extraction | met |
| Non-overlap from F2 low to F1 high | at least 0.3 | 0.86198 | ns | fast_cold | extraction | met |
| Largest lead or gap of the clock phases | at most 1.5 | 1.4322 | ns | slow_hot | extraction | met |
| Time F2 is high in each 50 ns period | at least 22 | 23.842 | ns | slow_hot | extraction | met |
| Skew of F1 against its complement, worse edge | at most 50 | 27.416 | ps | typical | extraction | met |
| Skew of F1e against its complement, worse edge | at most 50 | 43.842 | ps | typical | extraction | met |
| Skew of F2 against its complement, worse edge | at most 50 | 23.048 | ps | typical | extraction | met |
| Skew of F2e against its complement, worse edge, with the next stage's summing-node gates on both | at most 50 | 15.349 | ps | typical | extraction | met |
| Current into the vdd pin with pd high and the clock running, from a transient | at most 1000 | 22.855 | nA | fast_hot | extraction | met |
| Current into the vdd pin with pd high and the clock running, from a transient | at most 50 | 1.7502 | nA | typical | extraction | met |
| Periods after pd falls until every held value stays within 5.1 mV, on the function staircase after a standby that starts from the operating point | at most 20 | 10 | periods | fast_cold | extraction | met |
| Phase margin of the differential loop, sampling configuration, vcm 30 mV either side of 0.9 V | at least 60 | 67.394 | deg | slow_cold vcm=0.93 | extraction | met |
| Phase margin of the differential loop, hold configuration, vcm 30 mV either side of 0.9 V | at least 60 | 73.269 | deg | slow_cold vcm=0.93 | extraction | met |
| Phase margin of the differential loop, hold configuration, with the next stage's switch held open | at least 60 | 70.501 | deg | slow_cold next_stage=0 | extraction | met |
| Gain error \|G - 1\| from nine DC levels across +-0.6 V, vcm 30 mV either side of 0.9 V | at most 0.6 | 0.18247 | % | slow_cold vcm=0.93 | extraction | met |
| Largest deviation of the held value from the best-fit line over nine DC levels, vcm 30 mV either side of 0.9 V | at most 1.5 | 0.36089 | mV | slow_cold vcm=0.93 | extraction | met |
| Held-value error of the IP's own output at the end of the hold, vcm 30 mV either side of 0.9 V | at most 5.1 | 2.1784 | mV | slow_cold vcm=0.93 | extraction | met |
| Offset without mismatch with the input common mode 50 mV above and below vcm | at least -0.1, at most 0.1 | -0.033514 | mV | fast_cold input_cm=-0.05 | extraction | met |
| SFDR for a 64-sample coherent tone at the slow corners, where the input gates are weakest | at least 55 | 59.739 | dB | slow_cold | extraction | met |
| Largest difference between model and transistor held values on the sfdr tone and 14 ns into the hold after full-scale steps | at most 1 | 0.2954 | mV | slow_cold | model against extraction | met |

The macro's own rows (signoff/macro.toml, SIGNOFF OPEN):

| Row | Limit | Worst | Unit | Corner | Source | Status |
|---|---|---|---|---|---|---|
| Held-value error on the full-scale DC staircase at 20 MS/s, on the flat extraction of the whole channel | at most 5.1 | 1.4637 | mV | fast_hot | flat extraction | met |
| Differential offset without mismatch on the flat extraction, where the top-level wiring adds only systematic offset | at least -0.2, at most 0.2 | -0.13574 | mV | fast_hot | flat extraction | met |
| Area of the whole channel, which a chip places 64 times | at most 15000 | 16851 | um2 | outline | layout | missed |

The macro passes DRC in Magic and KLayout, LVS against circuits/neesa.spice and the five leaves'
schematics, and the lef check on build/lef/neesa.lef. Its area misses the 15,000 um2 target and
stands in signoff/pending: the leaves were drawn before the macro, so the OTA's input pair and
the sampler's summing nodes sit deep inside them and two channels carry the long runs past the
stack (doc/layout.rst). Each leaf's own run ends in SIGNOFF PASS:

| Cell | Row | Limit | Worst | Area | Wiring capacitance |
|---|---|---|---|---|---|
| ota | open-loop gain at 1 kHz, with the drawn bias block | at least 60 dB | 65.88 dB (fast_hot) | 4603 um2 | 605 fF |
| cmfb | common-mode error, outputs driven | within +-10 mV | -5.25 mV (slow_cold) | 828 um2 | 117 fF |
| sampler | sampling capacitance mismatch | within +-5 fF | 0.91 fF | 5143 um2 | 780 fF |
| clkgen | F1e lead over F1 | at least 0.2 ns | 0.694 ns (fast_hot) | 940 um2 | 245 fF |
| bias | tail current over its nominal 400 uA | 0.95 to 1.15 | 1.0845 (fast_hot) | 1106 um2 | 213 fF |

The model rows come from the model benches, which run their own block simulations at each corner
on the same netlists, fit the model's parameters and then run the model in Icarus Verilog.
model_transient compares the model with its own transistor runs sample by sample on the sfdr tone
and 14 ns into the hold after full-scale steps. The rows at vcm 0.87 and 0.93 V, without the next
stage's load and with the input common mode 50 mV from vcm hold the track-and-hold to its
references' tolerances. The powerdown rows take the standby current from a transient with the
clock running and the wake-up from the function staircase after pd falls. Four planted faults are
caught: f1e_late (which now patches the clock generator's layout too), ota_pair_crossed and
sampler_pmos in signoff/neesa.toml, sampler_missing_via in signoff/sampler.toml. Missed design
targets of the plan (two settling targets, sfdr of 60 dB and gain error of 0.06 % at their worst
corners, the 150 ohm input-gate budget, the INL target of 0.12 mV at slow_cold with vcm at 0.93 V,
the folding pole's factor of four over the crossover, the macro's area and the sign-off time
budget) stand in signoff/pending with their best figures, and so does the gain-of-two stage, which
is not built yet. The datasheet, doc/datasheet.rst, has the figures of this run with minimum,
typical and maximum over the corners and the plots. The crossing and characterisation records
(doc/crossings.rst, doc/characterisation.rst) were made before the clock generator and the bias
block were drawn and were not repeated.

`signoff run signoff/neesa.toml` took 1,612 s on 8 cores, 1,416 s for its rows and 195 s for its
faults, and `make test` 1,712 s and 10,225 CPU seconds (10,093 user, 132 system), about 85 minutes
on 2 cores, under CI's 120. That is over the plan's budget, and stands in signoff/pending; the
extracted clock generator and bias block made every clocked bench 20 to 30 % dearer than with
their schematics (design notes, Sign-off time).

## Pins

The macro is a rectangle that abuts its neighbours left and right at a fixed pitch. Inputs reach its
lower edge and outputs its upper edge, each on met2 or met3, and vdd and vss are met4 straps that run
across the full width, so that abutting channels share them. build/lef/neesa.lef (`make lef`) and
circuits/neesa.sym give the same pins.

| Pin | Edge | Direction | Function and levels |
|---|---|---|---|
| inp, inn | lower | input | differential input, 1.2 Vpp differential, common mode within 50 mV of vcm |
| clk | lower | input | sampling clock, 20 MHz, rail to rail, high for tracking |
| pd | lower | input | power-down, rail to rail, high for standby |
| iref | lower | input | bias current, 10 uA into the pin, from a source whose compliance reaches vdd |
| vcm | lower | input | common-mode reference, 0.9 V within 30 mV |
| outp, outn | upper | output | held differential output, outp - outn = inp - inn, common mode vcm |
| f1, f1b | upper | output | tracking phase and complement, rail to rail, for the next stage's own buffers |
| f2, f2b | upper | output | hold phase and complement, rail to rail, for the next stage's own buffers |
| f2e, f2eb | upper | output | early-off hold phase and complement, for the next stage's summing-node gates |
| vdd, vss | both sides | supply | 1.7 to 1.9 V, met4 straps across the cell |

## Files

| Path | Contents |
|---|---|
| circuits/ | one subcircuit a block (ota, cmfb, sampler, clkgen, bias), neesa.spice, which wires them, and neesa.sym, the macro's xschem symbol |
| layout/ | one klayout.db script for each cell (ota, cmfb, sampler, clkgen, bias and the macro, neesa.py, which places the other five), devices.py, which they share, lef.tcl, the Magic script of `make lef`, and balance.py, which sums an extraction's wiring capacitance between the summing nodes and each rail and clock line |
| benches/ | the ngspice decks that signoff runs, their fixtures, the FFT and noise post scripts, and the model bench (model.py with its deck model.sp) |
| benches/blocks/ | short block benches for plain ngspice |
| budget/ | the error budget that sizes the OTA |
| signoff/ | the sign-off configurations (neesa.toml for every row on the leaves' extractions, macro.toml for the macro's own drc, lvs, pex, lef and rows on its flat extraction, and one for each leaf), the locked limits and the pending list |
| model/ | the real-number model neesa.sv, its testbench tb_neesa.sv and the Icarus runner icarus.py |
| crossings/ | the configuration of the crossing runs, with the OTA's headroom and folding-pole benches, which CI does not run |
| characterise/ | the configuration and record script of the long runs, which CI does not run |
| tests/ | pytest tests of the budget, the bench measurements against the known-answer decks of tests/cases, the model and its bench, the balance script, the symbol's pins, the datasheet and run-time scripts, and the planted faults |
| doc/ | the datasheet (datasheet.rst, with the tables and plots that datasheet.py generates), design review, design notes, the crossing and characterisation records, and runtimes.py, which reads each bench's seconds a run from a sign-off run's folders |

## Use

The project needs ngspice 45, Magic, netgen, KLayout and Icarus Verilog, Python 3 with numpy,
scipy, pytest, matplotlib, Pillow and the klayout module (requirements.txt), and the sign-off
command `signoff`, which must be installed on the machine. Only a run whose last line is
SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in
signoff/pending.

The five leaves and the macro, written to build/gds (never committed):

    make layout

The macro's abstract, written through Magic to build/lef/neesa.lef, with each pin's direction and
use:

    make lef

`make function` and `make test` are under First commands above.

`make budget` prints the error budget's targets for the five corners, `make crossings` runs each
block's shortest bench at the crossings of the specification's ranges (doc/crossings.rst), and
`make pending` lists what is not met or not built yet.

The real-number model and its testbench, compiled with Icarus Verilog into build/model:

    make model

The model reads a parameter file that the model bench writes at each corner (neesa.params in the
bench's run folder, for example build/signoff/neesa/spec/model/slow_hot/neesa.params after a
sign-off run). doc/datasheet.rst gives its equations, ports and parameters.

`make datasheet` writes the datasheet's tables and plots from a sign-off run
(RUN=build/signoff/neesa by default), and `make characterise` runs the records that CI cannot
afford on the extracted core (sfdr at every corner, the model's SNDR from 0.5 to 9 MHz at every
corner, offset over 300 mismatch samples) and writes doc/characterisation.rst.
