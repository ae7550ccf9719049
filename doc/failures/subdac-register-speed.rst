Slow retiming flip-flop
=======================

1. Symptom
----------

The first register was a transmission-gate master-slave flip-flop with
output inverters, followed by the switch driver. In a check of one register
driving a switch of 8 units, CK to the crossing of the switch gates took
513 ps at the slow corner, against a target of about 200 ps.

2. Cause
--------

The kit's inverter delay at a fan-out of 4 is about 100 ps at the slow
corner, so the five gate delays from CK to the switch gates could not fit.

3. Fix
------

The slave is now a differential latch. Two pass gates load it from both
master polarities at once, and its nodes are the outputs, so the output
inverters and the skew between Q and QB are gone. The same check gives
198 ps to 221 ps at the slow corner.

In the sub-DAC testbench the figure is still 275 ps at slow and 290 ps at
cold, because the pin driver gives CKR a slow edge into the ten retiming
registers. This is open.
