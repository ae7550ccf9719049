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

3. Open
-------

In the crossings run, whose configuration simulates the schematic of
``apasync_mux``, the step bench settled in 269 ps at the cold corner,
against 490 ps with the extracted block at the same corner. After
attempt 3 the retiming path meets its budget and the sub-DAC nodes
are close to their level when connected, so the remaining error comes
from inside the connected window and from the drawn block. The
phase-line kick measured on the schematic (``top-phase-line-kick.rst``) is
the traced cause so far, and the split
drawn in attempt 4 needs the word clock sizing of attempt 3 before it can
be judged.
