* ==============================================================================
* apasync_commutator.sp        output commutator, four switch pairs
* ==============================================================================

* PHA connects sub-DAC A to the output and PHAD dumps sub-DAC B in the same
* window, PHB and PHBD the reverse. Each line drives two equal gates, and the
* two lines that meet at one sub-DAC node never gate the other node.
.subckt apasync_commutator PHA PHB PHAD PHBD NAP NAN NBP NBN OUTP OUTN DUMPP DUMPN VSS
xsap   OUTP   PHA    NAP    VSS    sg13_lv_nmos w=250u  l=0.13u ng=50   $ from the headroom budget, 8.5 mA at the cold corner
xsan   OUTN   PHA    NAN    VSS    sg13_lv_nmos w=250u  l=0.13u ng=50   $ as xsap
xsbp   DUMPP  PHAD   NBP    VSS    sg13_lv_nmos w=250u  l=0.13u ng=50   $ as xsap
xsbn   DUMPN  PHAD   NBN    VSS    sg13_lv_nmos w=250u  l=0.13u ng=50   $ as xsap
xtap   OUTP   PHB    NBP    VSS    sg13_lv_nmos w=250u  l=0.13u ng=50   $ as xsap
xtan   OUTN   PHB    NBN    VSS    sg13_lv_nmos w=250u  l=0.13u ng=50   $ as xsap
xtbp   DUMPP  PHBD   NAP    VSS    sg13_lv_nmos w=250u  l=0.13u ng=50   $ as xsap
xtbn   DUMPN  PHBD   NAN    VSS    sg13_lv_nmos w=250u  l=0.13u ng=50   $ as xsap
.ends apasync_commutator
