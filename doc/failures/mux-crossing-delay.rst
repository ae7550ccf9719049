CK to crossing set by the released phase
========================================

1. Symptom
----------

After the phase overshoot was cured, CK to the crossing grew from 286 ps to
302 ps at the slow corner, against a budget of 150 ps.

2. Cause
--------

At the crossing the falling phase moves about three times faster than the
rising one, which is already close to the rail, so the crossing follows the
release of the falling phase. A stronger pull-down stack in the
synchronizing gate (10/13.5 um a slice) made the rising phase earlier but
only raised the crossing to 0.97 CVDD and saved 1 ps. A faster pull-up gate
stage raised the overshoot to 74 mV and put more load on the array clock,
and the crossing came 1 ps later.

3. Fix
------

The first trunk inverter is 48/24 um instead of 32/16 um, which saves
10 ps at slow. The larger reset flip-flops and their clock inverter later
added about 5 ps of load on the array clock, so CK to the crossing is now
297 ps at slow, 194 ps at typical and 135 ps at fast on the schematic, and
303 ps to 306 ps at slow on the extracted layout. The gap to the budget is
not closed. Clocking the reset flip-flops from the master clock instead of
the array clock would take that load off again and has not been tried. The delay is common to both phases and adds no skew, and the word
clocks are referred to the crossing.
