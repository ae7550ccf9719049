=====================
apasync CPU time
=====================

1. Bench run times
==================

The figures below come from the clean-clone ``.ci/run`` of commit
4fc9ccf on 2026-12-24, on the 8-core development machine with nothing
else running. Each is the wall time of one ngspice run with one thread,
from the first file of its run folder to the last. Up to eight runs of CI
shared the machine, so a figure is an upper bound on the run's
core-minutes. The table below lists them in minutes.

.. list-table::
   :header-rows: 1

   * - Bench
     - typ
     - slow
     - cold
     - fast
     - Runs in ``signoff run``
     - Minutes in ``signoff run``
   * - static (analog path at DC, 30 samples)
     - 1.0 to 1.3
     -
     -
     -
     - 30
     - 34
   * - step (static transfer and 24.5 ns after the launch)
     - 8.2
     - 7.4
     - 8.3
     - 8.5
     - 4
     - 32
   * - ramp (static transfer and 70.5 ns after the launch)
     - 17.0
     - 14.3
     - 15.3
     - 18.0
     - 4
     - 65
   * - power (17.5 ns after the launch)
     - 6.1
     - 5.9
     - 6.1
     - 6.5
     - 4
     - 25
   * - interleave (extracted ``apasync_mux`` alone, 10 ns)
     - 1.2 to 1.5
     - 1.1 to 1.2
     - 1.2 to 1.5
     - 1.6 to 1.7
     - 40
     - 54
   * - skew of ``signoff/apasync_mux.toml`` (the same deck, KLU)
     - 1.2 to 1.3
     - 1.0 to 1.1
     - 1.0 to 1.1
     - 1.3 to 1.4
     - 40
     - 47
   * - planted circuit fault (static bench on the patched copy)
     - 0.9 to 1.1
     -
     -
     -
     - 30
     - 30

2. Whole run
============

The whole ``.ci/run`` took 40 minutes (46 minutes for commit b2fea6a):
29.4 minutes for the spec group of ``signoff/apasync.toml``, 4.0 for its
planted fault, 6.3 for the skew group of ``signoff/apasync_mux.toml``, and
under a minute for the tests, the stimulus check, the layout, DRC, LVS and
extraction.

signoff starts the runs of the spec group in the order of the rows of the
locked limits, eight at a time. The 40 interleave runs ended 7.1 minutes
in and the 30 static runs 11.4 minutes in, so the four ramp runs started
at 11.2 to 11.4 minutes and, at 14 to 18 minutes each, ended the group at
29.3 minutes. The group holds about 210 core-minutes, 26 minutes on eight
cores, so it cannot end much sooner without shorter runs. This is still
over the 35 minutes aimed at.

The clean-clone ``.ci/run`` of commit df375bd, which changed only these
documents, the README and the pending list after 4fc9ccf, took 49.7
minutes on the same machine, also alone on it: the spec group 36.9
minutes, the fault 5.2 and the skew group 7.2. Its figures (both
``values.csv`` files) were the same as those of 4fc9ccf, but every run took
20 % to 35 % longer (the ramp at fast 23.4 minutes against 18.0, the step
at typical 10.8 against 8.2). The cause was not found; the wall time of
the same work on this machine spans at least 40 to 50 minutes.

3. What was tried
=================

The runs were shortened on the benches, with the circuit unchanged:

- RSTN is released at 1.45 ns instead of 2.45 ns in every bench, and the
  first run of the whole-circuit benches that finds a CKA edge ends at
  6 ns instead of 6.5 ns. The skew deck runs to 10 ns instead of 11 ns.
  On the extracted block's 40 skew runs the worst sample of each corner
  stayed within 0.01 ps of the two-decimal figures of the run of b2fea6a.
- The power bench averages one repeat of the sequence instead of three
  (``doc/failures/top-power-window.rst``), which halved its runs.
- The ramp ends four samples after its last wrap instead of eight.
- ``signoff/apasync_mux.toml`` runs with KLU, which took 0.92 of Sparse's
  time on one skew run at typical with the same skew to 0.0001 ps.
- The planted circuit fault is aimed at the static bench (30 runs of
  about a minute on 8 cores) instead of the step bench (one run of about
  8 minutes alone), and took 4 minutes instead of 8.

These were tried and not kept:

- The static sweep visited the codes in a Gray order, so that one switch
  pair changes from point to point. Dynamic gmin stepping then ran at 41
  of 128 points instead of 86, but the sweep took 65 s against about 71 s,
  and itl2 of 10, 20, 30 or 200 in place of 50 was slower still.
- abstol 1e-10 and vntol 1e-5 on the step bench at typical saved about
  5 % of its time but moved the settling of one step from 126 ps to
  499 ps, so the tolerances stay as they are.
- reltol 1e-3 in the skew deck in place of 1e-4 saved about 15 % of each
  run and moved the worst skew by 0.02 ps.

The extracted ``apasync_mux`` holds 1624 devices, one for each drawn
finger, against 95 instances in its schematic. One skew run took 0.4
minutes on the schematic and 1.6 minutes extracted, and a step run at
typical took 5.6 minutes for its transient with the schematic against 7.9
minutes extracted. Wider fingers, fewer of them, are what would shorten
every whole-circuit run and the 80 skew runs further; they change the
drawn commutator and its neutralizing capacitors, and are not done.
