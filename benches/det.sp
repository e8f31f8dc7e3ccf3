kombuf_det bench
* ---------------------------------------------------------------
* det.sp  Sign detector trip points, dead zones, decision time, skew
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

.save v(vdd) v(in) v(fb) v(sp) v(sn) v(dp) v(dpb) v(dn) i(vdet)

.control

* The dead zones are taken on a 100 nV grid of IN or FB. A zone below
* zero there is set by the DC solver, not by the circuit, and is taken
* again on a 90 nV grid. The deck prints the mean of the grids taken and
* half their difference, the spread (zero for one grid), and the model
* reads both.
set zone_grids = ( 100n 90n )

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

* Trip sweeps in 50 uV steps, the other chain held low
dc vin 0.55 0.65 50u
meas dc dn_top max v(dn)
let level = $half + 10 * (dn_top gt $half)
meas dc in_trip when v(dp)=$&level cross=1
meas dc vt_p find v(sp) when v(dp)=$&level cross=1
let sp_up = vt_p + 3m
let sp_down = vt_p - 3m
meas dc i_p_up find i(vdet) when v(sp)=$&sp_up cross=1
meas dc i_p_down find i(vdet) when v(sp)=$&sp_down cross=1
set in_trip = "$&in_trip"
set vt_p = "$&vt_p"
let vt_p_mv = 1e3 * vt_p
set vt_p_mv = "$&vt_p_mv"
let i_p1 = 0.5 * (i_p_up + i_p_down)
set i_p1 = "$&i_p1"

* Dead zone of chain P. The chain passes from 10 to 90 % within one
* step of the trip sweep, so it is swept again in 100 nV steps, up and
* down, 150 uV about the trip. At the ff crossings at 1.32 V a window of
* 60 uV missed chain N's edge. The zone is taken on IN, from 10 % on the way down to
* 90 % on the way up, so that a hysteresis would count, and referred to
* SP by the arm's gain from the ends of the trip sweep.

* At the ff corners a point of a fine sweep can fail to converge. It is
* then written 150 mV off the sweep, and the points after it can follow
* another solution, which moves the zone by microvolts. A sweep with a
* point off its grid is run again with a step 10 % shorter, which
* moves every point but the first, twice at most, and the run fails if
* the third sweep still leaves its grid. zone_glitches counts the sweeps that were run again.
let last = length(v(sp)) - 1
let a_p = (v(sp)[last] - v(sp)[0]) / (v(in)[last] - v(in)[0])
set a_p = "$&a_p"
set glitches = 0

set zones_p = ( )
set zone_more = 1
foreach zone_step $zone_grids
  if $zone_more > 0
    set attempt = 0
    set glitch = 1
    while $glitch > 0
      if $attempt > 2
        echo "Error: the upward fine sweep of chain P left its grid three times"
        quit 1
      end
      let from = $in_trip - 150u
      let step = $zone_step * (1 - 0.1 * $attempt)
      set step = "$&step"
      let to = from + 300u
      set from = "$&from"
      set to = "$&to"
      dc vin $from $to $step
      meas dc dn_top max v(dn)
      let high = 0.9 * v(vdd)[0] + 10 * (dn_top gt $half)
      let in_rise = v(in) - $from
      meas dc in_up find in_rise when v(dp)=$&high cross=1
      let grid = vector(length(in_rise)) * $step
      let glitch = vecmax(abs(in_rise - grid)) gt 0.5 * $step
      let count = $glitches + glitch
      set glitches = "$&count"
      set glitch = "$&glitch"
      let next = $attempt + 1
      set attempt = "$&next"
    end
    set up_from = $from
    set up_at = "$&in_up"

    set attempt = 0
    set glitch = 1
    while $glitch > 0
      if $attempt > 2
        echo "Error: the downward fine sweep of chain P left its grid three times"
        quit 1
      end
      let from = $in_trip - 150u
      let step = $zone_step * (1 - 0.1 * $attempt)
      set step = "$&step"
      let to = from + 300u
      set from = "$&from"
      set to = "$&to"
      dc vin $to $from -$step
      meas dc dn_top max v(dn)
      let low = 0.1 * v(vdd)[0] + 10 * (dn_top gt $half)
      let in_drop = $to - v(in)
      meas dc in_down find in_drop when v(dp)=$&low cross=1
      let grid = vector(length(in_drop)) * $step
      let glitch = vecmax(abs(in_drop - grid)) gt 0.5 * $step
      let count = $glitches + glitch
      set glitches = "$&count"
      set glitch = "$&glitch"
      let next = $attempt + 1
      set attempt = "$&next"
    end
    let zone_uv = 1e6 * $a_p * ($up_at + in_down + $up_from - $to)
    set zones_p = ( $zones_p "$&zone_uv" )
    let more = zone_uv lt 0
    set zone_more = "$&more"
  end
