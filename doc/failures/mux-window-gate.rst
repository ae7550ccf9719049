Synchronizing window instead of the CK high half period
=======================================================

1. Symptom
----------

To free the divider from the duty cycle of CK, a version closed the
synchronizing gates three inverters after the edge through a third series
device, and opened the masters right after that. At the typical corner CK
to the crossing grew from 184 ps to 205 ps, and at the cold corner the two
phases lost step with each other after the reset release.

2. Cause
--------

The third series device slows the falling gate node, which accounts for the
longer delay. The loss of step at the cold corner was not traced before the
version was dropped.

3. Fix
------

The version was dropped. The gates stay open for the high half of CK and
the masters open one inverter after the array clock falls, so the divider
setup depends on the low time of CK (about 85 ps of slack at 50 % duty at
the slow and cold corners).
