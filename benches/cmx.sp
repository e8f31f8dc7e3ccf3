kombuf_cmx bench
* ---------------------------------------------------------------
* cmx.sp  Common-mode extractor current onto CMC
* ---------------------------------------------------------------

.include $ROOT/spice/kombuf_sum.spice
.include $ROOT/spice/kombuf_det.spice
.include $ROOT/spice/kombuf_cmx.spice
.include $ROOT/spice/kombuf_out.spice

* state 0 drives IN and FB to ground (DP, DN low, pull-up),
* state 1 to the supply (DP, DN high, pull-down)
.param state = 0

* With IN and FB at ground SP = (1-a)*CMC, which reaches the trip point
* below CMC = 0.65 V at fs and low supply. The range sweeps therefore tie
* DP, DN, DPB and DNB to the state's rails through rforce, so the state
* holds at every corner while SP, SN and the current they draw stay as
* they were. The wide sweeps and the ac run leave the gates free.
.param rforce = 1

* ---------------------------------------------------------------
* Sources and blocks
* ---------------------------------------------------------------

vdd   vdd  0  {vdd}
vin   in   0  {state*vdd}
vfb   fb   0  {state*vdd}
vcmc  cmc  0  dc 0.475 ac 1
vhigh high 0    {state*vdd}
vlow  low  0    {(1-state)*vdd}
rfdp  dp   high {rforce}
rfdn  dn   high {rforce}
rfdpb dpb  low  {rforce}
rfdnb dnb  low  {rforce}

xsum  in fb cmc sp sn 0 kombuf_sum
xdet  sp sn dp dpb dn dnb vdd 0 kombuf_det
xcmx  dp dn cmc vdd 0 kombuf_cmx
xout  dpb dn dnb dp fb vdd 0 kombuf_out

.save v(vdd) v(cmc) v(dp) v(dn) i(vin) i(vfb) i(vcmc)

.control

* The sum draws its own current from CMC, and all of it returns
* through IN and FB, so it is added back to leave the cmx current.
* The output stage is off in both states and adds only leakage to FB.

* ---------------------------------------------------------------
* Pull-up
* ---------------------------------------------------------------

dc vcmc 0.3 0.65 0.175
let rail = 0.05 * v(vdd)[0]
if vecmax(v(dp)) > rail or vecmax(v(dn)) > rail
  echo "Error: DP or DN not low in the pull-up state"
  quit 1
end
let icmx_up = 1e6 * (i(vcmc) + i(vin) + i(vfb))
let up_min = vecmin(icmx_up)
set up = ( $&icmx_up )
set up_min = "$&up_min"

* ---------------------------------------------------------------
* Pull-down
* ---------------------------------------------------------------

alterparam state = 1
reset
dc vcmc 0.3 0.65 0.175
let rail = 0.95 * v(vdd)[0]
if vecmin(v(dp)) < rail or vecmin(v(dn)) < rail
  echo "Error: DP or DN not high in the pull-down state"
  quit 1
end
let icmx_dn = -1e6 * (i(vcmc) + i(vin) + i(vfb))
set dn = ( $&icmx_dn )

* ---------------------------------------------------------------
* Figures
* ---------------------------------------------------------------

let icmx_min_ua = vecmin(icmx_dn)
if $up_min < icmx_min_ua
  let icmx_min_ua = $up_min
end
foreach i $up
  echo "icmx_up_ua = $i"
end
foreach i $dn
  echo "icmx_dn_ua = $i"
end
echo "icmx_min_ua = $&icmx_min_ua"

* ---------------------------------------------------------------
* Pull-up at the highest CMC of the loop
* ---------------------------------------------------------------

* At the trough (IN = 0.3 V) the loop holds CMC at its highest, and the
* pull-up must still source the network's current there. Over one
* period of the thd run on the extracted core of commit f1aa9a6, dither
* included, CMC peaked at 0.750 V at tt_1p20V_27C, 0.643 V at
* ss_1p08V_0C, 0.870 V at ff_1p32V_70C, 0.651 V at ff_1p08V_70C and
* 0.596 V at fs_1p08V_70C, never above 0.66 of the supply. The level
* follows the supply at 0.68 of it, because no fixed level serves every
* corner. One above 0.87 V leaves the stack under 0.2 V at 1.08 V, and
* at 0.9 V it carried only 0.42 to 0.51 uA there.
let cmc_high = 0.68 * v(vdd)[0]
let cmc_stop = cmc_high + 0.1
alterparam state = 0
reset
dc vcmc $&cmc_high $&cmc_stop 0.1
let rail = 0.05 * v(vdd)[0]
if vecmax(v(dp)) > rail or vecmax(v(dn)) > rail
  echo "Error: DP or DN not low at the highest CMC"
  quit 1
end
let icmx_high = 1e6 * (i(vcmc) + i(vin) + i(vfb))
let icmx_high_ua = icmx_high[0]
echo "icmx_high_ua = $&icmx_high_ua"

* ---------------------------------------------------------------
* Pull-down at the lowest CMC of the loop
* ---------------------------------------------------------------

* At the positive peak (IN = 0.9 V) the loop holds CMC near 0.27 V at
* fs_1p08V_70C and ss_1p08V_0C, below the range above, and the
* pull-down must still sink the network's current there.
alterparam state = 1
reset
dc vcmc 0.25 0.35 0.1
let rail = 0.95 * v(vdd)[0]
if vecmin(v(dp)) < rail or vecmin(v(dn)) < rail
  echo "Error: DP or DN not high at the lowest CMC"
  quit 1
end
let icmx_low = -1e6 * (i(vcmc) + i(vin) + i(vfb))
let icmx_low_ua = icmx_low[0]
echo "icmx_low_ua = $&icmx_low_ua"

* ---------------------------------------------------------------
* Curves for the error model
* ---------------------------------------------------------------

* The sweeps run wider than the state holds; the model keeps only the
* points where DP and DN sit at their rails.
alterparam rforce = 1e15
reset
set wr_singlescale
set wr_vecnames
dc vcmc 0.05 1.15 10m
let cmx_dn_ua = -1e6 * (i(vcmc) + i(vin) + i(vfb))
wrdata cmx_dn.txt cmx_dn_ua v(dp) v(dn)

* Capacitance at CMC from a 1 kHz small signal; the network adds only
* a real part there
ac lin 1 1k 1k
let ccm_pf = -1e12 * imag(i(vcmc)) / (2 * pi * 1k)
echo "ccm_pf = $&ccm_pf"

alterparam state = 0
reset
dc vcmc 0.05 1.15 10m
let cmx_up_ua = 1e6 * (i(vcmc) + i(vin) + i(vfb))
wrdata cmx_up.txt cmx_up_ua v(dp) v(dn)
.endc
.end
