* ==============================================================================
* stimulus.sp                  bench drivers, supply feeds and output line
* ==============================================================================

* ------------------------------------------------------------------------------
* CMOS pin driver
* ------------------------------------------------------------------------------
* An ideal source behind 50 ohm drives two kit inverters, so every edge the
* IP sees has the shape and source impedance of a real CMOS driver.
.subckt bench_driver in out vdd vss
rsrc   in     in_r   50
xp1    mid    in_r   vdd    vdd    sg13_lv_pmos w=4u    l=0.13u
xn1    mid    in_r   vss    vss    sg13_lv_nmos w=2u    l=0.13u
xp2    out    mid    vdd    vdd    sg13_lv_pmos w=16u   l=0.13u ng=4
xn2    out    mid    vss    vss    sg13_lv_nmos w=8u    l=0.13u ng=2
.ends bench_driver

* ------------------------------------------------------------------------------
* Supply feed
* ------------------------------------------------------------------------------
.subckt bench_supply src dst
rfeed  src    mid    0.5
lfeed  mid    dst    0.5n
.ends bench_supply

* ------------------------------------------------------------------------------
* Output pad, line and far-end termination
* ------------------------------------------------------------------------------
* The far end is fed from the receiver's own supply, given here as term.
.subckt bench_line pad far term avdd vss
xesdp  avdd   pad    vss    diodevdd_2kv
xesdn  avdd   pad    vss    diodevss_2kv
cpad   pad    vss    150f
tline  pad    vss    far    vss    z0=50 td=100p
rterm  far    term   50
.ends bench_line
