CK to crossing above its budget
===============================

1. Symptom
----------

CK to the phase crossing is 287 ps at the cold corner and 291 ps at the slow
corner (worst of 10 samples), against the budget of 150 ps. At typical it is
190 ps and at fast 134 ps.

2. Cause
--------

A fanout-of-four stage takes 79 ps at the cold corner. A nominal run at
cold of an earlier revision with the same trunk and last buffer spends 123 ps from the CK pin to the array clock in two trunk
inverters, 63 ps in the synchronizing gate, 81 ps in the last buffer until
the rising phase reaches 0.9 CVDD, and 11 ps until the falling phase meets
it. The trunk is needed because the bench driver gives edges of 163 ps into
200 fF at cold, and the last buffer drives 2.5 pF.

3. Fix
------

Not fixed in this cut. The delay is common to both phases, so it adds no
skew, and the word clocks are taken after the crossing, so the retiming of
the sub-DACs is referred to the crossing rather than to CK.
