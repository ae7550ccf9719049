* ==============================================================================
* ramp.sp                      code ramp at 2 GS/s
* ==============================================================================
* The whole circuit plays the ramp up and down with a 62 to 0 wrap on each
* sub-DAC. The ramp command runs this part after the static transfer of the
* analog path.

.include common/stimulus.sp
.include common/harness.sp
.include stimulus/ramp.sp
.include ../spice/apasync.sp

* RSTN is released once the reset synchronizer has flushed its start-up state.
.param tck0=200p trst=1.45n

xdata  SA5 SA4 SA3 SA2 SA1 SA0 SB5 SB4 SB3 SB2 SB1 SB0 launch_src 0 stim_ramp
+      offer={offer}

.include common/launch.sp

.control
set num_threads=1
save v(outp) v(outn) v(ck) v(da5) v(xdut.xmux.pha) v(xdut.xmux.phb) v(xdut.cka)
let tstop = $launch + 71.5n
tran 20p $&tstop
set wr_singlescale
set wr_vecnames
wrdata ramp.txt v(outp) v(outn) v(ck) v(da5) v(xdut.xmux.pha) v(xdut.xmux.phb) v(xdut.cka)
.endc
