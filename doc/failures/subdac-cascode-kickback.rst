Kickback on the cascode gate line
=================================

1. Symptom
----------

VBC moved by 21 mV peak to peak on full-scale steps in the sub-DAC
testbench at the typical corner, and still by 8.5 mV once the testbench
supplies were decoupled. From the output conductance of the source device,
8.5 mV moves the unit current by about 0.6 % while it lasts.

2. Cause
--------

VBC is fed through the 2.4 kohm shift resistor and is loaded only by the
cascode gates. Charge coupled from the switch common sources through the
cascode gate-drain capacitance therefore stays on the line, and the unit
current follows VBC through the drain voltage of its source device.

3. Fix
------

A 100 pF MOS capacitor (870 um by 10 um) holds VBC to VSS inside the bias
block. The disturbance is now 0.9 mV at typical and below 1 mV at every
corner. Its gate leakage takes 20 nA to 120 nA of the 100 uA reference
across the four corners, which was simulated.
