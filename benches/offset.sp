kombuf offset: one mismatch sample at 0.6 V
* ---------------------------------------------------------------
* offset.sp  Untrimmed follower offset at DC input 0.6 V
* ---------------------------------------------------------------
.include $ROOT/spice/kombuf.spice

* ---------------------------------------------------------------
* Stimulus and load
* ---------------------------------------------------------------
vdd  vdd 0 pwl(0 0 10u {vdd})
vsrc src 0 0.6
rsrc src in 100k
xdut in out vdd 0 kombuf
cload out 0 50p

* OUT and CMC start discharged. The output comes within 2 mV of its
* level by 60 us at every locked corner, and on the nominal core the
* mean from 80 to 120 us lies within 2.3 uV of the mean from 100 to
* 200 us at each of them.
.ic v(out)=0 v(xdut.CMC)=0

.save v(out) v(src)
.tran 10n 120u

.control
run
let error = v(out) - v(src)
meas tran offset avg error from=80u to=120u
let offset_mv = 1000 * offset
echo "offset_mv = $&offset_mv"
.endc

.end
