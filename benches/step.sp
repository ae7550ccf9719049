* ==============================================================================
* step.sp                      full-scale steps on both sub-DACs
* ==============================================================================
* The whole circuit plays 0-63-0 steps opening on each sub-DAC in turn. The
* step command runs this part after the static transfer of the analog path.

.include common/stimulus.sp
.include common/harness.sp
.include stimulus/step.sp
.include ../spice/apasync.sp

* ------------------------------------------------------------------------------
* Timing
* ------------------------------------------------------------------------------
* RSTN is released once the reset synchronizer has flushed its start-up state.
.param tck0=200p trst=1.45n

xdata  SA5 SA4 SA3 SA2 SA1 SA0 SB5 SB4 SB3 SB2 SB1 SB0 launch_src 0 stim_step
+      offer={offer}

.include common/launch.sp

.control
set num_threads=1

* ------------------------------------------------------------------------------
* Steps at 2 GS/s
* ------------------------------------------------------------------------------
save v(outp) v(outn) v(ck) v(da5) v(xdut.xmux.pha) v(xdut.xmux.phb)
+ v(xdut.cka) v(ckd) v(xdut.ckb) v(xdut.nap) v(xdut.nan) v(xdut.nbp) v(xdut.nbn)
+ v(xdut.dumpp) v(xdut.dumpn)
+ v(xdut.xsuba.xarray.tail_therm1) v(xdut.xsuba.xarray.xcell_therm1_1.tail)
+ v(xdut.xsubb.xarray.tail_therm1) v(xdut.xsubb.xarray.xcell_therm1_1.tail)
+ v(xdut.xsuba.on_therm1) v(xdut.xsuba.off_therm1)
+ v(xdut.xsubb.on_therm1) v(xdut.xsubb.off_therm1)
+ v(xdut.xsuba.xarray.xswitch_therm1.gatep) v(xdut.xsuba.xarray.xswitch_therm1.gaten)
+ v(xdut.xsubb.xarray.xswitch_therm1.gatep) v(xdut.xsubb.xarray.xswitch_therm1.gaten)
* The step is capped at 2.5 ps because settling reads the commutation glitch
* of each window against the settled windows. With a 20 ps cap the bench's
* CK read 497.5 ps to 502.1 ps a period at cold and fast, and a glitch that
* far off read as about 1 LSB. With 2.5 ps it reads within 0.17 ps at slow.
let tstop = $launch + 25.5n
tran 2.5p $&tstop
set wr_singlescale
set wr_vecnames
wrdata step.txt v(outp) v(outn) v(ck) v(da5) v(xdut.xmux.pha) v(xdut.xmux.phb)
+ v(xdut.cka) v(ckd) v(xdut.ckb) v(xdut.nap) v(xdut.nan) v(xdut.nbp) v(xdut.nbn)
+ v(xdut.dumpp) v(xdut.dumpn)
+ v(xdut.xsuba.xarray.tail_therm1) v(xdut.xsuba.xarray.xcell_therm1_1.tail)
+ v(xdut.xsubb.xarray.tail_therm1) v(xdut.xsubb.xarray.xcell_therm1_1.tail)
+ v(xdut.xsuba.on_therm1) v(xdut.xsuba.off_therm1)
+ v(xdut.xsubb.on_therm1) v(xdut.xsubb.off_therm1)
+ v(xdut.xsuba.xarray.xswitch_therm1.gatep) v(xdut.xsuba.xarray.xswitch_therm1.gaten)
+ v(xdut.xsubb.xarray.xswitch_therm1.gatep) v(xdut.xsubb.xarray.xswitch_therm1.gaten)
.endc
