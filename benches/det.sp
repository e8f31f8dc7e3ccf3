kombuf_det bench
* ---------------------------------------------------------------
* det.sp  Sign detector trip points, crowbar, decision time, skew
* ---------------------------------------------------------------

.include $ROOT/spice/kombuf_sum.spice
.include $ROOT/spice/kombuf_det.spice
.include $ROOT/spice/kombuf_cmx.spice
.include $ROOT/spice/kombuf_out.spice

* ---------------------------------------------------------------
* Stimulus
* ---------------------------------------------------------------

* A ramping input passes its trip level tlead after tstart; a held
* input sits vfar below its trip level.
.param cmc_hold = 0.6
.param in_trip  = 0.6
.param fb_trip  = 0.6
.param in_ramp  = 0
.param fb_ramp  = 0
.param dir      = 1
.param slew     = 5k
.param vfar     = 0
.param tstart   = 0.5u
.param tlead    = 3u

.param in_a = {in_trip - dir*in_ramp*slew*tlead - (1-in_ramp)*vfar}
.param in_b = {in_trip + dir*in_ramp*slew*tlead - (1-in_ramp)*vfar}
.param fb_a = {fb_trip - dir*fb_ramp*slew*tlead - (1-fb_ramp)*vfar}
.param fb_b = {fb_trip + dir*fb_ramp*slew*tlead - (1-fb_ramp)*vfar}

* ---------------------------------------------------------------
* Sources and blocks
* ---------------------------------------------------------------

vdd   vdd  0  {vdd}
vdet  vdd  vdd_det  0
vin   in   0  dc {in_a} pwl(0 {in_a} {tstart} {in_a} {tstart+2*tlead} {in_b})
vfb   fb   0  dc {fb_a} pwl(0 {fb_a} {tstart} {fb_a} {tstart+2*tlead} {fb_b})
vcmc  cmc  0  {cmc_hold}

xsum  in fb cmc sp sn 0 kombuf_sum
xdet  sp sn dp dpb dn dnb vdd_det 0 kombuf_det
xcmx  dp dn cmc vdd 0 kombuf_cmx
xout  dpb dn dnb dp fb vdd 0 kombuf_out

.save v(vdd) v(in) v(sp) v(sn) v(dp) v(dpb) v(dn) i(vdet)

.control

* ---------------------------------------------------------------
* Trip points
* ---------------------------------------------------------------

* CMC that parks SP and SN at the trip point with IN and FB at 0.6 V
dc vcmc 0.2 0.8 2m
let half = 0.5 * v(vdd)[0]
set half = "$&half"
meas dc cmc_trip when v(dp)=$half cross=1
alterparam cmc_hold = $&cmc_trip
alterparam vfar = 150m
reset

* The held chain must stay put during each sweep. If it switched, the
* trip level is moved out of reach, so the trip measure fails and voids
* the run.

* Crowbar at the trip point: detector supply current with the swept
* input 3 mV either side of its trip point. p1 or n1 then sits near
* mid-rail, so the figure holds the second stage's crowbar as well as
* the first's. The mean of the two cancels the slope. The current of
* both chains at their held inputs is taken off once, from an operating
* point with both held.

op
let i_held = i(vdet)
set i_held = "$&i_held"

* Fine sweeps, the other chain held low
dc vin 0.55 0.65 50u
meas dc dn_top max v(dn)
let level = $half + 10 * (dn_top gt $half)
meas dc in_trip when v(dp)=$&level cross=1
meas dc vt_p find v(sp) when v(dp)=$&level cross=1
let sp_up = vt_p + 3m
let sp_down = vt_p - 3m
meas dc i_p_up find i(vdet) when v(sp)=$&sp_up cross=1
meas dc i_p_down find i(vdet) when v(sp)=$&sp_down cross=1
let low = 0.1 * v(vdd)[0]
let high = 0.9 * v(vdd)[0]
if dn_top gt $half
  let low = 10
