CKD low too briefly for the data source's flip-flops at slow and cold
=====================================================================

1. Symptom
----------

The whole-circuit benches launched DA and DB from PWL sources timed on CKA
and loaded CKD with a plain 50 fF capacitor, so no bench clocked a
flip-flop with CKD. Once the step bench launched its words from twelve kit
``sg13g2_dfrbp_1`` flip-flops clocked by CKD (30 fF of wire, 20 fF on each
data pin, the flip-flops on a rail of their own), the runs below
(``signoff sim signoff/apasync.toml step``, extracted ``apasync_mux``,
drawing of commit 7c22d7f) read CKD over the record.

.. list-table::
   :header-rows: 1

   * - Corner
     - CKD low
     - Fall, 20 % to 80 %
     - Kit least low pulse
   * - cold
     - 216.5 ps
     - 106.4 ps
     - 326.9 ps
   * - slow
     - 215.4 ps
     - 113.7 ps
     - 336.3 ps

At both corners DA5 changed once, at 7.7 ns, and then never again, so no
step reached the output and the step command stopped on a node that did
not move. The kit's slow library (1.08 V, 125 °C) asks for 0.214 ns of
low pulse at a fast clock edge, growing with the fall.

2. Cause
--------

CKD falls when ``wb`` rises, which follows the slow fall of PHB. The CKD
driver ``xwcd`` had 16 um of pull-up and 4 um of pull-down, so it tripped
high on the slow rise of ``wb`` and then fell slowly into the pin load.
When the word clocks were found to stay high too long at slow
(``mux-word-clock-duty.rst``), the other pin drivers were given
pull-downs of about two thirds of their pull-up, but the CKD driver kept
its quarter.

3. Fix
------

Pull-down and pull-up sizes of ``xwcd`` were tried on the extracted block
alone with the twelve flip-flops on CKD (the skew deck's supplies and
loads, reltol 1e-4, 5 ps cap), at cold:

.. list-table::
   :header-rows: 1

   * - xwcd, p/n
     - CKD low
     - Fall, 20 % to 80 %
     - Rise, 20 % to 80 %
   * - 16/4 um (drawn)
     - 252.6 ps
     - 82.2 ps
     - 41.8 ps
   * - 16/12 um
     - 308.9 ps
     - 36.8 ps
     - 42.5 ps
   * - 16/16 um
     - 317.7 ps
     - 31.4 ps
     - 42.9 ps
   * - 8/16 um
     - 346.0 ps
     - 30.0 ps
     - 63.4 ps
   * - 4/16 um
     - 389.6 ps
     - 42.8 ps
     - 142.2 ps

The driver is now 8/16 um, so it trips low on ``wb`` and CKD falls early
and fast. The narrower pull-up costs CKD's rise 20 ps, and CKD rises
21 ps to 48 ps after CKA, which only moves the launch away from the
capturing edge. The dummy ``xwdm`` became 64/48 um, so it still equals
the CKA and CKD drivers less ``xwcb``. The drawing stayed DRC- and
LVS-clean. The step bench with the launching flip-flops then read:

.. list-table::
   :header-rows: 1

   * - Corner
     - CKD low
     - Fall, 20 % to 80 %
     - Kit least low pulse
     - Settling
   * - typ
     - 405.3 ps
     - 28.2 ps
     - 144.9 ps
     - 121.1 ps
   * - slow
     - 346.4 ps
     - 41.6 ps
     - 243.9 ps
     - 161.6 ps
   * - cold
     - 343.9 ps
     - 38.3 ps
     - 239.7 ps
     - 151.2 ps
   * - fast
     - 436.1 ps
     - 21.1 ps
     - 90.0 ps
     - 100.5 ps

These are also the figures of the sign-off run of commit 18fb2db. The
wider CKD driver adds 4 um of gate to ``wb``, and sub-DAC A's path from
the crossing to its switch gates grew from 247.7 ps to 249.0 ps at cold,
still inside the plan's 250 ps. The worst skew of ten samples was
0.26 ps, 0.56 ps, 0.68 ps and 0.19 ps at typical, slow, cold and fast.

The step bench holds CKD's low time 50 ps clear of the kit's least low
pulse at every corner (row ``ckd_low``), and the launched steps at the
sample centres within 0.5 LSB of their fitted line (row ``launched``).
The ramp and power benches launch their words from the same flip-flops.
