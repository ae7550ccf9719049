Sub-DAC B playing whole segments late at slow
=============================================

1. Symptom
----------

The power bench at the slow corner (``signoff sim signoff/apasync.toml
power --corner slow``, clean-clone run of commit c1ac30f) read 7.49 LSB
against the 0.9 GHz sequence at the sample centres, and 14.79 LSB at cold.
Every sample of sub-DAC A was right within 0.5 LSB. Sub-DAC B played 3 for
19, 31 for 39 and 53 for 55, so whole thermometer segments were missing
while its binary bits were right.

2. Cause
--------

Both input registers capture on CKA, and sub-DAC B retimed its decoded bits
on CKB only 500 ps later. At slow B's ``therm2`` fell about 200 ps before
CKB, which rises with an edge of about 250 ps, so the master of its
retiming register had not settled when the slave opened. ``on_therm2`` then
fell over 600 ps, straight through B's connection.

3. Fix
------

Sub-DAC B holds its ten decoded bits in a second register on CKA, and its
retiming register takes them from there, so its decoder has the whole word
period and its path to CKB is one clock-to-output and one setup. Sub-DAC A
needs no such register, because it retimes on the next CKA edge. B now
plays each word 1 ns later, so a word carries x[2n] in DA and x[2n+1] in
DB. In the sub-DAC testbench at slow the decoded bits reach the retiming
register 246 ps after CKI, which leaves 202 ps of setup slack before CKR.
The power bench then read 0.21 LSB at slow and 0.22 LSB at typical.

The first version of the new register used slave passes of 3 um to lighten
CKA. With them the whole circuit found no operating point at cold, through
gmin and source stepping, and a deck with 4 um passes or with node sets on
the new registers converged. The register keeps its 4 um passes.
