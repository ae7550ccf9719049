CVDD ringing against the supply feed
====================================

1. Symptom
----------

With 25 pF of MOS decoupling on CVDD and the bench feed of 0.5 ohm and
0.5 nH, CVDD swung between 1.13 V and 1.26 V at the typical corner, and the
commutation windows of the nominal circuit wandered between 494 ps and
510 ps, which reads as several picoseconds of skew with no mismatch at all.

2. Cause
--------

The feed and the decoupling resonate near 1.4 GHz with a Q of about 9, so
the disturbance from the start of the divider decays over several
nanoseconds, and each CK edge meets a different supply level.

3. Fix
------

The block rail now sits behind a 1 ohm kit resistor with 200 pF of MOS
capacitors on the inner side, which brings the Q of the feed near 1. The nominal windows are 500.0 ps within 0.1 ps at typical, and the
rail dips by about 20 mV on each edge, static drop included.
