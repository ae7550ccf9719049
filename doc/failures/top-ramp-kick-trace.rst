Dumped sub-DAC kick at the sample centre, path by path
=======================================================

1. Symptom
----------

The ramp bench at typical reads +0.66 to +0.69 LSB at sample 126, where
sub-DAC A plays code 0 while the dumped sub-DAC B goes from 0 to 62 in the
window being read. The gates of the dumped sub-DAC move 156 ps after the
crossing that opens the window, so its kick lands near the 250 ps sample
centre. This note traces that kick at the typical corner, one coupling path
at a time, on the extracted ``apasync_mux``.

2. Method
---------

Every run is the deck written by ``signoff sim signoff/apasync.toml step
--corner typ`` for the circuit of commit 869ec23, rerun with ngspice
outside signoff, with ``tran 3p`` and a data stimulus written for the
trace. The
launch time is the one found by the pre-run of ``launch.sp`` (4.032 ns),
given as a fixed value. The stimulus holds A at code 0 for windows 0 to 6
while B goes from 0 to 63 at sample 5, so A window 4 holds the kick and
nothing else, as sample 126 of the ramp does. A then steps from 0 to 63 at
sample 8 with B steady at 63, which gives the connected sub-DAC's own
settling tail without a kick.

The kick is the differential output of A window 4 less the mean of A
windows 0 and 2 at the same point, 200 ps and 250 ps after the opening
crossing. The LSB is 6.413 mV. Each path was isolated by deleting its
capacitors from a copy of the extracted netlist, so its share is the
landed figure less the figure of that run. The runs are named in the
tables by their scratch folders, which are not kept. Two records
(``k_dump_mims_60``, ``p60_step``) held 87 repeated time points, which the
wrdata reader then refused, so the repeats were dropped before reading.

3. Shares
---------

The table below gives each path's share of the kick. A positive share is
an error of the sign seen at sample 126.

.. list-table::
   :header-rows: 1

   * - Path
     - Change that isolates it
     - 200 ps
     - 250 ps
     - Run
   * - Dump lines to the connected sub-DAC's nodes, through the finger
       metal of its off dump switches (57.4 fF P to DUMPP, 63.6 fF N to
       DUMPN, 10.5 fF P to DUMPN, 2.6 fF N to DUMPP)
     - the 8 node to dump line capacitors deleted
     - +0.78
     - +0.58
     - ``k_no_node_dump``
   * - Sub-DAC nodes to the outputs, finger metal and neutralizing MIMs
     - the 8 node to output capacitors and the 4 MIMs deleted
     - -0.18
     - +0.03
     - ``k_no_node_out``
   * - Dump lines to the outputs (16.4 fF DUMPP to OUTN)
     - the 4 dump line to output capacitors deleted
     - -0.21
     - -0.03
     - ``k_no_dump_out``
   * - Phase lines PHA, PHB, PHAD, PHBD to nodes, outputs and dump lines
     - the 26 capacitors deleted
     - -0.01
     - 0.00
     - ``k_no_phase``
   * - Analog nets among their own kind, to VSS and to ``cvdd_int``
     - the 22 capacitors deleted
     - -0.05
     - +0.02
     - ``k_no_rest``
   * - Word clocks to the analog nets
     - none, the extraction holds no such capacitor
     - 0
     - 0
     - none
   * - Junction areas of the commutator
     - none, the extracted totals of every net equal the schematic's
     - 0
     - 0
     - none
   * - Devices' own path, remainder
     - by difference
     - +0.38
     - +0.12
     - none
   * - Devices' own path, direct
     - the 68 capacitors and 4 MIMs above deleted
     - +0.20
     - +0.17
     - ``k_no_all``
   * - Landed kick
     - none
     - +0.72
     - +0.72
     - ``base_kick``

The drawn shares add up to +0.33 LSB at 200 ps and +0.60 LSB at 250 ps.
With every one of those capacitors deleted at once (``k_no_all``), the
devices alone gave +0.20 LSB at 200 ps and +0.17 LSB at 250 ps, so the
paths do not add exactly, and the devices' own share lies between the two
figures.
The junction areas were compared in the netlists: the 50 extracted fingers
of each switch hold 47.5 um2 and 269 um of drain and 49.0 um2 and
279.6 um of source on the same nets as the schematic device of 50 fingers.
The word clocks have no extracted capacitance to a sub-DAC node, an output
or a dump line.

The phase lines move with the data only a little. Against A window 2, PHA
stays within 0.9 mV in window 4, while PHB and PHAD dip by 14 mV and 13 mV
at 175 ps. PHB and PHAD reach both outputs alike, so their dip is common
mode. Their shapes are otherwise the same in every window and cancel in
the comparison.

The connected sub-DAC's own settling tail, A from 0 to 63 with B steady
(A window 8 of ``base_kick`` against A and B windows 11 to 14), is
+0.07 LSB at 200 ps and +0.02 LSB at 250 ps.

4. Cause
--------

