=====================
apasync CPU time
=====================

1. Bench run times
==================

The figures below come from the clean-clone ``.ci/run`` of commit e7b3dcc
on 2026-12-23, on the 8-core development machine. Each is the wall time of
one ngspice run with one thread, from the first file of its run folder to
the last. Up to eight runs of CI and two of another worker shared the
machine, so a figure is an upper bound on the run's core-minutes. The table
below lists them in minutes.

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
     - 1.2 to 1.9
     -
     -
     -
     - 30
     - 50
   * - step (static transfer and 28 ns)
     - 11.4
     - 9.3
     - 11.0
     - 11.9
     - 4
     - 44
   * - ramp (static transfer and 78 ns)
     - 22.3
     - 19.4
     - 20.6
     - 23.3
     - 4
     - 86
   * - power (41 ns)
     - 12.5
     - 11.8
     - 11.7
     - 12.6
     - 4
     - 49
   * - interleave (extracted ``apasync_mux`` alone, 8.5 ns)
     - 3.1 to 4.2
     - 3.1 to 3.6
     - 3.0 to 3.6
     - 3.0 to 3.4
     - 40
     - 137

The step and power runs overlapped the four ramps. Run alone with
``signoff sim`` on a less loaded machine the same day, a step took about
4 minutes at slow and a power run about 6.

2. Whole run
============

The whole ``.ci/run`` took about 70 minutes, with two runs of another
worker on the machine: 48 minutes for the spec group of
``signoff/apasync.toml``, 8 for its planted fault and the rest for
``signoff/apasync_mux.toml``.
The extracted skew bench carries the largest share, because it runs 40
times in ``signoff/apasync.toml`` (interleave) and 40 times more in
``signoff/apasync_mux.toml`` (skew), at about 3.3 minutes a run. The ramp's four runs of about 20
minutes set the longest single path.
