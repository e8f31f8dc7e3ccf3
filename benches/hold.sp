kombuf hold: DC input 0.6 V after the supply ramp
* ---------------------------------------------------------------
* hold.sp  Start-up, ripple, power and band A at 0.6 V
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

* OUT and CMC start discharged; the operating point at VDD = 0 would
* otherwise put them near IN through the well diodes.
.ic v(out)=0 v(xdut.CMC)=0

.save v(out) v(vdd) i(vdd) v(xdut.SP) v(xdut.DP) v(xdut.DN)
* Points before 490 us are not kept, which keeps the raw file small.
.tran 10n 700u 490u

.control
run

* ---------------------------------------------------------------
* Supply power
* ---------------------------------------------------------------
let supply_w = 0 - v(vdd) * vdd#branch
meas tran power avg supply_w from=600u to=700u
let power_uw = 1e6 * power
echo "power_uw = $&power_uw"

* ---------------------------------------------------------------
* Loop states and shares
* ---------------------------------------------------------------
let half = v(vdd) / 2
let up_state = (v(xdut.DP) gt half) * (v(xdut.DN) lt half)
let down_state = (v(xdut.DP) lt half) * (v(xdut.DN) gt half)
let cm_high = (v(xdut.DP) gt half) * (v(xdut.DN) gt half)
let cm_low = (v(xdut.DP) lt half) * (v(xdut.DN) lt half)
meas tran up_time avg up_state from=600u to=700u
meas tran down_time avg down_state from=600u to=700u
meas tran high_time avg cm_high from=600u to=700u
meas tran low_time avg cm_low from=600u to=700u
let share_out = abs(up_time - down_time)
let share_cmx = abs(low_time - high_time)
echo "share_out = $&share_out"
echo "share_cmx = $&share_cmx"

* ---------------------------------------------------------------
* Raw points for start-up, ripple and band A
* ---------------------------------------------------------------
set wr_singlescale
set wr_vecnames
wrdata hold.txt v(out) v(xdut.SP)
.endc

.end
