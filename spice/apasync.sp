* ==============================================================================
* apasync.sp                   top level of the interleaved DAC
* ==============================================================================

.include apasync_subdac.sp

.subckt apasync CK RSTN DA5 DA4 DA3 DA2 DA1 DA0 DB5 DB4 DB3 DB2 DB1 DB0 CKD IREF
+ OUTP OUTN AVDD DVDD CVDD VSS

* ------------------------------------------------------------------------------
* Shared bias
* ------------------------------------------------------------------------------
xbias  IREF   VBN    VBC    AVDD   VSS    apasync_bias

* ------------------------------------------------------------------------------
* Sub-DACs
* ------------------------------------------------------------------------------
* Both input registers capture on CKA, the edge in phase with CKD, so DA and
* DB share one capture edge. DA plays 1.5 ns after it and DB 2.0 ns.
xsuba  DA5 DA4 DA3 DA2 DA1 DA0 CKA CKA NAP NAN VBN VBC DVDD VSS apasync_subdac_a
xsubb  DB5 DB4 DB3 DB2 DB1 DB0 CKA CKB NBP NBN VBN VBC DVDD VSS apasync_subdac_b

* ------------------------------------------------------------------------------
* Keep-alive sources
* ------------------------------------------------------------------------------
* About 2 mA a node keeps the commutator conducting when its sub-DAC sends
* no current to that side, so the node recovers with about 24 ps at the
* slow corner rather than as 1/t.
xkap   NAP    VBN    VBC    VSS    apasync_keepalive
xkan   NAN    VBN    VBC    VSS    apasync_keepalive
xkbp   NBP    VBN    VBC    VSS    apasync_keepalive
xkbn   NBN    VBN    VBC    VSS    apasync_keepalive

* ------------------------------------------------------------------------------
* Phase generator and commutator
* ------------------------------------------------------------------------------
xmux   CK RSTN NAP NAN NBP NBN OUTP OUTN DUMPP DUMPN CKA CKB CKD CVDD DVDD VSS
+      apasync_mux

* ------------------------------------------------------------------------------
* Terminations and replica loads
* ------------------------------------------------------------------------------
xload  OUTP   OUTN   DUMPP  DUMPN  AVDD   VSS    apasync_load

