apasync sub-DAC static transfer
* ==============================================================================
* subdac_static.sp             DC transfer of bias, cells and switches
* ==============================================================================

.include benches/common/stimulus.sp
.include spice/apasync_cell.sp
.include spice/apasync_bias.sp
.include spice/apasync_switch.sp

* ------------------------------------------------------------------------------
* Supplies and reference
* ------------------------------------------------------------------------------
vavdd    avdd_src  0      {vdd}
vdvdd    dvdd_src  0      {dvdd}
xavdd    avdd_src  avdd   bench_supply
xdvdd    dvdd_src  dvdd   bench_supply
iref     avdd      iref   100u
xbias    iref vbn vbc avdd 0 apasync_bias

* ------------------------------------------------------------------------------
* Switch inputs
* ------------------------------------------------------------------------------
* The retiming registers are stood in for by pin drivers, fed from sources
* that decode the code swept in DC. Between integer codes the inputs move
* linearly, so every DC point starts close to its solution.
vcode    code      0      0
bon_therm1    on_therm1_src   0 v = {dvdd}*min(max(v(code) - 7, 0), 1)
boff_therm1   off_therm1_src  0 v = {dvdd}*min(max(8 - v(code), 0), 1)
bon_therm2    on_therm2_src   0 v = {dvdd}*min(max(v(code) - 15, 0), 1)
boff_therm2   off_therm2_src  0 v = {dvdd}*min(max(16 - v(code), 0), 1)
bon_therm3    on_therm3_src   0 v = {dvdd}*min(max(v(code) - 23, 0), 1)
boff_therm3   off_therm3_src  0 v = {dvdd}*min(max(24 - v(code), 0), 1)
bon_therm4    on_therm4_src   0 v = {dvdd}*min(max(v(code) - 31, 0), 1)
boff_therm4   off_therm4_src  0 v = {dvdd}*min(max(32 - v(code), 0), 1)
bon_therm5    on_therm5_src   0 v = {dvdd}*min(max(v(code) - 39, 0), 1)
boff_therm5   off_therm5_src  0 v = {dvdd}*min(max(40 - v(code), 0), 1)
bon_therm6    on_therm6_src   0 v = {dvdd}*min(max(v(code) - 47, 0), 1)
boff_therm6   off_therm6_src  0 v = {dvdd}*min(max(48 - v(code), 0), 1)
bon_therm7    on_therm7_src   0 v = {dvdd}*min(max(v(code) - 55, 0), 1)
boff_therm7   off_therm7_src  0 v = {dvdd}*min(max(56 - v(code), 0), 1)
bon_lsb2      on_lsb2_src     0 v = {dvdd}*((floor(floor(v(code)+1e-6)/4) - 2*floor(floor(v(code)+1e-6)/8)) + (v(code) - floor(v(code)+1e-6))*((floor((floor(v(code)+1e-6)+1)/4) - 2*floor((floor(v(code)+1e-6)+1)/8)) - (floor(floor(v(code)+1e-6)/4) - 2*floor(floor(v(code)+1e-6)/8))))
boff_lsb2     off_lsb2_src    0 v = {dvdd}*(1 - ((floor(floor(v(code)+1e-6)/4) - 2*floor(floor(v(code)+1e-6)/8)) + (v(code) - floor(v(code)+1e-6))*((floor((floor(v(code)+1e-6)+1)/4) - 2*floor((floor(v(code)+1e-6)+1)/8)) - (floor(floor(v(code)+1e-6)/4) - 2*floor(floor(v(code)+1e-6)/8)))))
bon_lsb1      on_lsb1_src     0 v = {dvdd}*((floor(floor(v(code)+1e-6)/2) - 2*floor(floor(v(code)+1e-6)/4)) + (v(code) - floor(v(code)+1e-6))*((floor((floor(v(code)+1e-6)+1)/2) - 2*floor((floor(v(code)+1e-6)+1)/4)) - (floor(floor(v(code)+1e-6)/2) - 2*floor(floor(v(code)+1e-6)/4))))
boff_lsb1     off_lsb1_src    0 v = {dvdd}*(1 - ((floor(floor(v(code)+1e-6)/2) - 2*floor(floor(v(code)+1e-6)/4)) + (v(code) - floor(v(code)+1e-6))*((floor((floor(v(code)+1e-6)+1)/2) - 2*floor((floor(v(code)+1e-6)+1)/4)) - (floor(floor(v(code)+1e-6)/2) - 2*floor(floor(v(code)+1e-6)/4)))))
bon_lsb0      on_lsb0_src     0 v = {dvdd}*((floor(floor(v(code)+1e-6)/1) - 2*floor(floor(v(code)+1e-6)/2)) + (v(code) - floor(v(code)+1e-6))*((floor((floor(v(code)+1e-6)+1)/1) - 2*floor((floor(v(code)+1e-6)+1)/2)) - (floor(floor(v(code)+1e-6)/1) - 2*floor(floor(v(code)+1e-6)/2))))
boff_lsb0     off_lsb0_src    0 v = {dvdd}*(1 - ((floor(floor(v(code)+1e-6)/1) - 2*floor(floor(v(code)+1e-6)/2)) + (v(code) - floor(v(code)+1e-6))*((floor((floor(v(code)+1e-6)+1)/1) - 2*floor((floor(v(code)+1e-6)+1)/2)) - (floor(floor(v(code)+1e-6)/1) - 2*floor(floor(v(code)+1e-6)/2)))))

