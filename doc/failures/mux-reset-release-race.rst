Reset release reaching the divider as its master shuts
======================================================

1. Symptom
----------

In ``signoff sim signoff/apasync_mux.toml skew --corner slow`` with the
extracted block, mismatch sample 3 started the divider one period late.
The same sample run with a 5 ps cap on the time step (an attempt to
shorten the bench) never started it: after the first commutation both
phases fell to 0 V within 3 ns and stayed there, and every measure of the
deck failed.

2. Cause
--------

The two runs were repeated with the divider's inner nodes written out. The
second reset flip-flop took its clock edge at 4.371 ns and ``rst`` fell at
4.515 ns, but ``rsts``, which frees EN_A through the NAND ``xua``, came
through an inverter loaded by two NAND inputs, and ``ua`` fell only at
4.739 ns. EN_A's master shut at 4.869 ns with EN_A at 0.7 V, where its
minimum keeper held it, and the synchronizing gate fired on that level at
the edge of 4.875 ns. It pulled ``xa`` only to about 0.4 V, and ``xa``
drives about 1 pF of last buffer gates against a keeper of 1/0.5 um, so it
stayed near mid-rail for about a nanosecond. With 2 ps steps the divider
caught the next period; with 5 ps steps ``xa`` crept back up, both phases
fell, and the divider sat with both enables low, a state it cannot leave
(EN_A follows phase B and EN_B phase A).

3. Fix
------

``rsts`` is taken from ``rsb``, the buffered flip-flop output, by one NOR
with the inverted RSTN (``xrsp1``, ``xrsp2``, ``xrsn1``, ``xrsn2``), so it
comes two stages earlier and is still asserted at once by RSTN. ``xrb1``
is 8/4 um to drive that NOR. The skew bench at slow then raised PHA for
the first time at 5.0 ns or 5.5 ns, one clock period apart (the cause of
that spread is not traced), and commutated regularly after it in all ten
samples, with 5 ps and with 2 ps steps. The new devices move the mismatch
draws, so sample 3 is not the same draw as before.

4. Open
-------

The state with both phases low is still one the divider cannot leave. A
slow RSTN edge at cold still leads into it (README section 2), and the
divider gates that would leave it (EN_B from the inverse of phase B) are
not built: they would change the balanced loads that hold the skew.
