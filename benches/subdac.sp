apasync sub-DAC B testbench
* ==============================================================================
* subdac.sp                    bias and sub-DAC B at 1 GS/s
* ==============================================================================

.include benches/common/stimulus.sp
.include spice/apasync_cell.sp
.include spice/apasync_bias.sp
.include spice/apasync_switch.sp
.include spice/apasync_register.sp
.include spice/apasync_decoder.sp
.include spice/apasync_subdac.sp

* ------------------------------------------------------------------------------
* Supplies and reference
* ------------------------------------------------------------------------------
* The commutator gates get their own rail at the DVDD level, as CVDD.
vavdd    avdd_src  0      {vdd}
vdvdd    dvdd_src  0      {dvdd}
vcvdd    cvdd_src  0      {dvdd}
xavdd    avdd_src  avdd   bench_supply
xdvdd    dvdd_src  dvdd   bench_supply
xcvdd    cvdd_src  cvdd   bench_supply

* The decoupling stands in for the top level's. Each capacitor has a series
* resistor near the 0.5 nH feed's impedance, so the supply does not ring at
* the clock rate and move the switch gates.
xdampa   avdd      decapa 0      rppd     w=100u l=0.2u b=0  ; 1.2 ohm, damps 150 pF against 0.5 nH
xdampd   dvdd      decapd 0      rppd     w=100u l=0.2u b=0  ; 1.2 ohm, damps 150 pF against 0.5 nH
xdampc   cvdd      decapc 0      rppd     w=50u  l=0.2u b=0  ; 2.4 ohm, damps 50 pF against 0.5 nH
xdecapa  decapa    0      cap_cmim w=316u l=316u             ; 150 pF
xdecapd  decapd    0      cap_cmim w=316u l=316u             ; 150 pF
xdecapc  decapc    0      cap_cmim w=183u l=183u             ; 50 pF

iref     avdd      iref   100u

* ------------------------------------------------------------------------------
* Clocks
* ------------------------------------------------------------------------------
* CKR follows CKI by 500 ps as in sub-DAC B, whose decode path is the tight one.
vcki     cki_src   0      pulse(0 {dvdd} 0.5n 30p 30p 470p 1n)
vckr     ckr_src   0      pulse(0 {dvdd} 1.0n 30p 30p 470p 1n)
xcki     cki_src   cki    dvdd   0      bench_driver
xckr     ckr_src   ckr    dvdd   0      bench_driver

* ------------------------------------------------------------------------------
* Data
* ------------------------------------------------------------------------------
* One word per ns, changing half-way between CKI edges: codes 0, 63 and 0 for
* two words each, then 1, 2, 4, 8, 16, 32 and 56.
vdata5  data5_src 0 pwl(
+ 0n 0 2n 0 2.03n {dvdd} 4n {dvdd} 4.03n 0 11n 0 11.03n {dvdd}
+ )
vdata4  data4_src 0 pwl(
+ 0n 0 2n 0 2.03n {dvdd} 4n {dvdd} 4.03n 0 10n 0 10.03n {dvdd} 11n {dvdd}
+ 11.03n 0 12n 0 12.03n {dvdd}
+ )
vdata3  data3_src 0 pwl(
+ 0n 0 2n 0 2.03n {dvdd} 4n {dvdd} 4.03n 0 9n 0 9.03n {dvdd} 10n {dvdd}
+ 10.03n 0 12n 0 12.03n {dvdd}
+ )
vdata2  data2_src 0 pwl(
+ 0n 0 2n 0 2.03n {dvdd} 4n {dvdd} 4.03n 0 8n 0 8.03n {dvdd} 9n {dvdd} 9.03n 0
+ )
vdata1  data1_src 0 pwl(
+ 0n 0 2n 0 2.03n {dvdd} 4n {dvdd} 4.03n 0 7n 0 7.03n {dvdd} 8n {dvdd} 8.03n 0
+ )
vdata0  data0_src 0 pwl(
+ 0n 0 2n 0 2.03n {dvdd} 4n {dvdd} 4.03n 0 6n 0 6.03n {dvdd} 7n {dvdd} 7.03n 0
+ )
xdata5   data5_src d5     dvdd   0      bench_driver
xdata4   data4_src d4     dvdd   0      bench_driver
xdata3   data3_src d3     dvdd   0      bench_driver
xdata2   data2_src d2     dvdd   0      bench_driver
xdata1   data1_src d1     dvdd   0      bench_driver
xdata0   data0_src d0     dvdd   0      bench_driver