xon_therm1    on_therm1_src   on_therm1    dvdd 0 bench_driver
xoff_therm1   off_therm1_src  off_therm1   dvdd 0 bench_driver
xon_therm2    on_therm2_src   on_therm2    dvdd 0 bench_driver
xoff_therm2   off_therm2_src  off_therm2   dvdd 0 bench_driver
xon_therm3    on_therm3_src   on_therm3    dvdd 0 bench_driver
xoff_therm3   off_therm3_src  off_therm3   dvdd 0 bench_driver
xon_therm4    on_therm4_src   on_therm4    dvdd 0 bench_driver
xoff_therm4   off_therm4_src  off_therm4   dvdd 0 bench_driver
xon_therm5    on_therm5_src   on_therm5    dvdd 0 bench_driver
xoff_therm5   off_therm5_src  off_therm5   dvdd 0 bench_driver
xon_therm6    on_therm6_src   on_therm6    dvdd 0 bench_driver
xoff_therm6   off_therm6_src  off_therm6   dvdd 0 bench_driver
xon_therm7    on_therm7_src   on_therm7    dvdd 0 bench_driver
xoff_therm7   off_therm7_src  off_therm7   dvdd 0 bench_driver
xon_lsb2      on_lsb2_src     on_lsb2      dvdd 0 bench_driver
xoff_lsb2     off_lsb2_src    off_lsb2     dvdd 0 bench_driver
xon_lsb1      on_lsb1_src     on_lsb1      dvdd 0 bench_driver
xoff_lsb1     off_lsb1_src    off_lsb1     dvdd 0 bench_driver
xon_lsb0      on_lsb0_src     on_lsb0      dvdd 0 bench_driver
xoff_lsb0     off_lsb0_src    off_lsb0     dvdd 0 bench_driver

* ------------------------------------------------------------------------------
* Switches and cells
* ------------------------------------------------------------------------------
xswitch_therm1  on_therm1    off_therm1   tail_therm1  nodep noden dvdd 0 apasync_switch units=8
xswitch_therm2  on_therm2    off_therm2   tail_therm2  nodep noden dvdd 0 apasync_switch units=8
xswitch_therm3  on_therm3    off_therm3   tail_therm3  nodep noden dvdd 0 apasync_switch units=8
xswitch_therm4  on_therm4    off_therm4   tail_therm4  nodep noden dvdd 0 apasync_switch units=8
xswitch_therm5  on_therm5    off_therm5   tail_therm5  nodep noden dvdd 0 apasync_switch units=8
xswitch_therm6  on_therm6    off_therm6   tail_therm6  nodep noden dvdd 0 apasync_switch units=8
xswitch_therm7  on_therm7    off_therm7   tail_therm7  nodep noden dvdd 0 apasync_switch units=8
xswitch_lsb2    on_lsb2      off_lsb2     tail_lsb2    nodep noden dvdd 0 apasync_switch units=4
xswitch_lsb1    on_lsb1      off_lsb1     tail_lsb1    nodep noden dvdd 0 apasync_switch units=2
xswitch_lsb0    on_lsb0      off_lsb0     tail_lsb0    nodep noden dvdd 0 apasync_switch units=1

