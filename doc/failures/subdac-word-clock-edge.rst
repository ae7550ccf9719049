Word clocks of the sub-DAC testbench
====================================

1. Symptom
----------

The testbench drove CKI and CKR straight from pin drivers, which gave CKR a
slow edge into the ten retiming registers. A first stand-in of one inverter
of 48/24 um for each word clock then gave CKI an edge of 126 ps (10 to 90 %)
at the slow corner, into six registers and 316 fF of pin and wire load.

2. Cause
--------

On the chip CKI carries 22 registers and about 60 fF of wire, some 430 fF,
twice the load of CKR, so one stage sized for CKR is too weak for it.

3. Fix
------

CKI comes from one inverter of 96/48 um and CKR from one of 48/24 um, each
fed by a pin driver. At slow the edges are 95 ps and 78 ps, at fast 45 ps
and 40 ps. Because the CKI stage carries twice the load, CKR follows CKI by
458 ps at the pins at slow instead of 500 ps, and the testbench prints the
setup slack against that spacing. The setup probes take a copy of the CKR
stand-in with the same load.
