* ==============================================================================
* analog_path.sp               bias, sub-DAC arrays, commutator and loads
* ==============================================================================
* The switch inputs follow the voltage of node code (in codes, both sub-DACs
* alike) and node phase picks the sub-DAC on the output (0 for A, 1 for B).
* Every input reaches the IP through its own bench driver, so the DC solution
* holds no latch.

* The leaf cells come from the configuration, the array from its file.
.include ../../spice/apasync_array.sp

* ------------------------------------------------------------------------------
* Supplies and reference
* ------------------------------------------------------------------------------
vavdd    avdd_src  0      {vdd}
vdvdd    dvdd_src  0      {dvdd}
vcvdd    cvdd_src  0      {dvdd}
vterm    term_src  0      {vdd}
xfeeda   avdd_src  AVDD   bench_supply
xfeedd   dvdd_src  DVDD   bench_supply
xfeedc   cvdd_src  CVDD   bench_supply
iref     avdd_src  IREF   100u

* ------------------------------------------------------------------------------
* Code and phase
* ------------------------------------------------------------------------------
* Half a code is added before each floor, so a swept value a little under a
* whole code still decodes to it.
vcode    code      0      0
vphase   phase     0      0
bon_therm1  on_therm1_src   0 v = {dvdd}*(floor((v(code)+0.5)/8) >= 1 ? 1 : 0)
boff_therm1 off_therm1_src  0 v = {dvdd}*(1 - (floor((v(code)+0.5)/8) >= 1 ? 1 : 0))
bon_therm2  on_therm2_src   0 v = {dvdd}*(floor((v(code)+0.5)/8) >= 2 ? 1 : 0)
boff_therm2 off_therm2_src  0 v = {dvdd}*(1 - (floor((v(code)+0.5)/8) >= 2 ? 1 : 0))
bon_therm3  on_therm3_src   0 v = {dvdd}*(floor((v(code)+0.5)/8) >= 3 ? 1 : 0)
boff_therm3 off_therm3_src  0 v = {dvdd}*(1 - (floor((v(code)+0.5)/8) >= 3 ? 1 : 0))
bon_therm4  on_therm4_src   0 v = {dvdd}*(floor((v(code)+0.5)/8) >= 4 ? 1 : 0)
boff_therm4 off_therm4_src  0 v = {dvdd}*(1 - (floor((v(code)+0.5)/8) >= 4 ? 1 : 0))
bon_therm5  on_therm5_src   0 v = {dvdd}*(floor((v(code)+0.5)/8) >= 5 ? 1 : 0)
boff_therm5 off_therm5_src  0 v = {dvdd}*(1 - (floor((v(code)+0.5)/8) >= 5 ? 1 : 0))
bon_therm6  on_therm6_src   0 v = {dvdd}*(floor((v(code)+0.5)/8) >= 6 ? 1 : 0)
boff_therm6 off_therm6_src  0 v = {dvdd}*(1 - (floor((v(code)+0.5)/8) >= 6 ? 1 : 0))
bon_therm7  on_therm7_src   0 v = {dvdd}*(floor((v(code)+0.5)/8) >= 7 ? 1 : 0)
boff_therm7 off_therm7_src  0 v = {dvdd}*(1 - (floor((v(code)+0.5)/8) >= 7 ? 1 : 0))
bon_lsb2    on_lsb2_src     0 v = {dvdd}*(floor((v(code)+0.5)/4) - 2*floor((v(code)+0.5)/8))
boff_lsb2   off_lsb2_src    0 v = {dvdd}*(1 - (floor((v(code)+0.5)/4) - 2*floor((v(code)+0.5)/8)))
bon_lsb1    on_lsb1_src     0 v = {dvdd}*(floor((v(code)+0.5)/2) - 2*floor((v(code)+0.5)/4))
boff_lsb1   off_lsb1_src    0 v = {dvdd}*(1 - (floor((v(code)+0.5)/2) - 2*floor((v(code)+0.5)/4)))
bon_lsb0    on_lsb0_src     0 v = {dvdd}*(floor(v(code)+0.5) - 2*floor((v(code)+0.5)/2))
boff_lsb0   off_lsb0_src    0 v = {dvdd}*(1 - (floor(v(code)+0.5) - 2*floor((v(code)+0.5)/2)))
bpha     pha_src   0      v = {dvdd}*(1 - v(phase))
bphb     phb_src   0      v = {dvdd}*v(phase)

