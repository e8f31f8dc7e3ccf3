kombuf follow: DC inputs 0.35, 0.6 and 0.85 V in turn
* ---------------------------------------------------------------
* follow.sp  Tracking error at three DC inputs
* ---------------------------------------------------------------
.include $ROOT/spice/kombuf.spice

* ---------------------------------------------------------------
* Stimulus and load
* ---------------------------------------------------------------
vdd  vdd 0 pwl(0 0 10u {vdd})
vsrc src 0 pwl(0 0.35 120u 0.35 121u 0.6 240u 0.6 241u 0.85 490u 0.85)
rsrc src in 100k
xdut in out vdd 0 kombuf
cload out 0 50p

* OUT and CMC start discharged. The first two levels settle within
* 55 us of their edge at every locked corner, and their means from 80 to
* 120 us after it lie within 2 uV of those from 200 to 250 us. The last
* level keeps 250 us, because on earlier sizes its mean error at
* fs_1p08V_70C from 80 to 120 us after the edge was still 8 mV larger
* than from 200 to 250 us.
.ic v(out)=0 v(xdut.CMC)=0

.save v(out) v(src)
.tran 10n 490u

.control
run

* ---------------------------------------------------------------
* Error against the source at the end of each level
* ---------------------------------------------------------------
let error = v(out) - v(src)
meas tran low avg error from=80u to=120u
meas tran middle avg error from=200u to=240u
meas tran high avg error from=440u to=490u
let track_low = 1000 * abs(low)
let track_middle = 1000 * abs(middle)
let track_high = 1000 * abs(high)
echo "track_mv = $&track_low"
echo "track_mv = $&track_middle"
echo "track_mv = $&track_high"
.endc

.end
