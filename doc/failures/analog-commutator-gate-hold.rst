Commutator gates held by one bench driver
=========================================

1. Symptom
----------

In the first node testbench at the slow corner, every step took 233 ps to
245 ps to settle to 0.5 LSB, and the last part of each recovery had a time
constant of 52 ps to 84 ps against 25 ps from the node's admittance. The
node overshot its final level by about 1 mV between 250 ps and 300 ps and
came back over a nanosecond.

2. Cause
--------

PHA was held by a single bench driver (16 um of pull-up) fed through the
0.5 nH supply feed with no decoupling. The four commutator gates on PHA,
about 2.5 pF, coupled the node step onto it, so PHA dropped by 16 mV during
the switching, came back 2.6 mV high at 250 ps and decayed over hundreds of
picoseconds. At 25 mS of commutator gm, 2.6 mV is 0.5 LSB of current.

3. Fix
------

The testbench repeats the holding driver to the width of the last buffer
of ``apasync_mux`` (25 drivers, 400 um of pull-up on PHA, and 5 drivers,
40 um of pull-down on PHB) on a rail decoupled by 150 pF behind 1 ohm, as
the internal CVDD. PHA now moves by 6 mV and is back within 0.5 mV after
175 ps. With one and the same keep-alive source, a node returning to the
keep-alive current settled in 185 ps instead of 202 ps.
