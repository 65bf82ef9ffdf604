Crossings
=========

Each block's shortest bench was run once at the crossings of the specification's ranges, on top
of the five locked corners that CI runs. The configuration is crossings/crossings.toml, outside
signoff/, so CI does not run it, and ``make crossings`` runs it. The OTA, CMFB and sampler are
simulated as their Magic extractions, and the clock generator and bias block as schematics.
The figures below are from that run at the commit that added this page.

.. list-table:: Crossings
   :header-rows: 1

   * - Crossing
     - Process
     - Supply
     - Temperature
     - Resistors and capacitors
   * - slow_cold
     - ss
     - 1.7 V
     - 0 C
     - high
   * - slow_cold_high_supply
     - ss
     - 1.9 V
     - 0 C
     - high
   * - fast_hot_low_supply
     - ff
     - 1.7 V
     - 85 C
     - low
   * - slow_low_passives
     - ss
     - 1.8 V
     - 27 C
     - low
   * - fast_high_passives
     - ff
     - 1.8 V
     - 27 C
     - high

Results
-------

Every block worked at every crossing and every row was met. The worst value of each row is in
bold.

.. list-table:: Block benches at the crossings (extraction for drawn blocks)
   :header-rows: 1

   * - Row
     - Limit
     - slow_cold
     - slow_cold_high_supply
     - fast_hot_low_supply
     - slow_low_passives
     - fast_high_passives
   * - OTA gain, dB
     - at least 60
     - 67.98
     - 69.31
     - **65.71**
     - 68.46
     - 67.44
   * - CMFB common-mode error, mV
     - within +-10
     - **-5.04**
     - -2.16
     - -3.00
     - -2.82
     - -2.27
   * - sampling capacitor mismatch, fF
     - within +-5
     - 1.35
     - 1.35
     - 1.35
     - 1.35
     - 1.35
   * - largest clock gap or lead, ns
     - at most 1.5
     - **1.32**
     - 1.09
     - 1.06
     - 1.20
     - 0.95
   * - hold window, ns
     - at least 22
     - **23.83**
     - 24.01
     - 24.08
     - 23.89
     - 24.19
   * - held-value error, whole circuit, mV
     - at most 5.1
     - 0.69
     - 0.68
     - **1.04**
     - 0.81
     - 0.75

The clock generator's F1e and F2e leads and both non-overlap gaps stayed at least 0.56 ns at
every crossing, against 0.2 and 0.3 ns (least the F2e lead at fast_high_passives). The whole-circuit function bench
stands in for the bias block, which has no bench of its own.

OTA headroom
------------

The headroom bench reads device operating points, so it runs on the schematic, at slow_cold and
fast_hot, the two corners that bound the headroom budget. The least vds - vdsat over every OTA
device with the outputs at 0.6 and 1.2 V was 101.5 mV at slow_cold (the pmos cascode at 1.2 V)
and 106.6 mV at fast_hot, against 100 mV. The design notes give each device's margin.
