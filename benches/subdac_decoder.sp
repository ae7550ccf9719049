apasync decoder truth table
* ==============================================================================
* subdac_decoder.sp            decoder outputs over all 64 codes
* ==============================================================================

.include benches/common/stimulus.sp
.include spice/apasync_decoder.sp

* ------------------------------------------------------------------------------
* Supply and inputs
* ------------------------------------------------------------------------------
* The bits of the swept code are decoded by sources, which feed pin drivers.
vdvdd    dvdd_src  0      {dvdd}
xdvdd    dvdd_src  dvdd   bench_supply
vcode    code      0      0
bbit0    bit0_src 0      v = {dvdd}*(floor(v(code)/1+0.01) - 2*floor(v(code)/2+0.01))
bbit1    bit1_src 0      v = {dvdd}*(floor(v(code)/2+0.01) - 2*floor(v(code)/4+0.01))
bbit2    bit2_src 0      v = {dvdd}*(floor(v(code)/4+0.01) - 2*floor(v(code)/8+0.01))
bbit3    bit3_src 0      v = {dvdd}*(floor(v(code)/8+0.01) - 2*floor(v(code)/16+0.01))
bbit4    bit4_src 0      v = {dvdd}*(floor(v(code)/16+0.01) - 2*floor(v(code)/32+0.01))
bbit5    bit5_src 0      v = {dvdd}*(floor(v(code)/32+0.01) - 2*floor(v(code)/64+0.01))
xbit5    bit5_src b5     dvdd   0      bench_driver
xbit4    bit4_src b4     dvdd   0      bench_driver
xbit3    bit3_src b3     dvdd   0      bench_driver
xbit2    bit2_src b2     dvdd   0      bench_driver
xbit1    bit1_src b1     dvdd   0      bench_driver
xbit0    bit0_src b0     dvdd   0      bench_driver

* ------------------------------------------------------------------------------
* Decoder and its load
* ------------------------------------------------------------------------------
xdut     b5 b4 b3 b2 b1 b0 t1 t2 t3 t4 t5 t6 t7 l2 l1 l0 dvdd 0 apasync_decoder

* ------------------------------------------------------------------------------
* Analysis
* ------------------------------------------------------------------------------
.control
set num_threads=1
dc vcode 0 63 1
let level = v(dvdd)[0]
let coarse = floor(v(code)/8 + 0.01)
let errors = 0*v(code)
let errors = errors + abs((v(t1) gt level/2) - (coarse ge 1))
let errors = errors + abs((v(t2) gt level/2) - (coarse ge 2))
let errors = errors + abs((v(t3) gt level/2) - (coarse ge 3))
let errors = errors + abs((v(t4) gt level/2) - (coarse ge 4))
let errors = errors + abs((v(t5) gt level/2) - (coarse ge 5))
let errors = errors + abs((v(t6) gt level/2) - (coarse ge 6))
let errors = errors + abs((v(t7) gt level/2) - (coarse ge 7))
let errors = errors + abs((v(l0) gt level/2) - (floor(v(code)/1+0.01) - 2*floor(v(code)/2+0.01)))
let errors = errors + abs((v(l1) gt level/2) - (floor(v(code)/2+0.01) - 2*floor(v(code)/4+0.01)))
let errors = errors + abs((v(l2) gt level/2) - (floor(v(code)/4+0.01) - 2*floor(v(code)/8+0.01)))
let total = mean(errors)*length(errors)
echo "decoder_errors = $&total"
.endc
.end
