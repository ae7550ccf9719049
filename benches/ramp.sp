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

* The data source drives word n from n ns plus 4.39 ns. The divider starts
* one CK period later at slow and cold than at typical and fast, so the CKD
* edges fall near x.1 or x.8 ns depending on corner; changes at x.39 ns stay
* clear of either. Word 0 is launched after the divider has started at every
* corner, and the post script prints the launch-to-capture time.
.param tck0=200p trst=1.85n

xdata  DA5 DA4 DA3 DA2 DA1 DA0 DB5 DB4 DB3 DB2 DB1 DB0 dvdd_src 0 stim_ramp
+      offer=4.39n

.control
set num_threads=1
save v(outp) v(outn) v(ck) v(da5) v(xdut.xmux.pha) v(xdut.xmux.phb) v(xdut.cka)
tran 20p 80n
set wr_singlescale
set wr_vecnames
wrdata ramp.txt v(outp) v(outn) v(ck) v(da5) v(xdut.xmux.pha) v(xdut.xmux.phb) v(xdut.cka)
.endc
