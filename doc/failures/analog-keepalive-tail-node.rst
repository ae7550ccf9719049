Keep-alive source with a saturated tail node
============================================

1. Symptom
----------

A keep-alive source built like the unit cell, a cascode of 300 um by 0.5 um
over a source of 1940 um by 1 um, gave 2.26 mA and a node time constant
(capacitance over conductance) of 25 ps at the slow corner. Yet a node
returning to the keep-alive current alone settled to 0.5 LSB in 233 ps,
against 173 ps with an ideal current source of the same value in its
place, both with the commutator gates of that testbench. Once the gates
were held properly, larger sources still settled later, 210 ps at 2.66 mA
against 181 ps at 1.5 mA.

2. Cause
--------

The tail node between cascode and source carries the drain of the wide
source, about 2 pF. When the sub-DAC node rises by 0.15 V, the finite gain
of the short cascode moves the tail node by 3 mV to 6 mV, and the tail
recharges slowly through the saturated source. Until it has, the
keep-alive current is 0.2 LSB to 0.4 LSB off, and this tail lasted about
100 ps. A wider cascode holds the tail node higher but adds drain
capacitance to the sub-DAC node (0.22 pF at 300 um).

3. Fix
------

The cascode is narrowed to 150 um, 0.1 pF of drain, and the source,
2425 um by 0.5 um, runs in triode near 0.05 V. The tail node is then held
by the cascode's gm and the source's channel conductance together, and the
keep-alive current follows a node step within 0.16 LSB at 175 ps. At the
slow corner the source gives 1.98 mA, the node time constant is 24 ps and
the keep-alive direction settles in 176 ps. The current is now set by the
cascode's gate drive and tracks the corners less closely than a mirrored
source, from 1.84 mA at cold to 2.26 mA at fast, which the node time
constant and the cold stack both allow.
