Node testbench and step bench disagree on the cell stack
========================================================

1. Symptom
----------

The node testbench (``signoff sim benches/blocks.toml node``) gave the
unit cascode 0.049 V at slow and 0.034 V at cold as its least drain-source
voltage at full scale with the keep-alive current, against the 0.10 V
budget. A node stepping to full scale settled in 581 ps at slow and 470 ps
at cold, with time constants of 173 ps and 108 ps. The step bench of the
whole circuit gave the same cascode 0.130 V at slow and 0.111 V at cold.

2. Cause
--------

The held commutator phases were not the cause. The whole circuit's phases
settle 13 mV to 22 mV under DVDD, and the full-scale node there sits within
3 mV of the node testbench's DC level. Each commutation takes another
10 mV to 12 mV off the node for about 200 ps, which only the step bench
shows.

The node testbench fed both inputs of every switch driver from pin drivers
that switched together. The driver relies on the retiming register's
falling output leading its rising one, so the switch gates crossed near
0.4 V at slow instead of 0.92 V, both switches of a segment were nearly off
for about 90 ps, and the common source fell by 0.09 V. The unit source
drains were pulled down by 9 mV and then recovered through the saturated
sources, which set the long settling. The step bench's probes and figures
are correct, and its record has points every 3 ps.

The full-scale levels of both testbenches are compared below. The least
values are taken over each run, the whole circuit's after 3 ns, and the
settled values are the DC level of the node testbench and the median of
the step record.

.. list-table::
   :header-rows: 1

   * - Level (V)
     - Node, old, DC
     - Node, old, least
     - Step, settled
     - Step, least
     - Node, new, least
   * - Node at slow
     - 0.340
     - 0.324
     - 0.343
     - 0.331
     - 0.337
   * - Switch common source at slow
     - 0.300
     - 0.207
     - 0.303
     - 0.290
     - 0.289
   * - Unit source VDS at slow
     - 0.161
     - 0.152
     - 0.159
     - 0.158
     - 0.161
   * - Cascode VDS at slow
     - 0.139
     - 0.049
     - 0.144
     - 0.130
     - 0.127
   * - Node at cold
     - 0.311
     - 0.291
     - 0.313
     - 0.301
     - 0.306
   * - Switch common source at cold
     - 0.275
     - 0.182
     - 0.277
     - 0.264
     - 0.263
   * - Unit source VDS at cold
     - 0.153
     - 0.140
     - 0.151
     - 0.150
     - 0.153
   * - Cascode VDS at cold
     - 0.122
     - 0.034
     - 0.126
     - 0.111
     - 0.109

3. Fix
------

The node testbench now takes each switch input from an ``apasync_register``
clocked by a stand-in word clock, as the sub-DAC testbench does. The
registers, their clock stage and the code source run from the source side
of the DVDD feed, because their edges on DVDD moved the node current by up
to 0.4 LSB at fast between the steps. Nodesets hold the registers at code 0
for the DC and AC analyses. The edges between the steps sit 0.5 ps off the
1 ps output grid, because on the grid the cold transient stopped on a
timestep failure. The gates now cross at 0.92 V at slow and 0.95 V at
cold, against 0.92 V and 0.96 V in the step bench, after a register lead
of 53 ps and 59 ps.

The corrected testbench settles the full-scale steps in 147 ps to 158 ps at
slow and 147 ps to 160 ps at cold, with time constants of 23 ps to 30 ps.
It also prints each device's VDS less the VDSAT (``vdss``) of the kit's
PSP model, at DC and as the least value over the run.

4. Stack margins
----------------

The corrected testbench gives the following margins for the unit source
and its cascode, with the first thermometer segment at full scale plus the
keep-alive current.

.. list-table::
   :header-rows: 1

   * - Corner
     - Unit VDS (V)
     - Unit VDSAT (V)
     - Unit VDS - VDSAT, DC / least (V)
     - Cascode VDS (V)
     - Cascode VDSAT (V)
     - Cascode VDS - VDSAT, DC / least (V)
   * - typ
     - 0.155
     - 0.150
     - +0.005 / +0.005
     - 0.279
     - 0.143
     - +0.136 / +0.114
   * - slow
     - 0.161
     - 0.184
     - -0.023 / -0.024
     - 0.139
     - 0.177
     - -0.038 / -0.050
   * - cold
     - 0.153
     - 0.138
     - +0.015 / +0.015
     - 0.122
     - 0.137
     - -0.015 / -0.027
   * - fast
     - 0.149
     - 0.137
     - +0.012 / +0.012
     - 0.434
     - 0.130
     - +0.304 / +0.271

The step record holds only voltages. Its least values less the VDSAT above
are +0.002, -0.026, +0.012 and +0.009 V for the unit source and +0.112,
-0.048, -0.025 and +0.266 V for the cascode, at typ, slow, cold and fast.

5. Open
-------

The stack meets its voltage budgets at cold, but the unit source sits within
25 mV of its own VDSAT at every corner, and the cascode is 15 mV to 50 mV
under it at slow and cold. The budget took VDSAT as the overdrive, while
the model's VDSAT is the overdrive plus about 0.04 V at cold and 0.06 V at
slow. The overdrive at slow is also 0.11 V to 0.13 V, not 0.09 V. At slow
the intrinsic gain is 9 for the source and 6 for the cascode, and the unit
cell's output resistance is about 44 kohm, against 185 kohm at typical.

A DC check at slow and cold, outside the design, doubled the width of the
unit source, the unit cascode and both bias devices. The margins became
-0.002 V and -0.008 V at slow, and +0.032 V and +0.012 V at cold. VBC fell
by 54 mV, so the keep-alive current dropped from 1.93 mA to 1.02 mA at slow.
That change would need a wider keep-alive cascode and still leaves slow at
no margin. Closing the stack at slow with 20 mV on each device needs about
0.1 V more on the switch common source, which must come from the
commutator, the switch drop or the CVDD level rather than from the bias
split. Nothing in the circuit has been changed.
