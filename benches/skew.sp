skew: apasync_mux phase skew alone
* ==============================================================================
* skew.sp                      phase skew and timing of apasync_mux
* ==============================================================================
.include benches/common/stimulus.sp
.include spice/apasync_mux.sp

.option method=gear reltol=1e-4

* ------------------------------------------------------------------------------
* Supplies
* ------------------------------------------------------------------------------
vavdd  avdd   0      {vdd}
vcsrc  cvsrc  0      {dvdd}
vdsrc  dvsrc  0      {dvdd}
vdrv   vdrv   0      {dvdd}
xfcv   cvsrc  cvdd   bench_supply
xfdv   dvsrc  dvdd   bench_supply

* ------------------------------------------------------------------------------
* Clock and reset
* ------------------------------------------------------------------------------
* Reset is released halfway between two edges of the internal clock, 1.45 ns
* into the run, after three clock edges have flushed the synchronizer's
* start-up state. The divider starts about 2 ns later at cold, and windows
* count from 5.5 ns. The run ends at 10 ns, so three whole windows of each
* sub-DAC follow that start even when the divider holds its first window for
* an extra period.
vck    ckin   0      pulse(0 {dvdd} 100p 25p 25p 225p 500p)
vrst   rstin  0      pwl(0 0 1.45n 0 1.48n {dvdd})
xdck   ckin   ck     vdrv   0      bench_driver
xdrst  rstin  rstn   vdrv   0      bench_driver

* ------------------------------------------------------------------------------
* Sub-DAC current sinks, 4 mA each
* ------------------------------------------------------------------------------
iref   avdd   vbn    400u                                   $ tenth of the sink current
xref   vbn    vbn    0      0      sg13_lv_nmos w=4u    l=0.5u          $ one tenth of a sink
xsap   nap    vbn    0      0      sg13_lv_nmos w=4u    l=0.5u  m=10    $ 4 mA, saturated down to 0.3 V
xsan   nan    vbn    0      0      sg13_lv_nmos w=4u    l=0.5u  m=10    $ as xsap
xsbp   nbp    vbn    0      0      sg13_lv_nmos w=4u    l=0.5u  m=10    $ as xsap
xsbn   nbn    vbn    0      0      sg13_lv_nmos w=4u    l=0.5u  m=10    $ as xsap
cnap   nap    0      200f                                   $ cells and wire of one sub-DAC node
cnan   nan    0      200f                                   $ as cnap
cnbp   nbp    0      200f                                   $ as cnap
cnbn   nbn    0      200f                                   $ as cnap

* ------------------------------------------------------------------------------
* Output and replica loads, 26 ohm each
* ------------------------------------------------------------------------------
xroutp avdd   outp   0      rppd w=20u l=1.7u b=0          $ 25.6 ohm with the end resistance
xroutn avdd   outn   0      rppd w=20u l=1.7u b=0          $ as xroutp
xrdmpp avdd   dumpp  0      rppd w=20u l=1.7u b=0          $ as xroutp
xrdmpn avdd   dumpn  0      rppd w=20u l=1.7u b=0          $ as xroutp

* ------------------------------------------------------------------------------
* Word clock loads
* ------------------------------------------------------------------------------
ccka   cka    0      540f                                   $ 32 registers of 15 fF and 60 fF of wire
cckb   ckb    0      210f                                   $ 10 registers and 60 fF of wire
cckd   ckd    0      60f                                    $ twelve flip-flop clocks of the data source and 30 fF of wire

* ------------------------------------------------------------------------------
* Device under test
* ------------------------------------------------------------------------------
xdut   ck     rstn   nap    nan    nbp    nbn    outp   outn   dumpp  dumpn
+      cka    ckb    ckd    cvdd   dvdd   0      apasync_mux

* Steps are capped at 5 ps. On ten slow mismatch samples of the extracted
* block the skew differed by 0.000 ps to 0.057 ps from a run with a 2 ps cap
* (worst of ten 0.697 ps against 0.748 ps), in half the time.
.control
set num_threads=1
tran 1p 10n 0 5p

* ------------------------------------------------------------------------------
* Levels and measured span
* ------------------------------------------------------------------------------
let vsup  = v(cvsrc)[0]
let vmid  = vsup/2
let start = 5.5n
let stop  = 10n

