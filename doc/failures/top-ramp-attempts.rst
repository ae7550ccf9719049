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

   * - 4
     - A MIM from each sub-DAC node to the other dump line at 0.6 of the
       drawn coupling difference (``top-ramp-kick-trace.rst``), with the
       CKA driver widened to 104 um (``mux-cka-cold-budget.rst``)
     - 0.33 LSB at typical (sample 126), 0.63 LSB at slow (sample 128),
       0.29 LSB at cold (sample 128), 0.20 LSB at fast (sample 62)
     - ``signoff sim signoff/apasync.toml ramp``, all four corners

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

4. Record
---------

The ramp errors above were read from records capped at 20 ps (reltol 1e-3,
trtol 40), whose CK read up to 2.5 ps off its period
(``top-record-precision.rst``). The ramp is judged at the sample centres,
where the output moves slowly, and in the third design review a 5 ps cap
moved the typical figure from 0.682 LSB to 0.658 LSB, so the precision of
the record is not its cause.

5. After attempt 4
------------------

At slow the errors of attempt 4 were read sample by sample. Four samples
next to the wraps read more than 0.5 LSB: sample 63 (+0.60 LSB, sub-DAC B
steps from 61 to 0 itself), sample 64 (-0.54 LSB, B is dumped and goes
from 0 to 60), sample 127 (-0.51 LSB, B steps from 0 to 62 itself) and
sample 128 (+0.63 LSB, B is dumped and goes from 62 to 1). The rms over the
ramp is 0.19 LSB at slow against 0.07 LSB at cold. Both the connected
sub-DAC's own step and the dumped sub-DAC's kick leave about 0.5 LSB at the
centre at slow only. The step bench at slow settles in 161 ps against the
later windows of the same code, so the residual is a slower tail that the
later windows still hold. At slow the unit cascode sits under the model's
saturation voltage (``analog-stack-benches.rst``), which leaves the cell's
output resistance at about 44 kohm against 185 kohm at typical. That tail
has not been traced further.

With the CKA driver at 104 um and no dump line capacitors, one ramp run at
fast read 3.62 LSB, an error that grew linearly with the code from -3.6 LSB
at code 0 to +3.0 LSB at code 62, with OUTP sitting 25 mV lower than in the
step bench of the same circuit. With the capacitors added the ramp at fast
read 0.20 LSB. The cause of that run was not found.
