Systematic skew from the divider at slow
========================================

1. Symptom
----------

The nominal skew bench gave 0.42 ps at the slow corner with no mismatch.
Edge times taken from each clock edge showed that side A fell x 0.27 ps
earlier than side B, with the array clock equal within 0.06 ps.

2. Cause
--------

The master of EN_A is fed by a NAND and the master of EN_B by a NOR. The
NOR output fell through one 8 um device and settled 25 ps later than the
NAND output, 55 ps after the masters had opened, so EN_B rose later and
was 14 mV lower than EN_A at the edge, still rising.

3. Fix
------

The NOR pull-down is 20 um, the NAND pull-down stack 32 um and the keeper
inverter 32/16 um, so both master inputs settle about 40 ps before the
masters open at slow. The nominal skew at slow is now 0.03 ps.
