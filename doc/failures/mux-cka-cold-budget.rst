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

3. First attempt
----------------

The CKA driver's pull-up was widened from 96 um to 128 um, and the dummy
on the CKB side from 64 um to 96 um so both first stages keep equal loads.
At slow the step bench then put A at 235.8 ps and B at 237.7 ps, but at
cold the whole circuit found no operating point (dynamic and true gmin
stepping and source stepping failed, as in
``top-cold-operating-point.rst``), so the change was taken back. The path
stays 1 ps over at cold.

4. Second and third attempts
----------------------------

The CKA driver's pull-up was widened to 112 um and then to 104 um, each
time with the dummy on the CKB side widened by as much, so it still equals
the CKA and CKD drivers less the CKB driver. Both drawings were DRC- and
LVS-clean. With 112 um the step, ramp and power benches found their
operating points at every corner, and with 104 um the step bench did. ``signoff sim signoff/apasync.toml step`` gave the figures
below, against the clean-clone run of commit 4fc9ccf with 96 um.

+------------------------------------+----------+----------+----------+
| Figure                             | 96 um    | 104 um   | 112 um   |
+====================================+==========+==========+==========+
| A, crossing to switch gates, slow  | 246.9 ps | 242.4 ps | 239.3 ps |
+------------------------------------+----------+----------+----------+
| A, crossing to switch gates, cold  | 251.1 ps | 246.6 ps | 244.1 ps |
+------------------------------------+----------+----------+----------+
| A, register, slow                  | 100.0 ps | 97.7 ps  | 95.8 ps  |
+------------------------------------+----------+----------+----------+
| settling, typical                  | 126.0 ps | 500.8 ps | 499.0 ps |
+------------------------------------+----------+----------+----------+
| settling, cold                     | 471.5 ps | 472.7 ps | 474.5 ps |
+------------------------------------+----------+----------+----------+

Both met the 250 ps, but at typical the step down on sub-DAC B no longer
settled. In that window sub-DAC A, dumped, changes from 63 to 0 as well,
and connects at the window's end. The output at that crossing, read
against the settled windows at the same point, was off by about 0.46 LSB
with 96 um and by about 0.88 LSB with 112 um, over the 0.5 LSB bound, so
the whole window counts as unsettled. The earlier CKA edge moved A's
switch gates earlier (347 ps before its connection at typical against
343 ps); how that moves A's node at the crossing was not traced further.
The typical settling of 126 ps thus rests on about 0.04 LSB at the end of
that one window, the same node recovery that sets the settling at cold
and fast (``top-settling-attempts.rst``). Both changes were taken back:
the settling row binds, the 250 ps is the plan's split, and the path
stays 1 ps over at cold until the node recovery is mended.

5. Record
---------

The figures above were read from step records capped at 20 ps, whose CK
read up to 2.5 ps off its period (``top-record-precision.rst``). The
typical settling of 499 ps to 501 ps with the wider drivers was judged on
such records, whose glitch misalignment reads as about 1 LSB at a window's
end. With the 96 um driver the 3 ps and 2.5 ps records gave A 251.6 ps at
cold.

6. Fourth attempt
-----------------

The 104 um driver of the second attempt was run again on step records
capped at 2.5 ps, first alone and then with the dump line capacitors of
``top-ramp-kick-trace.rst``. With both, A's switch gates moved 242.8 ps
after the crossing at slow and 247.7 ps at cold, within 250 ps, and the
steps settled in 121.2 ps, 161.5 ps, 151.4 ps and 100.8 ps at typical,
slow, cold and fast. The typical settling that the second attempt seemed
to break was the coarse record's misaligned glitch. The ordering margin at
fast is 103.1 ps. The 104 um driver is kept. The register stage still
takes 97.0 ps at slow and cold against its 90 ps share.

