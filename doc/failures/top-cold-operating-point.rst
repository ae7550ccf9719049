Power bench without an operating point at cold
==============================================

1. Symptom
----------

After the decoded-bit register of sub-DAC B and the full hold gate of the
register were added, the power bench at cold (``signoff sim
signoff/apasync.toml power --corner cold``) found no operating point.
Dynamic gmin stepping, true gmin stepping and source stepping failed, with
singular matrices reported at the internal node of the bias's ``rppd``
resistor and at a register buffer, and the bench stopped without a figure.

2. Cause
--------

Not traced to one device. The whole circuit holds about 60 latches with no
defined state at DC. On the failing deck, node sets on every sub-DAC
register output, a gmin of 1e-10 and 500 Newton iterations (itl1) each
still failed. Sparse in place of KLU with both of the last two converged,
as did the shunt below. Earlier, with 3 um slave passes in the new
register, the same failure was cured by 4 um passes.

3. Fix
------

The whole-circuit configuration sets rshunt to 1e8 ohm instead of 1e10.
The same deck then converged directly. The shunt draws 12 nA from a node at
1.2 V, under 0.0001 LSB.

4. Second occurrence
--------------------

With the dump line capacitors of ``top-ramp-kick-trace.rst`` and the
104 um CKA driver, the power bench at cold again found no operating point
in the clean-clone run of commit fd7d04f, while the step and ramp benches
at cold found theirs. The failing deck was run again outside sign-off
three ways. Sparse in place of KLU and a shunt of 1e7 ohm each converged at
the first dynamic gmin stepping, and 500 Newton iterations with 50 gmin
steps under KLU did not. The power deck now selects Sparse for itself
(``.option sparse``), which leaves the shunt and every other bench as they
were.
