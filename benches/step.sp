kombuf step: 100 mV steps about 0.6 V, each edge at its own dither phase
* ---------------------------------------------------------------
* step.sp  Step response at eight phases of the dither
* ---------------------------------------------------------------
.include $ROOT/spice/kombuf.spice

* ---------------------------------------------------------------
* Stimulus and load
* ---------------------------------------------------------------
* The common-mode dither runs free, and each edge restarts it, so edges
* at a fixed spacing meet it at one phase a direction. Each edge is placed
* during the run instead. The control block stops 2 us before the edge is
* due, reads the dither period and the last rise of DP over the 10 us
* before, and gives the edge's own source (vedge1 to vedge8, in series)
* a 1 us ramp that starts (k - 0.5)/8 of a period after a rise of DP, for
* edge k.
.param low = 0.55 swing = 0.1
.csparam half = {vdd/2}
.csparam swing = {swing}

vdd    vdd   0     pwl(0 0 10u {vdd})
vlow   base  0     {low}
vedge1 step1 base  pwl(0 0 1 0)
vedge2 step2 step1 pwl(0 0 1 0)
vedge3 step3 step2 pwl(0 0 1 0)
vedge4 step4 step3 pwl(0 0 1 0)
vedge5 step5 step4 pwl(0 0 1 0)
vedge6 step6 step5 pwl(0 0 1 0)
vedge7 step7 step6 pwl(0 0 1 0)
vedge8 src   step7 pwl(0 0 1 0)
rsrc   src   in 100k
xdut in out vdd 0 kombuf
cload out 0 50p

* OUT and CMC start discharged
.ic v(out)=0 v(xdut.CMC)=0

.save v(out) v(src) v(xdut.DP) v(xdut.DN)
* Points before 85 us are not kept, which keeps the raw file small. The
* run stops 110.5 us after the last edge, well before 1.02 ms.
.tran 10n 1.02m 85u

.control

* ---------------------------------------------------------------
* Edge placement
* ---------------------------------------------------------------
* Each level needs 100 us to settle and 10 us to be measured, so an
* edge is due 110.2 us after the one before. The first is due at 100 us.
let due = 100
let edge = 1
let stop_at = (due - 2) * 1e-6
stop when time > $&stop_at
run
while edge <= 8
  let last = length(time) - 1
  let prior = last - 1
  let later = time[1,$&last]
  let above = v(xdut.DP) gt half
  let rose = (above[1,$&last] - above[0,$&prior]) gt 0.5
  let rises = rose * (later gt (stop_at - 10e-6))
  let count = mean(rises) * length(rises)
  if count < 3
    echo "Error: fewer than 3 dither cycles before edge $&edge"
    quit
  end
  let last_rise = vecmax(rises * later)
  let first_rise = vecmin(rises * later + (1 - rises))
  let period = (last_rise - first_rise) / (count - 1)
  let target = (edge - 0.5) / 8
  let cycles = ceil((due * 1e-6 - last_rise) / period - target)
  let start = last_rise + (cycles + target) * period
  let ramped = start + 1e-6
  let size = swing * (2 * (edge - 2 * floor(edge / 2)) - 1)
  set number = "$&edge"
  alter vedge$number pwl = [ 0 0 $&start 0 $&ramped $&size 1 $&size ]
  delete all

  let edge = edge + 1
  let due = 1e6 * start + 110.2
  let stop_at = (due - 2) * 1e-6
  if edge > 8
    let stop_at = start + 110.5e-6
  end
  stop when time > $&stop_at
  resume
end

* CPU time of the run, for the log
rusage time

* Edge figures and phases come from measure.py step on these points.
set wr_singlescale
set wr_vecnames
wrdata step.txt v(out) v(src) v(xdut.DP) v(xdut.DN)
.endc

.end
