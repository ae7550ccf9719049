=====================
apasync CPU time
=====================

1. Bench run times
==================

The figures below come from the clean-clone ``.ci/run`` of commit b2fea6a
on 2026-12-24, on the 8-core development machine, with nothing else but
one DRC and LVS run of a few seconds on it. Each is the wall time of one
ngspice run with one thread, from the first file of its run folder to the
last. Up to eight runs of CI shared the machine, so a figure is an upper
bound on the run's core-minutes. The table below lists them in minutes.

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
     - 1.0 to 1.1
     -
     -
     -
     - 30
     - 32
   * - step (static transfer and 28 ns)
     - 8.2
     - 7.0
     - 8.0
     - 8.2
     - 4
     - 31
   * - ramp (static transfer and 78 ns)
     - 17.5
     - 14.7
     - 16.0
     - 18.4
     - 4
     - 67
   * - power (41 ns)
     - 10.4
     - 9.4
     - 9.7
     - 10.8
     - 4
     - 40
   * - interleave (extracted ``apasync_mux`` alone, 11 ns)
     - 1.3 to 1.4
     - 1.1 to 1.2
     - 1.2 to 1.3
     - 1.4 to 1.5
     - 40
     - 52
   * - skew of ``signoff/apasync_mux.toml`` (the same deck)
     - 1.4 to 1.6
     - 1.1 to 1.3
     - 1.3 to 1.5
     - 1.7 to 1.9
     - 40
     - 59

The skew deck caps its time step at 5 ps. With a 2 ps cap it took about
2.6 minutes a run at slow (ten samples with ``signoff sim
signoff/apasync_mux.toml skew --corner slow`` on the same day), and the
skew of the ten samples differed by at most 0.057 ps between the two caps.

2. Whole run
============

The whole ``.ci/run`` took 46 minutes: 29 minutes for the spec group of
``signoff/apasync.toml``, 8 for its planted fault (one step run at
typical), and 8 for ``signoff/apasync_mux.toml``, whose skew group took
7.8 minutes. The ramp's four runs of 15 to 18 minutes set the longest
single path of the spec group. This is over the 35 minutes aimed at.
