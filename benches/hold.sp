kombuf hold: DC input 0.6 V after the supply ramp, discharged and precharged starts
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

* OUT and CMC start discharged. Without the .ic the operating point at
* VDD = 0 would put them near IN through the well diodes.
.ic v(out)=0 v(xdut.CMC)=0

* An .ic alone does not precharge: it applies while VDD is still 0, and
* OUT and CMC then discharge through the PMOS junctions into the rail.
* The clamps below are open (1e15 Ohm) in the first start. For the
* second the control block sets them to 100 Ohm, which holds OUT and CMC
* at a copy of the supply through the ramp, and opens them at 10 us.
* rclcmc is joined to the flattened net xdut.CMC.
vpre   pre      0 pwl(0 0 10u {vdd})
rclout pre      out      1e15
rclcmc pre      xdut.CMC 1e15

.save v(out) v(vdd) i(vdd) v(xdut.SP) v(xdut.DP) v(xdut.DN) v(xdut.CMC)
* Points before 490 us are not kept, which keeps the raw file small.
* Every figure has settled by 0.9 ms. A copy of the first start run to
* 1.5 ms on the extracted core of commit f1aa9a6 gave the same figures
* taken as if it ended at 1.0 ms, within 0.13 % (power at ss_1p08V_0C)
* at every locked corner, and the fitted tail still reads a 1 ms tail.
.tran 10n 1.0m 490u

.control
run
rusage time

* ---------------------------------------------------------------
* Supply power
* ---------------------------------------------------------------
let supply_w = 0 - v(vdd) * vdd#branch
meas tran power avg supply_w from=0.9m to=1.0m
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
meas tran up_time avg up_state from=0.9m to=1.0m
meas tran down_time avg down_state from=0.9m to=1.0m
meas tran high_time avg cm_high from=0.9m to=1.0m
meas tran low_time avg cm_low from=0.9m to=1.0m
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

* ---------------------------------------------------------------
* Precharged start
* ---------------------------------------------------------------
* This start is checked from 500 us on against the settled level of the
* discharged start, so it stops at 600 us instead of running to 1.0 ms.
* Its points are kept from 0, so that the post step sees OUT and CMC at
* the supply where the ramp ends.
reset
alter rclout = 100
alter rclcmc = 100
stop when time > 10u
tran 10n 600u
alter rclout = 1e15
alter rclcmc = 1e15
delete all
resume
rusage time
wrdata hold_pre.txt v(out) v(xdut.CMC) v(vdd)
.endc

.end
