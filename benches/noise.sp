kombuf noise: linearised input stage, 0.5 to 150 Hz
* ---------------------------------------------------------------
* noise.sp  Input noise estimate from .noise, by source
* ---------------------------------------------------------------
* ngspice has no periodic noise analysis and its devices are silent in
* a transient, so this is an estimate: the summing network and the two
* detector chains are biased at the first stages' trip point, with the
* source at 0.6 V and FB at the voltage that the source leaves on IN,
* and the noise at the difference of the two first-stage outputs is
* referred to the source.
.include $ROOT/spice/kombuf_sum.spice
.include $ROOT/spice/kombuf_det.spice

* ---------------------------------------------------------------
* Bias
* ---------------------------------------------------------------
vdd  vdd 0 {vdd}
vsrc src 0 dc 0.6 ac 1
rsrc src in 100k
vfb  fb 0 0.6
vcmc cmc 0 0.45
xsum in fb cmc sp sn 0 kombuf_sum
xdet sp sn dp dpb dn dnb vdd 0 kombuf_det

.options sparse

.control
* CMC that puts SP at the first stage's trip point
dc vcmc 0.1 0.9 1m
let gap = v(xdet.p1) - v(sp)
meas dc cmc_trip when gap=0 cross=1
meas dc in_trip find v(in) when gap=0 cross=1
meas dc sp_trip find v(sp) when gap=0 cross=1
alter vcmc dc = $&cmc_trip

* FB held at 0.6 V would leave SN 0.9 mV above SP, from the arm
* current in the 100 kOhm source, and chain N's output 100 mV off its
* trip point with a lower gain. FB takes the voltage on IN instead.
alter vfb dc = $&in_trip

* ---------------------------------------------------------------
* Arms at the trip point
* ---------------------------------------------------------------

op
let arm_current = -i(vsrc)
let r1 = (v(sp) - v(cmc)) / arm_current
let r3 = (v(in) - v(sp)) / arm_current
let arm_a = r1 / (r1 + r3)
let r3_mohm = 1e-6 * r3
echo "r3_mohm = $&r3_mohm"

* Thermal noise of R1 parallel R3 on both sides, referred by 1/a
let band = 150 - 0.5
let four_kt = 4 * 1.380649e-23 * ($temp + 273.15)
let rhigh_4ktr_uvrms = 1e6 * sqrt(2 * four_kt * band * r1 * r3 / (r1 + r3)) / arm_a
echo "rhigh_4ktr_uvrms = $&rhigh_4ktr_uvrms"

* ---------------------------------------------------------------
* Input-referred noise
* ---------------------------------------------------------------

* A decade sweep from 0.5 Hz stops at 141 Hz, so the band is swept in
* 0.5 Hz steps to end at 150 Hz. The last argument asks for the
* integrated noise of every generator.
noise v(xdet.p1, xdet.n1) vsrc lin 300 0.5 150 1
set integrated = $curplot
let noise_uvrms = 1e6 * inoise_total
echo "noise_uvrms = $&noise_uvrms"

* ---------------------------------------------------------------
* Noise by source
* ---------------------------------------------------------------

* This ngspice mixes up the input-referred totals of OSDI devices: the
* first generator of each device also collects the device's output
* total. The groups are therefore summed from the output totals of the
* generators, which are sound, and referred to the source by the band's
* gain, which is checked to be flat.

* ngspice can neither list vector names nor test a name built at run
* time. Each candidate device is probed by reading one of its
* parameters into a vector preset to zero, and the message for a
* missing device goes to probes.log. The candidates are the
* extraction's names (x0 to x99) and the schematic's. The sum check
* below catches a generator that no candidate reached.

set sum_names = ( )
set det_names = ( xp1na xp1nb xp1pa xp1pb xp2n xp2p xp3n xp3p xp4n xp4p )
set det_names = ( $det_names xn1na xn1nb xn1pa xn1pb xn2n xn2p xn3n xn3p xn4n xn4p )
let index = 0
while index < 100
  set sum_names = ( $sum_names x{$&index} xr1_{$&index} xr2_{$&index} xr3_{$&index} xr4_{$&index} )
  set det_names = ( $det_names x{$&index} )
  let index = index + 1
end

* Group totals, output power
let rhigh_thermal = 0
let rhigh_flicker = 0
let source = onoise_total_rsrc_thermal^2 + onoise_total_rsrc_1overf^2
let stage1_flicker = 0
let stage1_thermal = 0
let rest = 0
let rhigh_count = 0
let stage1_count = 0
let rest_count = 0
let gm_n = 0
let gm_p = 0
let ids_n = 0