xcell_therm1_1  tail_therm1  vbn vbc 0 apasync_cell
xcell_therm1_2  tail_therm1  vbn vbc 0 apasync_cell
xcell_therm1_3  tail_therm1  vbn vbc 0 apasync_cell
xcell_therm1_4  tail_therm1  vbn vbc 0 apasync_cell
xcell_therm1_5  tail_therm1  vbn vbc 0 apasync_cell
xcell_therm1_6  tail_therm1  vbn vbc 0 apasync_cell
xcell_therm1_7  tail_therm1  vbn vbc 0 apasync_cell
xcell_therm1_8  tail_therm1  vbn vbc 0 apasync_cell
xcell_therm2_1  tail_therm2  vbn vbc 0 apasync_cell
xcell_therm2_2  tail_therm2  vbn vbc 0 apasync_cell
xcell_therm2_3  tail_therm2  vbn vbc 0 apasync_cell
xcell_therm2_4  tail_therm2  vbn vbc 0 apasync_cell
xcell_therm2_5  tail_therm2  vbn vbc 0 apasync_cell
xcell_therm2_6  tail_therm2  vbn vbc 0 apasync_cell
xcell_therm2_7  tail_therm2  vbn vbc 0 apasync_cell
xcell_therm2_8  tail_therm2  vbn vbc 0 apasync_cell
xcell_therm3_1  tail_therm3  vbn vbc 0 apasync_cell
xcell_therm3_2  tail_therm3  vbn vbc 0 apasync_cell
xcell_therm3_3  tail_therm3  vbn vbc 0 apasync_cell
xcell_therm3_4  tail_therm3  vbn vbc 0 apasync_cell
xcell_therm3_5  tail_therm3  vbn vbc 0 apasync_cell
xcell_therm3_6  tail_therm3  vbn vbc 0 apasync_cell
xcell_therm3_7  tail_therm3  vbn vbc 0 apasync_cell
xcell_therm3_8  tail_therm3  vbn vbc 0 apasync_cell
xcell_therm4_1  tail_therm4  vbn vbc 0 apasync_cell
xcell_therm4_2  tail_therm4  vbn vbc 0 apasync_cell
xcell_therm4_3  tail_therm4  vbn vbc 0 apasync_cell
xcell_therm4_4  tail_therm4  vbn vbc 0 apasync_cell
xcell_therm4_5  tail_therm4  vbn vbc 0 apasync_cell
xcell_therm4_6  tail_therm4  vbn vbc 0 apasync_cell
xcell_therm4_7  tail_therm4  vbn vbc 0 apasync_cell
xcell_therm4_8  tail_therm4  vbn vbc 0 apasync_cell
xcell_therm5_1  tail_therm5  vbn vbc 0 apasync_cell
xcell_therm5_2  tail_therm5  vbn vbc 0 apasync_cell
xcell_therm5_3  tail_therm5  vbn vbc 0 apasync_cell
xcell_therm5_4  tail_therm5  vbn vbc 0 apasync_cell
xcell_therm5_5  tail_therm5  vbn vbc 0 apasync_cell
xcell_therm5_6  tail_therm5  vbn vbc 0 apasync_cell
xcell_therm5_7  tail_therm5  vbn vbc 0 apasync_cell
xcell_therm5_8  tail_therm5  vbn vbc 0 apasync_cell
xcell_therm6_1  tail_therm6  vbn vbc 0 apasync_cell
xcell_therm6_2  tail_therm6  vbn vbc 0 apasync_cell
xcell_therm6_3  tail_therm6  vbn vbc 0 apasync_cell
xcell_therm6_4  tail_therm6  vbn vbc 0 apasync_cell
xcell_therm6_5  tail_therm6  vbn vbc 0 apasync_cell
xcell_therm6_6  tail_therm6  vbn vbc 0 apasync_cell
xcell_therm6_7  tail_therm6  vbn vbc 0 apasync_cell
xcell_therm6_8  tail_therm6  vbn vbc 0 apasync_cell
xcell_therm7_1  tail_therm7  vbn vbc 0 apasync_cell
xcell_therm7_2  tail_therm7  vbn vbc 0 apasync_cell
xcell_therm7_3  tail_therm7  vbn vbc 0 apasync_cell
xcell_therm7_4  tail_therm7  vbn vbc 0 apasync_cell
xcell_therm7_5  tail_therm7  vbn vbc 0 apasync_cell
xcell_therm7_6  tail_therm7  vbn vbc 0 apasync_cell
xcell_therm7_7  tail_therm7  vbn vbc 0 apasync_cell
xcell_therm7_8  tail_therm7  vbn vbc 0 apasync_cell
xcell_lsb2_1    tail_lsb2    vbn vbc 0 apasync_cell
xcell_lsb2_2    tail_lsb2    vbn vbc 0 apasync_cell
xcell_lsb2_3    tail_lsb2    vbn vbc 0 apasync_cell
xcell_lsb2_4    tail_lsb2    vbn vbc 0 apasync_cell
xcell_lsb1_1    tail_lsb1    vbn vbc 0 apasync_cell
xcell_lsb1_2    tail_lsb1    vbn vbc 0 apasync_cell
xcell_lsb0_1    tail_lsb0    vbn vbc 0 apasync_cell

