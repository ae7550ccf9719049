apasync sub-DAC node recovery
* ==============================================================================
* node.sp                      sub-DAC node recovery and stack margins
* ==============================================================================

.include common/stimulus.sp
.include ../spice/apasync_bias.sp
.include ../spice/apasync_cell.sp
.include ../spice/apasync_switch.sp
.include ../spice/apasync_register.sp
.include ../spice/apasync_array.sp
.include ../spice/apasync_keepalive.sp
.include ../spice/apasync_commutator.sp
.include ../spice/apasync_load.sp

* ------------------------------------------------------------------------------
* Supplies and reference
* ------------------------------------------------------------------------------
* The held phase is fed 16 mV under DVDD, the level of the internal CVDD of
* apasync_mux when it draws its 10 mA through the feed and damping resistor.
vavdd    avdd_src  0      {vdd}
vdvdd    dvdd_src  0      {dvdd}
vcvdd    cvdd_src  0      {dvdd - 0.016}
vterm    term_src  0      {vdd}
xavdd    avdd_src  avdd   bench_supply
xdvdd    dvdd_src  dvdd   bench_supply
xcvdd    cvdd_src  cvdd   bench_supply
iref     avdd_src  iref   100u

xdampa   avdd      decapa 0      rppd     w=100u l=0.2u b=0  ; 1.2 ohm, damps 150 pF against 0.5 nH
xdampd   dvdd      decapd 0      rppd     w=100u l=0.2u b=0  ; 1.2 ohm, damps 150 pF against 0.5 nH
xdecapa  decapa    0      cap_cmim w=316u l=316u             ; 150 pF
xdecapd  decapd    0      cap_cmim w=316u l=316u             ; 150 pF

* ------------------------------------------------------------------------------
* Code
* ------------------------------------------------------------------------------
* Code 0 until 1 ns, 63 until 4 ns, then 0 again, each taken by the word
* clock edge at that time.
*
* The switch inputs come from retiming registers, because the switch driver
* relies on the register's falling output leading its rising one, by 53 ps
* at slow. Pin drivers that switched both inputs together crossed the gates
* near 0.4 V at slow instead of 0.92 V, pulled the segment's common source
* down by 0.09 V and slowed the node by the recovery of the unit source
* drains.
*
* The registers and their word clock run from the source side of the DVDD
* feed, and the code drives the register inputs directly. On DVDD the
* masters' edges and the code's pin drivers moved the node current by up to
* 0.4 LSB at fast between the steps.
*
* The edges between the steps sit half a picosecond off the 1 ps output
* grid. On the grid the transient stopped on a timestep failure at the
* first of them at cold.
.param tup=1n tdown=4n tstop=7n
.csparam tup={tup} tdown={tdown} tstop={tstop}
vcode    code      0      pwl(0 0 {tup-950.5p} 0 {tup-920.5p} {dvdd} {tdown-950.5p} {dvdd} {tdown-920.5p} 0)

* word clock, low for 850 ps before each edge
vck      ck_src    0      pwl(0 0 {tup-880.5p} 0 {tup-850.5p} {dvdd} {tup} {dvdd} {tup+30p} 0
+                             {tdown-880.5p} 0 {tdown-850.5p} {dvdd} {tdown} {dvdd} {tdown+30p} 0)
xckdrv   ck_src    ck_in  dvdd_src 0        bench_driver
xckp     ck        ck_in  dvdd_src dvdd_src sg13_lv_pmos w=48u l=0.13u ng=8  ; as the retiming clock of the sub-DAC testbench
xckn     ck        ck_in  0        0        sg13_lv_nmos w=24u l=0.13u ng=4  ; as the PMOS
xckload  ck        0      cap_cmim w=6.27u l=6.27u                          ; 60 fF of wire

