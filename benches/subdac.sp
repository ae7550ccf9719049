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
* The commutator gates get their own rail at the DVDD level, as CVDD. The
* sub-DAC takes DVDD through an ammeter, so its power leaves out the clock
* stand-ins.
vavdd    avdd_src  0      {vdd}
vdvdd    dvdd_src  0      {dvdd}
vcvdd    cvdd_src  0      {dvdd}
xavdd    avdd_src  avdd   bench_supply
xdvdd    dvdd_src  dvdd   bench_supply
xcvdd    cvdd_src  cvdd   bench_supply
vidd     dvdd      dvdd_dut 0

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
* Word clocks
* ------------------------------------------------------------------------------
* Each word clock is one kit inverter on DVDD, standing in for the last stage
* of the word clock buffer, fed by a pin driver from an inverted source. The
* sources put CKR 500 ps after CKI as in sub-DAC B, whose retiming path is
* the tight one. The CKI stage carries twice the load and arrives later, so the
* setup slack is taken against the spacing at the pins. Each pin stays low
* for about 310 ps of the period, as the word clocks of the whole circuit do
* at the slow corner, and every master is open only while its clock is low.
vcki     cki_src   0      pulse({dvdd} 0 0.5n 30p 30p 650p 1n)
vckr     ckr_src   0      pulse({dvdd} 0 1.0n 30p 30p 650p 1n)
xckidrv  cki_src   cki_in dvdd   0      bench_driver
xckrdrv  ckr_src   ckr_in dvdd   0      bench_driver
xckip    cki       cki_in dvdd   dvdd   sg13_lv_pmos w=96u l=0.13u ng=16 ; 32 registers and 60 fF
xckin    cki       cki_in 0      0      sg13_lv_nmos w=48u l=0.13u ng=8  ; as the PMOS
xckrp    ckr       ckr_in dvdd   dvdd   sg13_lv_pmos w=48u l=0.13u ng=8  ; 10 registers and 60 fF
xckrn    ckr       ckr_in 0      0      sg13_lv_nmos w=24u l=0.13u ng=4  ; as the PMOS

* On the chip CKI also clocks the 16 registers of sub-DAC A. Their pins are
* stood in for by 16 fF each, the pin charge of the probe below, with the
* 60 fF of wire on each word clock.
xckiload cki       0      cap_cmim w=14.46u l=14.46u          ; 316 fF
xckrload ckr       0      cap_cmim w=6.27u  l=6.27u           ; 60 fF

