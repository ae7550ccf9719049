Settling reference taken at a fixed time offset
===============================================

1. Symptom
----------

The settled value was first sampled in the 4th to 7th windows at the same
time offset from each opening crossing. On the synthetic step record of
``tests/test_meas_settle.py`` (window A 501.5 ps, window B 498.5 ps,
glitches tied to every crossing, tau of 40 ps), the 0 to 63 step opening a
window A reported 501.5 ps, that is a window that never settles. The 63 to 0
step opening a window B gave 193.45 ps, which is the expected
tau * ln(126).

2. Cause
--------

A window A is 3 ps longer than the B windows among the reference windows.
The last 3 ps of the reference were therefore taken from the next window,
where the opening ring and the bump that leads each crossing sit, and the
error there is far beyond 0.5 LSB.

3. Fix
------

The reference is sampled at the same fraction of each window, so both window
edges line up whatever the skew. Both steps of the same record now give
193.45 ps. The misalignment left inside the window is the skew fraction of
the offset (0.3 % at 1.5 ps of skew).
