Register master open for only 200 ps
====================================

1. Symptom
----------

The step bench at the slow corner (``signoff sim signoff/apasync.toml step
--corner slow``, extracted ``apasync_mux``) measured 232 ps from CKB to the
retiming register output of sub-DAC B and 128 ps from CKA in sub-DAC A.
B's switch gates moved 430 ps after the crossing that dumps it, only 70 ps
before the crossing that connects it, and at cold 1040 ps after it, a
window late. The sub-DAC testbench at slow gave 184 ps from CKR to the
switch gates.

2. Cause
--------

The waveforms of B's retiming register at slow showed ``held_therm1``
settled 400 ps before CKB, while the register's ``mx`` stayed low until
CKB fell and reached only 0.77 V when CKB rose again. The word clocks are
skewed towards their rising edge and fall late on the slow phase fall, so
each stays high for about 790 ps of the 1 ns period and every master is
open for only about 200 ps. The hold device that closes the master loop was
one NMOS, so ``mx`` then stayed a threshold below DVDD and the master
resolved over some 600 ps. The sub-DAC testbench had word clocks with a
50 % duty cycle and could not show it. With its clocks given the whole
circuit's duty cycle, the first register did not switch the sub-DAC at all
at slow.

3. Fix
------

The hold is a full transmission gate (a 1 um PMOS on the register's own
inverse clock beside the NMOS), so the master loop regenerates to the rails
from a partly charged ``mx``. With its word clocks low for about 240 ps of
each period, the sub-DAC testbench at slow then took 212 ps from CKR to
the switch gates with 157 ps of setup slack, and at cold 230 ps with
114 ps. The register hold test at slow finds no error. In the whole circuit
the register still took 293 ps at slow, until the word clocks were made to
fall earlier (``mux-word-clock-duty.rst``). The testbench now gives its
word clocks the low time that the whole circuit then has, about 310 ps.
