Reset not asserted at start and slow reset flip-flops
=====================================================

1. Symptom
----------

At the slow corner both phases sat low from 0.8 ns to 2.8 ns of the bench
run, the phases only started to alternate at 4.4 ns, and one mismatch sample
read a skew of 14.9 ps because the measured span still held the start-up.
The output of the second reset flip-flop stayed between 0.3 V and 0.6 V for
about 300 ps.

2. Cause
--------

The reset reached the divider only through the two synchronizing
flip-flops, so it was not asserted for the first two edges and the divider
started with both enables high. The flip-flops shared the clock inverter of
the masters, whose slow edge left both latches open together, and the
output inverter of the slave had been enlarged to 4 um, which the clocked
inverter of 1 um could not drive within a half period.

3. Fix
------

RSTN now asserts the reset at once through a NAND with the synchronized
copy, so only the release is synchronized. The flip-flops have their own
clock inverter, the slave output inverter is back to minimum size and a
separate buffer drives the reset lines. The bench releases RSTN halfway
between two edges of the internal clock and measures from 4.5 ns. The worst
of 10 samples at the slow corner is now 1.14 ps.