* retiming registers
xreg_therm1  code      ck  on_therm1  off_therm1  dvdd_src 0 apasync_register
xreg_therm2  code      ck  on_therm2  off_therm2  dvdd_src 0 apasync_register
xreg_therm3  code      ck  on_therm3  off_therm3  dvdd_src 0 apasync_register
xreg_therm4  code      ck  on_therm4  off_therm4  dvdd_src 0 apasync_register
xreg_therm5  code      ck  on_therm5  off_therm5  dvdd_src 0 apasync_register
xreg_therm6  code      ck  on_therm6  off_therm6  dvdd_src 0 apasync_register
xreg_therm7  code      ck  on_therm7  off_therm7  dvdd_src 0 apasync_register
xreg_lsb2    code      ck  on_lsb2    off_lsb2    dvdd_src 0 apasync_register
xreg_lsb1    code      ck  on_lsb1    off_lsb1    dvdd_src 0 apasync_register
xreg_lsb0    code      ck  on_lsb0    off_lsb0    dvdd_src 0 apasync_register

* The registers hold code 0 at DC, where the admittance and the static
* levels are taken. Their latches have no state of their own there.
.nodeset v(xreg_therm1.mx)=0 v(on_therm1)=0 v(off_therm1)={dvdd}
.nodeset v(xreg_therm2.mx)=0 v(on_therm2)=0 v(off_therm2)={dvdd}
.nodeset v(xreg_therm3.mx)=0 v(on_therm3)=0 v(off_therm3)={dvdd}
.nodeset v(xreg_therm4.mx)=0 v(on_therm4)=0 v(off_therm4)={dvdd}
.nodeset v(xreg_therm5.mx)=0 v(on_therm5)=0 v(off_therm5)={dvdd}
.nodeset v(xreg_therm6.mx)=0 v(on_therm6)=0 v(off_therm6)={dvdd}
.nodeset v(xreg_therm7.mx)=0 v(on_therm7)=0 v(off_therm7)={dvdd}
.nodeset v(xreg_lsb2.mx)=0   v(on_lsb2)=0   v(off_lsb2)={dvdd}
.nodeset v(xreg_lsb1.mx)=0   v(on_lsb1)=0   v(off_lsb1)={dvdd}
.nodeset v(xreg_lsb0.mx)=0   v(on_lsb0)=0   v(off_lsb0)={dvdd}

* ------------------------------------------------------------------------------
* Phases
* ------------------------------------------------------------------------------
* PHA held high puts the array on the output as sub-DAC A, and PHAD with it
* dumps the idle sub-DAC B. The holding drivers are repeated to the width of
* one half of the last buffer of apasync_mux, 200 um of pull-up on each high
* line and 24 um of pull-down on each low line, on a rail decoupled as its
* own, so the commutator gates stay as stiff as in the top level.
vpha     pha_src   0      {dvdd}
vphb     phb_src   0      0
xpha1    pha_src   pha    cvdd   0 bench_driver
xpha2    pha_src   pha    cvdd   0 bench_driver
xpha3    pha_src   pha    cvdd   0 bench_driver
xpha4    pha_src   pha    cvdd   0 bench_driver
xpha5    pha_src   pha    cvdd   0 bench_driver
xpha6    pha_src   pha    cvdd   0 bench_driver
xpha7    pha_src   pha    cvdd   0 bench_driver
xpha8    pha_src   pha    cvdd   0 bench_driver
xpha9    pha_src   pha    cvdd   0 bench_driver
xpha10   pha_src   pha    cvdd   0 bench_driver
xpha11   pha_src   pha    cvdd   0 bench_driver
xpha12   pha_src   pha    cvdd   0 bench_driver
xpha13   pha_src   pha    cvdd   0 bench_driver
xphad1   pha_src   phad   cvdd   0 bench_driver
xphad2   pha_src   phad   cvdd   0 bench_driver
xphad3   pha_src   phad   cvdd   0 bench_driver
xphad4   pha_src   phad   cvdd   0 bench_driver
xphad5   pha_src   phad   cvdd   0 bench_driver
xphad6   pha_src   phad   cvdd   0 bench_driver
xphad7   pha_src   phad   cvdd   0 bench_driver
xphad8   pha_src   phad   cvdd   0 bench_driver
xphad9   pha_src   phad   cvdd   0 bench_driver
xphad10  pha_src   phad   cvdd   0 bench_driver
xphad11  pha_src   phad   cvdd   0 bench_driver
xphad12  pha_src   phad   cvdd   0 bench_driver
xphad13  pha_src   phad   cvdd   0 bench_driver
xphb1    phb_src   phb    cvdd   0 bench_driver
xphb2    phb_src   phb    cvdd   0 bench_driver
xphb3    phb_src   phb    cvdd   0 bench_driver
xphbd1   phb_src   phbd   cvdd   0 bench_driver
xphbd2   phb_src   phbd   cvdd   0 bench_driver
xphbd3   phb_src   phbd   cvdd   0 bench_driver
xdampc   cvdd      decapc 0      rppd     w=200u l=0.5u b=0  ; 1 ohm, as the damping of the internal CVDD
xdecapc  decapc    0      cap_cmim w=316u l=316u             ; 150 pF

