=====================================
apasync design review findings
=====================================

1. Findings
===========

The plan was reviewed before design work by working concrete cases through
it, and again later by reading the plan and the specification (findings 1
to 19). The first circuit was then simulated at typical and its waveforms
read (20 to 27). Moving the decoder of each sub-DAC was reviewed on its own
by hand calculation and small ngspice checks on the kit, and the move was
changed by its finding (28). After the core was drawn, the extracted
circuit was run at every corner and read window by window against its
settled windows, and the whole circuit, the benches, the run logs and the
README were read again (29 to 36). The table below lists each finding that held,
its fix in this design and the test or run that covers it. The status column says whether that test exists now or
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
   * - 15
     - With 0.5 mA of keep-alive a node with no data current keeps its
       commutator in weak inversion, tau near 100 ps, and after a 63 to 0
       change the node is still moving when it is connected.
     - blocks settling and ramp
     - One compact cascoded keep-alive source of about 2 mA a node, sized
       for tau of at most 35 ps at slow.
     - ``node`` (``benches/blocks.toml``) prints tau and the recovery at
       slow; ``step`` prints ``node_at_connect_a_lsb`` and
       ``node_at_connect_b_lsb`` at every corner.
     - exists
   * - 16
     - With 2 mA of keep-alive a full-scale side carries 10 mA, so the
       cascode keeps about 0.08 V at cold.
     - costs cold margin
     - Bias shift resistor shortened, so the unit source drains sit 11 mV
       lower and the stack closes at 10 mA.
     - ``step`` at cold prints ``unit_vds_min_v``, ``cascode_vds_min_v``,
       ``node_min_v`` and ``commutator_vds_min_v``.
     - exists
   * - 17
     - The 35 ps node criterion was set at cold, but gm falls with
       temperature, and 16 unit cells as keep-alive add 0.25 pF.
     - blocks settling at slow
     - Criterion taken at slow, one compact source a node with 0.10 pF of
       drain.
     - ``node`` at slow prints the node capacitance and its parts.
     - exists
   * - 18
     - Taking the word clocks ahead of the last buffer saves only 30 to
       45 ps of the 420 ps from crossing to switch gates at slow.
     - blocks settling at slow
     - Word clocks from skewed taps on the phases, a 15-device register,
       a switch driver without a series interlock, each stage budgeted.
     - ``step`` prints ``word_*_ps``, ``register_*_ps``, ``driver_*_ps``,
       ``cross_to_gate_*_ps`` and ``order_margin_*_ps`` at every corner;
       ``subdac`` prints the register and driver at slow and fast.
     - exists
   * - 19
     - The ramp took 21 minutes against 13 planned, and a model-moving
       fault reruns every interleave run.
     - CI runs over its aim
     - Static transfer on the analog path in whole codes, step and ramp
       as command benches, KLU, a leaner register.
     - Core-minutes of every bench in ``doc/cpu_time.rst``.
     - exists
   * - 20
     - Sub-DAC node recovery set the settling at every corner and the
       ramp error at typical (257 to 286 ps, 0.56 LSB).
     - blocks settling and ramp
     - As 15, with less node capacitance.
     - As 15.
     - exists
   * - 21
     - The dumped sub-DAC's switch gates moved 270 ps after the dumping
       crossing at typical and 420 ps at slow, against 250 ps.
     - blocks settling at slow and cold
     - As 18. The word clocks also fall earlier, so every register's
       master is open about 310 ps at slow, and the register's master
       holds through a full transmission gate.
     - As 18; ``step`` prints each stage and the order margin at every
       corner, ``skew`` the word clocks' low time.
     - exists
   * - 22
     - PHA and PHB reached 1.28 V on a 1.2 V CVDD at typical.
     - costs device stress and crossing control
     - The synchronizing gate releases its phase slowly, so the last
       buffer's pull-up lets go gradually.
     - ``skew`` and ``step`` print ``phase_over_mv`` and the crossing
       level at every corner.
     - exists
   * - 23
     - The whole-circuit static sweep with every latch held fell back to
       gmin stepping with mismatch and ran past 10 minutes a sample.
     - blocks INL, DNL and full-scale match
     - Static transfer on the analog path alone (bias, arrays,
       keep-alive, held commutator, loads), with each switch driver input
       set by a bench driver, so no latch is in the DC solution.
     - ``static`` over 30 samples at typical.
     - exists
   * - 24
     - CI took about 80 minutes against 30.
     - CI runs over its aim
     - As 19.
     - As 19.
     - exists
   * - 25
     - The figures of the clean-clone run differed from the README and
       the pending list, and a ramp whose operating point fell back to a
       transient one still printed.
     - reports figures that no run made
     - Every figure taken from the final clean-clone run. Every bench
       fails on a transient operating point or an ngspice error line.
     - ``tests/test_bench_runlog.py`` and ``tests/test_bench_decks.py``.
     - exists
   * - 26
     - At slow sub-DAC B played whole thermometer segments late or not at
       all, because its decoded bits settled only about 200 ps before
       CKB.
     - scrambles the output at slow
     - A register of the ten decoded bits on CKA in sub-DAC B, ahead of
       its retiming register on CKB (see 28).
     - The row ``sequence`` plays the 0.9 GHz sequence at every corner;
       ``subdac`` prints the retiming setup slack at slow.
     - exists
   * - 27
     - The skew margin of the schematic (1.27 ps at slow) must survive
       extraction.
     - blocks the skew row
     - Mirrored layout of ``apasync_mux``, extracted netlist simulated in
       every whole-circuit bench.
     - ``signoff/apasync_mux.toml`` row ``skew`` and the ``skew`` row of
       ``signoff/apasync.toml``, extracted, 10 samples at every corner.
     - exists
   * - 28
     - Moving the decoder ahead of the input register puts about 200 ps
       of decoding on the data pins. A front end clocked by CKD reaches
       the pins about 680 ps after CKD at slow on transistors, so the
       pins' setup of 352 ps no longer fits the 1 ns word period.
     - breaks the data interface at slow
     - The decoder stays behind the 6-bit input register. In sub-DAC B a
       register of the ten decoded bits on CKA follows it, so B's decoder
       has 1 ns and B's path to CKB is one clock-to-output and one setup.
       Sub-DAC A needs none, because its retiming register is clocked by
       CKA itself one word period after its input register. B's latency
       grows by 1 ns, so a word now carries x[2n] in DA and x[2n+1] in DB.
     - ``subdac`` prints the setup at the data pins and the retiming
       setup slack at slow. The front end's output constraint comes with
       the front end.
     - partly
   * - 29
     - With ``apasync_mux`` drawn and extracted, every step window held
       an error of about 1 LSB 150 ps to 260 ps after its crossing when
       the other sub-DAC changed code, and the step bench settled in
       474 ps to 501 ps over the corners.
     - blocks settling and ramp
     - Phase lines split into connecting and dumping lines, each from
       its own half of the last buffer (``top-phase-line-kick.rst``), and
       a neutralizing MIM from each sub-DAC node to the other output
       against the coupling of the switch finger metal
       (``mux-finger-metal-kick.rst``).
     - ``step`` on the extracted block at every corner; ``skew`` of
       ``signoff/apasync_mux.toml`` and ``interleave`` measure each node
       against its own pair of lines.
     - partly
   * - 30
     - The whole-circuit records kept up to 20 ps between points, so the
       bench's 500 ps CK read 497.5 ps to 502.1 ps a period at cold and
       fast. Settling aligns its reference on crossings from the same
       record, and a glitch misplaced by 2 ps read as about 1 LSB: 471.5 ps
       at cold against 160.5 ps with a 2 ps cap.
     - judges the settling row falsely
     - Every whole-circuit bench prints ``record_spread_ps``, the spread of
       its own CK period (``top-record-precision.rst``). The step deck is
       capped at 2.5 ps. The wrdata reader keeps the last of several points
       at one time and still refuses a time that runs back.
     - ``tests/test_meas_precision.py``; rows ``step_record``,
       ``interleave_record`` and ``skew_record`` hold the spread to 0.2 ps
       at every corner; ``settling`` at every corner.
     - exists
   * - 31
     - The dumped sub-DAC's kick reached the connected output near the
       sample centre, 0.72 LSB at typical, and the ramp read 0.68 LSB next
       to its wraps.
     - blocks ramp at typical and slow
     - Traced path by path (``top-ramp-kick-trace.rst``). The largest path
       was the dump lines reaching the connected nodes through the finger
       metal of the off dump switches. A MIM from each node to the other
       dump line gives back 0.6 of the difference.
     - ``ramp`` and ``step`` at every corner on the extracted block. The
       ramp is still missed at slow and listed in ``signoff/pending``.
     - partly
   * - 32
     - The node testbench read the unit cascode at 0.049 V at slow and
       0.034 V at cold, against 0.130 V and 0.111 V in the step bench,
       because it drove both inputs of every switch driver together and the
       gates crossed near 0.4 V.
     - misjudges the stack
     - The node testbench takes its switch inputs from retiming registers
       (``analog-stack-benches.rst``) and prints each device's VDS less the
       model's VDSAT.
     - ``node`` of ``benches/blocks.toml`` at every corner. It shows the
       cascode 15 mV to 50 mV under its VDSAT at slow and cold, listed in
       ``signoff/pending``.
     - partly
   * - 33
     - ``make check`` and ``make main`` started with ``pip install`` into
       the interpreter, which a distribution's Python refuses.
     - blocks set-up on a fresh machine
     - The Makefile installs into a virtual environment in ``build/venv``
       and puts it first on PATH; ``.ci/run`` installs ``python3-venv``
       where it is missing.
     - ``make test`` and ``make main`` in a clean clone with Debian's
       Python 3.13 and an empty HOME.
     - exists
   * - 34
     - CI took 40 to 53 minutes against the 35 aimed at, with each ramp at
       14 to 18 minutes and every whole-circuit run carrying the 1,624
       extracted devices of ``apasync_mux``.
     - costs CI time
     - Core-minutes of every bench recorded in ``cpu_time.rst``. The
       step deck's 2.5 ps cap added about 44 core-minutes, and the
       extracted block's device count is left to its next drawing.
     - The clean-clone ``.ci/run`` of commit 83ff20e took 56.4 minutes,
       still over the aim.
     - partly
   * - 35
     - CKD was low 220 ps at slow and cold, under the kit flip-flop's
       least low pulse, so no word launched.
     - blocks conversion at slow and cold
     - CKD driver 8/16 um, tripping low.
     - ``step`` rows ``launched`` and ``ckd_low``, every corner.
     - exists
   * - 36
     - The README gave no ports, IREF or reset, one range for three supplies,
       and no settling reference.
     - misleads users
     - Port section, supplies tied, reference stated.
     - ``step`` with split supplies, once, at fast and slow.
     - run