* ------------------------------------------------------------------------------
* Data
* ------------------------------------------------------------------------------
* One word per ns, changing half-way between CKI edges: codes 0, 63 and 0 for
* two words each, then 1, 2, 4, 8, 16, 32 and 56. The decoded-bit register
* adds one CKI period, so the words lead the output by 2.5 ns.
vdata5  data5_src 0 pwl(
+ 0n 0 1n 0 1.03n {dvdd} 3n {dvdd} 3.03n 0 10n 0 10.03n {dvdd}
+ )
vdata4  data4_src 0 pwl(
+ 0n 0 1n 0 1.03n {dvdd} 3n {dvdd} 3.03n 0 9n 0 9.03n {dvdd} 10n {dvdd}
+ 10.03n 0 11n 0 11.03n {dvdd}
+ )
vdata3  data3_src 0 pwl(
+ 0n 0 1n 0 1.03n {dvdd} 3n {dvdd} 3.03n 0 8n 0 8.03n {dvdd} 9n {dvdd}
+ 9.03n 0 11n 0 11.03n {dvdd}
+ )
vdata2  data2_src 0 pwl(
+ 0n 0 1n 0 1.03n {dvdd} 3n {dvdd} 3.03n 0 7n 0 7.03n {dvdd} 8n {dvdd} 8.03n 0
+ )
vdata1  data1_src 0 pwl(
+ 0n 0 1n 0 1.03n {dvdd} 3n {dvdd} 3.03n 0 6n 0 6.03n {dvdd} 7n {dvdd} 7.03n 0
+ )
vdata0  data0_src 0 pwl(
+ 0n 0 1n 0 1.03n {dvdd} 3n {dvdd} 3.03n 0 5n 0 5.03n {dvdd} 6n {dvdd} 6.03n 0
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
xdut     d5 d4 d3 d2 d1 d0 cki ckr nodep noden vbn vbc dvdd_dut 0 apasync_subdac_b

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
+ v(xdut.held_therm1)=0 v(xdut.idle_therm1)={dvdd}
+ v(xdut.held_therm2)=0 v(xdut.idle_therm2)={dvdd}
+ v(xdut.held_therm3)=0 v(xdut.idle_therm3)={dvdd}
+ v(xdut.held_therm4)=0 v(xdut.idle_therm4)={dvdd}
+ v(xdut.held_therm5)=0 v(xdut.idle_therm5)={dvdd}
+ v(xdut.held_therm6)=0 v(xdut.idle_therm6)={dvdd}
+ v(xdut.held_therm7)=0 v(xdut.idle_therm7)={dvdd}
+ v(xdut.held_lsb2)=0 v(xdut.idle_lsb2)={dvdd}
+ v(xdut.held_lsb1)=0 v(xdut.idle_lsb1)={dvdd}
+ v(xdut.held_lsb0)=0 v(xdut.idle_lsb0)={dvdd}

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
* Setup probes
* ------------------------------------------------------------------------------
* Four spare registers, each loading a switch of eight units as on CKR, take
* data edges that close in on their clock by 18 ps a cycle, from 240 ps at
* the slow corner. Probes 1 and 2 take rising data on alternate cycles and
* probes 3 and 4 falling data, each restored on the cycle between. The
* probe clock is a copy of CKR with the same load, and probe 1 takes it
* through an ammeter for the clock pin charge. The parameters below only
* place the edges, and every setup time is read from the waveform.
.param tclk=200p tdrv=90p
vckp     ckp_src   0      pulse({dvdd} 0 1.0n 30p 30p 650p 1n)
xckpdrv  ckp_src   ckp_in dvdd   0      bench_driver
xckpp    ckp       ckp_in dvdd   dvdd   sg13_lv_pmos w=48u l=0.13u ng=8  ; as the CKR stand-in
xckpn    ckp       ckp_in 0      0      sg13_lv_nmos w=24u l=0.13u ng=4  ; as the CKR stand-in
xckpload ckp       0      cap_cmim w=10.14u l=10.14u          ; 156 fF, 6 registers and 60 fF
vckpin   ckp       ckp1   0

vprobe1  probe1_src 0 pwl(
+ 0 0 {2n+tclk-tdrv-500p} 0 {2n+tclk-tdrv-470p} {dvdd}
+ {2n+tclk-tdrv+300p} {dvdd} {2n+tclk-tdrv+330p} 0 {4n+tclk-tdrv-222p} 0
+ {4n+tclk-tdrv-192p} {dvdd} {4n+tclk-tdrv+300p} {dvdd} {4n+tclk-tdrv+330p} 0
+ {6n+tclk-tdrv-186p} 0 {6n+tclk-tdrv-156p} {dvdd} {6n+tclk-tdrv+300p} {dvdd}
+ {6n+tclk-tdrv+330p} 0 {8n+tclk-tdrv-150p} 0 {8n+tclk-tdrv-120p} {dvdd}
+ {8n+tclk-tdrv+300p} {dvdd} {8n+tclk-tdrv+330p} 0 {10n+tclk-tdrv-114p} 0
+ {10n+tclk-tdrv-84p} {dvdd} {10n+tclk-tdrv+300p} {dvdd}
+ {10n+tclk-tdrv+330p} 0 {12n+tclk-tdrv-78p} 0 {12n+tclk-tdrv-48p} {dvdd}
+ {12n+tclk-tdrv+300p} {dvdd} {12n+tclk-tdrv+330p} 0
+ )
vprobe2  probe2_src 0 pwl(
+ 0 0 {3n+tclk-tdrv-240p} 0 {3n+tclk-tdrv-210p} {dvdd}
+ {3n+tclk-tdrv+300p} {dvdd} {3n+tclk-tdrv+330p} 0 {5n+tclk-tdrv-204p} 0
+ {5n+tclk-tdrv-174p} {dvdd} {5n+tclk-tdrv+300p} {dvdd} {5n+tclk-tdrv+330p} 0
+ {7n+tclk-tdrv-168p} 0 {7n+tclk-tdrv-138p} {dvdd} {7n+tclk-tdrv+300p} {dvdd}
+ {7n+tclk-tdrv+330p} 0 {9n+tclk-tdrv-132p} 0 {9n+tclk-tdrv-102p} {dvdd}
+ {9n+tclk-tdrv+300p} {dvdd} {9n+tclk-tdrv+330p} 0 {11n+tclk-tdrv-96p} 0
+ {11n+tclk-tdrv-66p} {dvdd} {11n+tclk-tdrv+300p} {dvdd}
+ {11n+tclk-tdrv+330p} 0 {13n+tclk-tdrv-60p} 0 {13n+tclk-tdrv-30p} {dvdd}
+ {13n+tclk-tdrv+300p} {dvdd} {13n+tclk-tdrv+330p} 0
+ )
vprobe3  probe3_src 0 pwl(
+ 0 {dvdd} {2n+tclk-tdrv-500p} {dvdd} {2n+tclk-tdrv-470p} 0
+ {2n+tclk-tdrv+300p} 0 {2n+tclk-tdrv+330p} {dvdd} {4n+tclk-tdrv-222p} {dvdd}
+ {4n+tclk-tdrv-192p} 0 {4n+tclk-tdrv+300p} 0 {4n+tclk-tdrv+330p} {dvdd}
+ {6n+tclk-tdrv-186p} {dvdd} {6n+tclk-tdrv-156p} 0 {6n+tclk-tdrv+300p} 0
+ {6n+tclk-tdrv+330p} {dvdd} {8n+tclk-tdrv-150p} {dvdd} {8n+tclk-tdrv-120p} 0
+ {8n+tclk-tdrv+300p} 0 {8n+tclk-tdrv+330p} {dvdd} {10n+tclk-tdrv-114p} {dvdd}
+ {10n+tclk-tdrv-84p} 0 {10n+tclk-tdrv+300p} 0 {10n+tclk-tdrv+330p} {dvdd}
+ {12n+tclk-tdrv-78p} {dvdd} {12n+tclk-tdrv-48p} 0 {12n+tclk-tdrv+300p} 0
+ {12n+tclk-tdrv+330p} {dvdd}
+ )
vprobe4  probe4_src 0 pwl(
+ 0 {dvdd} {3n+tclk-tdrv-240p} {dvdd} {3n+tclk-tdrv-210p} 0
+ {3n+tclk-tdrv+300p} 0 {3n+tclk-tdrv+330p} {dvdd} {5n+tclk-tdrv-204p} {dvdd}
+ {5n+tclk-tdrv-174p} 0 {5n+tclk-tdrv+300p} 0 {5n+tclk-tdrv+330p} {dvdd}
+ {7n+tclk-tdrv-168p} {dvdd} {7n+tclk-tdrv-138p} 0 {7n+tclk-tdrv+300p} 0
+ {7n+tclk-tdrv+330p} {dvdd} {9n+tclk-tdrv-132p} {dvdd} {9n+tclk-tdrv-102p} 0
+ {9n+tclk-tdrv+300p} 0 {9n+tclk-tdrv+330p} {dvdd} {11n+tclk-tdrv-96p} {dvdd}
+ {11n+tclk-tdrv-66p} 0 {11n+tclk-tdrv+300p} 0 {11n+tclk-tdrv+330p} {dvdd}
+ {13n+tclk-tdrv-60p} {dvdd} {13n+tclk-tdrv-30p} 0 {13n+tclk-tdrv+300p} 0
+ {13n+tclk-tdrv+330p} {dvdd}
+ )
xprobe1d probe1_src probe1 dvdd  0      bench_driver
xprobe2d probe2_src probe2 dvdd  0      bench_driver
xprobe3d probe3_src probe3 dvdd  0      bench_driver
xprobe4d probe4_src probe4 dvdd  0      bench_driver
xprobe1  probe1 ckp1 pq1 pqb1 dvdd 0 apasync_register
xprobe2  probe2 ckp  pq2 pqb2 dvdd 0 apasync_register
xprobe3  probe3 ckp  pq3 pqb3 dvdd 0 apasync_register
xprobe4  probe4 ckp  pq4 pqb4 dvdd 0 apasync_register
xpload1  pq1 pqb1 0 0 0 dvdd 0 apasync_switch units=8
xpload2  pq2 pqb2 0 0 0 dvdd 0 apasync_switch units=8
xpload3  pq3 pqb3 0 0 0 dvdd 0 apasync_switch units=8
xpload4  pq4 pqb4 0 0 0 dvdd 0 apasync_switch units=8
.ic v(pq1)=0 v(pqb1)={dvdd} v(pq2)=0 v(pqb2)={dvdd}
+ v(pq3)={dvdd} v(pqb3)=0 v(pq4)={dvdd} v(pqb4)=0

* ------------------------------------------------------------------------------
* Analysis
* ------------------------------------------------------------------------------
* A measure that fails keeps its old value, so each is preset to -1 and any
* figure built on a failed one is left unprinted, with a note.
.option method=gear reltol=1e-4
.control
set num_threads=1
save i(vmeasp) i(vidd) i(vckpin) v(nodep) v(dvdd) v(cki) v(ckr) v(ckp) v(vbn) v(vbc)
+ v(xdut.xarray.xcell_therm1_1.tail)
+ v(xdut.xarray.xswitch_therm1.gatep) v(xdut.xarray.xswitch_therm1.gaten)
+ v(xdut.xarray.xswitch_therm2.gatep) v(xdut.xarray.xswitch_therm2.gaten)
+ v(xdut.xarray.xswitch_therm3.gatep) v(xdut.xarray.xswitch_therm3.gaten)
+ v(xdut.xarray.xswitch_therm4.gatep) v(xdut.xarray.xswitch_therm4.gaten)
+ v(xdut.xarray.xswitch_therm5.gatep) v(xdut.xarray.xswitch_therm5.gaten)
+ v(xdut.xarray.xswitch_therm6.gatep) v(xdut.xarray.xswitch_therm6.gaten)
+ v(xdut.xarray.xswitch_therm7.gatep) v(xdut.xarray.xswitch_therm7.gaten)
+ v(xdut.xarray.xswitch_lsb2.gatep) v(xdut.xarray.xswitch_lsb2.gaten)
+ v(xdut.xarray.xswitch_lsb1.gatep) v(xdut.xarray.xswitch_lsb1.gaten)
+ v(xdut.xarray.xswitch_lsb0.gatep) v(xdut.xarray.xswitch_lsb0.gaten)
+ v(xdut.xarray.tail_therm1) v(xdut.xarray.tail_therm2) v(xdut.xarray.tail_therm3)
+ v(xdut.xarray.tail_therm4) v(xdut.xarray.tail_therm5) v(xdut.xarray.tail_therm6)
+ v(xdut.xarray.tail_therm7) v(xdut.xarray.tail_lsb2) v(xdut.xarray.tail_lsb1)
+ v(xdut.xarray.tail_lsb0)
+ v(xdut.therm1) v(xdut.therm2) v(xdut.therm3) v(xdut.therm4) v(xdut.therm5)
+ v(xdut.therm6) v(xdut.therm7) v(xdut.lsb2) v(xdut.lsb1) v(xdut.lsb0)
+ v(xdut.held_therm1) v(xdut.held_therm2) v(xdut.held_therm3) v(xdut.held_therm4) v(xdut.held_therm5)
+ v(xdut.held_therm6) v(xdut.held_therm7) v(xdut.held_lsb2) v(xdut.held_lsb1) v(xdut.held_lsb0)
+ v(probe1) v(probe2) v(probe3) v(probe4) v(pq1) v(pq2) v(pq3) v(pq4)
tran 2p 14n
let failed = 0
let level = -1
meas tran level avg v(dvdd) from=1n to=2n > /dev/null
if level lt 0
  echo "subdac: DVDD level measure failed"
  quit 1
end
let half = level/2
let low = 0.1*level
let high = 0.9*level

* ------------------------------------------------------------------------------
* Full scale, start and code errors
* ------------------------------------------------------------------------------
meas tran full find i(vmeasp) at=4.95n > /dev/null
meas tran zero find i(vmeasp) at=6.95n > /dev/null
let lsb = (full - zero)/63
let fs = (full - zero)*1000
echo "full_scale_ma = $&fs"

* the first samples must read code 0 and the bias must hold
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

* ------------------------------------------------------------------------------
* Headroom
* ------------------------------------------------------------------------------
let vsource = v(xdut.xarray.xcell_therm1_1.tail)
let vcascode = v(xdut.xarray.tail_therm1) - v(xdut.xarray.xcell_therm1_1.tail)
let vswitch = v(nodep) - v(xdut.xarray.tail_therm1)
meas tran nodefs find v(nodep) at=4.95n > /dev/null
meas tran srcfs find vsource at=4.95n > /dev/null
meas tran casfs find vcascode at=4.95n > /dev/null
meas tran swfs find vswitch at=4.95n > /dev/null
meas tran srcmin min vsource from=2.9n to=6.9n > /dev/null
meas tran casmin min vcascode from=2.9n to=6.9n > /dev/null
let srcmargin = srcfs - 0.15
let casmargin = casfs - 0.10
let srcminmargin = srcmin - 0.15
let casminmargin = casmin - 0.10
echo "node_fs_v = $&nodefs"
echo "vds_source_v = $&srcfs"
echo "vds_cascode_v = $&casfs"
echo "switch_drop_v = $&swfs"
echo "vds_source_margin_v = $&srcmargin"
echo "vds_cascode_margin_v = $&casmargin"
echo "vds_source_worst_margin_v = $&srcminmargin"
echo "vds_cascode_worst_margin_v = $&casminmargin"

* ------------------------------------------------------------------------------
* Word clock edges
* ------------------------------------------------------------------------------
let ckiup = -1
let ckidn = -1
let ckrup = -1
let ckrdn = -1
meas tran ckiup when v(cki)=half rise=1 td=2.4n > /dev/null
meas tran ckidn when v(cki)=half rise=1 td=4.4n > /dev/null
meas tran ckrup when v(ckr)=half rise=1 td=2.9n > /dev/null
meas tran ckrdn when v(ckr)=half rise=1 td=4.9n > /dev/null
let ckilo = -1
let ckihi = -1
let ckrlo = -1
let ckrhi = -1
meas tran ckilo when v(cki)=low rise=1 td=2.4n > /dev/null
meas tran ckihi when v(cki)=high rise=1 td=2.4n > /dev/null
meas tran ckrlo when v(ckr)=low rise=1 td=2.9n > /dev/null
meas tran ckrhi when v(ckr)=high rise=1 td=2.9n > /dev/null
if (ckiup lt 0) | (ckidn lt 0) | (ckrup lt 0) | (ckrdn lt 0) | (ckilo lt 0) | (ckihi lt 0) | (ckrlo lt 0) | (ckrhi lt 0)
  echo "subdac: a word clock edge was not found"
  quit 1
end
let ckiedge = (ckihi - ckilo)*1e12
let ckredge = (ckrhi - ckrlo)*1e12
echo "cki_edge_ps = $&ckiedge"
echo "ckr_edge_ps = $&ckredge"

* ------------------------------------------------------------------------------
* CKR to the gate crossing of every segment
* ------------------------------------------------------------------------------
* The code steps 0 to 63 and back, so every segment switches both ways. The
* common-source dip is taken below the lower of its settled levels before
* and after the step.
let clkgate = 0
let clkgatemin = 1
let crossup = 10
let crossdn = 10
let dipup = 0
let dipdn = 0
let upend = ckrup + 600p
let dnend = ckrdn + 600p
let upbefore = ckrup - 50p
let dnbefore = ckrdn - 50p
let upafter = ckrup + 700p
let dnafter = ckrdn + 700p
foreach seg therm1 therm2 therm3 therm4 therm5 therm6 therm7 lsb2 lsb1 lsb0
  let gatediff = v(xdut.xarray.xswitch_{$seg}.gatep) - v(xdut.xarray.xswitch_{$seg}.gaten)
  let gateup = -1
  let gatedn = -1
  meas tran gateup when gatediff=0 cross=1 from=$&ckrup to=$&upend > /dev/null
  meas tran gatedn when gatediff=0 cross=1 from=$&ckrdn to=$&dnend > /dev/null
  if (gateup lt 0) | (gatedn lt 0)
    echo "subdac: no gate crossing of $seg"
    let failed = failed + 1
  else
    meas tran vxup find v(xdut.xarray.xswitch_{$seg}.gatep) at=$&gateup > /dev/null
    meas tran vxdn find v(xdut.xarray.xswitch_{$seg}.gatep) at=$&gatedn > /dev/null
    let clkgate = max(clkgate, max(gateup - ckrup, gatedn - ckrdn))
    let clkgatemin = min(clkgatemin, min(gateup - ckrup, gatedn - ckrdn))
    let crossup = min(crossup, vxup)
    let crossdn = min(crossdn, vxdn)
    meas tran cs0 find v(xdut.xarray.tail_{$seg}) at=$&upbefore > /dev/null
    meas tran cs1 find v(xdut.xarray.tail_{$seg}) at=$&upafter > /dev/null
    meas tran csmin min v(xdut.xarray.tail_{$seg}) from=$&ckrup to=$&upend > /dev/null
    let dipup = max(dipup, min(cs0, cs1) - csmin)
    meas tran cs0 find v(xdut.xarray.tail_{$seg}) at=$&dnbefore > /dev/null
    meas tran cs1 find v(xdut.xarray.tail_{$seg}) at=$&dnafter > /dev/null
    meas tran csmin min v(xdut.xarray.tail_{$seg}) from=$&ckrdn to=$&dnend > /dev/null
    let dipdn = max(dipdn, min(cs0, cs1) - csmin)
  end
end
if failed eq 0
  let clkgateps = clkgate*1e12
  let clkgateminps = clkgatemin*1e12
  let dipupmv = dipup*1000
  let dipdnmv = dipdn*1000
  let crossing = min(crossup, crossdn)
  let dip = max(dipupmv, dipdnmv)
  echo "clk_to_gate_ps = $&clkgateps"
  echo "clk_to_gate_min_ps = $&clkgateminps"
  echo "gate_cross_up_v = $&crossup"
  echo "gate_cross_dn_v = $&crossdn"
  echo "gate_cross_v = $&crossing"
  echo "cs_dip_up_mv = $&dipupmv"
  echo "cs_dip_dn_mv = $&dipdnmv"
  echo "cs_dip_mv = $&dip"
end

* ------------------------------------------------------------------------------
* CKI to the last decoded bit
* ------------------------------------------------------------------------------
* The decoder has the CKI period from the input register to the decoded-bit
* register, and the decoded-bit register has the CKI to CKR spacing to the
* retiming register.
let ckifirst = -1
let ckifall = -1
meas tran ckifirst when v(cki)=half rise=1 td=1.4n > /dev/null
meas tran ckifall when v(cki)=half rise=1 td=3.4n > /dev/null
if (ckifirst lt 0) | (ckifall lt 0)
  echo "subdac: a word clock edge was not found"
  quit 1
end
let decode = 0
let held = 0
let decodefail = 0
foreach out therm1 therm2 therm3 therm4 therm5 therm6 therm7 lsb2 lsb1 lsb0
  let bitup = -1
  let bitdn = -1
  let heldup = -1
  let helddn = -1
  meas tran bitup when v(xdut.{$out})=half rise=1 td=$&ckifirst > /dev/null
  meas tran bitdn when v(xdut.{$out})=half fall=1 td=$&ckifall > /dev/null
  meas tran heldup when v(xdut.held_{$out})=half rise=1 td=$&ckiup > /dev/null
  meas tran helddn when v(xdut.held_{$out})=half fall=1 td=$&ckidn > /dev/null
  if (bitup lt 0) | (bitdn lt 0) | (heldup lt 0) | (helddn lt 0)
    echo "subdac: decoded bit $out did not change"
    let decodefail = decodefail + 1
  else
    let decode = max(decode, max(bitup - ckifirst, bitdn - ckifall))
    let held = max(held, max(heldup - ckiup, helddn - ckidn))
  end
end

* ------------------------------------------------------------------------------
* Setup time of the register
* ------------------------------------------------------------------------------
* Cycle 1 gives the reference clock-to-Q of each polarity, and cycles 2 to
* 12 close in. The setup time is interpolated where clock-to-Q passes 1.1
* times the reference, or taken at the last good cycle when a capture fails.
* The data edge is looked for up to 200 ps after the clock, because at the
* fast corner the last cycles bring it in after the clock edge.
let reference = vector(2)
let previous = vector(2)
let previoussetup = vector(2)
let setup = vector(2)
let setup[0] = -1
let setup[1] = -1
let pincharge = 0
let k = 1
while k lt 13
  let t0 = (k + 0.9)*1n
  let tck = -1
  meas tran tck when v(ckp)=half rise=1 td=$&t0 > /dev/null
  if tck lt 0
    echo "subdac: probe clock edge $&k not found"
    let failed = failed + 1
    break
  end
  let tfrom = tck - 0.9n
  let tlate = tck + 0.2n
  let tto = tck + 0.45n
  let tpin = tck - 100p
  meas tran charge integ i(vckpin) from=$&tpin to=$&tto > /dev/null
  let pincharge = max(pincharge, charge)
  let odd = k - 2*floor(k/2)
  let p = 0
  while p lt 2
    let tdata = -1
    let tq = -1
    if odd eq 1
      if p eq 0
        meas tran tdata when v(probe1)=half cross=1 from=$&tfrom to=$&tlate > /dev/null
        meas tran tq when v(pq1)=half rise=1 from=$&tck to=$&tto > /dev/null
      else
        meas tran tdata when v(probe3)=half cross=1 from=$&tfrom to=$&tlate > /dev/null
        meas tran tq when v(pq3)=half fall=1 from=$&tck to=$&tto > /dev/null
      end
    else
      if p eq 0
        meas tran tdata when v(probe2)=half cross=1 from=$&tfrom to=$&tlate > /dev/null
        meas tran tq when v(pq2)=half rise=1 from=$&tck to=$&tto > /dev/null
      else
        meas tran tdata when v(probe4)=half cross=1 from=$&tfrom to=$&tlate > /dev/null
        meas tran tq when v(pq4)=half fall=1 from=$&tck to=$&tto > /dev/null
      end
    end
    if tdata lt 0
      echo "subdac: probe data edge not found in cycle $&k"
      let failed = failed + 1
    else
      let margin = tck - tdata
      let clkq = tq - tck
      if k eq 1
        if tq lt 0
          echo "subdac: reference capture failed"
          let failed = failed + 1
        end
        let reference[p] = clkq
        let previous[p] = clkq
        let previoussetup[p] = margin
      else
        if setup[p] lt 0
          if tq lt 0
            let setup[p] = previoussetup[p]
          else
            if clkq gt 1.1*reference[p]
              let fraction = (1.1*reference[p] - previous[p])/(clkq - previous[p])
              let setup[p] = previoussetup[p] + fraction*(margin - previoussetup[p])
            else
              let previous[p] = clkq
              let previoussetup[p] = margin
            end
          end
        end
      end
    end
    let p = p + 1
  end
  let k = k + 1
end
let pinff = pincharge/level*1e15
echo "clock_pin_ff = $&pinff"
if (setup[0] lt 0) | (setup[1] lt 0)
  echo "subdac: clock-to-Q never grew by 10 %, setup is below the probed range"
else
  let setupps = max(setup[0], setup[1])*1e12
  let setuprise = setup[0]*1e12
  let setupfall = setup[1]*1e12
  let clkq0 = reference[0]*1e12
  let clkq1 = reference[1]*1e12
  echo "clk_to_q_rise_ps = $&clkq0"
  echo "clk_to_q_fall_ps = $&clkq1"
  echo "setup_rise_ps = $&setuprise"
  echo "setup_fall_ps = $&setupfall"
  echo "setup_ps = $&setupps"
  if decodefail eq 0
    let decodeps = decode*1e12
    let heldps = held*1e12
    let decodeslack = min(ckiup - ckifirst, ckidn - ckifall)*1e12 - decodeps - setupps
    let budget = heldps + setupps
    let slack = min(ckrup - ckiup, ckrdn - ckidn)*1e12 - budget
    echo "cki_to_decoder_ps = $&decodeps"
    echo "decoder_setup_slack_ps = $&decodeslack"
    echo "cki_to_held_ps = $&heldps"
    echo "decode_setup_ps = $&budget"
    echo "setup_slack_ps = $&slack"
  end
end

* ------------------------------------------------------------------------------
* Settling and disturbances
* ------------------------------------------------------------------------------
* settling to 0.5 LSB after the gates of the first segment cross, up to
* 50 ps before the sub-DAC joins the output 500 ps after CKR
let gatediff = v(xdut.xarray.xswitch_therm1.gatep) - v(xdut.xarray.xswitch_therm1.gaten)
meas tran gateup when gatediff=0 cross=1 from=$&ckrup to=$&upend > /dev/null
meas tran gatedn when gatediff=0 cross=1 from=$&ckrdn to=$&dnend > /dev/null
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

* sub-DAC power on DVDD over twelve words
meas tran idvdd avg i(vidd) from=2n to=14n > /dev/null
let power = idvdd*level*1000
echo "dvdd_power_mw = $&power"

if failed gt 0
  echo "subdac: $&failed measures failed"
  quit 1
end
.endc
.end
