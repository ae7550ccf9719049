* ==============================================================================
* apasync_switch.sp            current switch pair with make-first driver
* ==============================================================================

* The register output that falls leads the one that rises by a latch
* regeneration, so the gate that turns on starts first. Each driver is
* skewed to a strong pull-up and a weaker pull-down, which puts the gate
* crossing high in the swing. A series interlock in the pull-down would add
* its delay to every crossing and is left out.
*
* The drivers are those of eight units in every segment. The lead of the
* falling register output depends on the load that the register sees, and
* with drivers scaled to one unit the two outputs moved together and the
* gates crossed at 0.75 V.

.subckt apasync_switch Q QB CS NODEP NODEN DVDD VSS units=8

* ------------------------------------------------------------------------------
* Switch pair
* ------------------------------------------------------------------------------
* Fingers of 7 um to 9.3 um, where the kit gives the most current per width.
xleft    NODEP  gatep  CS     VSS    sg13_lv_nmos w={7e-6*units}   l=0.13u ng={floor(0.75*units+0.5)} ; 46 mV at 1 mA for eight units at cold
xright   NODEN  gaten  CS     VSS    sg13_lv_nmos w={7e-6*units}   l=0.13u ng={floor(0.75*units+0.5)} ; as the left device

* ------------------------------------------------------------------------------
* Drivers
* ------------------------------------------------------------------------------
xupleft  gatep  QB     DVDD   DVDD   sg13_lv_pmos w=13u l=0.13u ng=8 ; fast rise, a larger one loads the register more
xdnleft  gatep  QB     VSS    VSS    sg13_lv_nmos w=10u l=0.13u ng=8 ; sets the crossing near 0.92 V at slow
xupright gaten  Q      DVDD   DVDD   sg13_lv_pmos w=13u l=0.13u ng=8 ; as xupleft
xdnright gaten  Q      VSS    VSS    sg13_lv_nmos w=10u l=0.13u ng=8 ; as xdnleft
.ends apasync_switch