end
meas dc sp_low find v(sp) when v(dp)=$&low cross=1
meas dc sp_high find v(sp) when v(dp)=$&high cross=1
let zone_p_mv = 1e3 * (sp_high - sp_low)
set zone_p_mv = "$&zone_p_mv"
set in_trip = "$&in_trip"
set vt_p = "$&vt_p"
let vt_p_mv = 1e3 * vt_p
set vt_p_mv = "$&vt_p_mv"
let i_p1 = 0.5 * (i_p_up + i_p_down)
set i_p1 = "$&i_p1"

dc vfb 0.55 0.65 50u
meas dc dp_top max v(dp)
let level = $half + 10 * (dp_top gt $half)
meas dc fb_trip when v(dn)=$&level cross=1
meas dc vt_n find v(sn) when v(dn)=$&level cross=1
let sn_up = vt_n + 3m
let sn_down = vt_n - 3m
meas dc i_n_up find i(vdet) when v(sn)=$&sn_up cross=1
meas dc i_n_down find i(vdet) when v(sn)=$&sn_down cross=1
let low = 0.1 * v(vdd)[0]
let high = 0.9 * v(vdd)[0]
if dp_top gt $half
  let low = 10
end
meas dc sn_low find v(sn) when v(dn)=$&low cross=1
meas dc sn_high find v(sn) when v(dn)=$&high cross=1
let zone_n_mv = 1e3 * (sn_high - sn_low)
set zone_n_mv = "$&zone_n_mv"
set fb_trip = "$&fb_trip"
let vt_n_mv = 1e3 * vt_n
set vt_n_mv = "$&vt_n_mv"
let i_n1 = 0.5 * (i_n_up + i_n_down)
let icrowbar_ua = 1e6 * ($i_p1 + i_n1 - $i_held)
set icrowbar_ua = "$&icrowbar_ua"

alterparam in_trip = $in_trip
alterparam fb_trip = $fb_trip

* ---------------------------------------------------------------
* Decision time, IN ramps with FB held low
* ---------------------------------------------------------------

* t_dec runs from the moment IN passes in_trip, where SP would cross
* VT without the summing-node lag, so tau_S is included. t_det runs
* from the moment SP itself crosses VT. FB stays held, so DN must stay
* low: if it rose, t_dp fails as in the sweeps.
alterparam in_ramp = 1
set tdec = ( )
set tdet = ( )
set rate = ( )
foreach s 5k 15k 50k
  alterparam slew = $s
  reset
  tran 1n 6u 0 5n
  meas tran dn_top max v(dn)
  let level = $half + 10 * (dn_top gt $half)
  meas tran t_in when v(in)=$in_trip cross=1
  meas tran t_sp when v(sp)=$vt_p cross=1
  meas tran t_dp when v(dp)=$&level cross=1
  let t_back = t_sp - 200n
  meas tran sp_back find v(sp) at=$&t_back
  let t_dec_ns = 1e9 * (t_dp - t_in)
  let t_det_ns = 1e9 * (t_dp - t_sp)
  let rate_mv_per_us = 1e-3 * ($vt_p - sp_back) / 200n
  set tdec = ( $tdec $&t_dec_ns )
  set tdet = ( $tdet $&t_det_ns )
  set rate = ( $rate $&rate_mv_per_us )
end

* ---------------------------------------------------------------
* Skew, IN and FB cross together
* ---------------------------------------------------------------

alterparam fb_ramp = 1
alterparam slew = 5k
set skew = ( )
foreach d 1 -1
  alterparam dir = $d
  reset
  tran 1n 6u 0 5n
  meas tran t_dpb when v(dpb)=$half cross=1
  meas tran t_dn when v(dn)=$half cross=1
  let skew_ns = 1e9 * (t_dn - t_dpb)
  set skew = ( $skew $&skew_ns )
end

* ---------------------------------------------------------------
* Figures
* ---------------------------------------------------------------

echo "vt_p_mv = $vt_p_mv"
echo "vt_n_mv = $vt_n_mv"
echo "icrowbar_ua = $icrowbar_ua"
echo "dead_zone_mv = $zone_p_mv"
echo "dead_zone_mv = $zone_n_mv"
foreach r $rate
  echo "rate_mv_per_us = $r"
end
foreach t $tdec
  echo "t_dec_ns = $t"
end
foreach t $tdet
  echo "t_det_ns = $t"
end
foreach k $skew
  echo "skew_ns = $k"
end
.endc
.end