The largest path is the dump lines reaching the connected sub-DAC's nodes.
Each off dump switch of the connected sub-DAC couples its node to its dump
line through the metal of its 50 fingers, the coupling that
``mux-finger-metal-kick.rst`` neutralized between nodes and outputs. The
dump lines sit on 25 ohm replica loads and swing by about 200 mV when the
dumped sub-DAC changes by 63 codes. The charge enters the connected nodes,
which pass it straight to the outputs.

The two dump lines do not move alike. After B's gates move, DUMPP falls
by 189 mV by 200 ps, while DUMPN has risen only 107 mV at 200 ps and
180 mV at 250 ps and settles near 300 ps. The P node couples to DUMPP and
the N node to DUMPN, so the slow rise of DUMPN drives current into NAN
through 63.6 fF right across the sample centre.

5. Proposed change
------------------

Each sub-DAC node is given a MIM capacitor to the other dump line, in the
way of the node to output MIMs, so that the dump line swing reaches both
nodes of the connected sub-DAC more alike. The full neutralizing value is
the extracted same-side coupling less the cross coupling, 46.9 fF at a P
node and 61.0 fF at an N node. The kick into the connected sub-DAC depends
on its code, however, and the full value overcorrects the step bench, so
0.6 of it is proposed. The values are listed in the table below.

.. list-table::
   :header-rows: 1

   * - Capacitor
     - Nodes
     - Full value
     - Proposed
     - Square
   * - P node
     - NAP to DUMPN, NBP to DUMPN
     - 46.9 fF
     - 28.2 fF
     - 4.28 um
   * - N node
     - NAN to DUMPP, NBN to DUMPP
     - 61.0 fF
     - 36.6 fF
     - 4.89 um

Both values were added to copies of the extracted netlist and run in the
kick stimulus and in the step stimulus of ``benches/stimulus/step.sp``.
The first window of each step is read against its settled windows 4 to 7,
as the step bench reads it, and the settling times are those of
``apasync_bench/step.py`` on the ``tran 3p`` record. The results are
listed in the table below, in LSB.

.. list-table::
   :header-rows: 1

   * - Figure
     - As landed
     - Full value
     - 0.6 of it
   * - Kick, A at 0, B 0 to 63, 200 ps
     - +0.72
     - -0.04
     - +0.25
   * - Kick, A at 0, B 0 to 63, 250 ps
     - +0.72
     - +0.13
     - +0.37
   * - Step up on A, first window, 200 ps / 250 ps
     - +0.26 / +0.34
     - -0.47 / -0.25
     - -0.20 / -0.01
   * - Step down on B, first window, 200 ps / 250 ps
     - -0.23 / -0.36
     - +0.28 / +0.28
     - +0.10 / +0.03
   * - Step up on B, first window, 200 ps / 250 ps
     - +0.09 / +0.40
     - -0.50 / -0.29
     - -0.29 / -0.02
   * - Step down on A, first window, 200 ps / 250 ps
     - -0.37 / -0.31
     - +0.25 / +0.25
     - +0.02 / +0.02
   * - Settling, slowest of the four steps
     - 130.9 ps
     - 217.1 ps
     - 121.7 ps
   * - Settling, A up, B down, B up, A down
     - 123.8, 130.9, 127.0, 127.2 ps
     - 110.1, 116.3, 217.1, 113.1 ps
     - 114.8, 121.7, 118.7, 118.2 ps
   * - Runs
     - ``base_kick``, ``base_step``
     - ``k_dump_mims``, ``p_step``
     - ``k_dump_mims_60``, ``p60_step``

The change leaves the switch gates where they were (155.3 ps from the
dumping crossing on A, 144.9 ps on B) and the full scale at 8.05 mA.
With the full value the kick over the window peaked at 0.14 LSB at
250 ps, against 0.88 LSB at 225 ps as landed. Why the same capacitors act
differently when the connected sub-DAC steps to 63 was not traced.

6. Drawn change
---------------

The capacitors of 0.6 of the full value were placed in
``apasync_commutator.sp`` and drawn in ``layout/apasync_mux.py`` below the
node to output MIMs, with the bottom plate on the node and the top plate
on the dump line. The block passed DRC and LVS. With the CKA driver of
``mux-cka-cold-budget.rst`` widened in the same change, ``signoff sim
signoff/apasync.toml`` gave the figures below on the extracted block.

.. list-table::
   :header-rows: 1

   * - Figure
     - typ
     - slow
     - cold
     - fast
   * - Ramp error (sample)
     - 0.33 LSB (126)
     - 0.63 LSB (128)
     - 0.29 LSB (128)
     - 0.20 LSB (62)
   * - Settling, slowest step
     - 121.2 ps
     - 161.5 ps
     - 151.4 ps
     - 100.8 ps

The ramp is met at typical, cold and fast. At slow it is still missed, as
``top-ramp-attempts.rst`` describes. The drawn plates' own coupling was not
read from the extraction pair by pair, the schematic of ``apasync_mux`` in
the kick stimulus was not run, and the slow rise of DUMPN against the fast
fall of DUMPP, which sets the residual, was not traced to its cause in the
dumped sub-DAC's switch drivers. Moving the dumped sub-DAC's switching
earlier was not tried.