* ------------------------------------------------------------------------------
* On-die decoupling
* ------------------------------------------------------------------------------
* Each 5.4 pF MIM square sits behind 24 ohm of rppd. Undamped, 43 pF on the
* 0.5 nH feed rings near 1.1 GHz, at the word clock rate, and moved the cell
* currents by 0.75 LSB after each edge. Sixteen damped branches on DVDD give
* 86 pF behind 1.5 ohm, which holds the feed's Q near 1.
xcdd1  DVDD   ddamp1  cap_cmim w=60u l=60u
xrdd1  ddamp1  VSS   VSS    rppd   w=10u  l=0.65u  b=0   $ 23.9 ohm, simulated
xcdd2  DVDD   ddamp2  cap_cmim w=60u l=60u
xrdd2  ddamp2  VSS   VSS    rppd   w=10u  l=0.65u  b=0   $ 23.9 ohm, simulated
xcdd3  DVDD   ddamp3  cap_cmim w=60u l=60u
xrdd3  ddamp3  VSS   VSS    rppd   w=10u  l=0.65u  b=0   $ 23.9 ohm, simulated
xcdd4  DVDD   ddamp4  cap_cmim w=60u l=60u
xrdd4  ddamp4  VSS   VSS    rppd   w=10u  l=0.65u  b=0   $ 23.9 ohm, simulated
xcdd5  DVDD   ddamp5  cap_cmim w=60u l=60u
xrdd5  ddamp5  VSS   VSS    rppd   w=10u  l=0.65u  b=0   $ 23.9 ohm, simulated
xcdd6  DVDD   ddamp6  cap_cmim w=60u l=60u
xrdd6  ddamp6  VSS   VSS    rppd   w=10u  l=0.65u  b=0   $ 23.9 ohm, simulated
xcdd7  DVDD   ddamp7  cap_cmim w=60u l=60u
xrdd7  ddamp7  VSS   VSS    rppd   w=10u  l=0.65u  b=0   $ 23.9 ohm, simulated
xcdd8  DVDD   ddamp8  cap_cmim w=60u l=60u
xrdd8  ddamp8  VSS   VSS    rppd   w=10u  l=0.65u  b=0   $ 23.9 ohm, simulated
xcdd9  DVDD   ddamp9  cap_cmim w=60u l=60u
xrdd9  ddamp9  VSS   VSS    rppd   w=10u  l=0.65u  b=0   $ 23.9 ohm, simulated
xcdd10 DVDD   ddamp10 cap_cmim w=60u l=60u
xrdd10 ddamp10 VSS   VSS    rppd   w=10u  l=0.65u  b=0   $ 23.9 ohm, simulated
xcdd11 DVDD   ddamp11 cap_cmim w=60u l=60u
xrdd11 ddamp11 VSS   VSS    rppd   w=10u  l=0.65u  b=0   $ 23.9 ohm, simulated
xcdd12 DVDD   ddamp12 cap_cmim w=60u l=60u
xrdd12 ddamp12 VSS   VSS    rppd   w=10u  l=0.65u  b=0   $ 23.9 ohm, simulated
xcdd13 DVDD   ddamp13 cap_cmim w=60u l=60u
xrdd13 ddamp13 VSS   VSS    rppd   w=10u  l=0.65u  b=0   $ 23.9 ohm, simulated
xcdd14 DVDD   ddamp14 cap_cmim w=60u l=60u
xrdd14 ddamp14 VSS   VSS    rppd   w=10u  l=0.65u  b=0   $ 23.9 ohm, simulated
xcdd15 DVDD   ddamp15 cap_cmim w=60u l=60u
xrdd15 ddamp15 VSS   VSS    rppd   w=10u  l=0.65u  b=0   $ 23.9 ohm, simulated
xcdd16 DVDD   ddamp16 cap_cmim w=60u l=60u
xrdd16 ddamp16 VSS   VSS    rppd   w=10u  l=0.65u  b=0   $ 23.9 ohm, simulated

xcda1  AVDD   adamp1  cap_cmim w=60u l=60u
xrda1  adamp1  VSS   VSS    rppd   w=10u  l=0.65u  b=0   $ 23.9 ohm, simulated
xcda2  AVDD   adamp2  cap_cmim w=60u l=60u
xrda2  adamp2  VSS   VSS    rppd   w=10u  l=0.65u  b=0   $ 23.9 ohm, simulated
xcda3  AVDD   adamp3  cap_cmim w=60u l=60u
xrda3  adamp3  VSS   VSS    rppd   w=10u  l=0.65u  b=0   $ 23.9 ohm, simulated
xcda4  AVDD   adamp4  cap_cmim w=60u l=60u
xrda4  adamp4  VSS   VSS    rppd   w=10u  l=0.65u  b=0   $ 23.9 ohm, simulated
xcda5  AVDD   adamp5  cap_cmim w=60u l=60u
xrda5  adamp5  VSS   VSS    rppd   w=10u  l=0.65u  b=0   $ 23.9 ohm, simulated
xcda6  AVDD   adamp6  cap_cmim w=60u l=60u
xrda6  adamp6  VSS   VSS    rppd   w=10u  l=0.65u  b=0   $ 23.9 ohm, simulated
xcda7  AVDD   adamp7  cap_cmim w=60u l=60u
xrda7  adamp7  VSS   VSS    rppd   w=10u  l=0.65u  b=0   $ 23.9 ohm, simulated
xcda8  AVDD   adamp8  cap_cmim w=60u l=60u
xrda8  adamp8  VSS   VSS    rppd   w=10u  l=0.65u  b=0   $ 23.9 ohm, simulated

* ------------------------------------------------------------------------------
* Estimated wire loads
* ------------------------------------------------------------------------------
.include wires/apasync_wires.sp

.ends apasync
