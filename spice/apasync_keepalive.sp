* ==============================================================================
* apasync_keepalive.sp         keep-alive current source of a sub-DAC node
* ==============================================================================

* The cascode runs at about four times the unit cascode's current density, so
* its drain adds only 0.1 pF to the node, and the source sits in triode near
* 0.05 V. The current is then set by the cascode's gate drive over the
* source's channel resistance, and the low, well-damped tail node follows a
* commutation without the slow recovery of a saturated source behind a
* narrow cascode.

.subckt apasync_keepalive OUT VBN VBC VSS
xcascode OUT    VBC    tail   VSS    sg13_lv_nmos w=150u   l=0.5u  ng=50   ; 2 mA at slow, 0.1 pF of drain
xsource  tail   VBN    VSS    VSS    sg13_lv_nmos w=2425u  l=0.5u  ng=500  ; triode, 25 ohm, unit finger width
.ends apasync_keepalive
