Cascode headroom at the cold corner with 2 mA of keep-alive
===========================================================

1. Symptom
----------

With the new keep-alive source a full-scale side at the cold corner
carries 9.7 mA, and the node testbench showed the cascode of the unit cell
at 0.097 V at its worst point in the run, under its 0.10 V budget, with
the unit source at 0.164 V.

2. Cause
--------

The extra commutator current lowers the sub-DAC node to 0.31 V at full
scale, while the shift resistor of the bias still placed the unit source
drains for the 8.5 mA of the first cut.

3. Fix
------

The shift resistor is shortened from 9 um to 8.5 um (0.227 V at 100 uA),
which moves the unit source drains down by 11 mV. At the cold corner the
worst points of the run are now 0.153 V on the unit source and 0.105 V on
the cascode. A node stepping to full scale at the slow corner settled about
10 ps later than with the longer resistor, because the cascode's source
node, at the lower drain voltage of the unit source, recovers more slowly
from each commutation.
