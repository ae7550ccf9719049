Word clocks late after the phase line split
===========================================

1. Symptom
----------

With the phase lines split and CKA sized for its 540 fF pin load (xwca
132/44 um, xwdm 100/32 um, first stages 16/32 um), the word clocks rose
later after the crossing that dumps their sub-DAC than before the split.
The schematic run

    signoff sim signoff/apasync_mux.toml skew --schematic --corner typ --samples 2 -j 2

gave the following figures, against 27 ps to 29 ps for CKA and 27 ps to
28 ps for CKB before the split.

+-------------------+---------+---------+
| Figure            | sample 1| sample 2|
+===================+=========+=========+
| word_cka_ps       | 35.1    | 34.6    |
+-------------------+---------+---------+
| word_ckb_ps       | 33.1    | 32.8    |
+-------------------+---------+---------+
| edge_cka_ps       | 45.6    | 45.8    |
+-------------------+---------+---------+

2. Cause
--------

The larger CKA driver, and the dummy that matches it on the CKB side, put
148/48 um of gate on each first stage instead of 112/36 um. CKB, whose own
load did not change, came 5 ps later as well, so the delay sat in the
first stages. The crossings themselves moved by less than 1 ps.

3. Fix
------

The first stages are 24/48 um on all four lines, the copies on PHAD and
PHBD included, and the extra pin driver width is put into the pull-up that
makes the timed edge (xwca 144/32 um, xwdm 112/20 um). The nmos of the pin
drivers are placed under their pmos and packed apart, because the word
clock row would otherwise reach the DVDD spine. On the schematic CKA now
rises 28.3 ps to 28.7 ps after the crossing at typical with a 44 ps edge,
and 32.3 ps to 32.6 ps at slow with a 54 ps to 55 ps edge, against
33.5 ps to 34.9 ps and 55 ps to 56 ps before the split. The crossing stays
at 0.940 CVDD at typical and 0.945 CVDD at slow.

4. Later
--------

When the split was joined with the word clock work of
``mux-word-clock-duty.rst``, the first stages and pin drivers of that note
were kept (first stages 32/32 um, xwca 96/64 um, xwdm 64/36 um), and the
copies on PHAD and PHBD were made 32/32 um to match. The step bench with
the extracted block then put CKA 33.3 ps and CKB 30.0 ps after their
crossings at typical.
