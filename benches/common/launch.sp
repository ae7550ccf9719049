* ==============================================================================
* launch.sp                    data launch from the word clock phase
* ==============================================================================
* The divider starts on a CK edge that depends on the corner and on the drawn
* reset flip-flops, so no fixed launch time keeps clear of the CKA edges at
* every corner. A short first run finds a CKA edge, and the stimulus then
* changes the launching flip-flops' D inputs half a word period before the
* CKD edge that launches each word, which the next CKA edge captures. The
* time of the first change is kept in the variable launch for the main run.
* With RSTN released at 1.45 ns, CKA first rose at 3.54 ns at typical and
* at 5.20 ns at slow and cold in the step bench, so the first run ends
* 0.8 ns after the latest of them.

.param offer=6n

.control
set num_threads=1
save v(xdut.cka) v(dvdd_src)
tran 20p 6n
let vmid = v(dvdd_src)[0]/2
let edge = 0
meas tran edge when v(xdut.cka)=$&vmid rise=1 td=3.5n
if edge < 3.5n
  echo "error: no CKA edge from 3.5 ns to 6 ns, the divider has not started"
  quit 1
end
let first = edge - 0.5n
set launch = "$&first"
echo "launch_s $launch"
alterparam offer = $&first
reset
.endc
