kombuf noise: linearised input stage, 0.5 to 150 Hz
* ---------------------------------------------------------------
* noise.sp  Input noise estimate from .noise
* ---------------------------------------------------------------
* ngspice has no periodic noise analysis and its devices are silent in
* a transient, so this is an estimate: the summing network and the two
* detector chains are biased at the first stages' trip point, with the
* source at 0.6 V and FB at the voltage that the source leaves on IN,
* and the noise at the difference of the two first-stage outputs is
* referred to the source.
.include $ROOT/spice/kombuf_sum.spice
.include $ROOT/spice/kombuf_det.spice

* ---------------------------------------------------------------
* Bias
* ---------------------------------------------------------------
vdd  vdd 0 {vdd}
vsrc src 0 dc 0.6 ac 1
rsrc src in 100k
vfb  fb 0 0.6
vcmc cmc 0 0.45
xsum in fb cmc sp sn 0 kombuf_sum
xdet sp sn dp dpb dn dnb vdd 0 kombuf_det

.options sparse

.control
* CMC that puts SP at the first stage's trip point
dc vcmc 0.1 0.9 1m
let gap = v(xdet.p1) - v(sp)
meas dc cmc_trip when gap=0 cross=1
meas dc in_trip find v(in) when gap=0 cross=1
alter vcmc dc = $&cmc_trip

* FB held at 0.6 V would leave SN 0.9 mV above SP, from the arm
* current in the 100 kOhm source, and chain N's output 100 mV off its
* trip point with a lower gain. FB takes the voltage on IN instead.
alter vfb dc = $&in_trip

* Input-referred noise
* A decade sweep from 0.5 Hz stops at 141 Hz, so the band is swept in
* 0.5 Hz steps to end at 150 Hz.
noise v(xdet.p1, xdet.n1) vsrc lin 300 0.5 150
setplot noise2
let noise_uvrms = 1e6 * inoise_total
echo "noise_uvrms = $&noise_uvrms"
.endc

.end
