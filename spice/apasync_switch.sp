* ==============================================================================
* apasync_switch.sp            current switch pair with interlocked driver
* ==============================================================================

* A gate can only fall once the other gate is high, through the interlock
* device in its pull-down, so the pair is never off together whatever the
* skew between Q and QB.

.subckt apasync_switch Q QB CS NODEP NODEN DVDD VSS units=8

* ------------------------------------------------------------------------------
* Switch pair
* ------------------------------------------------------------------------------
xleft    NODEP  gatep  CS     VSS    sg13_lv_nmos w={6e-6*units}    l=0.13u ng={units} ; 0.05 V on-drop at cold
xright   NODEN  gaten  CS     VSS    sg13_lv_nmos w={6e-6*units}    l=0.13u ng={units} ; as the left device

* ------------------------------------------------------------------------------
* Drivers
* ------------------------------------------------------------------------------
xupleft  gatep  QB     DVDD   DVDD   sg13_lv_pmos w={2e-6*units}    l=0.13u ng={units} ; fast rise
xdnleft  gatep  QB     lockp  VSS    sg13_lv_nmos w={0.75e-6*units} l=0.13u ng={units} ; slow fall, light on Q
xlkleft  lockp  gaten  VSS    VSS    sg13_lv_nmos w={1.5e-6*units}  l=0.13u ng={units} ; waits for gaten high

xupright gaten  Q      DVDD   DVDD   sg13_lv_pmos w={2e-6*units}    l=0.13u ng={units} ; fast rise
xdnright gaten  Q      lockn  VSS    sg13_lv_nmos w={0.75e-6*units} l=0.13u ng={units} ; slow fall, light on Q
xlkright lockn  gatep  VSS    VSS    sg13_lv_nmos w={1.5e-6*units}  l=0.13u ng={units} ; waits for gatep high
.ends apasync_switch
