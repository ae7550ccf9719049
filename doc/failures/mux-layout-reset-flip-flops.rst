Reset flip-flops too weak for their drawn lines
===============================================

1. Symptom
----------

On the extracted netlist at the slow corner, 7 of 10 mismatch samples never
started the divider: PHA stayed low and PHB high for the whole run, and no
measure found a crossing. Without mismatch the divider started, but the
output of the first flip-flop stayed high during reset and drifted between
0.8 V and 1.1 V, so the reset was released at the RSTN edge, not one CK
period later.

2. Cause
--------

The synchronizer was first drawn as one cluster whose links all ran at its
edge. The latch nodes of the flip-flops carried 13 fF to 56 fF of wire, and
clocked inverters of 1/0.5 um could not move the slave node past the
threshold of its output inverter within the high half of CK at slow. The
slave keeper then pulled the node back. After the first change, the
flip-flop clock ckr also carried 55 fF of bus and about 40 fF of gate from a
2/1 um inverter, and rose 100 ps after ckp fell, so the master input stayed
shut while the master keeper opened.

3. Fix
------

Each flip-flop is a cluster of its own, with the links of its latch nodes
beside its devices, and the lines between the flip-flops run on bus tracks.
The latch nodes carry 12 fF to 15 fF. The clocked inverters are 4/2 um, the
master inverter 4/2 um, the output inverter 8/4 um and the clock inverter of
the flip-flops 16/8 um.

The flip-flops still change state more slowly than on the schematic. At
slow a flip-flop that starts in the wrong state needs about 1 ns to flush
it, and at cold RSTN to the first commutation takes about 2.6 ns. The skew
bench therefore releases RSTN at 2.45 ns and counts windows from 6.5 ns;
with the earlier release at 1.45 ns the reset was let go directly by RSTN,
asserted again when the second flip-flop flushed, and the divider restarted
inside the measured span at cold. A compact flip-flop layout, with latch
nodes of a few femtofarads, is still open.
