=====================
apasync CPU time
=====================

1. Bench run times
==================

Each bench was timed once with ``signoff sim`` on the 8-core development
machine of 2026-12-22, with up to six other ngspice runs sharing it. The
time is the wall time of one ngspice run, from its deck to its log, with one
thread. The step and power figures at typical, slow, cold and fast come from
the configuration of this commit; the static and interleave figures from one
sample each. The table below lists them in core-minutes.

.. list-table::
   :header-rows: 1

   * - Bench
     - typ
     - slow
     - cold
     - fast
     - Runs in ``signoff run``
     - Core-minutes in ``signoff run``
   * - static (two sweeps of 631 points)
     - 1.9 to 7.3
     -
     -
     -
     - 30
     - about 200
   * - step (four operating points, 28 ns)
     - 6.3
     - 5.5
     - 6.0
     - 6.2
     - 4
     - 24
   * - ramp (two sweeps, 78 ns)
     - 21
     - not timed
     - not timed
     - not timed
     - 4
     - about 90
   * - power (41 ns)
     - 5.4
     -
     -
     -
     - 1
     - 5
   * - interleave (``apasync_mux`` alone, 8.5 ns)
     - 0.35
     - 0.35
     - 0.35
     - 0.35
     - 40
     - 14

The static sweep took 1.9 minutes without mismatch and alone on the
machine. With mismatch, in ``signoff run`` beside seven other runs, one
sample took 7.3 minutes, because many sweep points fall back to gmin
stepping; most samples ran past 20 minutes and one fell back to a transient
operating point. Each static sample is therefore stopped after 10 minutes
and the linearity rows stand in ``signoff/pending``. The whole
``signoff run`` is planned at about 80 minutes on 8 cores, over the 30
minutes aimed at.

The plan capped every run at 10 minutes. The ramp misses that cap: its
78 ns transient of the whole circuit took 21 minutes at typical, and it
carries ``minutes = 45`` in the configuration. The circuit holds about 1,400
PSP transistors, and one Newton iteration costs about 16 ms, so a
nanosecond with 2 GHz clock edges costs about 14 s. The ramp cannot be
shortened below 126 samples without leaving codes unplayed on one sub-DAC.

2. Settings that set the time
=============================

The transients run at reltol 1e-3 and trtol 40 with a 20 ps print step.
At reltol 1e-4 and a 5 ps step the step bench took about 10 minutes, with
the full scale within 0.01 %. The static sweeps step the code in tenths at
reltol 1e-4, since whole-code steps fell back to gmin stepping at every
point.
