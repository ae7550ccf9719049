Whole-circuit records too coarse for the settling figure
=======================================================

1. Symptom
----------

The step bench printed settling of 471.5 ps at cold and 501.5 ps at fast,
the length of the window, while the same circuit settled in 155 ps to
160 ps at cold when its step deck was run with a 2 ps cap on the time step.

2. Cause
--------

The step deck ran at reltol 1e-3 and trtol 40 with up to 20 ps between
points (``tran 20p``). Read back from its own record, the bench's 500 ps CK
measured 497.55 ps to 502.01 ps a period at cold and 497.47 ps to
502.14 ps at fast. The settled reference aligns each window on phase
crossings interpolated from the same record, so the commutation glitch of
a settled window sat up to 2.5 ps away from the glitch it was compared
with. A glitch that steep reads as about 1 LSB in the last 40 ps of the
window. The solution itself carries the error, not only the linear
interpolation between points: a cubic through four points moved the CK
spread of the 3 ps records by less than 0.02 ps.

3. Fix
------

Every whole-circuit bench now prints ``record_spread_ps``, the spread of
the periods of the bench's own CK read from its record after the divider
has started (``apasync_meas/precision.py``). The CK is driven from an ideal
periodic source through a bench driver on an ideal supply, so any spread
is the record's. The step and skew rows of the project hold it to 0.2 ps
(``step_record``, ``interleave_record``, ``skew_record``).

The step deck was run outside sign-off with the extracted ``apasync_mux``
at three caps, with the figures below.

+-----------+--------------+--------------+--------------+--------------+
| Cap       | typ          | slow         | cold         | fast         |
+===========+==============+==============+==============+==============+
| 3 ps      | 0.047 ps,    | 0.292 ps,    | 0.150 ps,    | 0.147 ps,    |
|           | 130.9 ps     | 169.9 ps     | 160.5 ps     | 114.8 ps     |
+-----------+--------------+--------------+--------------+--------------+
| 2.5 ps    |              | 0.167 ps,    | 0.127 ps,    |              |
|           |              | 169.9 ps     | 160.5 ps     |              |
+-----------+--------------+--------------+--------------+--------------+
| 2 ps      |              | 0.121 ps,    |              | stopped      |
|           |              | 169.9 ps     |              | after 25 min |
+-----------+--------------+--------------+--------------+--------------+

Each cell gives the CK spread and the slowest step. The settling agrees
within 0.1 ps from 3 ps down, so the glitch is resolved, but only 2.5 ps
or finer holds the CK within 0.2 ps at slow. The step deck is capped at
2.5 ps. Its transient took about 15 CPU minutes at 3 ps and 18 at 2.5 ps,
where the whole bench took 7.4 to 8.5 minutes at 20 ps in the clean-clone
run of commit 4fc9ccf.

The skew deck (reltol 1e-4, 5 ps cap) read its CK within 0.004 ps to
0.035 ps on two samples each at slow and cold, so it stays as it is. The
ramp and power benches print their spread too, but judge amplitudes at the
sample centres, not times. In the third design review the ramp at typical
read 0.658 LSB with a 5 ps cap against 0.682 LSB from its 20 ps record.

The earlier settling attempts (``top-settling-attempts.rst``) and the
retiming figures of ``mux-cka-cold-budget.rst`` were judged on the 20 ps
records.
