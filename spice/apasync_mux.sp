* ==============================================================================
* apasync_mux.sp               phase generator and output commutator
* ==============================================================================

.include apasync_commutator.sp

* ------------------------------------------------------------------------------
* Inverter
* ------------------------------------------------------------------------------
.subckt apasync_mux_inv a y vdd vss wp=2u wn=1u l=0.13u ngp=1 ngn=1
xp     y      a      vdd    vdd    sg13_lv_pmos w={wp}  l={l}  ng={ngp}    $ sized by the caller
xn     y      a      vss    vss    sg13_lv_nmos w={wn}  l={l}  ng={ngn}    $ sized by the caller
.ends apasync_mux_inv

* ------------------------------------------------------------------------------
* Clocked inverter, open while en is high
* ------------------------------------------------------------------------------
.subckt apasync_mux_cinv a y en enb vdd vss
xpa    p1     a      vdd    vdd    sg13_lv_pmos w=4u    l=0.13u ng=2    $ moves its latch node and 15 fF of line in half a period at slow
xpc    y      enb    p1     vdd    sg13_lv_pmos w=4u    l=0.13u ng=2    $ as the data device
xnc    y      en     n1     vss    sg13_lv_nmos w=2u    l=0.13u         $ half the pmos width
xna    n1     a      vss    vss    sg13_lv_nmos w=2u    l=0.13u         $ as the clock device
.ends apasync_mux_cinv

* ------------------------------------------------------------------------------
* Reset flip-flop, rising edge of ck
* ------------------------------------------------------------------------------
.subckt apasync_mux_dff d q ck cki vdd vss
xm     d      m      cki    ck     vdd    vss    apasync_mux_cinv
xmi    m      mb     vdd    vss    apasync_mux_inv  wp=4u   wn=2u  ngp=2   $ two clocked inverters and their line
xmk    mb     m      ck     cki    vdd    vss    apasync_mux_cinv
xs     mb     s      ck     cki    vdd    vss    apasync_mux_cinv
xsi    s      q      vdd    vss    apasync_mux_inv  wp=8u   wn=4u  ngp=2   $ the output line of 60 fF and the slave keeper
xsk    q      s      cki    ck     vdd    vss    apasync_mux_cinv
.ends apasync_mux_dff

* ------------------------------------------------------------------------------
* Divider input gates
* ------------------------------------------------------------------------------
* Both drive a master input of about 170 fF. Their falling outputs must
* settle before the masters open, because a master input that arrives
* later delays one enable more than the other (0.4 ps of skew at slow).
.subckt apasync_mux_nand a b y vdd vss
xpa    y      a      vdd    vdd    sg13_lv_pmos w=20u   l=0.13u ng=5    $ rises the master input in time at cold
xpb    y      b      vdd    vdd    sg13_lv_pmos w=20u   l=0.13u ng=5    $ as xpa
xna    y      a      n1     vss    sg13_lv_nmos w=32u   l=0.13u ng=8    $ stack of two, falls as fast as the NOR
xnb    n1     b      vss    vss    sg13_lv_nmos w=32u   l=0.13u ng=8    $ as xna
.ends apasync_mux_nand

.subckt apasync_mux_nor a b y vdd vss
xpa    y      a      p1     vdd    sg13_lv_pmos w=40u   l=0.13u ng=10   $ stack of two, the slow side of the divider
xpb    p1     b      vdd    vdd    sg13_lv_pmos w=40u   l=0.13u ng=10   $ as xpa
xna    y      a      vss    vss    sg13_lv_nmos w=20u   l=0.13u ng=4    $ settled 40 ps before the masters open at slow
xnb    y      b      vss    vss    sg13_lv_nmos w=20u   l=0.13u ng=4    $ as xna
.ends apasync_mux_nor

* ------------------------------------------------------------------------------
* Divider master
* ------------------------------------------------------------------------------
* Clocked inverter, open while ck is low, that drives the enable line of
* one synchronizing gate directly. The weak keeper holds it while ck is high.
.subckt apasync_mux_master a m ck cki vdd vss
xpc    m      ck     p1     vdd    sg13_lv_pmos w=64u   l=0.13u ng=16   $ enable line carries about 130 um of gate
xpa    p1     a      vdd    vdd    sg13_lv_pmos w=64u   l=0.13u ng=16   $ as xpc
xnc    m      cki    n1     vss    sg13_lv_nmos w=32u   l=0.13u ng=8    $ half the pmos width
xna    n1     a      vss    vss    sg13_lv_nmos w=32u   l=0.13u ng=8    $ as xnc
xkf    m      mb     vdd    vss    apasync_mux_inv  wp=1u   wn=0.5u           $ keeper sense, minimum
xkb    mb     m      vdd    vss    apasync_mux_inv  wp=0.5u wn=0.5u l=0.3u   $ weak, the master overrides it
.ends apasync_mux_master