* ------------------------------------------------------------------------------
* Commutations
* ------------------------------------------------------------------------------
* Each sub-DAC node is steered by the two lines that gate it, PHA against
* PHBD at node A and PHB against PHAD at node B. ra is PHA going above PHBD,
* fa the reverse, and rb, fb the same at node B.
meas tran ra1 when v(xdut.pha)=v(xdut.phbd) rise=1 td=$&start
meas tran ra2 when v(xdut.pha)=v(xdut.phbd) rise=2 td=$&start
meas tran ra3 when v(xdut.pha)=v(xdut.phbd) rise=3 td=$&start
let tdw = ra1
meas tran fa1 when v(xdut.pha)=v(xdut.phbd) fall=1 td=$&tdw
meas tran fa2 when v(xdut.pha)=v(xdut.phbd) fall=2 td=$&tdw
meas tran fa3 when v(xdut.pha)=v(xdut.phbd) fall=3 td=$&tdw
meas tran rb1 when v(xdut.phb)=v(xdut.phad) rise=1 td=$&tdw
meas tran rb2 when v(xdut.phb)=v(xdut.phad) rise=2 td=$&tdw
meas tran rb3 when v(xdut.phb)=v(xdut.phad) rise=3 td=$&tdw
let tdw = rb1
meas tran fb1 when v(xdut.phb)=v(xdut.phad) fall=1 td=$&tdw
meas tran fb2 when v(xdut.phb)=v(xdut.phad) fall=2 td=$&tdw
meas tran fb3 when v(xdut.phb)=v(xdut.phad) fall=3 td=$&tdw

* ------------------------------------------------------------------------------
* Skew, half the difference of windows A and B
* ------------------------------------------------------------------------------
let wina = (fa1 - ra1) + (fa2 - ra2) + (fa3 - ra3)
let winb = (fb1 - rb1) + (fb2 - rb2) + (fb3 - rb3)
let skew = abs(wina - winb)/6*1e12

* ------------------------------------------------------------------------------
* Crossing voltage
* ------------------------------------------------------------------------------
let tdw = ra1
meas tran vra1 find v(xdut.pha) when v(xdut.pha)=v(xdut.phbd) rise=1 td=$&start
meas tran vra2 find v(xdut.pha) when v(xdut.pha)=v(xdut.phbd) rise=2 td=$&start
meas tran vfa1 find v(xdut.pha) when v(xdut.pha)=v(xdut.phbd) fall=1 td=$&tdw
meas tran vfa2 find v(xdut.pha) when v(xdut.pha)=v(xdut.phbd) fall=2 td=$&tdw
meas tran vrb1 find v(xdut.phb) when v(xdut.phb)=v(xdut.phad) rise=1 td=$&tdw
meas tran vrb2 find v(xdut.phb) when v(xdut.phb)=v(xdut.phad) rise=2 td=$&tdw
let tdw = rb1
meas tran vfb1 find v(xdut.phb) when v(xdut.phb)=v(xdut.phad) fall=1 td=$&tdw
meas tran vfb2 find v(xdut.phb) when v(xdut.phb)=v(xdut.phad) fall=2 td=$&tdw
let vcross_a = min(min(vra1, vra2), min(vfa1, vfa2))
let vcross_b = min(min(vrb1, vrb2), min(vfb1, vfb2))
let vcross = min(vcross_a, vcross_b)
let cross_ratio = vcross/vsup

* ------------------------------------------------------------------------------
* CK to crossing, from the CK edge that starts each commutation
* ------------------------------------------------------------------------------
let tdw = ra2 - 500p
meas tran ckra when v(ck)=$&vmid rise=1 td=$&tdw
let tdw = fa2 - 500p
meas tran ckfa when v(ck)=$&vmid rise=1 td=$&tdw
let tdw = rb2 - 500p
meas tran ckrb when v(ck)=$&vmid rise=1 td=$&tdw
let tdw = fb2 - 500p
meas tran ckfb when v(ck)=$&vmid rise=1 td=$&tdw
let ck_cross = max(max(ra2 - ckra, fa2 - ckfa), max(rb2 - ckrb, fb2 - ckfb))*1e12

* ------------------------------------------------------------------------------
* Word clocks after the commutation that dumps their sub-DAC
* ------------------------------------------------------------------------------
* Delays are signed, so a word clock ahead of its crossing reads negative.
let vlow  = 0.1*vsup
let vhigh = 0.9*vsup
let tdw = fa2 - 200p
meas tran tcka when v(cka)=$&vmid rise=1 td=$&tdw
meas tran tckd when v(ckd)=$&vmid rise=1 td=$&tdw
meas tran lcka when v(cka)=$&vlow rise=1 td=$&tdw
meas tran hcka when v(cka)=$&vhigh rise=1 td=$&tdw
meas tran lckd when v(ckd)=$&vlow rise=1 td=$&tdw
meas tran hckd when v(ckd)=$&vhigh rise=1 td=$&tdw
let tdw = fb2 - 200p
meas tran tckb when v(ckb)=$&vmid rise=1 td=$&tdw
meas tran lckb when v(ckb)=$&vlow rise=1 td=$&tdw
meas tran hckb when v(ckb)=$&vhigh rise=1 td=$&tdw
let word_cka = (tcka - fa2)*1e12
let word_ckb = (tckb - fb2)*1e12
let word_ckd = (tckd - fa2)*1e12
let word = min(min(word_cka, word_ckd), word_ckb)
let edge_cka = (hcka - lcka)*1e12
let edge_ckb = (hckb - lckb)*1e12
let edge_ckd = (hckd - lckd)*1e12
meas tran fcka when v(cka)=$&vmid fall=1 td=$&tcka
meas tran ncka when v(cka)=$&vmid rise=1 td=$&fcka
meas tran fckb when v(ckb)=$&vmid fall=1 td=$&tckb
meas tran nckb when v(ckb)=$&vmid rise=1 td=$&fckb
let low_cka = (ncka - fcka)*1e12
let low_ckb = (nckb - fckb)*1e12
echo "low_cka_ps = $&low_cka"
echo "low_ckb_ps = $&low_ckb"

