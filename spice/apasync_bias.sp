* ==============================================================================
* apasync_bias.sp              cascoded NMOS reference for the cells
* ==============================================================================

* The reference repeats the unit cell's fingers, 26 of 33 in the source and
* 11 of 14 in the cascode, because the kit's drain current is not linear in
* finger width. Its fingers are 2 % narrower than the unit's, because the
* full scale read 0.8 % to 2.1 % under 8 mA over the corners with equal
* fingers, and 7.83 mA at slow with fingers 1.5 % narrow once the
* commutator's neutralizing capacitors were drawn, about 129 uA per unit for
* 100 uA in. The shift
* resistor puts the source drains at 0.15 V at the cold corner, which leaves
* the cascodes 0.10 V when a side carries its keep-alive current as well.
* AVDD is not used.

.subckt apasync_bias IREF VBN VBC AVDD VSS
xinput   IREF   VBC    VSS    rppd         w=1u      l=4u    b=0    ; keeps the pin off the cascode line
xshift   VBC    VBN    VSS    rppd         w=1u      l=8.5u  b=0    ; 0.227 V at 100 uA
xcascode VBN    VBC    tail   VSS    sg13_lv_nmos w=33u     l=0.5u  ng=11  ; 11 unit cascode fingers
xsource  tail   VBN    VSS    VSS    sg13_lv_nmos w=123.5u  l=2.5u  ng=26  ; 26 unit source fingers, 2 % narrow
xdecap   VSS    VBC    VSS    VSS    sg13_lv_nmos w=870u    l=10u   ng=87  ; 100 pF against cascode kickback
.ends apasync_bias
