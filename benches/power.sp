apasync power at 2 GS/s
* ==============================================================================
* power.sp                     supply power playing the 0.9 GHz sine
* ==============================================================================
* The 0.9 GHz sequence repeats every 20 samples (10 ns). Power is the mean
* over one repeat after the divider start and eight settling samples, while
* the data source goes on launching words. The post script reads the same
* run at its sample centres.
*
* The bench once averaged three repeats up to the last sample. At typical
* the three repeats took 43.41, 43.42 and 42.73 mW: in the last one the data
* source had no words left to launch, so the input registers and decoders
* stood still and DVDD fell by 0.68 mW.

.include common/stimulus.sp
.include common/harness.sp
.include stimulus/sine.sp
.include ../spice/apasync.sp

.param tck0=200p trst=1.45n

* Sparse in place of KLU. With the dump line capacitors and the 104 um CKA
* driver the cold operating point failed again under KLU (gmin and source
* stepping both), and Sparse found it at once.
.option sparse

xdata  SA5 SA4 SA3 SA2 SA1 SA0 SB5 SB4 SB3 SB2 SB1 SB0 launch_src 0 stim_sine
+      offer={offer}

.include common/launch.sp

.control
set num_threads=1
save v(outp) v(outn) v(xdut.xmux.pha) v(xdut.xmux.phb) v(xdut.cka) v(ck) v(da5)
+ i(vavdd) i(vdvdd) i(vcvdd) v(avdd_src) v(dvdd_src) v(cvdd_src)
* The first sample plays about 4 ns after the first D change, so the mean is
* taken from eight samples later over one repeat.
let tstop = $launch + 18.5n
tran 20p $&tstop

* The transient is the current plot now, so the window is set after it.
let start = $launch + 8n
let stop = $launch + 18n

let p_avdd = -v(avdd_src) * i(vavdd)
let p_dvdd = -v(dvdd_src) * i(vdvdd)
let p_cvdd = -v(cvdd_src) * i(vcvdd)
meas tran avdd_w avg p_avdd from=$&start to=$&stop
meas tran dvdd_w avg p_dvdd from=$&start to=$&stop
meas tran cvdd_w avg p_cvdd from=$&start to=$&stop

* IREF comes from the AVDD source through an ideal current source, so its
* 0.1 mA is added at the AVDD level.
let avdd_mw = 1000 * (avdd_w + 100u * v(avdd_src)[0])
let dvdd_mw = 1000 * dvdd_w
let cvdd_mw = 1000 * cvdd_w
let power_mw = avdd_mw + dvdd_mw + cvdd_mw
echo "power_avdd_mw = $&avdd_mw"
echo "power_dvdd_mw = $&dvdd_mw"
echo "power_cvdd_mw = $&cvdd_mw"
echo "power_mw = $&power_mw"

set wr_singlescale
set wr_vecnames
wrdata sine.txt v(outp) v(outn) v(xdut.xmux.pha) v(xdut.xmux.phb) v(xdut.cka) v(ck) v(da5)
.endc
.end
