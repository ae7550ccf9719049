Testbench run time
==================

1. Symptom
----------

The first sub-DAC testbench played a transient ramp through all 64 codes
(75 ns) to get INL and DNL, and took 8 min 40 s at the typical corner. The
first DC sweep that replaced it took 3 min at the slow corner.

2. Cause
--------

The ramp simulated every unit cell, register and driver for 75 ns. In the
DC sweep, stepping the decoded inputs by whole codes made every point start
with gmin stepping.

3. Fix
------

The transient testbench plays nine codes in 14 ns and lumps the 71 cells
that only load the bias lines into two kit devices, and runs in about 90 s.
INL and DNL come from a DC sweep in which the decoded inputs move linearly
between integer codes, the code steps by a quarter and only the integer
points are used. It runs in 25 s to 80 s. Note that ngspice accepted
``limit()`` in a behavioural source without an error and returned 0, so the
clamps are written with ``min`` and ``max``.