* ------------------------------------------------------------------------------
* Pin drivers
* ------------------------------------------------------------------------------
xon_a_therm1     on_therm1_src  ON_A_THERM1  DVDD 0 bench_driver
xoff_a_therm1    off_therm1_src OFF_A_THERM1 DVDD 0 bench_driver
xon_a_therm2     on_therm2_src  ON_A_THERM2  DVDD 0 bench_driver
xoff_a_therm2    off_therm2_src OFF_A_THERM2 DVDD 0 bench_driver
xon_a_therm3     on_therm3_src  ON_A_THERM3  DVDD 0 bench_driver
xoff_a_therm3    off_therm3_src OFF_A_THERM3 DVDD 0 bench_driver
xon_a_therm4     on_therm4_src  ON_A_THERM4  DVDD 0 bench_driver
xoff_a_therm4    off_therm4_src OFF_A_THERM4 DVDD 0 bench_driver
xon_a_therm5     on_therm5_src  ON_A_THERM5  DVDD 0 bench_driver
xoff_a_therm5    off_therm5_src OFF_A_THERM5 DVDD 0 bench_driver
xon_a_therm6     on_therm6_src  ON_A_THERM6  DVDD 0 bench_driver
xoff_a_therm6    off_therm6_src OFF_A_THERM6 DVDD 0 bench_driver
xon_a_therm7     on_therm7_src  ON_A_THERM7  DVDD 0 bench_driver
xoff_a_therm7    off_therm7_src OFF_A_THERM7 DVDD 0 bench_driver
xon_a_lsb2       on_lsb2_src    ON_A_LSB2    DVDD 0 bench_driver
xoff_a_lsb2      off_lsb2_src   OFF_A_LSB2   DVDD 0 bench_driver
xon_a_lsb1       on_lsb1_src    ON_A_LSB1    DVDD 0 bench_driver
xoff_a_lsb1      off_lsb1_src   OFF_A_LSB1   DVDD 0 bench_driver
xon_a_lsb0       on_lsb0_src    ON_A_LSB0    DVDD 0 bench_driver
xoff_a_lsb0      off_lsb0_src   OFF_A_LSB0   DVDD 0 bench_driver

xon_b_therm1     on_therm1_src  ON_B_THERM1  DVDD 0 bench_driver
xoff_b_therm1    off_therm1_src OFF_B_THERM1 DVDD 0 bench_driver
xon_b_therm2     on_therm2_src  ON_B_THERM2  DVDD 0 bench_driver
xoff_b_therm2    off_therm2_src OFF_B_THERM2 DVDD 0 bench_driver
xon_b_therm3     on_therm3_src  ON_B_THERM3  DVDD 0 bench_driver
xoff_b_therm3    off_therm3_src OFF_B_THERM3 DVDD 0 bench_driver
xon_b_therm4     on_therm4_src  ON_B_THERM4  DVDD 0 bench_driver
xoff_b_therm4    off_therm4_src OFF_B_THERM4 DVDD 0 bench_driver
xon_b_therm5     on_therm5_src  ON_B_THERM5  DVDD 0 bench_driver
xoff_b_therm5    off_therm5_src OFF_B_THERM5 DVDD 0 bench_driver
xon_b_therm6     on_therm6_src  ON_B_THERM6  DVDD 0 bench_driver
xoff_b_therm6    off_therm6_src OFF_B_THERM6 DVDD 0 bench_driver
xon_b_therm7     on_therm7_src  ON_B_THERM7  DVDD 0 bench_driver
xoff_b_therm7    off_therm7_src OFF_B_THERM7 DVDD 0 bench_driver
xon_b_lsb2       on_lsb2_src    ON_B_LSB2    DVDD 0 bench_driver
xoff_b_lsb2      off_lsb2_src   OFF_B_LSB2   DVDD 0 bench_driver
xon_b_lsb1       on_lsb1_src    ON_B_LSB1    DVDD 0 bench_driver
xoff_b_lsb1      off_lsb1_src   OFF_B_LSB1   DVDD 0 bench_driver
xon_b_lsb0       on_lsb0_src    ON_B_LSB0    DVDD 0 bench_driver
xoff_b_lsb0      off_lsb0_src   OFF_B_LSB0   DVDD 0 bench_driver

