* ==============================================================================
* apasync_register.sp          static flip-flop, rising edge, 16 devices
* ==============================================================================

* The slave is a cross-coupled pair written through NMOS passes from two
* strong master buffers, so only CK, not its inverse, times the output edge.
* The falling output is pulled down through its pass, and the rising output
* is lifted to about DVDD less a threshold by the other pass and finished by
* the pair, one regeneration later. The switch driver relies on that order.
*
* While CK is high the input node mx is held from mbuf through a full
* transmission gate. The word clocks stay high for about 80 % of the period,
* so the master is open for only about 200 ps at slow and often closes on a
* partly charged mx. A hold through one NMOS then left mx a threshold below
* DVDD and the master resolved over some 600 ps.
.subckt apasync_register D CK Q QB DVDD VSS

* ------------------------------------------------------------------------------
* Clock inverse
* ------------------------------------------------------------------------------
xclockp  ckb    CK     DVDD   DVDD   sg13_lv_pmos w=0.6u l=0.13u          ; loads the input pass and xholdp
xclockn  ckb    CK     VSS    VSS    sg13_lv_nmos w=0.3u l=0.13u          ; as the PMOS

* ------------------------------------------------------------------------------
* Master, open while CK is low
* ------------------------------------------------------------------------------
xinputn  D      ckb    mx     VSS    sg13_lv_nmos w=2u   l=0.13u          ; drives the master inverter gate
xinputp  D      CK     mx     DVDD   sg13_lv_pmos w=2u   l=0.13u          ; as the NMOS
xmasterp master mx     DVDD   DVDD   sg13_lv_pmos w=8u   l=0.13u ng=2     ; drives QB through its pass
xmastern master mx     VSS    VSS    sg13_lv_nmos w=5u   l=0.13u ng=2     ; as the PMOS
xbufferp mbuf   master DVDD   DVDD   sg13_lv_pmos w=8u   l=0.13u ng=2     ; drives Q through its pass
xbuffern mbuf   master VSS    VSS    sg13_lv_nmos w=5u   l=0.13u ng=2     ; as the PMOS
xhold    mbuf   CK     mx     VSS    sg13_lv_nmos w=0.5u l=0.13u          ; holds mx while CK is high
xholdp   mbuf   ckb    mx     DVDD   sg13_lv_pmos w=1u   l=0.13u          ; as xhold, restores a high mx to DVDD

* ------------------------------------------------------------------------------
* Slave, written while CK is high
* ------------------------------------------------------------------------------
xslaveq  mbuf   CK     Q      VSS    sg13_lv_nmos w=4u   l=0.13u          ; sets the clock pin load
xslaveqb master CK     QB     VSS    sg13_lv_nmos w=4u   l=0.13u          ; as xslaveq
xpairp   Q      QB     DVDD   DVDD   sg13_lv_pmos w=3u   l=0.13u          ; finishes the rising output
xpairn   Q      QB     VSS    VSS    sg13_lv_nmos w=0.5u l=0.13u          ; weak, the pass pulls against it
xpairpb  QB     Q      DVDD   DVDD   sg13_lv_pmos w=3u   l=0.13u          ; as xpairp
xpairnb  QB     Q      VSS    VSS    sg13_lv_nmos w=0.5u l=0.13u          ; as xpairn
.ends apasync_register