* ------------------------------------------------------------------------------
* Analog path
* ------------------------------------------------------------------------------
xbias    iref   vbn    vbc    avdd   0      apasync_bias
xarray
+ on_therm1 off_therm1 on_therm2 off_therm2 on_therm3 off_therm3 on_therm4 off_therm4
+ on_therm5 off_therm5 on_therm6 off_therm6 on_therm7 off_therm7 on_lsb2 off_lsb2
+ on_lsb1 off_lsb1 on_lsb0 off_lsb0
+ arrp arrn vbn vbc dvdd 0 apasync_array
xkap     kap    vbn    vbc    0      apasync_keepalive
xkan     kan    vbn    vbc    0      apasync_keepalive
xcomm    pha    phb    phad   phbd   nap    nan    nbp    nbn    outp   outn
+        dumpp  dumpn  0      apasync_commutator
xload    outp   outn   dumpp  dumpn  avdd   0      apasync_load
xlinep   outp   farp   term_src avdd 0      bench_line
xlinen   outn   farn   term_src avdd 0      bench_line

* The ammeters split each node into its branches and carry no voltage.
vcomp    nodep  nap    0
vcomn    noden  nan    0
vkap     nodep  kap    0
vkan     noden  kan    0
varrp    nodep  arrp   0
varrn    noden  arrn   0

* estimated wire loads, as the top level's
cwnodep  nodep  0      45f
cwnoden  noden  0      45f
cwoutp   outp   0      60f
cwoutn   outn   0      60f
cwdmpp   dumpp  0      40f
cwdmpn   dumpn  0      40f
cwvbn    vbn    0      120f
cwvbc    vbc    0      120f

* AC probes, silent in the transient
iacp     0      nodep  dc 0 ac 0
iacn     0      noden  dc 0 ac 0

* ------------------------------------------------------------------------------
* Analysis
* ------------------------------------------------------------------------------
.option method=gear reltol=1e-4
.control
set num_threads=1

* ------------------------------------------------------------------------------
* Node admittance at code 0
* ------------------------------------------------------------------------------
* At code 0 node P carries only the keep-alive current and node N the full
* scale as well, which is node P's state at code 63.
alter iacp ac = 1
ac lin 1 2g 2g
let omega = 2*pi*2e9
let y_node = 1/v(nodep)
let y_comm = i(vcomp)/v(nodep)
let y_ka = i(vkap)/v(nodep)
let y_switch = i(varrp)/v(nodep)
let c_node = imag(y_node)/omega
let c_comm = imag(y_comm)/omega
let c_ka = imag(y_ka)/omega
let c_switch = imag(y_switch)/omega
let c_wire = c_node - c_comm - c_ka - c_switch
let g_node = real(y_node)
let c_node_pf = c_node*1e12
let c_switch_pf = c_switch*1e12
let c_comm_pf = c_comm*1e12
let c_ka_pf = c_ka*1e12
let c_wire_pf = c_wire*1e12
let g_node_ms = g_node*1e3
let tau_small_ps = c_node/g_node*1e12
echo "c_node_pf = $&c_node_pf"
echo "c_switch_pf = $&c_switch_pf"
echo "c_comm_pf = $&c_comm_pf"
echo "c_ka_pf = $&c_ka_pf"
echo "c_wire_pf = $&c_wire_pf"
echo "g_node_ms = $&g_node_ms"
echo "tau_small_ps = $&tau_small_ps"
alter iacp ac = 0

