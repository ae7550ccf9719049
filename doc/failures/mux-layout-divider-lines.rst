Divider setup lost in the first extracted layout
================================================

1. Symptom
----------

The first extracted ``apasync_mux`` gave 1.02 ps of skew at the slow corner
with no mismatch, and the divider setup at the synchronizing array fell from
91 ps on the schematic to 24 ps. Both enables still moved at the clock edge.

2. Cause
--------

The master inputs that cross the axis (``ua`` and ``ub``), the enables and the
master clocks ran on Metal4 lines across the whole block, and the enables and
the crossing master inputs were taken to link columns at the outer edge of the
divider. The master inputs carried 133 fF and 114 fF of wire, the enables
86 fF and 82 fF. The NOR pull-up, already the slow side of the divider, then
settled after the masters had opened, and the falling enable came 25 ps before
the edge.

3. Fix
------

The enables and the crossing master inputs leave each divider half next to
the axis, the keepers sit beside the masters, and every line across the axis
is cut to the span of its gates and links. The master inputs now carry 39 fF
and 40 fF, the enables 60 fF and 58 fF, and the setup at slow is 60 ps on
the extracted netlist.
