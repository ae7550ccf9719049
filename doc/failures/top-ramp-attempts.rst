Ramp error of the whole circuit, attempts
=========================================

1. Symptom
----------

The ramp row (0.5 LSB at the sample centres against the static transfer,
every corner) is missed at typical, slow and cold on the ramp command with
the drawn and extracted ``apasync_mux``.

2. Attempts
-----------

The table below lists each attempt and the ramp error it left, from the
clean-clone runs named.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Change
     - Ramp error
     - Run
   * - 1
     - Keep-alive and node rework (see ``top-settling-attempts.rst``)
     - 0.16 LSB to 23.99 LSB over the corners, 23.99 LSB at cold
     - clean-clone run of commit c1ac30f
   * - 2
     - Decoded-bit register in sub-DAC B, full hold gate in every
       register, word clocks falling earlier
     - 0.75 LSB at typical, 1.57 LSB at slow, 1.33 LSB at cold,
       0.31 LSB at fast
     - clean-clone run of commit e7b3dcc
   * - 3
     - Phase lines split by node and a neutralizing MIM from each node
       to the other output (``top-phase-line-kick.rst``,
       ``mux-finger-metal-kick.rst``), reference trimmed
     - 0.69 LSB at typical, 0.61 LSB at slow, 0.23 LSB at cold,
       0.28 LSB at fast
     - ``signoff sim signoff/apasync.toml ramp``, all four corners,
       before the reset release change of ``mux-reset-release-race.rst``;
       with it, 0.68 LSB, 0.56 LSB, 0.23 LSB and 0.27 LSB in the
       clean-clone run of commit b2fea6a

3. Open
-------

The errors of attempt 3 were read sample by sample against the code
sequence. At every corner the worst samples are the ones next to the two
wraps of the ramp, where the dumped sub-DAC changes by 61 or 62 codes in
the window being read: at typical sample 126 (code 0 on A while B goes
from 0 to 62) reads +0.69 LSB and sample 62 (code 62 on A while B goes
from 61 to 0) -0.63 LSB, while the rms over all 137 samples is 0.10 LSB.
The step bench at typical shows what is left of the dumped sub-DAC's kick
after the neutralizing capacitors, about 0.4 LSB at 230 ps into the
window, close to the sample centre. Runs of the step deck at typical with
the four capacitors of the extracted netlist scaled by 1.35 and 1.7 left
0.3 and 0.25 LSB there but a dip of up to 0.5 LSB at 160 ps, and settled
in 185 ps and 200 ps against 125 ps, so the drawn values were kept. The rest of the kick is not traced.
