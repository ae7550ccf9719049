* ==============================================================================
* apasync_cell.sp              cascoded unit current source
* ==============================================================================

.subckt apasync_cell OUT VBN VBC VSS
xcascode OUT    VBC    tail   VSS    sg13_lv_nmos w=42u    l=0.5u  ng=14  ; wide, for a small saturation voltage
xsource  tail   VBN    VSS    VSS    sg13_lv_nmos w=160u   l=2.5u  ng=33  ; 400 um2 for 0.3 % matching
.ends apasync_cell
