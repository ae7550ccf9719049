Power window reaching past the last launched word
=================================================

1. Symptom
----------

The power bench averaged the supply power over three repeats of the 20
samples of the 0.9 GHz sequence, from eight samples after the first one
to the end of the last. A run of its deck at typical with the mean of each
repeat printed as well (the deck of ``signoff sim signoff/apasync.toml
power --corner typ``, run again by hand with three more measures) gave
the following figures.

+--------+-------------+-------------+-------------+-------------+
| Repeat | total       | AVDD        | CVDD        | DVDD        |
+========+=============+=============+=============+=============+
| first  | 43.408 mW   | 22.062 mW   | 15.672 mW   | 5.674 mW    |
+--------+-------------+-------------+-------------+-------------+
| second | 43.418 mW   |             |             |             |
+--------+-------------+-------------+-------------+-------------+
| third  | 42.732 mW   | 22.043 mW   | 15.686 mW   | 5.003 mW    |
+--------+-------------+-------------+-------------+-------------+

(DVDD is the total less AVDD and CVDD; the second repeat's parts were not
printed.)

2. Cause
--------

A word is captured 1.5 ns to 2.0 ns before its samples play, so during the
last repeat the data source had no words left to launch. The input
registers and decoders then held still and DVDD fell by 0.68 mW. The mean
over three repeats, 43.2 mW, was low by 0.2 mW.

3. Fix
------

The bench takes the mean over the first repeat after the settling samples
alone, while the data source is still launching words, and ends its run
there. The sequence row reads those 20 sample centres; since the sequence
repeats after an even number of samples, they hold every pairing of code
and sub-DAC that the three repeats held. The run is about half as long.
