Static sweeps with mismatch
===========================

1. Symptom
----------

The whole-circuit static sweep of 631 points took 1.9 minutes without
mismatch. In ``signoff run``, with a mismatch draw for every device, most
sweep points fell back to dynamic gmin stepping. One sample of 30 finished
in 7.3 minutes, most ran past 20 minutes, and one abandoned the DC solution
for a transient operating point.

2. Cause
--------

Every register and decoder of the whole circuit sat in the DC solution, each
latch held through 10 ohm. With mismatch the latches' two stable states lie
close to each other at many points, and the Newton iteration wandered
between them. The latches set only rail levels at DC, so they cannot move a
static figure.

3. Fix
------

The static bench (``benches/static.sp``) takes the transfer on the analog
path alone: bias, both arrays of cells, switch pairs and drivers, the
keep-alive cells, the commutator held by bench drivers, and the loads. Each
switch driver's input is set by a bench CMOS driver at DC. A sample with
mismatch finishes in about 70 s at typical, and the 30 samples judge INL,
DNL and the full-scale match. The step and ramp benches take their static
transfer from the same analog path in their own deck.
