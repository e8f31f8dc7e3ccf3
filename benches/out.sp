kombuf_out bench
* ---------------------------------------------------------------
* out.sp  Output stage push and pull current
* ---------------------------------------------------------------

.include $ROOT/spice/kombuf_sum.spice
.include $ROOT/spice/kombuf_det.spice
.include $ROOT/spice/kombuf_cmx.spice
.include $ROOT/spice/kombuf_out.spice

* state 1 drives IN high and FB low (DPB, DN low, push),
* state 0 the reverse (DPB, DN high, pull)
.param state = 1

* ---------------------------------------------------------------
* Sources and blocks
* ---------------------------------------------------------------

vdd   vdd  0  {vdd}
vin   in   0  {state*vdd}
vfb   fb   0  {(1-state)*vdd}
vcmc  cmc  0  0.475
vout  out  0  0.6

xsum  in fb cmc sp sn 0 kombuf_sum
xdet  sp sn dp dpb dn dnb vdd 0 kombuf_det
xcmx  dp dn cmc vdd 0 kombuf_cmx
xout  dpb dn dnb dp out vdd 0 kombuf_out

.save v(vdd) v(out) v(dpb) v(dn) i(vout)

.control

* ---------------------------------------------------------------
* Push
* ---------------------------------------------------------------

dc vout 0.3 0.9 0.3
let rail = 0.05 * v(vdd)[0]
if vecmax(v(dpb)) > rail or vecmax(v(dn)) > rail
  echo "Error: DPB or DN not low in the push state"
  quit 1
end
let iout_up = 1e6 * i(vout)
let up_max = vecmax(iout_up)
let up_flat = 100 * (up_max - vecmin(iout_up)) / up_max
let up_mid = iout_up[1]
set up = ( $&iout_up )
set up_flat = "$&up_flat"
set up_mid = "$&up_mid"

* ---------------------------------------------------------------
* Pull
* ---------------------------------------------------------------

alterparam state = 0
reset
dc vout 0.3 0.9 0.3
let rail = 0.95 * v(vdd)[0]
if vecmin(v(dpb)) < rail or vecmin(v(dn)) < rail
  echo "Error: DPB or DN not high in the pull state"
  quit 1
end
let iout_dn = -1e6 * i(vout)
let dn_max = vecmax(iout_dn)
let dn_flat = 100 * (dn_max - vecmin(iout_dn)) / dn_max
set dn = ( $&iout_dn )

* ---------------------------------------------------------------
* Figures
* ---------------------------------------------------------------

let dn_mid = iout_dn[1]
let larger = dn_mid
if $up_mid > dn_mid
  let larger = $up_mid
end
let iout_balance_pct = 100 * abs($up_mid - dn_mid) / larger

foreach i $up
  echo "iout_up_ua = $i"
end
foreach i $dn
  echo "iout_dn_ua = $i"
end
echo "iout_flat_pct = $up_flat"
echo "iout_flat_pct = $&dn_flat"
echo "iout_balance_pct = $&iout_balance_pct"

* ---------------------------------------------------------------
* Curves for the error model
* ---------------------------------------------------------------

set wr_singlescale
set wr_vecnames
dc vout 0.05 1.15 10m
let out_dn_ua = -1e6 * i(vout)
wrdata out_dn.txt out_dn_ua v(dpb) v(dn)

alterparam state = 1
reset
dc vout 0.05 1.15 10m
let out_up_ua = 1e6 * i(vout)
wrdata out_up.txt out_up_ua v(dpb) v(dn)
.endc
.end
