* ==============================================================================
* apasync_commutator.sp        output commutator, four switch pairs
* ==============================================================================

* PHA connects sub-DAC A to the output and dumps sub-DAC B, PHB the reverse,
* so each phase drives four equal gates.
.subckt apasync_commutator PHA PHB NAP NAN NBP NBN OUTP OUTN DUMPP DUMPN VSS
xsap   OUTP   PHA    NAP    VSS    sg13_lv_nmos w=250u  l=0.13u ng=50   $ from the headroom budget, 8.5 mA at the cold corner
xsan   OUTN   PHA    NAN    VSS    sg13_lv_nmos w=250u  l=0.13u ng=50   $ as xsap
xsbp   DUMPP  PHA    NBP    VSS    sg13_lv_nmos w=250u  l=0.13u ng=50   $ as xsap
xsbn   DUMPN  PHA    NBN    VSS    sg13_lv_nmos w=250u  l=0.13u ng=50   $ as xsap
xtap   OUTP   PHB    NBP    VSS    sg13_lv_nmos w=250u  l=0.13u ng=50   $ as xsap
xtan   OUTN   PHB    NBN    VSS    sg13_lv_nmos w=250u  l=0.13u ng=50   $ as xsap
xtbp   DUMPP  PHB    NAP    VSS    sg13_lv_nmos w=250u  l=0.13u ng=50   $ as xsap
xtbn   DUMPN  PHB    NAN    VSS    sg13_lv_nmos w=250u  l=0.13u ng=50   $ as xsap
.ends apasync_commutator
