meas_rc_pulse: wrdata table for the apasync_meas reader tests
* ==============================================================================
* meas_rc_pulse.cir            pulse into a resistive divider
* ==============================================================================
vin    in     0      pulse(0 1 1n 100p 100p 1n 2n)
r1     in     out    1k
r2     out    0      1k

.control
set wr_singlescale
set wr_vecnames
tran 50p 3n
wrdata meas_rc_pulse.txt v(in) out v(in,out)
.endc
.end
