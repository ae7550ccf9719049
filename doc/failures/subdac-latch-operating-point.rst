Latches left between levels by the operating point
==================================================

1. Symptom
----------

At the cold corner the sub-DAC testbench read a full scale of 8.12 mA, while
the DC transfer of the same circuit gave 7.98 mA.

2. Cause
--------

The operating point that starts the transient had left every retiming
register with Q and QB both near 0.61 V. When the first clock resolved
them, the switches moved and threw charge on the bias lines. VBN rose by
1 mV and VBC by 6 mV, and with the gate load of 142 cells and the
decoupling these lines take hundreds of nanoseconds to recover, so the
whole run was biased 1.6 % high.

3. Fix
------

The testbench sets every register output to the levels of code 0 with
``.ic``, which holds them during the operating point and releases them at
the start. It prints the start error against code 0 and the drift of VBN
over the run, now below 0.001 LSB and 0.05 mV at every corner. A
``.nodeset`` on the same nodes did not help, because the solver returned to
the metastable point once the nodeset was released.
