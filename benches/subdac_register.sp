apasync retiming register hold test
* ==============================================================================
* subdac_register.sp           register holds with its clock stopped
* ==============================================================================

.include benches/common/stimulus.sp
.include spice/apasync_switch.sp
.include spice/apasync_register.sp

* ------------------------------------------------------------------------------
* Supply
* ------------------------------------------------------------------------------
vdvdd    dvdd_src  0      {dvdd}
xdvdd    dvdd_src  dvdd   bench_supply
xdampd   dvdd      decapd 0      rppd     w=100u l=0.2u b=0  ; 1.2 ohm, damps 10 pF against 0.5 nH
xdecapd  decapd    0      cap_cmim w=82u l=82u               ; 10 pF

* ------------------------------------------------------------------------------
* Clock and data
* ------------------------------------------------------------------------------
* Three captures at 0.5, 1.5 and 2.5 ns, then the clock stays high until
* 10 us and low until 20 us, and captures once more. The data changes while
* the clock stands at each level, and once on the falling edge at 1 ns.
* Register 2 takes the inverse data, so both stored levels are held. A node
* held only by charge leaks away in a few microseconds at 100 C.
vclock   clock_src 0      pwl(0 0 0.5n 0 0.53n {dvdd} 1.0n {dvdd} 1.03n 0 1.5n 0
+ 1.53n {dvdd} 2.0n {dvdd} 2.03n 0 2.5n 0 2.53n {dvdd} 10u {dvdd} 10.00003u 0
+ 20u 0 20.00003u {dvdd})
vdata    data_src  0      pwl(0 {dvdd} 1.0n {dvdd} 1.03n 0 2.0n 0 2.03n {dvdd}
+ 3n {dvdd} 3.03n 0 3u 0 3.00003u {dvdd} 6u {dvdd} 6.00003u 0
+ 11u 0 11.00003u {dvdd} 14u {dvdd} 14.00003u 0 16u 0 16.00003u {dvdd} 18u {dvdd} 18.00003u 0)
vdatab   datab_src 0      pwl(0 0 1.0n 0 1.03n {dvdd} 2.0n {dvdd} 2.03n 0
+ 3n 0 3.03n {dvdd} 3u {dvdd} 3.00003u 0 6u 0 6.00003u {dvdd}
+ 11u {dvdd} 11.00003u 0 14u 0 14.00003u {dvdd} 16u {dvdd} 16.00003u 0 18u 0 18.00003u {dvdd})
xclock   clock_src ck     dvdd   0      bench_driver
xdata    data_src  d1     dvdd   0      bench_driver
xdatab   datab_src d2     dvdd   0      bench_driver

* ------------------------------------------------------------------------------
* Registers and their loads
* ------------------------------------------------------------------------------
xreg1    d1 ck q1 qb1 dvdd 0 apasync_register
xreg2    d2 ck q2 qb2 dvdd 0 apasync_register
xload1   q1 qb1 0 0 0 dvdd 0 apasync_switch units=8
xload2   q2 qb2 0 0 0 dvdd 0 apasync_switch units=8

* Four more registers sit at a fixed clock level with the opposite data from
* the start, each set to its state by an initial condition, which the
* operating point holds and the transient releases.
xreg3    0    dvdd q3 qb3 dvdd 0 apasync_register
xreg4    0    0    q4 qb4 dvdd 0 apasync_register
xreg5    dvdd dvdd q5 qb5 dvdd 0 apasync_register
xreg6    dvdd 0    q6 qb6 dvdd 0 apasync_register
xload3   q3 qb3 0 0 0 dvdd 0 apasync_switch units=8
xload4   q4 qb4 0 0 0 dvdd 0 apasync_switch units=8
xload5   q5 qb5 0 0 0 dvdd 0 apasync_switch units=8
xload6   q6 qb6 0 0 0 dvdd 0 apasync_switch units=8
.ic v(q3)={dvdd} v(qb3)=0 v(xreg3.master)=0 v(xreg3.mbuf)={dvdd}
+ v(q4)={dvdd} v(qb4)=0
+ v(q5)=0 v(qb5)={dvdd} v(xreg5.master)={dvdd} v(xreg5.mbuf)=0
+ v(q6)=0 v(qb6)={dvdd}