* ------------------------------------------------------------------------------
* Synchronizing gate
* ------------------------------------------------------------------------------
* On the rising edge of ck, x falls when en is high and rises when eno, the
* other phase's enable, is high. The clocked NAND drives the pull-up only in
* the half period after the edge that clears x, so the pull-up never fights
* the falling edge, and the keeper holds x in between.
*
* The gate is built from eight equal slices. The kit draws one length error
* per device instance, whatever its width or finger count, so the slices
* average the length error of the timing devices over eight or more draws.
.subckt apasync_mux_sync_slice x q na qa en eno ck vdd vss
xna    x      ck     na     vss    sg13_lv_nmos w=7.5u  l=0.15u ng=3    $ falls x, 0.15 um against length error
xne    na     en     vss    vss    sg13_lv_nmos w=10u   l=0.15u ng=3    $ wider than xna, its gate is steady at the edge
xpu1   x      q      vdd    vdd    sg13_lv_pmos w=2.5u  l=0.15u         $ raises x gently, so the last buffer releases its phase slowly
xpu2   x      q      vdd    vdd    sg13_lv_pmos w=2.5u  l=0.15u         $ as xpu1, four draws for the most sensitive device
xpu3   x      q      vdd    vdd    sg13_lv_pmos w=2.5u  l=0.15u         $ as xpu1
xpu4   x      q      vdd    vdd    sg13_lv_pmos w=2.5u  l=0.15u         $ as xpu1
xqn    q      ck     qa     vss    sg13_lv_nmos w=6u    l=0.15u ng=2    $ pulls down the pull-up gate, 32 x 2.5 um
xqe    qa     eno    vss    vss    sg13_lv_nmos w=5u    l=0.15u ng=2    $ as xne
.ends apasync_mux_sync_slice

.subckt apasync_mux_sync x y en eno ck vdd vss
xs1    x      q      na     qa     en     eno    ck     vdd    vss    apasync_mux_sync_slice
xs2    x      q      na     qa     en     eno    ck     vdd    vss    apasync_mux_sync_slice
xs3    x      q      na     qa     en     eno    ck     vdd    vss    apasync_mux_sync_slice
xs4    x      q      na     qa     en     eno    ck     vdd    vss    apasync_mux_sync_slice
xs5    x      q      na     qa     en     eno    ck     vdd    vss    apasync_mux_sync_slice
xs6    x      q      na     qa     en     eno    ck     vdd    vss    apasync_mux_sync_slice
xs7    x      q      na     qa     en     eno    ck     vdd    vss    apasync_mux_sync_slice
xs8    x      q      na     qa     en     eno    ck     vdd    vss    apasync_mux_sync_slice

* NAND pull-up, restores q while ck is low and is not timed
xqpc   q      ck     vdd    vdd    sg13_lv_pmos w=16u   l=0.13u ng=4     $ q back at the rail 100 ps before the edge at slow
xqpe   q      eno    vdd    vdd    sg13_lv_pmos w=16u   l=0.13u ng=4     $ as xqpc

* keeper
xkin   x      y      vdd    vss    apasync_mux_inv  wp=32u  wn=16u ngp=8 ngn=4   $ also drives two divider gates, 120 um
xkfb   y      x      vdd    vss    apasync_mux_inv  wp=1u   wn=0.5u           $ weak, loses to every edge
.ends apasync_mux_sync

* ------------------------------------------------------------------------------
* Last buffer
* ------------------------------------------------------------------------------
* The pull-up is eight times the pull-down, so the phase rises fast and falls
* slowly and the phases cross near the top of the swing. The falling phase is
* released by the slow rise of x, which keeps the channel charge of the
* pull-up out of the phase. Sliced as the synchronizing gate.
*
* Each synchronizing gate output drives two buffers of four slices, one for
* the line that connects its sub-DAC and one for the line that dumps the
* other, so the node swing of the dumped sub-DAC no longer kicks the line
* that gates the connected one.
.subckt apasync_mux_last_slice x ph vdd vss
xp     ph     x      vdd    vdd    sg13_lv_pmos w=50u   l=0.13u ng=10   $ four give 200 um for the two gates of one line
xn1    ph     x      vss    vss    sg13_lv_nmos w=3u    l=0.13u          $ slow fall, crossing at 0.94 CVDD at fast
xn2    ph     x      vss    vss    sg13_lv_nmos w=3u    l=0.13u          $ as xn1, two draws for the phase fall
.ends apasync_mux_last_slice