alter iacn ac = 1
ac lin 1 2g 2g
let omega = 2*pi*2e9
let y_full = 1/v(noden)
let c_full_pf = imag(y_full)/omega*1e12
let tau_full_ps = imag(y_full)/omega/real(y_full)*1e12
echo "c_full_pf = $&c_full_pf"
echo "tau_full_ps = $&tau_full_ps"
alter iacn ac = 0

* ------------------------------------------------------------------------------
* Static levels
* ------------------------------------------------------------------------------
op
let ka_ma = i(vkap)*1e3
let node_zero_v = v(nodep)
let node_full_v = v(noden)
echo "ka_ma = $&ka_ma"
echo "node_zero_v = $&node_zero_v"
echo "node_full_v = $&node_full_v"

* full-scale stack of node N against the model's saturation voltage
let unit_vds_v = @n.xarray.xcell_therm1_1.xsource.nsg13_lv_nmos[vds]
let unit_vdsat_v = @n.xarray.xcell_therm1_1.xsource.nsg13_lv_nmos[vdss]
let unit_vgt_v = @n.xarray.xcell_therm1_1.xsource.nsg13_lv_nmos[vgt]
let cascode_vds_v = @n.xarray.xcell_therm1_1.xcascode.nsg13_lv_nmos[vds]
let cascode_vdsat_v = @n.xarray.xcell_therm1_1.xcascode.nsg13_lv_nmos[vdss]
let cascode_vgt_v = @n.xarray.xcell_therm1_1.xcascode.nsg13_lv_nmos[vgt]
let unit_sat_v = unit_vds_v - unit_vdsat_v
let cascode_sat_v = cascode_vds_v - cascode_vdsat_v
echo "unit_vds_v = $&unit_vds_v"
echo "unit_vdsat_v = $&unit_vdsat_v"
echo "unit_vgt_v = $&unit_vgt_v"
echo "unit_sat_v = $&unit_sat_v"
echo "cascode_vds_v = $&cascode_vds_v"
echo "cascode_vdsat_v = $&cascode_vdsat_v"
echo "cascode_vgt_v = $&cascode_vgt_v"
echo "cascode_sat_v = $&cascode_sat_v"

* ------------------------------------------------------------------------------
* Steps
* ------------------------------------------------------------------------------
save i(vcomp) i(vcomn) i(vkap) i(vkan) v(nodep) v(noden) v(outp) v(outn) v(on_therm4)
+ v(xarray.xswitch_therm4.gatep) v(xarray.xswitch_therm4.gaten)
+ v(xarray.tail_therm1) v(xarray.xcell_therm1_1.tail)
+ v(xarray.tail_lsb0) v(xarray.xcell_lsb0_1.tail)
+ v(xkap.tail) v(xkan.tail) v(vbn) v(vbc) v(pha) v(phb) v(cvdd)
+ v(on_therm1) v(off_therm1) v(xarray.xswitch_therm1.gatep) v(xarray.xswitch_therm1.gaten)
+ @n.xarray.xcell_therm1_1.xsource.nsg13_lv_nmos[vsat]
+ @n.xarray.xcell_therm1_1.xcascode.nsg13_lv_nmos[vsat]
+ @n.xarray.xcell_lsb0_1.xsource.nsg13_lv_nmos[vsat]
+ @n.xarray.xcell_lsb0_1.xcascode.nsg13_lv_nmos[vsat]
tran 1p $&tstop
let t_up_from = tup - 10e-12
let t_down_from = tdown - 10e-12
let up_hold = tdown - 0.5e-9
let up_end = tdown - 0.02e-9
let down_hold = tstop - 0.5e-9
let down_end = tstop - 0.02e-9
let lsb = 127e-6
let band = 0.5*lsb
let edge = 4*lsb
let comm_p = -i(vcomp)
let comm_n = -i(vcomn)
let gate_diff = v(xarray.xswitch_therm4.gatep) - v(xarray.xswitch_therm4.gaten)

