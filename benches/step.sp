kombuf step: 100 mV steps about 0.6 V at fourteen dither phases
* ---------------------------------------------------------------
* step.sp  Rise time and overshoot of each edge
* ---------------------------------------------------------------
.include $ROOT/spice/kombuf.spice

* ---------------------------------------------------------------
* Stimulus and load
* ---------------------------------------------------------------
* The common-mode dither runs free with a period near 1 us (dither_us
* in hold). Edges come every 50.37 us, so the seven edges of each
* direction step through the dither phase by a fraction that is no
* simple ratio at any corner's period.
vdd  vdd 0 pwl(0 0 10u {vdd})
vsrc src 0 pwl(0 0.55
+ 100u 0.55 101u 0.65
+ 150.37u 0.65 151.37u 0.55
+ 200.74u 0.55 201.74u 0.65
+ 251.11u 0.65 252.11u 0.55
+ 301.48u 0.55 302.48u 0.65
+ 351.85u 0.65 352.85u 0.55
+ 402.22u 0.55 403.22u 0.65
+ 452.59u 0.65 453.59u 0.55
+ 502.96u 0.55 503.96u 0.65
+ 553.33u 0.65 554.33u 0.55
+ 603.7u 0.55 604.7u 0.65
+ 654.07u 0.65 655.07u 0.55
+ 704.44u 0.55 705.44u 0.65
+ 754.81u 0.65 755.81u 0.55
+ 800u 0.55)
rsrc src in 100k
xdut in out vdd 0 kombuf
cload out 0 50p

* OUT and CMC start discharged
.ic v(out)=0 v(xdut.CMC)=0

.save v(out)
.tran 10n 800u

.control
run

* ---------------------------------------------------------------
* Edge by edge
* ---------------------------------------------------------------
* Edge k starts at edges[k]; its level is settled over the 20 us
* before the next edge (or the end of the run).
compose edges values 100u 150.37u 200.74u 251.11u 301.48u 351.85u 402.22u 452.59u 502.96u 553.33u 603.7u 654.07u 704.44u 754.81u 800u
let k = 0
while k lt 14
  let start = edges[k]
  let stop = edges[k + 1]
  let before_from = start - 20u
  let after_from = stop - 20u
  meas tran v_before avg v(out) from=$&before_from to=$&start
  meas tran v_after avg v(out) from=$&after_from to=$&stop
  meas tran peak max v(out) from=$&start to=$&stop
  meas tran dip min v(out) from=$&start to=$&stop
  let swing = v_after - v_before
  let level_10 = v_before + 0.1 * swing
  let level_90 = v_before + 0.9 * swing
  meas tran t_10 when v(out)=$&level_10 cross=1 td=$&start
  meas tran t_90 when v(out)=$&level_90 cross=1 td=$&start
  let rise_us = 1e6 * (t_90 - t_10)
  if swing gt 0
    let overshoot_mv = 1000 * (peak - v_after)
  else
    let overshoot_mv = 1000 * (v_after - dip)
  end
  echo "rise_us = $&rise_us"
  echo "overshoot_mv = $&overshoot_mv"
  let k = k + 1
end

* waveform for the datasheet
set wr_singlescale
set wr_vecnames
wrdata step.txt v(out)
.endc

.end
