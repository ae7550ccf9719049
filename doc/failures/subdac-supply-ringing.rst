Supply ringing in the testbench
===============================

1. Symptom
----------

With the supplies fed through the bench's 0.5 ohm and 0.5 nH and no
decoupling, DVDD moved by 110 mV peak to peak and the settling figure read
2.4 ns at the typical corner. With 60 pF of undamped decoupling, DVDD still
rang by 35 mV, the node current wandered by 95 uA (0.75 LSB) after each
clock edge and the settling figure read 970 ps.

2. Cause
--------

The 0.5 nH feed and 60 pF resonate near 0.9 GHz with little damping, close
to the clock rate. The switch gates that are on sit at DVDD and couple the
ringing into the sub-DAC nodes.

3. Fix
------

The testbench stands in for the top level's on-die decoupling with 150 pF
on AVDD and DVDD and 50 pF on the commutator gate rail, each in series with
a kit resistor of 1.2 ohm or 2.4 ohm that damps the feed. The code error
fell to 0.05 LSB and the settling to 201 ps at typical. The sensitivity
stays in the design: the clock edges that follow a settled code still move
the node current by 0.27 LSB at typical and 0.55 LSB at the fast corner.
