* ==============================================================================
* apasync_register.sp          static master-slave flip-flop, rising edge
* ==============================================================================

* ------------------------------------------------------------------------------
* Gates
* ------------------------------------------------------------------------------
.subckt apasync_register_inv in out DVDD VSS wp=1u wn=0.5u
xp       out    in     DVDD   DVDD   sg13_lv_pmos w={wp}   l=0.13u  ; twice the NMOS for equal edges
xn       out    in     VSS    VSS    sg13_lv_nmos w={wn}   l=0.13u  ; set by the load
.ends apasync_register_inv

.subckt apasync_register_keeper in out enable enableb DVDD VSS
xp1      pmid   in     DVDD   DVDD   sg13_lv_pmos w=0.5u   l=0.13u  ; weak, overridden by the pass gate
xp2      out    enableb pmid  DVDD   sg13_lv_pmos w=0.5u   l=0.13u  ; weak, overridden by the pass gate
xn2      out    enable nmid   VSS    sg13_lv_nmos w=0.3u   l=0.13u  ; weak, overridden by the pass gate
xn1      nmid   in     VSS    VSS    sg13_lv_nmos w=0.3u   l=0.13u  ; weak, overridden by the pass gate
.ends apasync_register_keeper

.subckt apasync_register_pass a b enable enableb DVDD VSS wn=1u wp=1u
xn       a      enable b      VSS    sg13_lv_nmos w={wn}   l=0.13u  ; set by the load
xp       a      enableb b     DVDD   sg13_lv_pmos w={wp}   l=0.13u  ; set by the load
.ends apasync_register_pass

* ------------------------------------------------------------------------------
* Flip-flop
* ------------------------------------------------------------------------------
* The slave is a differential latch loaded from both master polarities at
* once, and its nodes are the outputs, which saves a gate delay to the
* switch. Both master outputs are settled before the edge. The slave keepers
* must stay weak against the pass gates.
.subckt apasync_register D CK Q QB DVDD VSS

* clock inverse
xclock   CK      ckb     DVDD   VSS    apasync_register_inv    wp=2u   wn=1u

* master, transparent while CK is low
xinput   D       datab   DVDD   VSS    apasync_register_inv    wp=2u   wn=1u
xmpass   datab   master  ckb    CK     DVDD   VSS    apasync_register_pass
xminv    master  masterb DVDD   VSS    apasync_register_inv    wp=4u   wn=2u
xmkeep   masterb master  CK     ckb    DVDD   VSS    apasync_register_keeper
xmbuf    masterb mastert DVDD   VSS    apasync_register_inv    wp=4u   wn=2u

* slave, transparent while CK is high
xspass   masterb Q       CK     ckb    DVDD   VSS    apasync_register_pass wn=4u wp=4u
xsbpass  mastert QB      CK     ckb    DVDD   VSS    apasync_register_pass wn=4u wp=4u
xskeep   Q       QB      DVDD   VSS    apasync_register_inv    wp=0.5u wn=0.3u
xsbkeep  QB      Q       DVDD   VSS    apasync_register_inv    wp=0.5u wn=0.3u
.ends apasync_register
