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

* Neutralizing capacitors. A switch that holds a node off the output still
* couples the node to that output through the metal of its 50 fingers, which
* the drawn block's extraction puts at 43.9 fF net at a P node and 49.3 fF
* at an N node. A dumped node that changes code swings by up to 230 mV and
* kicked the connected output by about 1 LSB 150 to 250 ps into the window.
* Each capacitor ties its node to the other output with the same value, so
* the swing reaches both outputs alike. They cancel only the drawn coupling:
* in a schematic run they alone kick the output, with the other sign.
* Top plate on the output, bottom plate on the node.
xcap   OUTN   NAP    cap_cmim w=5.36u l=5.36u    $ 43.9 fF, as NAP to OUTP
xcan   OUTP   NAN    cap_cmim w=5.68u l=5.68u    $ 49.3 fF, as NAN to OUTN
xcbp   OUTN   NBP    cap_cmim w=5.36u l=5.36u    $ as xcap
xcbn   OUTP   NBN    cap_cmim w=5.68u l=5.68u    $ as xcan

* The off dump switches of the connected sub-DAC couple its nodes to the dump
* lines in the same way, 57.4 fF from a P node to DUMPP and 63.6 fF from an N
* node to DUMPN against 10.5 fF and 2.6 fF across. The dump lines swing by
* about 200 mV when the dumped sub-DAC changes code, DUMPN more slowly than
* DUMPP, and kicked the connected output by 0.72 LSB at the sample centre at
* typical. These capacitors give back 0.6 of the difference from each node to
* the other dump line. The full difference cut that kick to 0.13 LSB but
* overshot the steps of the connected sub-DAC and slowed one to 217 ps.
* Top plate on the dump line, bottom plate on the node.
xdap   DUMPN  NAP    cap_cmim w=4.28u l=4.28u    $ 28.2 fF, 0.6 of 46.9 fF
xdan   DUMPP  NAN    cap_cmim w=4.89u l=4.89u    $ 36.6 fF, 0.6 of 61.0 fF
xdbp   DUMPN  NBP    cap_cmim w=4.28u l=4.28u    $ as xdap
xdbn   DUMPP  NBN    cap_cmim w=4.89u l=4.89u    $ as xdan
.ends apasync_commutator
