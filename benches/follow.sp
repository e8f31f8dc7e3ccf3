kombuf follow: DC inputs 0.35, 0.6 and 0.85 V in turn
* ---------------------------------------------------------------
* follow.sp  Tracking error at three DC inputs
* ---------------------------------------------------------------
.include $ROOT/spice/kombuf.spice

* ---------------------------------------------------------------
* Stimulus and load
* ---------------------------------------------------------------
vdd  vdd 0 pwl(0 0 10u {vdd})
vsrc src 0 pwl(0 0.35 250u 0.35 251u 0.6 500u 0.6 501u 0.85 750u 0.85)
rsrc src in 100k
xdut in out vdd 0 kombuf
cload out 0 50p

* OUT and CMC start discharged
.ic v(out)=0 v(xdut.CMC)=0

.save v(out) v(src)
.tran 10n 750u

.control
run

* ---------------------------------------------------------------
* Error against the source, last 50 us of each level
* ---------------------------------------------------------------
let error = v(out) - v(src)
meas tran low avg error from=200u to=250u
meas tran middle avg error from=450u to=500u
meas tran high avg error from=700u to=750u
let track_low = 1000 * abs(low)
let track_middle = 1000 * abs(middle)
let track_high = 1000 * abs(high)
echo "track_mv = $&track_low"
echo "track_mv = $&track_middle"
echo "track_mv = $&track_high"
.endc

.end
