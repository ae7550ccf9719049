* ==============================================================================
* launch.sp                    data launch from the word clock phase
* ==============================================================================
* The divider starts on a CK edge that depends on the corner and on the drawn
* reset flip-flops, so no fixed launch time keeps clear of the CKA edges at
* every corner. A short first run finds a CKA edge, and the data source then
* launches each word half a word period before the CKA edge that captures
* it. The launch time is kept in the variable launch for the main run.

.param offer=6n

.control
set num_threads=1
save v(xdut.cka) v(dvdd_src)
tran 20p 6.5n
let vmid = v(dvdd_src)[0]/2
let edge = 0
meas tran edge when v(xdut.cka)=$&vmid rise=1 td=4.5n
if edge < 4.5n
  echo "error: no CKA edge from 4.5 ns to 6.5 ns, the divider has not started"
  quit 1
end
let first = edge + 0.5n
set launch = "$&first"
echo "launch_s $launch"
alterparam offer = $&first
reset
.endc
