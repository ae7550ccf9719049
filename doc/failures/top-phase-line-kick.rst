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

Each last buffer is split into two halves of four slices that share the
synchronizing gate's output, one driving the connect devices of its sub-DAC
(PHA, PHB) and the other the dump devices of the other sub-DAC (PHAD,
PHBD), so that a dumped node reaches only a line that no connected device
shares. The dumping lines carry a copy of the word clock first stage, so
all four lines have the same load, and each line reaches its pair strap
over a 42 um tree. In the same bench at typical on the schematic the error
in the window then stayed within 0.29 LSB and every step settled in 78 to
83 ps. At fast the up step on A read 493 ps from a 0.51 LSB error in the
last 20 ps before the next crossing.

With the split drawn and extracted the step bench at typical settled in
250 ps to 267 ps, and the kick of about 1 LSB stayed. Its second path, the
finger metal of the switches, is in ``mux-finger-metal-kick.rst``.