* ------------------------------------------------------------------------------
* Next stage
* ------------------------------------------------------------------------------
* The commutator gate has its own source, so the compliance sweep can pull
* the node down at full scale.
vgate    gatetop   0      {dvdd}
vlower   gatetop   gate   0
xcomp    drainp    gate   sourcep 0    sg13_lv_nmos w=250u l=0.13u ng=25  ; commutator as planned
xcomn    drainn    gate   sourcen 0    sg13_lv_nmos w=250u l=0.13u ng=25  ; commutator as planned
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

* ------------------------------------------------------------------------------
* Analysis
* ------------------------------------------------------------------------------
.control
set num_threads=1

* transfer over all codes
dc vcode 0 63 0.25
let swept = i(vmeasp)
let current = vector(64)
let code = vector(64)
let k = 0
while k lt 64
  let current[k] = swept[4*k]
  let k = k + 1
end
let lsb = (current[63] - current[0])/63
let fs = (current[63] - current[0])*1000
let inl = (current - current[0])/lsb - code
let dnl = (current[1,63] - current[0,62])/lsb - 1
let inlmax = vecmax(abs(inl))
let dnlmax = vecmax(abs(dnl))
let nodefs = v(nodep)[252]
echo "full_scale_ma = $&fs"
echo "inl_lsb = $&inlmax"
echo "dnl_lsb = $&dnlmax"
echo "node_fs_v = $&nodefs"
let full = current[63]
set lsbvalue = $&lsb
set fullvalue = $&full

* compliance at full scale: node voltage where the current has lost 0.5 LSB
alter vcode dc=63
dc vlower 0 0.8 2m
let loss = ($fullvalue - i(vmeasp))/$lsbvalue - 0.5
meas dc compliance find v(nodep) when loss=0 cross=1 > /dev/null
echo "compliance_v = $&compliance"

* stack at the budgeted node voltage of 0.33 V
let vsource = v(xcell_therm1_1.tail)
let vcascode = v(tail_therm1) - v(xcell_therm1_1.tail)
let vswitch = v(nodep) - v(tail_therm1)
meas dc srcbudget find vsource when v(nodep)=0.33 cross=1 > /dev/null
meas dc casbudget find vcascode when v(nodep)=0.33 cross=1 > /dev/null
meas dc swbudget find vswitch when v(nodep)=0.33 cross=1 > /dev/null
meas dc lossbudget find loss when v(nodep)=0.33 cross=1 > /dev/null
let lost = lossbudget + 0.5
echo "vds_source_at_033_v = $&srcbudget"
echo "vds_cascode_at_033_v = $&casbudget"
echo "vds_switch_at_033_v = $&swbudget"
echo "fs_loss_at_033_lsb = $&lost"
.endc
.end
