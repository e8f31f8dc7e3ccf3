kombuf step: 100 mV steps about 0.6 V at eight dither phases
* ---------------------------------------------------------------
* step.sp  Step response through the 100 kOhm source
* ---------------------------------------------------------------
.include $ROOT/spice/kombuf.spice

* ---------------------------------------------------------------
* Stimulus and load
* ---------------------------------------------------------------
* The common-mode dither runs free with a period near 1 us (dither_us
* in hold). Edges come every 115.37 us, so that each edge's level is
* settled 100 us after it, and the edges step through the dither phase
* by a fraction that is no simple ratio at any corner's period.
vdd  vdd 0 pwl(0 0 10u {vdd})
vsrc src 0 pwl(0 0.55
+ 100u 0.55 101u 0.65
+ 215.37u 0.65 216.37u 0.55
+ 330.74u 0.55 331.74u 0.65
+ 446.11u 0.65 447.11u 0.55
+ 561.48u 0.55 562.48u 0.65
+ 676.85u 0.65 677.85u 0.55
+ 792.22u 0.55 793.22u 0.65
+ 907.59u 0.65 908.59u 0.55
+ 1023u 0.55)
rsrc src in 100k
xdut in out vdd 0 kombuf
cload out 0 50p

* OUT and CMC start discharged
.ic v(out)=0 v(xdut.CMC)=0

.save v(out) v(src)
* Points before 85 us are not kept, which keeps the raw file small.
.tran 10n 1023u 85u

.control
run

* Edge figures come from measure.py step on these points.
set wr_singlescale
set wr_vecnames
wrdata step.txt v(out) v(src)
.endc

.end