.subckt apasync_mux_last x ph vdd vss
xs1    x      ph     vdd    vss    apasync_mux_last_slice
xs2    x      ph     vdd    vss    apasync_mux_last_slice
xs3    x      ph     vdd    vss    apasync_mux_last_slice
xs4    x      ph     vdd    vss    apasync_mux_last_slice
.ends apasync_mux_last

* ------------------------------------------------------------------------------
* Top
* ------------------------------------------------------------------------------
.subckt apasync_mux CK RSTN NAP NAN NBP NBN OUTP OUTN DUMPP DUMPN CKA CKB CKD
+ CVDD DVDD VSS

* clock trunk
xtin   CK     ckn    cvdd_int VSS  apasync_mux_inv  wp=48u  wn=24u ngp=12 ngn=6    $ 120 fF on the CK pin, 10 ps faster at slow than 32 um
xtout  ckn    ckp    cvdd_int VSS  apasync_mux_inv  wp=96u  wn=48u ngp=24 ngn=12   $ drives both gates, about 400 fF
xtlat  ckp    ckpb   cvdd_int VSS  apasync_mux_inv  wp=8u   wn=4u  ngp=2          $ small, so the masters open after the gates close
xtm    ckn    ckm    cvdd_int VSS  apasync_mux_inv  wp=32u  wn=16u ngp=8  ngn=4    $ master pmos clocks, 128 um

* reset synchronizer
* RSTN asserts the reset at once and releases it through two flip-flops on
* their own clock pair. The release must reach both enables within the
* period that follows the flip-flop's edge. rsts, which frees EN_A, came
* through four stages after the flip-flop and reached the master of EN_A
* as it shut at slow, which left EN_A and the synchronizing gate's x at mid
* rail, so it is taken from rsb by one NOR, rsts = rsd and RSTN as before.
xtr    ckp    ckr    cvdd_int VSS  apasync_mux_inv  wp=16u  wn=8u  ngp=4 ngn=2   $ 100 fF of flip-flop clocks and bus, edges near those of ckp
xrs1   RSTN   rs1    ckp    ckr    cvdd_int VSS  apasync_mux_dff
xrs2   rs1    rsq    ckp    ckr    cvdd_int VSS  apasync_mux_dff
xrb1   rsq    rsb    cvdd_int VSS  apasync_mux_inv  wp=8u   wn=4u  ngp=2     $ drives xrb2 and the NOR input, 90 um
xrb2   rsb    rsd    cvdd_int VSS  apasync_mux_inv  wp=8u   wn=4u  ngp=2     $ drives the NAND input
xrst   rsd    RSTN   rst    cvdd_int VSS  apasync_mux_nand
xrnb   RSTN   rstnb  cvdd_int VSS  apasync_mux_inv  wp=2u   wn=1u            $ static in use, only asserts rsts
xrsp1  rsts   rsb    p1s    cvdd_int sg13_lv_pmos w=28u l=0.13u ng=7    $ stack of two, 14 um of pull-up on two NAND inputs, near the 16 um of the inverter it replaces
xrsp2  p1s    rstnb  cvdd_int cvdd_int sg13_lv_pmos w=28u l=0.13u ng=7  $ as xrsp1
xrsn1  rsts   rsb    VSS    VSS    sg13_lv_nmos w=16u l=0.13u ng=4      $ the reset's assertion is not timed
xrsn2  rsts   rstnb  VSS    VSS    sg13_lv_nmos w=16u l=0.13u ng=4      $ as xrsn1

* divider, with the synchronizing gates as its slaves
* EN_A follows phase B and EN_B phase A. Each y drives one NAND and one NOR,
* one of them a dummy, so both keepers carry the same load. The masters open
* on ckpb, one inverter after the synchronizing gates close.
xua    yb     rsts   ua     cvdd_int VSS  apasync_mux_nand
xub    ya     rst    ub     cvdd_int VSS  apasync_mux_nor
xuad   ya     rsts   uad    cvdd_int VSS  apasync_mux_nand
xubd   yb     rst    ubd    cvdd_int VSS  apasync_mux_nor
xma    ua     ena    ckm    ckpb   cvdd_int VSS  apasync_mux_master
xmb    ub     enb    ckm    ckpb   cvdd_int VSS  apasync_mux_master

