Word clocks high for 80 % of the period
=======================================

1. Symptom
----------

At the slow corner the step bench (``signoff sim signoff/apasync.toml step
--corner slow``, extracted ``apasync_mux``) took 293 ps from CKB to the
output of sub-DAC B's retiming register and 139 ps from CKA in sub-DAC A.
B's switch gates moved 444 ps after the crossing that dumps it, and B's
nodes were still 7 LSB from their settled level when it was connected
(A's 17 LSB). At cold B's gates moved 539 ps after the crossing, after B's
own connection, and the power bench read 20 LSB against the 0.9 GHz
sequence.

2. Cause
--------

A register's master is open only while its clock is low
(``subdac-register-master-window.rst``). Both stages of the word clock
buffer were skewed towards the rising edge, and the first stage tripped
low on a phase that falls slowly by design, so CKA and CKB fell late. In
the skew bench at slow (schematic, 540 fF on CKA) each word clock stayed
low for only 220 ps of the 1 ns period.

3. Fix
------

The first stages (xwa, xwb) are balanced at 32/32 um and the pull-downs of
the pin drivers are doubled (xwca 96/64 um, xwcb 48/32 um, the dummy
64/36 um). In the skew bench at slow the word clocks are then low for
312 ps and 308 ps, and CKA rises 54 ps after its crossing instead of 43 ps.
The step bench at slow then measured 100 ps and 90 ps through the
registers, 247 ps and 232 ps from the crossing to the switch gates, and
1.0 LSB and 1.6 LSB on the nodes at connection. At cold the figures were
252 ps and 235 ps, and 3.4 LSB and 2.3 LSB.
