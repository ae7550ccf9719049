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

The run was made on commit f7d02f9 on 2026-12-24 with

    signoff sim benches/crossings.toml node subdac skew step --corner slow_cold,fast_hot_low,slow_low_passives,fast_high_passives --out build/sim/crossings -j 8

which is ``make crossings`` with eight runs at a time. Its configuration
simulates ``apasync_mux`` extracted from its layout, as sign-off does, so
the step and skew figures are extracted figures. The register hold test
was not run at the crossings, because its deck has no AVDD supply for the
crossings' supply setting. The table below gives the figures that bear on
the rows. Since this run, commit 4fc9ccf releases RSTN 1 ns earlier in the
step and skew decks and starts the skew windows 1 ns earlier; the
crossings were not run again with those decks.

.. list-table::
   :header-rows: 1

   * - Bench and figure
     - slow_cold
     - fast_hot_low
     - slow_low_passives
     - fast_high_passives
   * - step: settling (limit 400 ps)
     - 471 ps
     - 130 ps
     - 149 ps
     - 502 ps
   * - step: full scale (7.84 mA to 8.16 mA)
     - 7.995 mA
     - 8.130 mA
     - 7.864 mA
     - 8.096 mA
   * - step: swing (0.36 V to 0.44 V)
     - 0.419 V
     - 0.390 V
     - 0.377 V
     - 0.424 V
   * - step: crossing to switch gates, A and B (250 ps)
     - 251 ps, 236 ps
     - 161 ps, 151 ps
     - 247 ps, 231 ps
     - 108 ps, 102 ps
   * - step: ordering margin, worst (30 ps)
     - 233 ps
     - 148 ps
     - 228 ps
     - 99 ps
   * - step: cascode drain-source voltage, lowest
     - 0.112 V
     - 0.226 V
     - 0.163 V
     - 0.354 V
   * - subdac: code error
     - 0.20 LSB
     - 0.15 LSB
     - 0.34 LSB
     - 0.11 LSB
   * - subdac: clock to switch gates
     - 190 ps
     - 119 ps
     - 183 ps
     - 80 ps
   * - subdac: retiming setup slack
     - 208 ps
     - 320 ps
     - 221 ps
     - 376 ps
   * - subdac: source drain-source margin, worst
     - 4.6 mV
     - 1.6 mV
     - -18.3 mV
     - 35.2 mV
   * - node: full-scale node time constant
     - 33.6 ps
     - 33.2 ps
     - 32.8 ps
     - 31.7 ps
   * - node: cascode drain-source voltage, lowest
     - 0.034 V
     - 0.133 V
     - 0.063 V
     - 0.269 V
   * - skew: phase skew, no mismatch
     - 0.058 ps
     - 0.023 ps
     - 0.039 ps
     - 0.038 ps
   * - skew: crossing level against CVDD
     - 0.930
     - 0.907
     - 0.921
     - 0.912
   * - skew: word clocks low, CKA
     - 309 ps
     - 398 ps
     - 308 ps
     - 447 ps

3. Findings
===========

Every block kept working at every crossing. slow_cold is the sign-off
corner cold and repeats its figures. Settling is missed at slow_cold and
at fast_high_passives, as at the sign-off corners cold and fast, with the
error in the last 40 ps of the window
(``doc/failures/top-settling-attempts.rst``). The full scale is in its
range at every crossing; slow_low_passives, which read 7.719 mA before the
reference was narrowed by 2 % and the commutator changed, now reads
7.864 mA. At slow_low_passives the subdac bench still finds the unit
sources 18 mV under their saturation margin. The shift resistor of the
bias sets that margin and drops less at the low resistor corner, which is
the likely cause, not traced further. The node bench reads 0.034 V and
0.063 V of cascode drain-source voltage at slow_cold and
slow_low_passives, where the whole-circuit step bench keeps 0.112 V and
0.163 V; why the two benches differ was not read. The retiming path of sub-DAC A is 1 ps over its
250 ps at slow_cold, as at cold (``signoff/pending``).
