* ==============================================================================
* harness.sp                   whole-circuit environment of the benches
* ==============================================================================
* Expects the parameters tck0 (first CK edge) and trst (RSTN release), and
* the data stimulus instance from the deck, which drives the D inputs SA5 to
* SB0 from launch_src. CK and RSTN swing CVDD, data DVDD.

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

* ------------------------------------------------------------------------------
* Data source
* ------------------------------------------------------------------------------
* Kit flip-flops on a rail of their own launch each word on the rising edge
* of CKD, and the input registers capture it one CKD period later. RSTN
* clears them, so they start from a known state.
vlaunch launch_src 0   {dvdd}
xfeedl launch_src LVDD bench_supply
xlaunch SA5 SA4 SA3 SA2 SA1 SA0 SB5 SB4 SB3 SB2 SB1 SB0
+      DA5 DA4 DA3 DA2 DA1 DA0 DB5 DB4 DB3 DB2 DB1 DB0 CKD RSTN LVDD 0 bench_launch

.subckt bench_launch sa5 sa4 sa3 sa2 sa1 sa0 sb5 sb4 sb3 sb2 sb1 sb0
+ da5 da4 da3 da2 da1 da0 db5 db4 db3 db2 db1 db0 ckd rstn vdd vss
xfa5   da5    qna5   ckd    sa5    rstn   vdd    vss    sg13g2_dfrbp_1
xfa4   da4    qna4   ckd    sa4    rstn   vdd    vss    sg13g2_dfrbp_1
xfa3   da3    qna3   ckd    sa3    rstn   vdd    vss    sg13g2_dfrbp_1
xfa2   da2    qna2   ckd    sa2    rstn   vdd    vss    sg13g2_dfrbp_1
xfa1   da1    qna1   ckd    sa1    rstn   vdd    vss    sg13g2_dfrbp_1
xfa0   da0    qna0   ckd    sa0    rstn   vdd    vss    sg13g2_dfrbp_1
xfb5   db5    qnb5   ckd    sb5    rstn   vdd    vss    sg13g2_dfrbp_1
xfb4   db4    qnb4   ckd    sb4    rstn   vdd    vss    sg13g2_dfrbp_1
xfb3   db3    qnb3   ckd    sb3    rstn   vdd    vss    sg13g2_dfrbp_1
xfb2   db2    qnb2   ckd    sb2    rstn   vdd    vss    sg13g2_dfrbp_1
xfb1   db1    qnb1   ckd    sb1    rstn   vdd    vss    sg13g2_dfrbp_1
xfb0   db0    qnb0   ckd    sb0    rstn   vdd    vss    sg13g2_dfrbp_1
cckd   ckd    vss    30f                                    $ clock wire to the twelve flip-flops
cda5   da5    vss    20f                                    $ data wire to the pin
cda4   da4    vss    20f                                    $ as cda5
cda3   da3    vss    20f                                    $ as cda5
cda2   da2    vss    20f                                    $ as cda5
cda1   da1    vss    20f                                    $ as cda5
cda0   da0    vss    20f                                    $ as cda5
cdb5   db5    vss    20f                                    $ as cda5
cdb4   db4    vss    20f                                    $ as cda5
cdb3   db3    vss    20f                                    $ as cda5
cdb2   db2    vss    20f                                    $ as cda5
cdb1   db1    vss    20f                                    $ as cda5
cdb0   db0    vss    20f                                    $ as cda5
.ends bench_launch
