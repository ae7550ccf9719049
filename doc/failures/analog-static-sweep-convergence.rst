Gmin stepping in the analog-path static sweep
=============================================

1. Symptom
----------

The static sweep of the analog path alone, every whole code on both
phases, took 3.4 minutes a sample at typical with mismatch, and one
sample took over 7 minutes. About 100 of the 128 points fell back to
dynamic gmin stepping, and 8239 Newton iterations were spent on the first
16 codes. The sweep without mismatch behaved the same.

2. Cause
--------

Each code change flips several bench drivers and interlocked switch
drivers at once, and Newton from the previous code then fails. It is a
limit cycle rather than slow convergence, since 3000 iterations a point did
not help. A single switch flipped in isolation converged, and the failures
need both the bench drivers and other conducting cells on the node. Each
failing point first ran up to 200 iterations of its own, then the full
operating-point procedure with 500 direct iterations, before gmin stepping
found the solution.

3. Fix
------

The sweep sets ``noopiter`` and ``itl2=50``, so a failing point gives up
early and goes straight to gmin stepping. The solutions agree with the
earlier sweep to 1e-7 LSB and the first 16 codes took 2263 iterations.
Over 30 mismatch samples at typical a sample took 76 s (median), 56 s at
best and 291 s at worst, and about 119 of its 128 points still went
through gmin stepping. Because a point that fails gmin and source stepping
can still end in a transient operating point, the post script rejects any
run whose log mentions one.
