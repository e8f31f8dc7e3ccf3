kombuf psrr: 50 mVpk 1 kHz on the supply, 0.6 V in
* ---------------------------------------------------------------
* psrr.sp  Supply rejection over one period after 0.1 ms
* ---------------------------------------------------------------
.include $ROOT/spice/kombuf.spice

* ---------------------------------------------------------------
* Stimulus and load
* ---------------------------------------------------------------
* The supply ramps for 10 us, then carries the tone from 20 us on.
vramp vdd tone pwl(0 0 10u {vdd})
vtone tone 0 sin(0 50m 1k 20u)
vsrc  src 0 0.6
rsrc  src in 100k
xdut  in out vdd 0 kombuf
cload out 0 50p

* OUT and CMC start discharged
.ic v(out)=0 v(xdut.CMC)=0

* The loop has settled by 0.1 ms: on the extracted core of commit
* c034588 the windows from 0.1 and 0.2 ms of one run differ by 0.0003 dB
* at tt_1p20V_27C.
.save v(out) v(vdd)
.tran 10n 1.1m 0.09m

.control
run
set wr_singlescale
set wr_vecnames
wrdata psrr.txt v(vdd) v(out)
.endc

.end
