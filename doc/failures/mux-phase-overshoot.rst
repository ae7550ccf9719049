Phase overshoot above CVDD
==========================

1. Symptom
----------

At the typical corner the falling phase rose to 1.30 V, 114 mV above the
block rail, in the first 40 ps after the edge, and in the whole-circuit
step bench at fast both phases reached 1.39 V on a 1.32 V supply. The rail
behind the damping resistor stayed within 10 mV, so the rail does not ring.

2. Cause
--------

Two mechanisms add. Runs at typical with parts of the circuit replaced
showed the share of each:

* The synchronizing gate raised x in about 60 ps through 160 um of pull-up,
  so the 400 um pull-up of the last buffer turned off fast and dumped its
  channel charge into the phase, which the weak pull-down could not take.
  With the commutator replaced by 2.4 pF to ground the phase still
  overshot by 45 mV.
* The rising phase couples through the overlap of its commutator gates
  into the sub-DAC nodes, and the nodes follow the highest commutator gate.
  The released phase sits on a saturated pull-down, so it follows the
  nodes, and the gate-source capacitance of its own commutators is
  bootstrapped. With 200 pF on every node the overshoot fell from 114 mV
  to 67 mV.

The overshoot also held the crossing up. Damping it with cross capacitors
or a stronger pull-down alone took the crossing below 0.88 CVDD.

3. Fix
------

The release is now slow. The pull-up of the synchronizing gate is 80 um in
32 instances, so x rises in about 90 ps and the last buffer lets its phase
go gradually. The restoring NAND pull-up of the pull-up gate was enlarged
at the same time (see ``mux-pullup-gate-restore.rst``). The pull-down of
the last buffer is 48 um, set for a crossing of 0.94 CVDD at fast.

``benches/skew.sp`` now prints ``phase_over_mv``. On the schematic it is
64 mV at typical, 60 mV at slow, 85 mV at cold and 63 mV at fast, and on the
extracted layout 67 mV to 69 mV at slow. The remaining part comes from
the commutator coupling, which belongs to the make-before-break overlap
itself. In the whole-circuit step bench at fast the phases reach 1.36 V.
