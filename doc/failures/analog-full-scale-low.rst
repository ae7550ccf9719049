Full scale at the low edge of its range
=======================================

1. Symptom
----------

The step bench (``signoff sim signoff/apasync.toml step``, extracted
``apasync_mux``) read a full scale of 7.851 mA at typical, 7.835 mA at
slow, 7.934 mA at cold and 7.884 mA at fast, against 7.84 mA to 8.16 mA.
Slow missed the row by 5 uA.

2. Cause
--------

The reference takes 26 of the unit cell's 33 source fingers, which gives
126.9 uA per unit for 100 uA in and a nominal full scale of 7.995 mA. The
step bench reads the full scale from the settled output swing over the
measured load, and that reads 0.8 % to 2.1 % lower, so every corner sat in
the lower half of the range.

3. Fix
------

The reference source's fingers are 1.5 % narrower (124.2 um in 26 fingers
in place of 126.06 um), which raises every unit by about 1.5 %.
The step bench then read 7.878 mA at slow and 7.980 mA at cold, a smaller
rise than the width, because the drain current is not linear in finger
width.

4. Second trim
--------------

With the neutralizing capacitors of ``mux-finger-metal-kick.rst`` drawn
the step bench read 7.832 mA at slow, 8 uA under the row, and 7.999 mA at
typical, 7.942 mA at cold and 8.032 mA at fast. The settled window
centres at slow still hold a little of each commutation's tail, which the
capacitors now carry to both outputs. The reference source's fingers are
2 % narrower (123.5 um in 26 fingers), and the step bench then read
7.881 mA at slow.
