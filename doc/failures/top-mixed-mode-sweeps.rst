Mixed-mode data source in the static sweeps
===========================================

1. Symptom
----------

One version of the benches launched the data from XSPICE flip-flops clocked
by CKD, so that the launch would follow the divider's phase at every corner.
With mismatch, the static DC sweeps then stopped after about 12 codes with
"too many analog/event-driven solution alternations", and ngspice cut trtol
to 1 for every transient that held an XSPICE device.

2. Cause
--------

The event-driven flip-flops and the analog solution alternated at every DC
point, and ngspice treats any deck with an XSPICE device as mixed-mode in
its transient time step control.

3. Fix
------

The data source is a plain PWL source. Each transient bench first runs a
6.5 ns probe transient (``benches/common/launch.sp``), finds the first CKA
edge after 4.5 ns, and launches word 0 half a word period after it, so the
launch follows the divider's phase at every corner without an event-driven
device.