* gate crossings open each step
meas tran t_up when gate_diff=0 rise=1 from=$&t_up_from to=$&tdown > /dev/null
meas tran t_down when gate_diff=0 fall=1 from=$&t_down_from to=$&tstop > /dev/null

* settled levels over the last 0.5 ns of each code
meas tran p_full avg comm_p from=$&up_hold to=$&up_end > /dev/null
meas tran n_zero avg comm_n from=$&up_hold to=$&up_end > /dev/null
meas tran p_zero avg comm_p from=$&down_hold to=$&down_end > /dev/null
meas tran n_full avg comm_n from=$&down_hold to=$&down_end > /dev/null

let err_p_up = abs(comm_p - p_full)
let err_n_up = abs(comm_n - n_zero)
let err_p_down = abs(comm_p - p_zero)
let err_n_down = abs(comm_n - n_full)

* last exit from the band, and from 4 LSB for the time constant
meas tran s_p_up when err_p_up=band fall=last from=t_up to=$&up_end > /dev/null
meas tran s_n_up when err_n_up=band fall=last from=t_up to=$&up_end > /dev/null
meas tran s_p_down when err_p_down=band fall=last from=t_down to=$&down_end > /dev/null
meas tran s_n_down when err_n_down=band fall=last from=t_down to=$&down_end > /dev/null
meas tran e_p_up when err_p_up=edge fall=last from=t_up to=$&up_end > /dev/null
meas tran e_n_up when err_n_up=edge fall=last from=t_up to=$&up_end > /dev/null
meas tran e_p_down when err_p_down=edge fall=last from=t_down to=$&down_end > /dev/null
meas tran e_n_down when err_n_down=edge fall=last from=t_down to=$&down_end > /dev/null

* each code must hold its level inside the band after settling
meas tran r_p_up max err_p_up from=$&up_hold to=$&up_end > /dev/null
meas tran r_n_up max err_n_up from=$&up_hold to=$&up_end > /dev/null
meas tran r_p_down max err_p_down from=$&down_hold to=$&down_end > /dev/null
meas tran r_n_down max err_n_down from=$&down_hold to=$&down_end > /dev/null
let ripple = max(max(r_p_up, r_n_up), max(r_p_down, r_n_down))
if ripple > 0.5*band
  echo "error: a node does not hold its settled level within 0.25 LSB"
  quit 1
end

let settle_p_up_ps = (s_p_up - t_up)*1e12
let settle_n_up_ps = (s_n_up - t_up)*1e12
let settle_p_down_ps = (s_p_down - t_down)*1e12
let settle_n_down_ps = (s_n_down - t_down)*1e12
let tau_p_up_ps = (s_p_up - e_p_up)/ln(8)*1e12
let tau_n_up_ps = (s_n_up - e_n_up)/ln(8)*1e12
let tau_p_down_ps = (s_p_down - e_p_down)/ln(8)*1e12
let tau_n_down_ps = (s_n_down - e_n_down)/ln(8)*1e12
let full_scale_ma = (p_full - p_zero)*1e3
echo "full_scale_ma = $&full_scale_ma"
echo "settle_p_up_ps = $&settle_p_up_ps"
echo "settle_n_up_ps = $&settle_n_up_ps"
echo "settle_p_down_ps = $&settle_p_down_ps"
echo "settle_n_down_ps = $&settle_n_down_ps"
echo "tau_p_up_ps = $&tau_p_up_ps"
echo "tau_n_up_ps = $&tau_n_up_ps"
echo "tau_p_down_ps = $&tau_p_down_ps"
echo "tau_n_down_ps = $&tau_n_down_ps"