* ------------------------------------------------------------------------------
* Device under test
* ------------------------------------------------------------------------------
xbias    iref vbn vbc avdd 0 apasync_bias
xdut     d5 d4 d3 d2 d1 d0 cki ckr nodep noden vbn vbc dvdd 0 apasync_subdac

* Every register starts at code 0, because an operating point can leave a
* latch between levels, and the bias lines take hundreds of ns to recover
* from the charge that its resolution throws onto them.
.ic v(xdut.bit5)=0 v(xdut.open5)={dvdd} v(xdut.bit4)=0 v(xdut.open4)={dvdd}
+ v(xdut.bit3)=0 v(xdut.open3)={dvdd} v(xdut.bit2)=0 v(xdut.open2)={dvdd}
+ v(xdut.bit1)=0 v(xdut.open1)={dvdd} v(xdut.bit0)=0 v(xdut.open0)={dvdd}
+ v(xdut.on_therm1)=0 v(xdut.off_therm1)={dvdd}
+ v(xdut.on_therm2)=0 v(xdut.off_therm2)={dvdd}
+ v(xdut.on_therm3)=0 v(xdut.off_therm3)={dvdd}
+ v(xdut.on_therm4)=0 v(xdut.off_therm4)={dvdd}
+ v(xdut.on_therm5)=0 v(xdut.off_therm5)={dvdd}
+ v(xdut.on_therm6)=0 v(xdut.off_therm6)={dvdd}
+ v(xdut.on_therm7)=0 v(xdut.off_therm7)={dvdd}
+ v(xdut.on_lsb2)=0 v(xdut.off_lsb2)={dvdd}
+ v(xdut.on_lsb1)=0 v(xdut.off_lsb1)={dvdd}
+ v(xdut.on_lsb0)=0 v(xdut.off_lsb0)={dvdd}

* ------------------------------------------------------------------------------
* Next stage
* ------------------------------------------------------------------------------
* One commutator device and the 25 ohm load per node. The ammeters are the
* only ideal parts in the path and carry no voltage.
xcomp    drainp    cvdd   sourcep 0    sg13_lv_nmos w=250u l=0.13u ng=25  ; commutator as planned
xcomn    drainn    cvdd   sourcen 0    sg13_lv_nmos w=250u l=0.13u ng=25  ; commutator as planned
xloadp   avdd      drainp 0      rppd  w=20u l=1.66u b=0                   ; 25 ohm at typical
xloadn   avdd      drainn 0      rppd  w=20u l=1.66u b=0                   ; 25 ohm at typical
vmeasp   sourcep   nodep  0
vmeasn   sourcen   noden  0

* keep-alive cells, 4 units on each node
xkeepp1  nodep vbn vbc 0 apasync_cell
xkeepp2  nodep vbn vbc 0 apasync_cell
xkeepp3  nodep vbn vbc 0 apasync_cell
xkeepp4  nodep vbn vbc 0 apasync_cell
xkeepn1  noden vbn vbc 0 apasync_cell
xkeepn2  noden vbn vbc 0 apasync_cell
xkeepn3  noden vbn vbc 0 apasync_cell
xkeepn4  noden vbn vbc 0 apasync_cell

* the other 71 cells on the bias lines, lumped
xloadcas avdd      vbc    loadtail 0   sg13_lv_nmos w=42u  l=0.5u ng=14 m=71  ; unit cascode
xloadsrc loadtail  vbn    0      0     sg13_lv_nmos w=160u l=2.5u ng=33 m=71  ; unit source

