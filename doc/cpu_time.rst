=====================
apasync CPU time
=====================

1. Bench run times
==================

The figures below come from ``signoff run signoff/apasync.toml -j 8`` on
commit 18fb2db on 2026-12-25, alone on the 8-core development machine,
and from ``signoff run signoff/apasync_mux.toml -j 4`` on the same
drawing, which shared the machine with four power runs. Each is the wall
time of one ngspice run with one thread, from the first file of its run
folder to the last. Up to eight runs shared the machine, so a figure is an
upper bound on the run's core-minutes. The table below lists them in
minutes.

.. list-table::
   :header-rows: 1

   * - Bench
     - typ
     - slow
     - cold
     - fast
     - Runs in ``signoff run``
     - Core-minutes
   * - static (analog path at DC, 30 samples)
     - 1.0 to 1.2
     -
     -
     -
     - 30
     - 32
   * - step (static transfer and 25.5 ns after the first D change, 2.5 ps cap)
     - 18.5
     - 19.4
     - 19.7
     - 19.0
     - 4
     - 77
   * - ramp (static transfer and 71.5 ns after the first D change)
     - 21.5
     - 17.9
     - 19.0
     - 22.9
     - 4
     - 81
   * - power (18.5 ns after the first D change, Sparse)
     - 7.9
     - 7.2
     - 7.9
     - 8.8
     - 4
     - 32
   * - interleave (extracted ``apasync_mux`` alone, 10 ns)
     - 1.5 to 1.7
     - 1.4 to 1.5
     - 1.4
     - 1.7 to 1.8
     - 40
     - 61
   * - skew of ``signoff/apasync_mux.toml`` (the same deck, KLU)
     - 1.5 to 1.7
     - 1.4 to 1.5
     - 1.4 to 1.7
     - 1.8 to 2.1
     - 40
     - 66
   * - planted circuit fault (static bench on the patched copy)
     - 4.2 in all
     -
     -
     -
     - 30
     - about 32

2. Whole run
============

``signoff run signoff/apasync.toml -j 8`` took 43.9 minutes, about 39.6
for the spec group and 4.3 for its planted fault, and
``signoff/apasync_mux.toml`` took 17.1 minutes on four cores. The whole
clean-clone ``.ci/run`` took 94 minutes and, run again, 84 minutes on
commit e038ce9, and 84 minutes on commit 798ff4b, far over the 30 minutes
aimed at. On 798ff4b the spec group of ``signoff/apasync.toml`` took 62.1
minutes and that of ``signoff/apasync_mux.toml`` 12.3 minutes.

The clean-clone ``.ci/run`` of commit c81e60b ran on a machine about half
as fast: its spec group took 73.8 minutes, the step runs 37 to 39 minutes
and the power runs 14 to 17. Every ramp run passed sign-off's 30-minute
time-out and gave no value, so ``signoff/apasync.toml`` sets
``patience = 2``, which doubles every time-out. That run was stopped in
``signoff/apasync_mux.toml``.

signoff starts the runs of the spec group in the order of the rows of the
locked limits, eight at a time. The 40 interleave runs and the 30 static
runs end about 11 minutes in, so the four step and four ramp runs
start then and hold all eight cores for 18 to 23 minutes, and the four
power runs start only when the first of them ends. The group holds about
285 core-minutes, 36 minutes on eight cores, so it cannot end much sooner
without shorter runs.

The step deck's 2.5 ps cap, which the record precision needs
(``failures/top-record-precision.rst``), costs about 11 core-minutes a
corner over the 20 ps cap it replaced (7.4 to 8.5 minutes in the
clean-clone run of commit 4fc9ccf), 44 in all. Every whole-circuit run
and every skew run also carries the extracted ``apasync_mux``, which holds
1,623 devices, one for each drawn finger, against 95 instances in its
schematic, 160 of them fingers of the 10 um MOS decoupling of CVDD. One
skew run took 0.4 minutes on the schematic and 1.6 minutes extracted.
Fewer, wider fingers and MIM decoupling in the block's next drawing are
what would shorten every run; they change the drawn commutator, its
neutralizing capacitors and the CVDD decoupling, and are not done.

The clean-clone run of commit fd7d04f, one change before 83ff20e, stopped after
its spec group of 39.0 minutes, because the power bench at cold found no
operating point (``failures/top-cold-operating-point.rst``).

3. What was tried
=================

The step deck was run outside sign-off at caps of 3 ps, 2.5 ps and 2 ps
(``failures/top-record-precision.rst``). Its transient took about 15 CPU
minutes at 3 ps, 18 at 2.5 ps and 21 at 2 ps at slow, and at fast the 2 ps
run was stopped after 25 minutes. Only 2.5 ps or finer held the CK within
0.2 ps at slow. Reading the crossings through a cubic on four points in
place of a straight line moved the spread of the 3 ps records by less than
0.02 ps, so the spread is in the solution, not in the interpolation.

Earlier, the runs were shortened on the benches, with the circuit unchanged:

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

The extracted ``apasync_mux`` holds 1,623 devices, one for each drawn
finger, against 95 instances in its schematic. One skew run took 0.4
minutes on the schematic and 1.6 minutes extracted, and a step run at
typical took 5.6 minutes for its transient with the schematic against 7.9
minutes extracted. Wider fingers, fewer of them, are what would shorten
every whole-circuit run and the 80 skew runs further; they change the
drawn commutator and its neutralizing capacitors, and are not done.
