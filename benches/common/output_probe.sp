* ==============================================================================
* output_probe.sp              output resistance of the analog path at DC
* ==============================================================================
* With sub-DAC A on the output at code 0, 1 mA is drawn from OUTP. The step
* bench divides its output swing by this resistance for the full-scale
* current of a side.

iprobe   OUTP   0      0

.control
alter vphase dc = 0
alter vcode dc = 0
op
let probe_off = v(outp)
echo "probe_off $&probe_off"
alter iprobe dc = 1e-3
op
let probe_on = v(outp)
echo "probe_on $&probe_on"
.endc
