Pull-up of the synchronizing gate dominating the skew
=====================================================

1. Symptom
----------

With each device of the synchronizing gate drawn as two instances, mismatch
samples at the typical corner gave skews of up to 1.03 ps when only the
pull-up of the gate carried mismatch, while every other device group alone
stayed within 0.18 ps.

2. Cause
--------

The kit draws one length error of 2 nm sigma per device instance, whatever
its width or finger count. The pull-up sets when the falling phase starts,
and the crossing near the top of the swing follows the falling phase, so
about 1 % of current error on a slow edge moves the crossing by most of a
picosecond.

3. Fix
------

The synchronizing gate and the last buffer are built from eight slices,
with two pull-up instances in each, so the timing devices average eight or
sixteen length draws. The worst of 10 samples at the cold corner was 1.06 ps
with the pull-up in eight instances and is 0.72 ps in the final netlist.