* rhigh units of kombuf_sum, the shot noise of their end junctions
* (zero in this kit) counted as thermal
foreach name $sum_names
  set device = n.xsum.{$name}.nr1
  let width = 0
  let width = @{$device}[w] >>& probes.log
  if width > 0
    let body = "onoise_total_{$device}_body thermal noise"
    let end1 = "onoise_total_{$device}_end 1 resistance thermal noise"
    let end2 = "onoise_total_{$device}_end 2 resistance thermal noise"
    let shot1 = "onoise_total_{$device}_end 1 parasitic shot noise"
    let shot2 = "onoise_total_{$device}_end 2 parasitic shot noise"
    let flicker = "onoise_total_{$device}_body 1/f noise"
    let rhigh_thermal = rhigh_thermal + body^2 + end1^2 + end2^2 + shot1^2 + shot2^2
    let rhigh_flicker = rhigh_flicker + flicker^2
    let rhigh_count = rhigh_count + 1
  end
end

* Resistors that the extraction ties to floating nets
foreach cell xsum xdet
  let index = 0
  while index < 100
    set device = r.{$cell}.rfloat{$&index}
    let resistance = 0
    let resistance = @{$device}[resistance] >>& probes.log
    if resistance > 0
      let rest = rest + onoise_total_{$device}_thermal^2 + onoise_total_{$device}_1overf^2
      let rest_count = rest_count + 1
    end
    let index = index + 1
  end
end

* MOS of kombuf_det, where the long-channel ones form the first stage.
* The white part holds channel thermal noise with the gate, junction
* and access-resistance noise.
foreach name $det_names
  foreach kind nmos pmos
    set device = n.xdet.{$name}.nsg13_lv_{$kind}
    let length = 0
    let length = @{$device}[l] >>& probes.log
    if length > 0
      let white = 0
      foreach generator idid ididedge igig igs igd ibs ibd rgate rsource rdrain rbulk rjuns rjund rwell
        let white = white + onoise_total_{$device}_{$generator}^2
      end
      let flicker = onoise_total_{$device}_flicker
      if length > 2e-6
        let stage1_flicker = stage1_flicker + flicker^2
        let stage1_thermal = stage1_thermal + white
        let stage1_count = stage1_count + 1
        strcmp not_nmos $kind nmos
        if $not_nmos = 0
          let gm_n = gm_n + @{$device}[gm]
          let ids_n = ids_n + @{$device}[ids]
        else
          let gm_p = gm_p + abs(@{$device}[gm])
        end
      else
        let rest = rest + flicker^2 + white
        let rest_count = rest_count + 1
      end
    end
  end
end

* ---------------------------------------------------------------
* Checks
* ---------------------------------------------------------------

if rhigh_count = 0 or stage1_count = 0 or rest_count = 0
  echo "Error: a group found no device (rhigh $&rhigh_count, first stage $&stage1_count, rest $&rest_count)"
  quit 1
end
if rhigh_thermal <= 0
  echo "Error: the rhigh resistors make no noise"
  quit 1
end

let groups = rhigh_thermal + rhigh_flicker + source + stage1_flicker + stage1_thermal + rest
let groups_pct = 100 * groups / onoise_total^2
if abs(groups_pct - 100) > 1
  echo "Error: the groups hold $&groups_pct % of the output noise power"
  quit 1
end

setplot previous
let gain = onoise_spectrum / inoise_spectrum
let gain_spread_pct = 100 * (vecmax(gain) - vecmin(gain)) / vecmin(gain)
if gain_spread_pct > 1
  echo "Error: the gain varies by $&gain_spread_pct % across the band"
  quit 1
end
set gain_spread = $&gain_spread_pct
setplot $integrated

* ---------------------------------------------------------------
* Figures
* ---------------------------------------------------------------

let to_input = 1e6 * inoise_total / onoise_total
let rhigh_thermal_uvrms = to_input * sqrt(rhigh_thermal)
let rhigh_flicker_uvrms = to_input * sqrt(rhigh_flicker)
let source_uvrms = to_input * sqrt(source)
let stage1_flicker_uvrms = to_input * sqrt(stage1_flicker)
let stage1_thermal_uvrms = to_input * sqrt(stage1_thermal)
let rest_uvrms = to_input * sqrt(rest)
echo "rhigh_thermal_uvrms = $&rhigh_thermal_uvrms"
echo "rhigh_flicker_uvrms = $&rhigh_flicker_uvrms"
echo "source_uvrms = $&source_uvrms"
echo "stage1_flicker_uvrms = $&stage1_flicker_uvrms"
echo "stage1_thermal_uvrms = $&stage1_thermal_uvrms"
echo "rest_uvrms = $&rest_uvrms"
echo "groups_pct = $&groups_pct"
echo "gain_spread_pct = $gain_spread"

* First-stage operating point, one chain
let stage1_gmn_us = 0.5e6 * gm_n
let stage1_gmp_us = 0.5e6 * gm_p
let stage1_ids_na = 0.5e9 * abs(ids_n)
echo "stage1_gmn_us = $&stage1_gmn_us"
echo "stage1_gmp_us = $&stage1_gmp_us"
echo "stage1_ids_na = $&stage1_ids_na"
.endc

.end