xdrv_pha         pha_src        PHA          CVDD 0 bench_driver
xdrv_phb         phb_src        PHB          CVDD 0 bench_driver
xdrv_phad        pha_src        PHAD         CVDD 0 bench_driver
xdrv_phbd        phb_src        PHBD         CVDD 0 bench_driver

* ------------------------------------------------------------------------------
* Bias and sub-DAC arrays
* ------------------------------------------------------------------------------
xbias    IREF   VBN    VBC    AVDD   0      apasync_bias
xarraya
+ ON_A_THERM1 OFF_A_THERM1 ON_A_THERM2 OFF_A_THERM2 ON_A_THERM3 OFF_A_THERM3 ON_A_THERM4 OFF_A_THERM4
+ ON_A_THERM5 OFF_A_THERM5 ON_A_THERM6 OFF_A_THERM6 ON_A_THERM7 OFF_A_THERM7 ON_A_LSB2 OFF_A_LSB2
+ ON_A_LSB1 OFF_A_LSB1 ON_A_LSB0 OFF_A_LSB0
+ NAP NAN VBN VBC DVDD 0 apasync_array
xarrayb
+ ON_B_THERM1 OFF_B_THERM1 ON_B_THERM2 OFF_B_THERM2 ON_B_THERM3 OFF_B_THERM3 ON_B_THERM4 OFF_B_THERM4
+ ON_B_THERM5 OFF_B_THERM5 ON_B_THERM6 OFF_B_THERM6 ON_B_THERM7 OFF_B_THERM7 ON_B_LSB2 OFF_B_LSB2
+ ON_B_LSB1 OFF_B_LSB1 ON_B_LSB0 OFF_B_LSB0
+ NBP NBN VBN VBC DVDD 0 apasync_array

* ------------------------------------------------------------------------------
* Keep-alive sources
* ------------------------------------------------------------------------------
xkap    NAP    VBN    VBC    0      apasync_keepalive
xkan    NAN    VBN    VBC    0      apasync_keepalive
xkbp    NBP    VBN    VBC    0      apasync_keepalive
xkbn    NBN    VBN    VBC    0      apasync_keepalive

* ------------------------------------------------------------------------------
* Commutator, loads and lines
* ------------------------------------------------------------------------------
xcomm    PHA    PHB    PHAD   PHBD   NAP    NAN    NBP    NBN    OUTP   OUTN
+        DUMPP  DUMPN  0      apasync_commutator
xload    OUTP   OUTN   DUMPP  DUMPN  AVDD   0      apasync_load
xlinep   OUTP   FARP   term_src AVDD 0      bench_line
xlinen   OUTN   FARN   term_src AVDD 0      bench_line

* ------------------------------------------------------------------------------
* Estimated wire loads, as the top level's
* ------------------------------------------------------------------------------
cwnap    NAP    0      45f
cwnan    NAN    0      45f
cwnbp    NBP    0      45f
cwnbn    NBN    0      45f
cwoutp   OUTP   0      60f
cwoutn   OUTN   0      60f
cwdumpp  DUMPP  0      40f
cwdumpn  DUMPN  0      40f
cwvbn    VBN    0      120f
cwvbc    VBC    0      120f
