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

xdata  DA5 DA4 DA3 DA2 DA1 DA0 DB5 DB4 DB3 DB2 DB1 DB0 dvdd_src 0 stim_ramp
+      offer={offer}

.include common/launch.sp

.control
set num_threads=1
save v(outp) v(outn) v(ck) v(da5) v(xdut.xmux.pha) v(xdut.xmux.phb) v(xdut.cka)
let tstop = $launch + 70.5n
tran 20p $&tstop
set wr_singlescale
set wr_vecnames
wrdata ramp.txt v(outp) v(outn) v(ck) v(da5) v(xdut.xmux.pha) v(xdut.xmux.phb) v(xdut.cka)
.endc
