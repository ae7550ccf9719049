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
* DB share one capture edge. Sub-DAC B retimes 500 ps later on CKB.
xsuba  DA5 DA4 DA3 DA2 DA1 DA0 CKA CKA NAP NAN VBN VBC DVDD VSS apasync_subdac
xsubb  DB5 DB4 DB3 DB2 DB1 DB0 CKA CKB NBP NBN VBN VBC DVDD VSS apasync_subdac

* ------------------------------------------------------------------------------
* Keep-alive cells, 4 units a node
* ------------------------------------------------------------------------------
* 0.5 mA holds every commutator in strong inversion when its sub-DAC
* sends no current to that side.
xkap1  NAP    VBN    VBC    VSS    apasync_cell
xkap2  NAP    VBN    VBC    VSS    apasync_cell
xkap3  NAP    VBN    VBC    VSS    apasync_cell
xkap4  NAP    VBN    VBC    VSS    apasync_cell
xkan1  NAN    VBN    VBC    VSS    apasync_cell
xkan2  NAN    VBN    VBC    VSS    apasync_cell
xkan3  NAN    VBN    VBC    VSS    apasync_cell
xkan4  NAN    VBN    VBC    VSS    apasync_cell
xkbp1  NBP    VBN    VBC    VSS    apasync_cell
xkbp2  NBP    VBN    VBC    VSS    apasync_cell
xkbp3  NBP    VBN    VBC    VSS    apasync_cell
xkbp4  NBP    VBN    VBC    VSS    apasync_cell
xkbn1  NBN    VBN    VBC    VSS    apasync_cell
xkbn2  NBN    VBN    VBC    VSS    apasync_cell
xkbn3  NBN    VBN    VBC    VSS    apasync_cell
xkbn4  NBN    VBN    VBC    VSS    apasync_cell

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
* 60 um squares, 5.4 pF each. DVDD carries the 1 GHz register and driver
* charge, AVDD only the bias and the cells' DC current.
xcda1  DVDD   VSS    cap_cmim w=60u l=60u
xcda2  DVDD   VSS    cap_cmim w=60u l=60u
xcda3  DVDD   VSS    cap_cmim w=60u l=60u
xcda4  DVDD   VSS    cap_cmim w=60u l=60u
xcda5  DVDD   VSS    cap_cmim w=60u l=60u
xcda6  DVDD   VSS    cap_cmim w=60u l=60u
xcda7  DVDD   VSS    cap_cmim w=60u l=60u
xcda8  DVDD   VSS    cap_cmim w=60u l=60u
xcaa1  AVDD   VSS    cap_cmim w=60u l=60u
xcaa2  AVDD   VSS    cap_cmim w=60u l=60u
xcaa3  AVDD   VSS    cap_cmim w=60u l=60u
xcaa4  AVDD   VSS    cap_cmim w=60u l=60u

* ------------------------------------------------------------------------------
* Estimated wire loads
* ------------------------------------------------------------------------------
.include wires/apasync_wires.sp

.ends apasync
