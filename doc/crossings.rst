=====================================
apasync range crossings
=====================================

1. Crossings
============

The four sign-off corners leave out some crossings of the specification's
supply, temperature and passive ranges. Each block's shortest bench was run
once at those crossings with ``make crossings`` (``benches/crossings.toml``),
outside sign-off. The crossings are listed below.

.. list-table::
   :header-rows: 1

   * - Name
     - Transistors
     - Supplies
     - Temperature
     - Resistors and capacitors
   * - slow_cold
     - ss
     - 1.08 V
     - 0 C
     - high (wcs)
   * - fast_hot_low
     - ff
     - 1.08 V
     - 100 C
     - low (bcs)
   * - slow_low_passives
     - ss
     - 1.08 V
     - 100 C
     - low (bcs)
   * - fast_high_passives
     - ff
     - 1.32 V
     - 0 C
     - high (wcs)

2. Results
==========

The run was made on commit 6ccb788 on 2026-12-23, before the reference
source was narrowed by 1.5 % and then 2 %
(``doc/failures/analog-full-scale-low.rst``), before the phase lines were
split by node, the neutralizing capacitors drawn and the reset release
moved (commit be2c23c). It has not been repeated since.
Its configuration simulates the schematic of ``apasync_mux``, so the step
figures are schematic figures. The register hold test was not run at the
crossings, because its deck has no AVDD supply for the crossings' supply
setting. The table below gives the figures that bear on the rows.

.. list-table::
   :header-rows: 1

   * - Bench and figure
     - slow_cold
     - fast_hot_low
     - slow_low_passives
     - fast_high_passives
   * - step: settling (limit 400 ps)
     - 269 ps
     - 202 ps
     - 269 ps
     - 156 ps
   * - step: full scale (7.84 mA to 8.16 mA)
     - 7.794 mA
     - 7.955 mA
     - 7.719 mA
     - 7.881 mA
   * - step: swing (0.36 V to 0.44 V)
     - 0.408 V
     - 0.381 V
     - 0.370 V
     - 0.413 V
   * - step: crossing to switch gates, A and B (250 ps)
     - 234 ps, 218 ps
     - 154 ps, 144 ps
     - 233 ps, 215 ps
     - 103 ps, 97 ps
   * - step: cascode drain-source voltage, lowest
     - 0.115 V
     - 0.228 V
     - 0.166 V
     - 0.357 V
   * - subdac: code error
     - 0.20 LSB
     - 0.15 LSB
     - 0.33 LSB
     - 0.11 LSB
   * - subdac: CKR to switch gates
     - 190 ps
     - 119 ps
     - 182 ps
     - 80 ps
   * - subdac: retiming setup slack
     - 208 ps
     - 320 ps
     - 221 ps
     - 376 ps
   * - subdac: source drain-source margin, worst
     - 4.7 mV
     - 1.6 mV
     - -18.4 mV
     - 35.3 mV
   * - node: full-scale node time constant
     - 34.6 ps
     - 33.9 ps
     - 34.0 ps
     - 32.3 ps
   * - node: cascode drain-source voltage, lowest
     - 0.035 V
     - 0.136 V
     - 0.065 V
     - 0.275 V
   * - skew: phase skew, no mismatch
     - 0.035 ps
     - 0.013 ps
     - 0.040 ps
     - 0.026 ps
   * - skew: word clocks low, CKA
     - 313 ps
     - 392 ps
     - 312 ps
     - 445 ps

3. Findings
===========

Every block kept working at every crossing. The full scale was under its
range at slow_cold and at slow_low_passives. At slow_low_passives the subdac
bench found the unit sources 18 mV under their saturation margin. The
shift resistor of the bias sets that margin and drops less at the low
resistor corner, which is the likely cause, not traced further. The 1.5 %
narrower reference raised the full scale at slow by 0.55 % in the step
bench, and the cold corner, which is the slow_cold crossing, then read
7.980 mA with the extracted block. It does not bring slow_low_passives
(7.719 mA) into its range. That case stands in ``signoff/pending`` under ``crossing_full_scale``.

The node bench's cascode voltage at slow_cold (0.035 V) is taken with a
side at full scale and keep-alive together. The whole circuit's step bench
at the same crossing keeps 0.115 V.

The subdac bench's ``tq`` figure was not measured at any crossing (its
measure ran out of its interval), and the configuration lets that one
figure fail.
