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

* OUT and CMC start discharged. The output settles well before 100 us:
* on the nominal core the mean from 100 to 200 us and from 200 to 300 us
* differ by 0.7 uV or less at tt_1p20V_27C, ss_1p08V_0C and ff_1p08V_70C.
.ic v(out)=0 v(xdut.CMC)=0

.save v(out) v(src)
.tran 10n 200u

.control
run
let error = v(out) - v(src)
meas tran offset avg error from=100u to=200u
let offset_mv = 1000 * offset
echo "offset_mv = $&offset_mv"
.endc

.end
