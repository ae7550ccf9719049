Dumped sub-DAC kicking the connected one's phase line
=====================================================

1. Symptom
----------

The step bench at typical (``signoff sim signoff/apasync.toml step --corner
typ``, schematic of ``apasync_mux``, 2026-12-23) settled every step in
180 to 183 ps, but each window held a second error of about -0.95 LSB some
160 ps after the crossing that opened it, whenever the other sub-DAC
changed code in that window. With the drawn and extracted ``apasync_mux``
the same bench gave 255 to 476 ps.

2. Cause
--------

Each phase gated the connect devices of one sub-DAC and the dump devices of
the other. When the dumped sub-DAC changed from 0 to 63, its P node fell by
230 mV in 40 ps while its N node rose over some 150 ps. The unequal swings
reached the shared phase through the gate capacitance of the 250 um dump
devices, and PHB dipped by 7 mV while sub-DAC B was connected. The nodes of
the connected sub-DAC follow its phase, so their capacitance turned the dip
into an output current error (about 1 pF times the node's rate of change).
The CVDD rail behind the last buffers stayed within 1 mV during the dip.

3. Fix
------

Not built yet. A schematic experiment split each last buffer into two
halves of four slices that share the synchronizing gate's output, one
driving the connect devices of its sub-DAC and the other the dump devices
of the other sub-DAC, so that a dumped node reaches only a line that no
connected device shares. In the same bench at typical the error in the
window then stayed within 0.29 LSB and every step settled in 78 to 83 ps.
At fast the same experiment settled three steps in 66 to 165 ps, and the
up step on A read 493 ps from a 0.51 LSB error in the last 20 ps before the
next crossing. The split needs a new drawing of ``apasync_mux`` with equal
loads on all four lines.
