Enables arriving at the clock edge
==================================

1. Symptom
----------

With input gates, master latches and enable inverters in the divider, the
enables of the synchronizing gates reached their level only at the rising
edge of the array clock at the cold corner, and the nominal circuit showed
0.65 ps of systematic skew (windows of 500.65 ps and 499.35 ps). An earlier
version with smaller input gates locked with both enables high.

2. Cause
--------

The masters open on the falling edge of CK, so the master and the enable
drive must settle within the low half period, about 250 ps, while each
stage costs 60 ps to 80 ps at the cold corner. An enable that is still
moving at the edge sets the drive of the synchronizing gate, and the two
enables, fed from a NAND and a NOR, did not move alike.

3. Fix
------

The masters drive the enable lines directly. With the NOR pull-up still at
16 um the skew at cold grew to 1.9 ps, and with the NOR pull-up at 40 um and
the NAND at 20 um it fell to 0.05 ps. In the final netlist the nominal bench
gives 0.14 ps at the cold corner and 0.36 ps at the slow corner with about
85 ps of setup; at the slow corner the enable is still rising at the edge.
