* ==============================================================================
* static_sweep.sp              DC sweep of every code on both phases
* ==============================================================================
* A sweep that stops short of code 63 (a point that did not converge) ends
* the run with an error before its file is written.
*
* Most code changes flip several bench drivers and switch drivers at once,
* and Newton from the previous code then often fails, so the point falls
* back to gmin stepping. noopiter sends that fallback straight to gmin
* stepping and itl2=50 gives up on the failing Newton early. This took a
* sample from 3.4 to about 1 minute at typical with the same solutions to
* 1e-7 LSB.

.control
set num_threads=1
option reltol=1e-4 itl1=500 itl2=50 noopiter
set wr_singlescale
set wr_vecnames
save v(OUTP) v(OUTN) v(PHA) v(PHB)

* sub-DAC A on the output
alter vphase dc = 0
dc vcode 0 63 1
let out_v = v(outn) - v(outp)
if length(out_v) ne 64
  echo "error: the phase 0 sweep holds $&length(out_v) of 64 codes"
  quit 1
end
wrdata static_0.txt out_v v(pha) v(phb)

* sub-DAC B on the output
alter vphase dc = 1
dc vcode 0 63 1
let out_v = v(outn) - v(outp)
if length(out_v) ne 64
  echo "error: the phase 1 sweep holds $&length(out_v) of 64 codes"
  quit 1
end
wrdata static_1.txt out_v v(pha) v(phb)
.endc
