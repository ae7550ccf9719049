Synthetic skew phases built with twice the skew
===============================================

1. Symptom
----------

The first run of ``tests/test_meas_skew.py`` measured 3.0 ps on phases
meant to carry 1.5 ps of skew, in every known-skew test.

2. Cause
--------

The test helper made window A 500 ps plus twice the skew and window B 500 ps
minus twice the skew. Skew is half the difference of the two windows, so the
windows must differ from 500 ps by the skew itself. The measurement was
right and the stimulus was wrong.

3. Fix
------

The helper now builds windows of 500 ps plus and minus the skew, and the
tests pass with 0.01 ps of tolerance in both signs.
