kombuf_sum bench
* ---------------------------------------------------------------
* sum.sp  Summing network arms, gains, SP lag and time constant
* ---------------------------------------------------------------

.include $ROOT/spice/kombuf_sum.spice
.include $ROOT/spice/kombuf_det.spice

.param vhold = 0.6
.param vstep = 10m
.param tstep = 1u
.param trise = 1n
.param cmc_level = 0.6
.param cmc_step = 0

* ---------------------------------------------------------------
* Sources and blocks
* ---------------------------------------------------------------

vdd   vdd  0  {vdd}
vin   in   0  dc {vhold} pwl(0 {vhold} {tstep} {vhold} {tstep+trise} {vhold+vstep})
vfb   fb   0  {vhold}
vcmc  cmc  0  dc {cmc_level} pwl(0 {cmc_level} {tstep} {cmc_level} {tstep+trise} {cmc_level+cmc_step})

xsum  in fb cmc sp sn 0 kombuf_sum
xdet  sp sn dp dpb dn dnb vdd 0 kombuf_det

.save v(vdd) v(in) v(fb) v(cmc) v(sp) v(sn) v(dp) i(vin) i(vfb) i(vcmc)

.control

* ---------------------------------------------------------------
* Signal arm P
* ---------------------------------------------------------------

* Sweep IN with FB at CMC, so R2 and R4 carry no current
dc vin 0.3 0.9 0.3
let r3_mohm = 1e-6 * (v(in)[2] - v(sp)[2]) / -i(vin)[2]
let r1_mohm = 1e-6 * (v(sp)[2] - v(cmc)[2]) / i(vcmc)[2]
let a_p = (v(sp)[2] - v(sp)[0]) / (v(in)[2] - v(in)[0])
set r1 = "$&r1_mohm"
set r3 = "$&r3_mohm"
set ap = "$&a_p"
set arm_p = $curplot

* ---------------------------------------------------------------
* Signal arm N
* ---------------------------------------------------------------

dc vfb 0.3 0.9 0.3
let r4_mohm = 1e-6 * (v(fb)[2] - v(sn)[2]) / -i(vfb)[2]
let r2_mohm = 1e-6 * (v(sn)[2] - v(cmc)[2]) / i(vcmc)[2]
let a_n = (v(sn)[2] - v(sn)[0]) / (v(fb)[2] - v(fb)[0])
set r2 = "$&r2_mohm"
set r4 = "$&r4_mohm"
set an = "$&a_n"

* Arm ratio match, from a_p at full precision in the first sweep's plot
let a_match_pct = 100 * (a_n / {$arm_p}.a_p - 1)
set a_match = "$&a_match_pct"

* ---------------------------------------------------------------
* SP lag from IN, and its time constant from CMC
* ---------------------------------------------------------------

* Park SP just below the trip point, as CMC does in hold, so the det
* input carries its Miller load; the step must not cross the trip point.
dc vcmc 0.2 0.8 2m
let half = 0.5 * v(vdd)[0]
meas dc cmc_trip when v(dp)=$&half cross=1
let cmc_bias = cmc_trip - 10m / (1 - $ap)
alterparam cmc_level = $&cmc_bias
reset

* IN path. The lead capacitor C3 makes SP jump at the edge and come back
* down while the arms' own load charges, so no single time constant
* fits. The lag is the step response's first moment against IN's,
* the integral of (IN - SP) over the step, each taken as the fraction
* of its own step: a first-order lag tau gives tau, a lead a negative
* figure. Both have settled by the end of the run.
* The integrals start at tstep.
tran 1n 6u 0 2n
let last = length(v(sp)) - 1
let span = 6u - 1u
meas tran sp_area integ v(sp) from=1u to=6u
meas tran in_area integ v(in) from=1u to=6u
let sp_done = (sp_area - v(sp)[0] * span) / (v(sp)[last] - v(sp)[0])
let in_done = (in_area - v(in)[0] * span) / (v(in)[last] - v(in)[0])
let lag_sp_ns = 1e9 * (in_done - sp_done)
set lag_sp_ns = "$&lag_sp_ns"

* CMC path, with the same 63 % point and a step that stays below the
* trip point
alterparam vstep = 0
alterparam cmc_step = 10m
reset
tran 1n 6u 0 2n
let last = length(v(sp)) - 1
let sp_63 = v(sp)[0] + 0.632 * (v(sp)[last] - v(sp)[0])
let cmc_50 = v(cmc)[0] + 0.5 * (v(cmc)[last] - v(cmc)[0])
meas tran tau_cmc trig v(cmc) val=$&cmc_50 rise=1 targ v(sp) val=$&sp_63 rise=1
let tau_cmc_ns = 1e9 * tau_cmc

* ---------------------------------------------------------------
* Figures
* ---------------------------------------------------------------

echo "r1_mohm = $r1"
echo "r2_mohm = $r2"
echo "r3_mohm = $r3"
echo "r4_mohm = $r4"
echo "a_p = $ap"
echo "a_n = $an"
echo "a_match_pct = $a_match"
echo "lag_sp_ns = $lag_sp_ns"
echo "tau_cmc_ns = $&tau_cmc_ns"
.endc
.end