* ------------------------------------------------------------------------------
* CVDD droop and phase overshoot
* ------------------------------------------------------------------------------
* Droop is taken from the supply setting to the lowest level of the rail
* behind the damping resistor, so the static drop in that resistor is
* included. Overshoot is the highest phase level over the rail at the same
* instant.
meas tran cvmin min v(xdut.cvdd_int) from=$&start to=$&stop
let droop = (vsup - cvmin)*1e3
let rise_a = v(xdut.pha) - v(xdut.cvdd_int)
let rise_b = v(xdut.phb) - v(xdut.cvdd_int)
let rise_ad = v(xdut.phad) - v(xdut.cvdd_int)
let rise_bd = v(xdut.phbd) - v(xdut.cvdd_int)
meas tran overa max rise_a from=$&start to=$&stop
meas tran overb max rise_b from=$&start to=$&stop
meas tran overad max rise_ad from=$&start to=$&stop
meas tran overbd max rise_bd from=$&start to=$&stop
let over = max(max(overa, overb), max(overad, overbd))*1e3

* ------------------------------------------------------------------------------
* Divider setup and hold at the synchronizing array
* ------------------------------------------------------------------------------
* Setup is taken from the enable crossing mid-level to the next rising edge
* of the array clock, hold from the falling edge of the array clock that
* closes the gates to the enable crossing.
meas tran enar when v(xdut.ena)=$&vmid rise=1 td=$&start
meas tran enaf when v(xdut.ena)=$&vmid fall=1 td=$&start
meas tran enbr when v(xdut.enb)=$&vmid rise=1 td=$&start
meas tran enbf when v(xdut.enb)=$&vmid fall=1 td=$&start
let t1 = enar
meas tran su1 when v(xdut.ckp)=$&vmid rise=1 td=$&t1
let t1 = enaf
meas tran su2 when v(xdut.ckp)=$&vmid rise=1 td=$&t1
let t1 = enbr
meas tran su3 when v(xdut.ckp)=$&vmid rise=1 td=$&t1
let t1 = enbf
meas tran su4 when v(xdut.ckp)=$&vmid rise=1 td=$&t1
let setup = min(min(su1 - enar, su2 - enaf), min(su3 - enbr, su4 - enbf))*1e12
let t1 = enar - 500p
meas tran ho1r when v(xdut.ckp)=$&vmid rise=1 td=$&t1
let t1 = ho1r
meas tran ho1 when v(xdut.ckp)=$&vmid fall=1 td=$&t1
let t1 = enaf - 500p
meas tran ho2r when v(xdut.ckp)=$&vmid rise=1 td=$&t1
let t1 = ho2r
meas tran ho2 when v(xdut.ckp)=$&vmid fall=1 td=$&t1
let t1 = enbr - 500p
meas tran ho3r when v(xdut.ckp)=$&vmid rise=1 td=$&t1
let t1 = ho3r
meas tran ho3 when v(xdut.ckp)=$&vmid fall=1 td=$&t1
let t1 = enbf - 500p
meas tran ho4r when v(xdut.ckp)=$&vmid rise=1 td=$&t1
let t1 = ho4r
meas tran ho4 when v(xdut.ckp)=$&vmid fall=1 td=$&t1
let hold = min(min(enar - ho1, enaf - ho2), min(enbr - ho3, enbf - ho4))*1e12

* ------------------------------------------------------------------------------
* Figures
* ------------------------------------------------------------------------------
echo "skew_meas_ps = $&skew"
echo "cross_v_ratio = $&cross_ratio"
echo "cross_a_v = $&vcross_a"
echo "cross_b_v = $&vcross_b"
echo "ck_to_cross_ps = $&ck_cross"
echo "cvdd_droop_mv = $&droop"
echo "phase_over_mv = $&over"
echo "word_after_cross_ps = $&word"
echo "word_cka_ps = $&word_cka"
echo "word_ckb_ps = $&word_ckb"
echo "word_ckd_ps = $&word_ckd"
echo "edge_cka_ps = $&edge_cka"
echo "edge_ckb_ps = $&edge_ckb"
echo "edge_ckd_ps = $&edge_ckd"
echo "setup_ps = $&setup"
echo "hold_ps = $&hold"

set wr_singlescale
set wr_vecnames
wrdata phases.txt v(xdut.pha) v(xdut.phb) v(xdut.phad) v(xdut.phbd) v(cka) v(ck)
.endc
.end
