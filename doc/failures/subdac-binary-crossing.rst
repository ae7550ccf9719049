Low gate crossing in the binary segments
========================================

1. Symptom
----------

With each driver scaled to the units of its segment, the sub-DAC testbench
at the slow corner crossed the gates of lsb0 at 0.75 V and those of lsb1 at
0.84 V, with a common-source dip of 59 mV, while the thermometer segments
crossed at 0.95 V.

2. Cause
--------

The make-first order of the pair rests on the register output that falls
leading the one that rises. The register of lsb0 sees only 3.5 um of driver
gate, so its rising output follows the falling one within a few ps and both
gates move together.

3. Fix
------

Every segment has the driver of eight units, so every register sees the same
load and the same lead. The testbench at slow (``signoff sim
benches/blocks.toml subdac --corner slow -j 2``, 2026-12-23) now crosses the
binary gates at 0.98 V to 1.02 V, with dips of 4 mV to 7 mV. The binary
segments switch 15 ps to 35 ps ahead of the thermometer segments.
