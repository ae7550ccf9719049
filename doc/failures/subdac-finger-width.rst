Reference scaled by total width
===============================

1. Symptom
----------

The first bias reference copied the unit cell with its source and cascode
widths scaled by 100/127 (126 um against 160 um), each drawn with fingers
wider than 10 um. At the typical corner the unit cell then carried 124.7 uA
instead of 127 uA, 1.8 % low, in a DC check of the bias and one cell run
with ``signoff sim`` on 2026-12-22.

2. Cause
--------

The kit's MOS model is specified for finger widths up to 10 um, and even
inside that range its drain current is not proportional to finger width.
Two devices of 10 um and 9 um at equal bias differ by 16 % in current, not
by 11 %.

3. Fix
------

The reference repeats the unit's fingers exactly. The unit source has 33
fingers of 4.85 um and the reference source 26, the unit cascode 14 fingers
of 3 um and the reference cascode 11. The unit then carries 126.9 uA for
100 uA in, and the full scale of the DC transfer reads 8.03 mA at the
typical corner.