* ------------------------------------------------------------------------------
* Analysis
* ------------------------------------------------------------------------------
.option method=gear reltol=1e-4
.control
set num_threads=1
save i(vmeasp) v(nodep) v(noden) v(dvdd) v(cki) v(ckr) v(vbn) v(vbc)
+ v(xdut.xarray.tail_therm1) v(xdut.xarray.xcell_therm1_1.tail)
+ v(xdut.xarray.xswitch_therm1.gatep) v(xdut.xarray.xswitch_therm1.gaten)
+ v(xdut.therm1) v(xdut.therm7) v(xdut.lsb0)
+ v(xdut.xretime_therm1.master) v(xdut.xretime_therm7.master)
+ v(xdut.xretime_lsb0.master)
tran 2p 14n
meas tran level avg v(dvdd) from=1n to=2n > /dev/null
let half = level/2

* full scale and the LSB from the settled codes 63 and 0
meas tran full find i(vmeasp) at=4.95n > /dev/null
meas tran zero find i(vmeasp) at=6.95n > /dev/null
let lsb = (full - zero)/63
let fs = (full - zero)*1000
echo "full_scale_ma = $&fs"

* start-up check: the first samples must read code 0 and the bias must hold
meas tran start find i(vmeasp) at=0.4n > /dev/null
let starterror = abs(start - zero)/lsb
echo "start_error_lsb = $&starterror"
meas tran vbnstart find v(vbn) at=0.4n > /dev/null
meas tran vbnend find v(vbn) at=13.9n > /dev/null
let vbndrift = (vbnend - vbnstart)*1000
echo "vbn_drift_mv = $&vbndrift"

* every bit on its own and the top thermometer level
let codes = vector(7)
let codes[0] = 1
let codes[1] = 2
let codes[2] = 4
let codes[3] = 8
let codes[4] = 16
let codes[5] = 32
let codes[6] = 56
let error = vector(7)
let k = 0
while k lt 7
  let tsample = (k + 6 + 1.95)*1n
  meas tran isample find i(vmeasp) at=$&tsample > /dev/null
  let error[k] = (isample - zero)/lsb - codes[k]
  let k = k + 1
end
let codeerror = vecmax(abs(error))
echo "code_error_lsb = $&codeerror"

* headroom at full scale and across both steps
let vsource = v(xdut.xarray.xcell_therm1_1.tail)
let vcascode = v(xdut.xarray.tail_therm1) - v(xdut.xarray.xcell_therm1_1.tail)
meas tran nodefs find v(nodep) at=4.95n > /dev/null
meas tran srcfs find vsource at=4.95n > /dev/null
meas tran casfs find vcascode at=4.95n > /dev/null
meas tran srcmin min vsource from=2.9n to=6.9n > /dev/null
meas tran casmin min vcascode from=2.9n to=6.9n > /dev/null
let srcmargin = srcfs - 0.15
let casmargin = casfs - 0.10
let srcminmargin = srcmin - 0.15
let casminmargin = casmin - 0.10
echo "node_fs_v = $&nodefs"
echo "vds_source_v = $&srcfs"
echo "vds_cascode_v = $&casfs"
echo "vds_source_margin_v = $&srcmargin"
echo "vds_cascode_margin_v = $&casmargin"
echo "vds_source_worst_margin_v = $&srcminmargin"
echo "vds_cascode_worst_margin_v = $&casminmargin"

* common-source dip below both settled levels
meas tran csup0 find v(xdut.xarray.tail_therm1) at=2.95n > /dev/null
meas tran csup1 find v(xdut.xarray.tail_therm1) at=3.95n > /dev/null
meas tran csupmin min v(xdut.xarray.tail_therm1) from=3.0n to=3.9n > /dev/null
meas tran csdn0 find v(xdut.xarray.tail_therm1) at=4.95n > /dev/null
meas tran csdn1 find v(xdut.xarray.tail_therm1) at=5.95n > /dev/null
meas tran csdnmin min v(xdut.xarray.tail_therm1) from=5.0n to=5.9n > /dev/null
let dipup = (min(csup0, csup1) - csupmin)*1000
let dipdn = (min(csdn0, csdn1) - csdnmin)*1000
let dip = max(dipup, dipdn)
echo "cs_dip_mv = $&dip"

