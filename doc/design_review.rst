=====================================
apasync design review findings
=====================================

1. Findings
===========

The plan was reviewed before design work by working concrete cases through
it, and again later by reading the plan and the specification. The table
below lists each finding that held, its fix in this design and the test or
run that covers it. The status column says whether that test exists now or
comes with a part that is not built yet (those parts stand in
``signoff/pending``).

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 28 20 8

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Status
   * - 1
     - PHA and PHB crossing near CVDD/2 leave a sub-DAC node with both
       commutators nearly off, so the node drops about 0.12 V at cold on
       every commutation.
     - blocks settling and ramp at cold
     - Make-before-break last buffers, fast rise and slow fall, crossing
       above 0.9 CVDD at every corner.
     - ``step`` prints ``cross_v_ratio`` and the least unit-source,
       cascode and sub-DAC node voltages over the run, at every corner.
     - exists
   * - 2
     - A commutator with 0.06 V of overdrive at cold needs 1.4 mm of width
       and over 40 mW of CVDD power.
     - blocks power
     - Stack split 0.05 / 0.10 / 0.15 V, commutator W 250 um L 0.13 um.
     - ``step`` prints ``node_min_v`` at cold; ``power`` prints each supply.
     - exists
   * - 3
     - A sub-DAC node with zero data current leaves its commutator in weak
       inversion, so the node settles as 1/t after a 62 to 0 wrap.
     - blocks settling, ramp, agreement
     - Four keep-alive cells of 4 units on every sub-DAC node.
     - ``step`` with 0-63 and 63-0 on both sub-DACs, ``ramp`` with a 62 to
       0 wrap on each sub-DAC, every corner.
     - exists
   * - 4
     - With a glitch in every window, the last point outside 0.5 LSB lands
       on the last commutation of the record.
     - blocks settling or passes it falsely
     - Settling measured inside the first window of the new code against
       the settled windows 4 to 7.
     - ``tests/test_meas_settle.py``: known tau with glitches every 500 ps,
       both directions, a record that never settles.
     - exists
   * - 5
     - A front end with a counter or tone ROM at 1 GHz misses setup by
       about 0.4 ns on the slow library.
     - blocks slow setup
     - One mux2 at most per path, rotating pattern register, static mode.
     - Synthesis and the flow's slack rows.
     - with the front end
   * - 6
     - CKD stops while RSTN is low, so the front end cannot leave reset
       synchronously.
     - blocks the reset test
     - Own reset synchronizer, released by two CKD flip-flops.
     - Icarus reset test with RSTN released at several CK phases.
     - with the front end
   * - 7
     - Skew taken from fewer samples than the skew row, with a fixed pairing
       of skew sign and gain error, made the image up to 4.5 dB optimistic.
     - judges the image under weaker conditions
     - One interleave command feeds each sample's skew to the model at both
       signs.
     - ``interleave`` with the model; known answer 2 ps with 0.2 % adverse
       gain gives -43.0 dBc.
     - with the model
   * - 8
     - The image budget ignored the hold response, which weights held
       errors by 1.43.
     - costs margin
     - Budget restated for the held output, skew target 1.5 ps.
     - Spectrum tests of the model against a finely sampled held waveform.
     - with the model
   * - 9
     - Four or five unshared stages after the synchronizing gate give
       sigma 0.67 ps of skew at cold.
     - blocks skew at cold
     - CK trunk shared to the split, one synchronizing gate and one last
       buffer per phase, longer channels there.
     - ``interleave`` skew, 10 samples at every corner, on the schematic
       now and on the extracted layout later.
     - exists (schematic)
   * - 10
     - CVDD without decoupling in the drawn block collapses on each edge,
       and a 1 GHz load on CVDD moves alternate edges.
     - blocks the skew bench
     - CVDD decoupling inside ``apasync_mux``, word clocks from DVDD.
     - ``interleave`` prints the CVDD droop; the run with CKD unloaded
       comes with the layout of ``apasync_mux``.
     - partly
   * - 11
     - A 120 ps retiming path is shorter than a flip-flop's clock-to-Q at
       slow, so a sub-DAC could join the output unsettled.
     - costs ramp margin
     - Timing referred to CK, switch gates within 330 ps at slow.
     - ``step`` prints ``ck_to_cross_ps``, ``cross_to_gate_*_ps`` and
       ``gate_to_connect_*_ps`` at every corner.
     - exists
   * - 12
     - The full-scale match sat 2.7 sigma from 0.2 %, so one of 30 samples
       fails with about 15 % odds.
     - costs margin
     - Unit sigma(dI/I) at most 0.32 %, about 400 um2 of gate.
     - ``static`` over 30 samples prints ``fs_mismatch_pct``.
     - exists
   * - 13
     - A whole-circuit transient of 4096 samples would take over an hour.
     - blocks CI time
     - 60-sample agreement run, static transfer from DC operating points,
       each run capped at 10 minutes.
     - Core-minutes of every bench recorded in ``doc/cpu_time.rst``.
     - exists
   * - 14
     - No capture edge or setup and hold ties DA and DB to CKD, so with
       each word captured on its own sub-DAC's clock the odd samples can
       slip by one word between the fast and slow corners.
     - scrambles the output
     - Both input registers capture on CKA, the edge in phase with CKD.
       DB carries the odd sample that precedes DA's even sample, and
       sub-DAC B's decoder has the 500 ps from CKA to CKB.
     - ``step`` and ``ramp`` print the launch-to-capture time of the word
       that the post script aligns on. Runs with the front end's own slow
       and fast launch delays, and its output constraints, come with the
       front end.
     - partly
