* ==============================================================================
* apasync_load.sp              output terminations and replica loads
* ==============================================================================

.subckt apasync_load OUTP OUTN DUMPP DUMPN AVDD VSS

* ------------------------------------------------------------------------------
* On-die terminations, 50 ohm
* ------------------------------------------------------------------------------
* 40 um wide keeps 8.5 mA at 0.21 mA/um and the head resistance at 1.7 ohm.
xrtp   AVDD   OUTP   VSS    rppd   w=40u  l=7.42u  b=0   $ 50.0 ohm typical, simulated
xrtn   AVDD   OUTN   VSS    rppd   w=40u  l=7.42u  b=0   $ same as xrtp

* ------------------------------------------------------------------------------
* Replica loads, 25 ohm
* ------------------------------------------------------------------------------
* The dumped sub-DAC sees the same resistance as the output, 50 ohm on die
* in parallel with the 50 ohm line, so its node sits at the output level.
xrdp   AVDD   DUMPP  VSS    rppd   w=40u  l=3.58u  b=0   $ 25.0 ohm typical, simulated
xrdn   AVDD   DUMPN  VSS    rppd   w=40u  l=3.58u  b=0   $ same as xrdp

.ends apasync_load
