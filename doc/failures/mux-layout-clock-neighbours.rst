Array clock coupled to one enable more than the other
=====================================================

1. Symptom
----------

With the divider lines shortened, the extracted netlist still gave 0.61 ps
of skew at the slow corner with no mismatch. Edge times taken from each CK
edge showed the trunk input stage equal within 0.01 ps on both edges, and the
array clock 0.29 ps later on the edges where EN_B was high.

2. Cause
--------

The array clock line ran at y = 109.5 um with EN_A 1 um above it and EN_B
2 um above it. The enable that is high moves a little at each edge, through
the gate of its pull-down stack, so the clock line saw a larger coupled load
on the edges of one phase.

3. Fix
------

The array clock line now runs between the two enable lines, 1 um from each,
and the skew at slow without mismatch fell to 0.07 ps on the extracted
netlist.
