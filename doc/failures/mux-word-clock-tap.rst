Late word clocks
================

1. Symptom
----------

In ``benches/interleave.sp`` the word clocks rose 95 ps (CKA), 72 ps (CKD)
and 81 ps (CKB) after the crossing that dumps their sub-DAC at the typical
corner, and 111 ps at the slow corner, against 60 ps. With pin loads of
390 fF (CKA) and 210 fF (CKB) the CKA edge took 63 ps from 10 % to 90 % at
typical.

2. Cause
--------

A 12/6 um first stage on each phase drove two 48/24 um stages, a fan-out of
about eight, so most of the delay was spent before the pin drivers.

A tap on the synchronizing gate output was tried as well. Its edge takes
about 80 ps from 90 % to 10 % at typical, and three stages are needed for
the polarity, so the word clocks came 55 ps to 60 ps after the crossing
with the same edges. A single driver on that output put 150 fF on it, gave
edges of 63 ps to 70 ps at typical and moved the two crossings apart.

3. Fix
------

The tap stays on the phases, with two stages skewed towards the rising
edge, the only one that is timed: a first stage of 16/32 um that trips low
on the rising phase, and pin drivers with three times more pull-up than
pull-down, sized by pin load. A dummy driver on the CKB side gives both
first stages the same load. A stronger skew (8/40 um first stage) left the
opposite edge of CKA at 0.2 V when the next rising edge came at slow, and
was dropped.

With ``benches/skew.sp`` on the schematic the word clocks now rise 24 ps to
28 ps after the crossing at typical, 29 ps to 36 ps at slow and 21 ps to
25 ps at fast, with 10 % to 90 % edges of at most 56 ps at slow. The
extracted layout gives 39 ps to 45 ps at slow.
