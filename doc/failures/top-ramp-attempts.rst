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

3. Open
-------

The ramp waveforms of attempt 2 were not read, so the cause is not traced.
The 0.9 GHz sequence, read at the same sample centres, is within 0.33 LSB
at every corner in the same run, while settling is missed at every corner.
