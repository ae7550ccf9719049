Retiming path of sub-DAC A 1 ps over its budget at cold
=======================================================

1. Symptom
----------

In the clean-clone run of commit b2fea6a the step bench put the switch
gates of the dumped sub-DAC A 251.0 ps after the crossing at cold, against
the plan's 250 ps (word clock 52.7 ps, register 99.8 ps, driver 99.3 ps).
Sub-DAC B took 236.0 ps, and slow gave 246.6 ps and 231.0 ps.

2. Cause
--------

CKA carries 540 fF of 32 registers against 210 fF on CKB, and its edge
was 71 ps at cold against 59 ps for CKB, in the interleave bench's first
sample. The slower edge costs A 4.6 ps in the word clock and 8.9 ps in
the register against B.

3. Attempt
----------

The CKA driver's pull-up was widened from 96 um to 128 um, and the dummy
on the CKB side from 64 um to 96 um so both first stages keep equal loads.
At slow the step bench then put A at 235.8 ps and B at 237.7 ps, but at
cold the whole circuit found no operating point (dynamic and true gmin
stepping and source stepping failed, as in
``top-cold-operating-point.rst``), so the change was taken back. The path
stays 1 ps over at cold.