end

dc vfb 0.55 0.65 50u
meas dc dp_top max v(dp)
let level = $half + 10 * (dp_top gt $half)
meas dc fb_trip when v(dn)=$&level cross=1
meas dc vt_n find v(sn) when v(dn)=$&level cross=1
let sn_up = vt_n + 3m
let sn_down = vt_n - 3m
meas dc i_n_up find i(vdet) when v(sn)=$&sn_up cross=1
meas dc i_n_down find i(vdet) when v(sn)=$&sn_down cross=1
set fb_trip = "$&fb_trip"
set vt_n = "$&vt_n"
let vt_n_mv = 1e3 * vt_n
set vt_n_mv = "$&vt_n_mv"
let i_n1 = 0.5 * (i_n_up + i_n_down)
let icrowbar_ua = 1e6 * ($i_p1 + i_n1 - $i_held)
set icrowbar_ua = "$&icrowbar_ua"

let last = length(v(sn)) - 1
let a_n = (v(sn)[last] - v(sn)[0]) / (v(fb)[last] - v(fb)[0])
set a_n = "$&a_n"

set zones_n = ( )
set zone_more = 1
foreach zone_step $zone_grids
  if $zone_more > 0
    set attempt = 0
    set glitch = 1
    while $glitch > 0
      if $attempt > 2
        echo "Error: the upward fine sweep of chain N left its grid three times"
        quit 1
      end
      let from = $fb_trip - 150u
      let step = $zone_step * (1 - 0.1 * $attempt)
      set step = "$&step"
      let to = from + 300u
      set from = "$&from"
      set to = "$&to"
      dc vfb $from $to $step
      meas dc dp_top max v(dp)
      let high = 0.9 * v(vdd)[0] + 10 * (dp_top gt $half)
      let fb_rise = v(fb) - $from
      meas dc fb_up find fb_rise when v(dn)=$&high cross=1
      let grid = vector(length(fb_rise)) * $step
      let glitch = vecmax(abs(fb_rise - grid)) gt 0.5 * $step
      let count = $glitches + glitch
      set glitches = "$&count"
      set glitch = "$&glitch"
      let next = $attempt + 1
      set attempt = "$&next"
    end
    set up_from = $from
    set up_at = "$&fb_up"

    set attempt = 0
    set glitch = 1
    while $glitch > 0
      if $attempt > 2
        echo "Error: the downward fine sweep of chain N left its grid three times"
        quit 1
      end
      let from = $fb_trip - 150u
      let step = $zone_step * (1 - 0.1 * $attempt)
      set step = "$&step"
      let to = from + 300u
      set from = "$&from"
      set to = "$&to"
      dc vfb $to $from -$step
      meas dc dp_top max v(dp)
      let low = 0.1 * v(vdd)[0] + 10 * (dp_top gt $half)
      let fb_drop = $to - v(fb)
      meas dc fb_down find fb_drop when v(dn)=$&low cross=1
      let grid = vector(length(fb_drop)) * $step
      let glitch = vecmax(abs(fb_drop - grid)) gt 0.5 * $step
      let count = $glitches + glitch
      set glitches = "$&count"
      set glitch = "$&glitch"
      let next = $attempt + 1
      set attempt = "$&next"
    end
    let zone_uv = 1e6 * $a_n * ($up_at + fb_down + $up_from - $to)
    set zones_n = ( $zones_n "$&zone_uv" )
    let more = zone_uv lt 0
    set zone_more = "$&more"
  end
