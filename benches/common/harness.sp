* ==============================================================================
* harness.sp                   whole-circuit environment of the benches
* ==============================================================================
* Expects the parameters tck0 (first CK edge) and trst (RSTN release), and
* the data stimulus instance from the deck. CK and RSTN swing CVDD, data DVDD.

* ------------------------------------------------------------------------------
* Supplies through their feeds
* ------------------------------------------------------------------------------
vavdd  avdd_src 0      {vdd}
vdvdd  dvdd_src 0      {dvdd}
vcvdd  cvdd_src 0      {dvdd}
vterm  term_src 0      {vdd}
xfeeda avdd_src AVDD   bench_supply
xfeedd dvdd_src DVDD   bench_supply
xfeedc cvdd_src CVDD   bench_supply

* ------------------------------------------------------------------------------
* Clock, reset and reference
* ------------------------------------------------------------------------------
vck    ck_src   0      pulse(0 {dvdd} {tck0} 30p 30p 220p 500p)
xdrvck ck_src   CK     cvdd_src 0 bench_driver
vrst   rst_src  0      pwl(0 0 {trst} 0 {trst+30p} {dvdd})
xdrvrs rst_src  RSTN   cvdd_src 0 bench_driver
iref   avdd_src IREF   100u

* ------------------------------------------------------------------------------
* Device under test
* ------------------------------------------------------------------------------
xdut   CK RSTN DA5 DA4 DA3 DA2 DA1 DA0 DB5 DB4 DB3 DB2 DB1 DB0 CKD IREF
+      OUTP OUTN AVDD DVDD CVDD 0 apasync

* ------------------------------------------------------------------------------
* Loads
* ------------------------------------------------------------------------------
* The far-end terminations hang on the receiver's own supply, term_src, so
* their current is not counted in the DAC's power.
xlinep OUTP     FARP   term_src AVDD 0 bench_line
xlinen OUTN     FARN   term_src AVDD 0 bench_line
cckd   CKD      0      50f
