kombuf thd: 1 kHz sine about 0.6 V, 300 mVpk unless swept
* ---------------------------------------------------------------
* thd.sp  Distortion over one period after 0.1 ms
* ---------------------------------------------------------------
.include $ROOT/spice/kombuf.spice

* ---------------------------------------------------------------
* Stimulus and load
* ---------------------------------------------------------------
* The thd bench writes amp from signoff's --at amp=...; the thd row reads 0.3
.param amp = 0.3

vdd  vdd 0 pwl(0 0 10u {vdd})
vsrc src 0 sin(0.6 {amp} 1k)
rsrc src in 100k
xdut in out vdd 0 kombuf
cload out 0 50p

* OUT and CMC start discharged
.ic v(out)=0 v(xdut.CMC)=0

* Points before 0.09 ms are not kept. The period from 0.1 to 1.1 ms is
* integrated from the raw points, and DP, DN and CMC give the loop's
* states and CMC about the positive peak at 0.25 ms and the trough at
* 0.75 ms. The loop has settled by then: on the extracted core of commit
* c034588 the windows from 0.1 and 0.2 ms of one run differ in THD by
* 0.00024 % at most over the five corners.
.save v(out) v(src) v(vdd) v(xdut.DP) v(xdut.DN) v(xdut.CMC)
.tran 10n 1.1m 0.09m

.control
run
set wr_singlescale
set wr_vecnames
wrdata thd.txt v(out) v(src) v(vdd) v(xdut.DP) v(xdut.DN) v(xdut.CMC)
.endc

.end
