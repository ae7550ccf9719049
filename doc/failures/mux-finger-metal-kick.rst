Dumped node kicking the output through the switch finger metal
==============================================================

1. Symptom
----------

With the phase lines split (``top-phase-line-kick.rst``) and the block
drawn and extracted, the step bench at typical
(``signoff sim signoff/apasync.toml step --corner typ``) still settled in
250 ps to 267 ps, against 78 ps to 83 ps for the split on the schematic.
Each window held an error of about 1 LSB between 150 ps and 260 ps after
its crossing whenever the other sub-DAC changed code in it, the same kick
as before the split.

2. Cause
--------

The extraction of the drawn block holds 46.3 fF from each P node to OUTP
and 51.6 fF from each N node to OUTN, against 2.4 fF and 2.2 fF to the
other output. It is the source and drain metal of the 50 fingers of the
switch that holds the node off the output: each switch of 250 um has
about 0.2 fF of finger metal coupling a micrometre of width, which the
device model does not hold. When the dumped sub-DAC changes code, its P
node falls by about 230 mV in 40 ps and its N node rises over some
150 ps, and the unequal swings reach the two outputs through those
capacitances as a differential charge.

Two runs of the same step deck at typical, with the extracted netlist
edited by hand, showed it:

- the four node to same-side output capacitances removed: every step
  settled in 102 ps to 109 ps;
- those four kept and the same values added from each node to the other
  output: 119 ps to 123 ps.

3. Fix
------

Each node has a MIM capacitor to the other output, 43.9 fF at a P node
(5.36 um square) and 49.3 fF at an N node (5.68 um square), the
extracted coupling less what the node already has to that output. The
node swing then reaches both outputs alike. The capacitors are drawn
under the switches over the Metal4 tracks, bottom plate on the node track
and top plate on the output track. The step bench with the extracted
block then settled in 118 ps to 125 ps at typical and 165 ps to 168 ps at
slow. A schematic run has no finger metal, so there the capacitors kick
the output with the other sign.