* ------------------------------------------------------------------------------
* Analysis
* ------------------------------------------------------------------------------
* Each check compares a node with the rail it must hold, within 10 % of
* DVDD. A node that cannot be read counts as an error.
.option method=gear reltol=1e-4
.control
set num_threads=1
save v(dvdd) v(ck) v(q1) v(qb1) v(q2) v(qb2) v(xreg1.master) v(xreg2.master)
+ v(q3) v(qb3) v(q4) v(qb4) v(q5) v(qb5) v(q6) v(qb6)
tran 10p 20.0015u 0 1n
let level = -1
meas tran level avg v(dvdd) from=2.6n to=3n > /dev/null
if level lt 0
  echo "subdac_register: DVDD level measure failed"
  quit 1
end
let errors = 0
let worst = 0

* the falling-edge data change at 1 ns must not reach the outputs
let high = vector(4)
let high[0] = 1.45n
let high[1] = 9.99u
let high[2] = 19.99u
let high[3] = 20.0015u
let expect = vector(4)
let expect[0] = 1
let expect[1] = 1
let expect[2] = 1
let expect[3] = 0
let k = 0
while k lt 4
  let t = high[k]
  let e = expect[k]
  let vq1 = -1
  let vqb1 = -1
  let vq2 = -1
  let vqb2 = -1
  meas tran vq1 find v(q1) at=$&t > /dev/null
  meas tran vqb1 find v(qb1) at=$&t > /dev/null
  meas tran vq2 find v(q2) at=$&t > /dev/null
  meas tran vqb2 find v(qb2) at=$&t > /dev/null
  let dev = max(max(abs(vq1 - e*level), abs(vqb1 - (1 - e)*level)), max(abs(vq2 - (1 - e)*level), abs(vqb2 - e*level)))
  if dev gt 0.1*level
    echo "subdac_register: outputs off their levels at check $&k"
    let errors = errors + 1
  end
  let worst = max(worst, dev)
  let k = k + 1
end

* while the clock is high the master holds the inverse of the captured bit
let vm1 = -1
let vm2 = -1
meas tran vm1 find v(xreg1.master) at=9.99u > /dev/null
meas tran vm2 find v(xreg2.master) at=9.99u > /dev/null
let dev = max(abs(vm1), abs(vm2 - level))
if dev gt 0.1*level
  echo "subdac_register: master lost its level with the clock high"
  let errors = errors + 1
end
let worst = max(worst, dev)
* the registers at a fixed clock level keep the state they were set to
foreach t 1n 19.99u
  foreach r 3 4
    let vq = -1
    let vqb = -1
    meas tran vq find v(q{$r}) at=$t > /dev/null
    meas tran vqb find v(qb{$r}) at=$t > /dev/null
    let dev = max(abs(vq - level), abs(vqb))
    if dev gt 0.1*level
      echo "subdac_register: register $r lost a stored 1"
      let errors = errors + 1
    end
    let worst = max(worst, dev)
  end
  foreach r 5 6
    let vq = -1
    let vqb = -1
    meas tran vq find v(q{$r}) at=$t > /dev/null
    meas tran vqb find v(qb{$r}) at=$t > /dev/null
    let dev = max(abs(vq), abs(vqb - level))
    if dev gt 0.1*level
      echo "subdac_register: register $r lost a stored 0"
      let errors = errors + 1
    end
    let worst = max(worst, dev)
  end
end
let worstmv = worst*1000
echo "hold_errors = $&errors"
echo "hold_worst_mv = $&worstmv"
.endc
.end