* ------------------------------------------------------------------------------
* Stack margins over the run
* ------------------------------------------------------------------------------
let vds_source = v(xarray.xcell_therm1_1.tail)
let vds_cascode = v(xarray.tail_therm1) - v(xarray.xcell_therm1_1.tail)
let vds_source_lsb = v(xarray.xcell_lsb0_1.tail)
let vds_cascode_lsb = v(xarray.tail_lsb0) - v(xarray.xcell_lsb0_1.tail)
let vds_ka_source = v(xkap.tail)
let vds_ka_cascode = v(nodep) - v(xkap.tail)
meas tran m_src min vds_source from=0.1n to=$&tstop > /dev/null
meas tran m_cas min vds_cascode from=0.1n to=$&tstop > /dev/null
meas tran m_src_lsb min vds_source_lsb from=0.1n to=$&tstop > /dev/null
meas tran m_cas_lsb min vds_cascode_lsb from=0.1n to=$&tstop > /dev/null
meas tran m_ka_src min vds_ka_source from=0.1n to=$&tstop > /dev/null
meas tran m_ka_cas min vds_ka_cascode from=0.1n to=$&tstop > /dev/null
meas tran m_node min v(nodep) from=0.1n to=$&tstop > /dev/null
let vds_source_min_v = min(m_src, m_src_lsb)
let vds_cascode_min_v = min(m_cas, m_cas_lsb)
let source_margin_v = vds_source_min_v - 0.15
let cascode_margin_v = vds_cascode_min_v - 0.10
echo "vds_source_min_v = $&vds_source_min_v"
echo "vds_cascode_min_v = $&vds_cascode_min_v"
echo "source_margin_v = $&source_margin_v"
echo "cascode_margin_v = $&cascode_margin_v"
echo "ka_source_min_v = $&m_ka_src"
echo "ka_cascode_min_v = $&m_ka_cas"
echo "node_min_v = $&m_node"

* PSP's vsat is VDS less its own VDSAT
let sat_source = @n.xarray.xcell_therm1_1.xsource.nsg13_lv_nmos[vsat]
let sat_cascode = @n.xarray.xcell_therm1_1.xcascode.nsg13_lv_nmos[vsat]
let sat_source_lsb = @n.xarray.xcell_lsb0_1.xsource.nsg13_lv_nmos[vsat]
let sat_cascode_lsb = @n.xarray.xcell_lsb0_1.xcascode.nsg13_lv_nmos[vsat]
meas tran s_src min sat_source from=0.1n to=$&tstop > /dev/null
meas tran s_cas min sat_cascode from=0.1n to=$&tstop > /dev/null
meas tran s_src_lsb min sat_source_lsb from=0.1n to=$&tstop > /dev/null
meas tran s_cas_lsb min sat_cascode_lsb from=0.1n to=$&tstop > /dev/null
let unit_sat_min_v = min(s_src, s_src_lsb)
let cascode_sat_min_v = min(s_cas, s_cas_lsb)
echo "unit_sat_min_v = $&unit_sat_min_v"
echo "cascode_sat_min_v = $&cascode_sat_min_v"

set wr_singlescale
set wr_vecnames
wrdata node.txt comm_p comm_n i(vkap) v(nodep) v(noden) v(outp) v(outn) gate_diff
+ v(xarray.xcell_therm1_1.tail) v(xarray.tail_therm1) v(xkap.tail) v(vbn) v(vbc) v(pha) v(phb) v(cvdd)
+ v(on_therm1) v(off_therm1) v(xarray.xswitch_therm1.gatep) v(xarray.xswitch_therm1.gaten)
+ sat_source sat_cascode
.endc
.end
