Settling of the whole circuit, attempts
=======================================

1. Symptom
----------

The settling row (0.5 LSB within 400 ps of the crossing, steps on both
sub-DACs in both directions) is missed at every corner on the step bench
with the drawn and extracted ``apasync_mux``. In most windows the output
never settles and the bench prints the window length, about 500 ps.

2. Attempts
-----------

The table below lists each attempt, the slowest step it left and where it
was measured. Each attempt's cause and change are in the note it names.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Change
     - Slowest step
     - Run
   * - 1
     - Keep-alive of about 2 mA from one source a node, node capacitance
       cut, cold stack closed (``analog-keepalive-tail-node.rst``,
       ``analog-cold-stack.rst``)
     - 476 ps to 501 ps over the four corners
     - clean-clone run of commit c1ac30f
   * - 2
     - Decoded-bit register in sub-DAC B and a full hold gate in every
       register (``subdac-b-decoded-register.rst``,
       ``subdac-register-master-window.rst``)
     - 500 ps at slow, 502 ps at cold; B's nodes still 7 LSB and 85 LSB
       from their level at connection
     - ``signoff sim signoff/apasync.toml step``, slow and cold
   * - 3
     - Word clocks falling earlier, registers open about 310 ps
       (``mux-word-clock-duty.rst``)
     - 474 ps at typical and slow, 495 ps at cold, 501 ps at fast; the
       nodes within 1.0 LSB to 3.4 LSB at connection
     - ``signoff sim signoff/apasync.toml step``, all four corners
   * - 4
     - Phase lines split into connecting and dumping halves, drawn
       (``top-phase-line-kick.rst``), on a branch that was not kept
     - 498 ps at typical; at slow the full scale read 4.9 mA, not
       traced (that drawing's word clocks were still skewed as before
       attempt 3)
     - ``signoff sim signoff/apasync.toml step``, typical and slow
   * - 5
     - The split of attempt 4 joined with the word clocks of attempt 3
     - 267 ps at typical, 363 ps at slow, 473 ps at cold, 502 ps at fast;
       the kick of about 1 LSB stayed in the window
     - ``signoff sim signoff/apasync.toml step``, all four corners
   * - 6
     - A neutralizing MIM from each sub-DAC node to the other output
       (``mux-finger-metal-kick.rst``), reference trimmed for the full
       scale (``analog-full-scale-low.rst``)
     - 125 ps at typical, 171 ps at slow, 475 ps at cold, 501 ps at fast;
       with the reset release of ``mux-reset-release-race.rst`` as well,
       126 ps, 166 ps, 471 ps and 501 ps
     - ``signoff sim signoff/apasync.toml step``, all four corners; the
       clean-clone run of commit b2fea6a

3. Open
-------

After attempt 6 the window holds no kick at typical and slow, and the
steps settle well inside the row there. At cold the two steps of sub-DAC
B, and at fast every step, still read the window's length: the error
leaves the band again in the last 40 ps before the next crossing, by up to
0.85 LSB at cold and 1.2 LSB at fast, while the phases move. In those
windows the sub-DAC connected next has just changed code, and its node is
1.2 LSB to 2.7 LSB from its level when connected (``node_at_connect``
in the clean-clone run of b2fea6a);
the settled windows hold no such change. Faster node recovery has not
been tried against it.


4. Record
---------

Every figure above was read from whole-circuit records capped at 20 ps
(reltol 1e-3, trtol 40), whose 500 ps CK read 497.5 ps to 502.1 ps a period
at cold and fast (``top-record-precision.rst``). With the step deck capped
at 2.5 ps, the circuit of attempt 6 settled in 169.9 ps at slow and
160.5 ps at cold, and with a 3 ps cap in 130.9 ps at typical and 114.8 ps
at fast. The late error at cold and fast described in section 3 was the
coarse record's misaligned glitch, not the node recovery.
