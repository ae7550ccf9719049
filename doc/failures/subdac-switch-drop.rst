Switch on-drop at the cold corner
=================================

1. Symptom
----------

The sub-DAC testbench of the previous commit, run at the cold corner with
ngspice on 2026-12-23, put the node at 0.361 V at full scale and the common
source of the first thermometer segment at 0.304 V. The switch of eight
units then dropped 57 mV at 1 mA, against the 50 mV of the headroom budget.

2. Cause
--------

The switch was 48 um in eight fingers of 6 um. At cold the threshold is at
its highest and the gate sees only about 0.74 V over a source near 0.3 V.
A DC check of one device at 1 mA, drain at 0.361 V and gate at 1.08 V, gave
53 mV for 52 um and 49 mV for 56 um in fingers of 6.5 um and 7 um, and
46 mV for 56 um in six fingers of 9.3 um, because the kit gives more current
per width in wider fingers.

3. Fix
------

Each unit has 7 um of switch, in fingers of 7 um to 9.3 um (six for a
segment of eight units). The testbench reads 46 mV at cold and 52 mV at
slow, where the node sits higher. One side of a sub-DAC now carries 441 um
of switch drain, against 378 um before.
