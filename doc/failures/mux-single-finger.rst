Wide devices drawn as one finger
================================

1. Symptom
----------

An inverter of 32 um and 16 um driving one of 128 um and 64 um took 129 ps
for its rising output at the typical corner, where a fanout-of-four stage of
small devices took 45 ps to 50 ps.

2. Cause
--------

The kit's MOS model is specified for fingers up to 10 um, and a single
finger also carries about twice the drain junction area and perimeter of a
folded device of the same width.

3. Fix
------

Every device wider than about 4 um is drawn with fingers of 2.5 um to 5 um.
The same stage then takes 56 ps. The bench driver of
``benches/common/stimulus.sp`` still uses single fingers of 16 um and 8 um.