end

* Mean and spread of each zone over the grids taken
foreach k 0 1
  if $k eq 0
    set zones = ( $zones_p )
  else
    set zones = ( $zones_n )
  end
  if $#zones > 1
    let zone_uv = 0.5 * (($zones[1]) + ($zones[2]))
    let spread_uv = 0.5 * abs(($zones[1]) - ($zones[2]))
  else
    let zone_uv = $zones[1]
    let spread_uv = 0
  end
  if $k eq 0
    set zone_p_uv = "$&zone_uv"
    set spread_p_uv = "$&spread_uv"
  else
    set zone_n_uv = "$&zone_uv"
    set spread_n_uv = "$&spread_uv"
  end
end

alterparam in_trip = $in_trip
alterparam fb_trip = $fb_trip

* ---------------------------------------------------------------
* Decision time, each chain in both directions
* ---------------------------------------------------------------

* t_dec runs from the moment the ramped input passes its trip level,
* where SP (or SN) would cross VT without the summing-node lag, so tau_S
* is included. t_det runs from the moment SP (or SN) itself crosses VT.
* The other input stays held, so its chain must stay low: if it rose,
* the decision measure fails as in the sweeps.
foreach k 0 1
  if $k eq 0
    set chain = p
    set drive = in
    set node = sp
    set gate = dp
    set other = dn
    set trip = $in_trip
    set vt = $vt_p
    alterparam in_ramp = 1
    alterparam fb_ramp = 0
  else
    set chain = n
    set drive = fb
    set node = sn
    set gate = dn
    set other = dp
    set trip = $fb_trip
    set vt = $vt_n
    alterparam in_ramp = 0
    alterparam fb_ramp = 1
  end
  foreach d 1 -1
    alterparam dir = $d
    set way_ns = _up_ns
    set way_rate = _up_mv_per_us
    if $d lt 0
      set way_ns = _down_ns
      set way_rate = _down_mv_per_us
    end
    foreach s 5k 15k 50k
      alterparam slew = $s
      reset
      tran 1n 6u 0 5n
      meas tran other_top max v($other)
      let level = $half + 10 * (other_top gt $half)
      meas tran t_drive when v($drive)=$trip cross=1
      meas tran t_node when v($node)=$vt cross=1
      meas tran t_gate when v($gate)=$&level cross=1
      let t_back = t_node - 200n
      meas tran node_back find v($node) at=$&t_back
      let t_dec_ns = 1e9 * (t_gate - t_drive)
      let t_det_ns = 1e9 * (t_gate - t_node)
      let rate_mv_per_us = 1e-3 * abs($vt - node_back) / 200n
      echo "rate_$chain$way_rate = $&rate_mv_per_us"
      echo "t_dec_$chain$way_ns = $&t_dec_ns"
      echo "t_det_$chain$way_ns = $&t_det_ns"
    end
  end
end

* ---------------------------------------------------------------
* Skew, IN and FB cross together
* ---------------------------------------------------------------

alterparam in_ramp = 1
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
echo "dead_zone_p_uv = $zone_p_uv"
echo "dead_zone_n_uv = $zone_n_uv"
echo "dead_zone_p_spread_uv = $spread_p_uv"
echo "dead_zone_n_spread_uv = $spread_n_uv"
echo "zone_glitches = $glitches"
foreach k $skew
  echo "skew_ns = $k"
end
.endc
.end
