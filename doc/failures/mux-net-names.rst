Clock trunk nets shorted to the word clock ports
================================================

1. Symptom
----------

The first ``apasync_mux`` netlist gave commutation windows between 23 ps and
295 ps at the typical corner instead of 500 ps, and the probe of the inverted
trunk clock failed with "no such vector xdut.ckb".

2. Cause
--------

The inverted and delayed trunk clocks were named ``ckb`` and ``ckd``. SPICE
names are not case sensitive, so both nets were the word clock ports ``CKB``
and ``CKD``, and the trunk drove the word clock loads and fought the word
clock buffers.

3. Fix
------

Inner nets no longer reuse a port name in any case. The trunk nets are now
``ckn``, ``ckp`` and ``ckm``.
