# Neesa

Neesa is the per-channel front-end track-and-hold of a 64-channel wearable ultrasound patch chip
in SKY130. It is a fully differential, offset-compensated flip-around track-and-hold that samples
a 1.2 Vpp differential echo at 20 MS/s and hands the held value to the first 1.5-bit stage of a
pipelined ADC. During tracking the OTA sits in unity gain, so its offset is stored on the sampling
capacitors while the switched-capacitor CMFB holds the outputs at vcm. The summing nodes are
released first, on the early-off phase F1e (bottom-plate sampling), and in hold each capacitor
flips onto the output that shared its summing node, which cancels the stored offset. Capacitor
mismatch drops out of the gain because each capacitor is its own feedback element.

```
                +------------------------- sampler ---------------------------+
 inp --100R---->| F1 gates --> plate_p, plate_n --||-- xn, xp <-- F1e gates       |
 inn --100R---->|              plate_p, plate_n --> F2 flip gates --> outp, outn   |
                +-----------------+----------------------------+--------------+
                          xp, xn  |                            | outp, outn
                                  v                            |
                +-----------------+--+   cmc   +-----------+   +--> outp, outn
                |        ota         |<--------|   cmfb    |<--+    to the next stage
                +--------------------+         +-----------+
                  ^ vbn vbnc vbp vbpc                ^ vbcm, vcm
                +--------------------+               |
 iref --------->|        bias        |---------------+
                +--------------------+
 clk ---------->|       clkgen       |--> f1 f1e f2 and complements, f2e to the next stage
                +--------------------+
```

## Results

Every figure below comes from the schematic (no block is drawn yet) in the run
`signoff run signoff/neesa.toml`, with every analog block as transistors, at the corners of
signoff/neesa.limits.toml. The noise figure is an estimate from .noise in both phases plus
2kT/CS, because ngspice has no periodic noise analysis.

| Row | Limit | Worst | Unit | Corner | Status |
|---|---|---|---|---|---|
| Held-value error on a full-scale DC staircase at 20 MS/s, typical corner | at most 5.1 | 0.3447 | mV | typical | met on the schematic |
| Held-value error on a full-scale DC staircase at 20 MS/s | at most 5.1 | 2.0296 | mV | slow_cold | met on the schematic |
| Residual differential offset, no trim, \|mean\| + 3 sigma of 30 mismatch samples | at least -1.5, at most 1.5 | -0.28813 | mV | fast_hot, 3sigma of 30 samples | met on the schematic |
| Gain error \|G - 1\| from nine DC levels across +-0.6 V, end of hold at 20 MS/s | at most 0.6 | 0.14417 | % | slow_cold | met on the schematic |
| Largest deviation of the held value from the best-fit line over nine DC levels | at most 1.5 | 0.16195 | mV | slow_cold | met on the schematic |
| Phase margin of the differential loop, sampling configuration | at least 60 | 80.541 | deg | slow_cold | met on the schematic |
| Phase margin of the differential loop, hold configuration | at least 60 | 76.057 | deg | slow_cold | met on the schematic |
| Phase margin of the common-mode loop, sampling configuration | at least 45 | 93.514 | deg | fast_hot | met on the schematic |
| Phase margin of the common-mode loop, hold configuration | at least 45 | 84.541 | deg | typical | met on the schematic |
| Held-value error after a supply ramp from 0 V with every node discharged | at most 5.1 | 2.0288 | mV | slow_cold | met on the schematic |
| Output differential noise at 85 C, estimate from .noise in both phases plus kT/C | at most 300 | 282.96 | uV rms | slow_hot temp=85 | met on the schematic |
| Supply current at 1.8 V, 27 C and 20 MS/s | at most 1.6 | 0.52885 | mA | typical | met on the schematic |
| Largest difference between model and transistor held values at nine DC levels, no mismatch | at most 1 | - | mV | - | not measured |
| Model SNDR, full-scale coherent tone near 2.4 MHz, 4096 samples, slow-hot parameters | at least 50 | - | dB | - | not measured |
| SFDR for a 64-sample coherent tone, typical corner | at least 55 | 79.666 | dB | typical | met on the schematic (stretch) |
| Offset sigma, 3 sigma at most 0.8 mV | at most 0.266666 | 0.094066 | mV | fast_hot, sigma of 30 samples | met on the schematic (stretch) |

The table is copied from build/signoff/neesa/spec/table.md of that run. The two model rows are
not measured because the real-number model is not built yet. They stand in signoff/pending
with the drawn views, the datasheet and the three planted faults that are not built yet, so
the run ends in SIGNOFF OPEN and is not signed off. The run also notes that the first operating point of 3 of the 30 offset samples at slow_cold
converged only through ngspice's transient fallback. The clocked benches run twelve lead-in
periods, so the common mode has settled by the first measured hold, and the common-mode gate of
each bench voids any run where it has not. The largest common-mode error at the first measured
hold over the 90 offset samples is 16.3 mV, against the gate's 20 mV.

## Ports

| Port | Direction | Function |
|---|---|---|
| inp, inn | input | differential input, 1.2 Vpp differential about vcm |
| outp, outn | output | held differential output, outp - outn = inp - inn |
| clk | input | sampling clock, 20 MHz, high for tracking |
| f2e | output | early-off hold phase for the next stage's bottom-plate switch |
| iref | input | bias current, 10 uA into the pin |
| vcm | input | common-mode reference, 0.9 V |
| vdd, vss | supply | 1.7 to 1.9 V |

## Files

| Path | Contents |
|---|---|
| circuits/ | one subcircuit a block (ota, cmfb, sampler, clkgen, bias) and neesa.spice, which wires them |
| layout/ | one klayout.db script for each drawn cell (ota, cmfb, sampler) and devices.py, which they share |
| benches/ | the ngspice decks that signoff runs, their fixtures, and the FFT and noise post scripts |
| benches/blocks/ | short block benches for plain ngspice |
| budget/ | the error budget that sizes the OTA |
| signoff/ | the sign-off configurations (neesa.toml for the whole circuit, one for each drawn cell), the locked limits and the pending list |
| crossings/ | the configuration of the crossing runs, which CI does not run |
| tests/ | pytest tests of the budget and the measurement scripts, and the planted faults |
| doc/ | design review, design notes and the crossing record |

## Use

The project needs ngspice 45, Magic, netgen and KLayout, Python 3 with numpy, scipy, pytest and
the klayout module (requirements.txt), and the sign-off command `signoff`, which must be installed
on the machine. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that
everything that failed stands in signoff/pending.

The drawn cells, written to build/gds (never committed):

    make layout

The whole circuit at typical, printing its figures:

    make function

The tests, as CI runs them (pytest, then `signoff run` on each configuration in signoff/):

    make test

`make budget` prints the error budget's targets for the five corners, `make crossings` runs each
block's shortest bench at the crossings of the specification's ranges (doc/crossings.rst), and
`make pending` lists what is not met or not built yet.
