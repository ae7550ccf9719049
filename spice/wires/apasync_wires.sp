* ==============================================================================
* apasync_wires.sp             estimated wire loads of the top level
* ==============================================================================
* Lengths are planned routes at 0.2 fF/um on Metal3 to Metal5 with a 2x
* width where the net carries cell current. Replaced by extraction once drawn.

* ------------------------------------------------------------------------------
* Sub-DAC nodes to commutator, 150 um each
* ------------------------------------------------------------------------------
cwnap  NAP    VSS    45f
cwnan  NAN    VSS    45f
cwnbp  NBP    VSS    45f
cwnbn  NBN    VSS    45f

* ------------------------------------------------------------------------------
* Commutator to terminations and pads, 200 um
* ------------------------------------------------------------------------------
cwoutp OUTP   VSS    60f
cwoutn OUTN   VSS    60f
cwdmpp DUMPP  VSS    40f
cwdmpn DUMPN  VSS    40f

* ------------------------------------------------------------------------------
* Bias lines across both sub-DACs, 600 um
* ------------------------------------------------------------------------------
cwvbn  VBN    VSS    120f
cwvbc  VBC    VSS    120f

* ------------------------------------------------------------------------------
* Word clocks to the registers, 300 um
* ------------------------------------------------------------------------------
cwcka  CKA    VSS    60f
cwckb  CKB    VSS    60f
cwckd  CKD    VSS    30f
