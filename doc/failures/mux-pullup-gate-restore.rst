Pull-up gate of the synchronizing gate not restored
===================================================

1. Symptom
----------

With mismatch on the devices of the pull-up gate stage only, the skew at
the slow corner reached 1.05 ps in 10 samples, more than any other device
group (0.59 ps for the pull-down stack, 0.45 ps for the pull-down of the
last buffer).

2. Cause
--------

Node q, the gate of the 160 um pull-up, was restored by two 8 um devices
and took about 900 ps to return to the rail at slow. At the edge where the
gate pulls x down, q still sat near 0.6 V, so the pull-up was half on and
fought the pull-down, and the outcome depended on the restoring devices.

3. Fix
------

The restoring devices are 16 um each and the pull-up is 80 um, so q is
back at the rail about 100 ps before the edge at slow. With mismatch on
the restoring devices alone the skew now stays under 0.08 ps.
