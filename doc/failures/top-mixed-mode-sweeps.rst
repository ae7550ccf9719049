Mixed-mode data source in the static sweeps
===========================================

One version of the benches launched the data from XSPICE flip-flops clocked
by CKD, so that the launch would follow the divider's phase at every corner.
With mismatch, the static DC sweeps then stopped after about 12 codes with
"too many analog/event-driven solution alternations", and ngspice cut trtol
to 1 for every transient that held an XSPICE device. The data source is a
plain PWL source again, whose word changes sit between the CKD edges of both
divider phases, and the sweeps allow 200 iterations a point.
