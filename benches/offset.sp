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

* OUT and CMC start discharged. The output settles well before 200 us
* at the typical corner: the mean from 200 to 300 us and from 300 to
* 400 us differ by 0.2 uV on the nominal core.
.ic v(out)=0 v(xdut.CMC)=0

.save v(out) v(src)
.tran 10n 300u

.control
run
let error = v(out) - v(src)
meas tran offset avg error from=200u to=300u
let offset_mv = 1000 * offset
echo "offset_mv = $&offset_mv"
.endc

.end