* CKR to the crossing of the switch gates
let gatediff = v(xdut.xarray.xswitch_therm1.gatep) - v(xdut.xarray.xswitch_therm1.gaten)
meas tran ckrup when v(ckr)=half rise=1 td=2.9n > /dev/null
meas tran gateup when gatediff=0 cross=1 td=2.9n > /dev/null
meas tran crossup find v(xdut.xarray.xswitch_therm1.gatep) at=gateup > /dev/null
meas tran ckrdn when v(ckr)=half rise=1 td=4.9n > /dev/null
meas tran gatedn when gatediff=0 cross=1 td=4.9n > /dev/null
meas tran crossdn find v(xdut.xarray.xswitch_therm1.gatep) at=gatedn > /dev/null
let clkgate = max(gateup - ckrup, gatedn - ckrdn)*1e12
let crossing = min(crossup, crossdn)
echo "clk_to_gate_ps = $&clkgate"
echo "gate_cross_v = $&crossing"

* CKI to the last decoder output
meas tran ckiup when v(cki)=half rise=1 td=2.4n > /dev/null
meas tran t7up when v(xdut.therm7)=half rise=1 td=2.4n > /dev/null
meas tran l0up when v(xdut.lsb0)=half rise=1 td=2.4n > /dev/null
meas tran ckidn when v(cki)=half rise=1 td=4.4n > /dev/null
meas tran t1dn when v(xdut.therm1)=half fall=1 td=4.4n > /dev/null
meas tran l0dn when v(xdut.lsb0)=half fall=1 td=4.4n > /dev/null
let decode = max(max(t7up, l0up) - ckiup, max(t1dn, l0dn) - ckidn)*1e12
echo "cki_to_decoder_ps = $&decode"

* setup slack of the retiming masters against CKR
meas tran m7up when v(xdut.xretime_therm7.master)=half fall=1 td=2.4n > /dev/null
meas tran m0up when v(xdut.xretime_lsb0.master)=half fall=1 td=2.4n > /dev/null
meas tran m1dn when v(xdut.xretime_therm1.master)=half rise=1 td=4.4n > /dev/null
meas tran m0dn when v(xdut.xretime_lsb0.master)=half rise=1 td=4.4n > /dev/null
let slack = min(ckrup - max(m7up, m0up), ckrdn - max(m1dn, m0dn))*1e12
echo "setup_slack_ps = $&slack"

* settling to 0.5 LSB after the gates cross, up to 50 ps before the next
* CKI edge, which is where the sub-DAC joins the output
let windowup = (time gt gateup) and (time lt (ckrup + 0.45n))
let windowdn = (time gt gatedn) and (time lt (ckrdn + 0.45n))
let errup = (abs(i(vmeasp) - full) - 0.5*lsb)*windowup - (1 - windowup)
let errdn = (abs(i(vmeasp) - zero) - 0.5*lsb)*windowdn - (1 - windowdn)
meas tran lastup when errup=0 fall=last > /dev/null
meas tran lastdn when errdn=0 fall=last > /dev/null
let settle = max(lastup - gateup, lastdn - gatedn)*1e12
echo "settle_ps = $&settle"

* disturbance of the settled current by the clock edges that follow
meas tran feedmax max i(vmeasp) from=3.9n to=4.9n > /dev/null
meas tran feedmin min i(vmeasp) from=3.9n to=4.9n > /dev/null
let feed = max(feedmax - full, full - feedmin)/lsb
echo "clock_feedthrough_lsb = $&feed"

* bias line disturbance across both steps
meas tran vbcpp pp v(vbc) from=2.9n to=6.9n > /dev/null
meas tran vbnpp pp v(vbn) from=2.9n to=6.9n > /dev/null
let vbcmv = vbcpp*1000
let vbnmv = vbnpp*1000
echo "vbc_ripple_mv = $&vbcmv"
echo "vbn_ripple_mv = $&vbnmv"
.endc
.end
