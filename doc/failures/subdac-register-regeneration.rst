Rising output of a latch written by pull-down only
==================================================

1. Symptom
----------

Leaner retiming registers were first checked at the slow corner with
ngspice, each driving one switch of eight units through its driver, with
the clock from a kit inverter. A slave written by a clocked NMOS stack into
a cross-coupled pair (15 devices) pulled its falling output down 60 ps after
CK, but its rising output took 275 ps to 550 ps and the gates crossed 315 ps
to 550 ps after CK. A pulse-triggered latch with two NMOS in series in each
pass (14 devices) either failed to write or left the rising output at
170 ps to 320 ps. A slave written from one side only stalled with QB near
0.4 V through an NMOS pass (12 devices), and through a full pass gate (14
devices) its gates crossed 400 ps after CK.

2. Cause
--------

The driver turns the falling gate off only when the rising register output
lifts the gate of its pull-up PMOS close to DVDD. In a pair written by
pull-down only, that output rises by regeneration alone, through a PMOS that
must stay weak enough for the write to overpower it, into the 30 fF of the
driver input. An NMOS pass from one side cannot pull a node up against the
NMOS of the pair, so a one-sided write needs the pass PMOS, which waits for
the inverted clock.

3. Fix
------

The slave is written through an NMOS pass on each side from two strong
master buffers. The pass lifts the rising output to about 0.55 V at once
and a 3 um PMOS of the pair finishes it. In the same check the gates cross
173 ps to 179 ps after CK with 15 devices, against 174 ps to 181 ps for the
22-device register of the first cut with the same switch and driver.