* synchronizing array and last buffers, mirrored
xsa    xa     ya     ena    enb    ckp    cvdd_int VSS  apasync_mux_sync
xsb    xb     yb     enb    ena    ckp    cvdd_int VSS  apasync_mux_sync
xla    xa     pha    cvdd_int VSS  apasync_mux_last
xlad   xa     phad   cvdd_int VSS  apasync_mux_last
xlb    xb     phb    cvdd_int VSS  apasync_mux_last
xlbd   xb     phbd   cvdd_int VSS  apasync_mux_last

* word clocks, CKB rising with PHA, CKA and CKD with PHB
* Only the rising edge is timed, but every register's master is open only
* while its word clock is low, so the falling edge must not come late. The
* phase falls slowly, and a first stage that trips low held each word clock
* high for 780 ps of the period at slow, so the first stages switch near
* mid-rail and the pin drivers pull down at two thirds of their pull-up.
* CKD clocks the data source's flip-flops, which need a low pulse of about
* 0.24 ns at slow, so its driver pulls down at twice its pull-up and trips
* early on the late rise of wb.
* Each connecting line carries one first stage, and the dummy on the CKB side
* gives both first stages the same load. The dumping lines carry a copy of
* the first stage with its output open, so all four lines see the same load.
* The copies sit in the last buffer rows on CVDD, where they draw only the
* crossover current of the slow phase fall.
xwa    pha    wa     DVDD   VSS    apasync_mux_inv  wp=32u  wn=32u ngp=8  ngn=8   $ 90 fF on the phase, CKA low 310 ps at slow
xwb    phb    wb     DVDD   VSS    apasync_mux_inv  wp=32u  wn=32u ngp=8  ngn=8   $ as xwa
xwcb   wa     CKB    DVDD   VSS    apasync_mux_inv  wp=48u  wn=32u ngp=12 ngn=8   $ 210 fF on CKB
xwdm   wa     wdum   DVDD   VSS    apasync_mux_inv  wp=64u  wn=48u ngp=16 ngn=12  $ CKA and CKD drivers less xwcb
xwca   wb     CKA    DVDD   VSS    apasync_mux_inv  wp=104u wn=64u ngp=26 ngn=16  $ 540 fF on CKA, 32 registers
xwcd   wb     CKD    DVDD   VSS    apasync_mux_inv  wp=8u   wn=16u ngp=4  ngn=4   $ trips low, so CKD falls early and fast for the data source's flip-flops
xcdum  wdum   VSS    cap_cmim w=5.8u l=5.8u    $ 50 fF, near the 60 fF that the data source puts on CKD
xwad   phad   wad    cvdd_int VSS  apasync_mux_inv  wp=32u  wn=32u ngp=8  ngn=8   $ as xwa, open output
xwbd   phbd   wbd    cvdd_int VSS  apasync_mux_inv  wp=32u  wn=32u ngp=8  ngn=8   $ as xwa, open output

* commutator
xcomm  pha    phb    phad   phbd   NAP    NAN    NBP    NBN    OUTP   OUTN
+      DUMPP  DUMPN  VSS    apasync_commutator

* CVDD decoupling
* The rail sits behind 1 ohm, which damps the 0.5 nH feed against the
* 200 pF, so every edge starts from the same rail level.
xrdamp CVDD   cvdd_int VSS  rppd w=200u l=0.5u b=0                    $ 1 ohm, near sqrt(L/C) of feed and decoupling
xdec1  VSS    cvdd_int VSS  VSS    sg13_lv_nmos w=400u  l=10u  ng=40   $ 50 pF, four give 200 pF
xdec2  VSS    cvdd_int VSS  VSS    sg13_lv_nmos w=400u  l=10u  ng=40   $ as xdec1
xdec3  VSS    cvdd_int VSS  VSS    sg13_lv_nmos w=400u  l=10u  ng=40   $ as xdec1
xdec4  VSS    cvdd_int VSS  VSS    sg13_lv_nmos w=400u  l=10u  ng=40   $ as xdec1
.ends apasync_mux
