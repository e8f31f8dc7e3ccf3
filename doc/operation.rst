.. ---------------------------------------------------------------
.. operation.rst  Loop quantities measured on the first cut
.. ---------------------------------------------------------------

kombuf loop quantities
======================

1. Operating regime
-------------------

The common-mode loop is a relay with delay, so SP and SN sweep together
through the trip point VT in a triangle of band A. The differential
loop then pushes the output for the fraction \|SP - SN\|/A of each
sweep, which makes it proportional. This dither regime holds while A
exceeds 2*a*S*t_dec, the band in which the differential loop would
limit-cycle by itself with a ripple of 2*S*t_dec.

In the CI run of commit 0ba211b (``CI=true bash .ci/run``) the hold
bench shows the dither regime at every corner. The output ripple is
0.27 to 0.48 mV peak to peak, where a limit cycle would give 16 to
20 mV. Band A (6.9 to 7.8 mV) exceeds the differential loop's own
band (5.5 to 5.9 mV) at every corner, but only by 1.2 to 1.4 times,
short of the factor of 2 that the sizing budgets ask.
In hold only state 10 (push up) and the two common-mode states occur:
the output needs a net push up because R4 draws OUT towards SN, which
sits at VT below 0.6 V.

2. Figures at the typical corner
--------------------------------

The table below gives the quantities of the sizing budgets at
tt_1p20V_27C as schematic figures from the CI run of commit 0ba211b
(``CI=true bash .ci/run``), the block figures from ``make blocks`` and
the hold figures from ``signoff run signoff/kombuf.toml``.

.. list-table::
   :header-rows: 1
   :widths: 40 22 20 18

   * - Quantity
     - Figure
     - Budget
     - Bench
   * - band A at SP, peak to peak
     - 7.6 mV
     - 20 mV or less at ss
     - hold (band_mvpp)
   * - dither period
     - 0.99 us
     -
     - hold (dither_us)
   * - 2*a*S*t_dec (S from I_out up at 0.6 V)
     - 5.9 mV
     - A / 2 or less at every corner
     - out, det
   * - t_dec at SP ramps of 1.8, 5.4, 19 mV/us
     - 480, 479, 478 ns
     - 0.65 us or less at ss
     - det (t_dec_ns)
   * - summing-node time constant
     - 443 ns
     -
     - sum (tau_sp_ns)
   * - detector delay from the SP crossing
     - 97, 80, 67 ns
     -
     - det (t_det_ns)
   * - skew of DPB against DN, rising and falling
     - 2.4, 2.0 ns
     - 5 ns or less
     - det (skew_ns)
   * - I_out up at OUT = 0.3, 0.6, 0.9 V
     - 0.90, 0.86, 0.57 uA
     - 300 nA or more at 0.3 and 0.9 V at ss
     - out (iout_up_ua)
   * - I_out down at OUT = 0.3, 0.6, 0.9 V
     - 0.65, 1.06, 1.19 uA
     - 300 nA or more at 0.3 and 0.9 V at ss
     - out (iout_dn_ua)
   * - I_out flatness, up and down
     - 36 %, 45 %
     - 55 % or less
     - out (iout_flat_pct)
   * - I_out balance at 0.6 V
     - 19 %
     - 20 % or less at tt
     - out (iout_balance_pct)
   * - I_cmx up at CMC = 0.3, 0.475, 0.65 V
     - 1.42, 1.41, 1.32 uA
     - 0.6 uA or more at ss, 2 uA or less at ff
     - cmx (icmx_up_ua)
   * - I_cmx down at CMC = 0.3, 0.475, 0.65 V
     - 1.07, 1.52, 1.81 uA
     - 0.6 uA or more at ss, 2 uA or less at ff
     - cmx (icmx_dn_ua)
   * - output share in hold
     - 0.031
     -
     - hold (share_out)
   * - extractor share in hold
     - 0.012
     -
     - hold (share_cmx)
   * - trip point VT, both chains
     - 504.1 mV
     -
     - det (vt_p_mv)
   * - first-stage crowbar, both chains
     - 2.27 uA
     - 2.4 uA
     - det (icrowbar_ua)

The crowbar figure above came from device probes, which an extracted
netlist renumbers. The det bench now reads the detector's own supply
current at the trip point, which also holds the second stage's
crowbar, and gives 2.84 uA at the typical corner on both views
(``signoff sim signoff/kombuf_det.toml det --corner tt_1p20V_27C`` on
the layout of commit fed80fb).

The shares in hold are DC figures: the output share is \|t10 - t01\|
over the window and the extractor share \|t00 - t11\|. The shares of a
300 mVpk sine are not measured yet, so the budget of 0.7 at the locked
corners is judged through the thd row alone.

3. Decision time and overshoot
------------------------------

The push that is still on after a decision, S*t_dec, sets the
overshoot of a large step, and band A sets the loop's gain. The table
below gives these quantities on the extracted cells at the four locked
corners, from a clean-clone ``CI=true bash .ci/run`` of commit b3d7483:
band A and the dither period from the hold bench of
signoff/kombuf.toml, t_dec from the det bench of
signoff/kombuf_det.toml (both chains, both directions, the three ramp
rates), S = I_out/50 pF from the out bench of signoff/kombuf_out.toml at
OUT = 0.6 V, and the worst overshoot of each direction from the step
bench.

.. list-table::
   :header-rows: 1
   :widths: 30 17 17 18 18

   * - Quantity
     - tt_1p20V_27C
     - ss_1p08V_0C
     - ff_1p32V_70C
     - ff_1p08V_70C
   * - band A at SP, mV pp
     - 10.16
     - 10.37
     - 9.57
     - 7.67
   * - dither period, us
     - 1.32
     - 1.91
     - 0.91
     - 1.04
   * - t_dec, ns
     - 539 to 672
     - 699 to 970
     - 374 to 439
     - 384 to 473
   * - I_out up, down at 0.6 V, uA
     - 1.03, 0.88
     - 0.72, 0.71
     - 1.30, 0.91
     - 0.77, 0.72
   * - S*t_dec up, mV
     - 11.9 to 13.8
     - 10.7 to 14.0
     - 10.4 to 11.4
     - 6.5 to 7.3
   * - S*t_dec down, mV
     - 9.5 to 11.6
     - 9.9 to 12.9
     - 6.8 to 7.9
     - 5.5 to 6.6
   * - worst overshoot rising, falling, mV
     - 2.66, 9.40
     - 8.77, 4.17
     - 10.11, 5.89
     - 0.95, 0.42

S*t_dec bounds the overshoot, and the step bench reaches it only where
an edge meets the dither at a bad phase. The step bench makes four
edges in each direction, 115.37 us apart, so they meet the dither at
four phases each. The worst edge therefore moves between designs and
between corners. On the design of commit 12f7e9b, the former bench with
seven edges in each direction found 11.77 mV rising at ss where the
present one finds 8.77 mV.

The dead zone is measured on fine sweeps of 100 nV, up and down,
150 uV about the trip. At the typical corner on the extracted detector,
with the sum, extractor and output stage extracted as well (``signoff
sim signoff/kombuf_det.toml det --corner tt_1p20V_27C`` on commit
1aa5f34, and copies of its deck with the step changed), the zone of
chain P was 0.6365 uV at 100 nV, 0.6356 uV at 50 nV and 0.6349 uV at
25 nV, and of chain N 0.6368, 0.6348 and 0.6344 uV. Halving the step
from 100 to 50 nV moves it by 0.15 % on chain P and 0.3 % on chain N.

4. Noise
--------

The noise figure is an estimate. ngspice has no periodic noise
analysis and its devices make no noise in a transient, so the noise
bench runs .noise on kombuf_sum and kombuf_det with both chains at
their first stage's trip point (FB at the voltage that the source
leaves on IN), and refers the noise at the difference of the two
first-stage outputs to the source over 0.5 to 150 Hz. The bench splits
the noise by source group and stops if the groups miss the total by
more than 1 % of its power.

The table below gives the split on the extracted kombuf_sum and
kombuf_det at the three corners (``signoff sim signoff/kombuf.toml
noise --corner tt_1p20V_27C,ss_1p08V_0C,ff_1p32V_70C`` on commit
1b62784), in uVrms at the input.

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 22

   * - Source
     - tt_1p20V_27C
     - ss_1p08V_0C
     - ff_1p32V_70C
   * - first stages, flicker
     - 68.79
     - 59.37
     - 86.18
   * - first stages, thermal
     - 1.76
     - 2.04
     - 1.80
   * - rhigh arms, thermal
     - 7.20
     - 7.88
     - 6.39
   * - rhigh arms, flicker
     - 1.00
     - 1.48
     - 0.45
   * - 100 kOhm source
     - 0.50
     - 0.48
     - 0.53
   * - total (noise_uvrms)
     - 69.20
     - 59.95
     - 86.44

The first stages' flicker noise dominates. The rhigh thermal figure is
within 0.3 % of 4kT times R1 parallel to R3 plus the source, on both
sides, referred by 1/a, and a lone rhigh unit gives exactly 4kTRB, so
the kit's rhigh does make noise in .noise. The CI run of commit 0ba211b
gave 64 uVrms at tt with FB held at 0.6 V, which set chain N 97 mV off
its trip point, and with the band cut at 141 Hz by the decade sweep.

4.1 Noise floor
^^^^^^^^^^^^^^^

The first stages' flicker noise is nearly all of the figure, and the
first-stage PMOS gives most of it. A copy of the noise bench that also
printed each first-stage device's flicker noise at the input (extracted
kombuf_sum and kombuf_det of commit 30e7a7e at tt_1p20V_27C) gave
21.25 uVrms for each of the eight PMOS fingers and 10.62 uVrms for each
of the eight NMOS fingers, so 60.1 uVrms from the PMOS (80 % of the
power) and 30.0 uVrms from the NMOS in the total of 67.6 uVrms.

The table below sets the parts of the floor against the 20 uVrms of
the stretch row.

.. list-table::
   :header-rows: 1
   :widths: 44 18 38

   * - Part
     - uVrms at tt
     - Scales as
   * - first-stage PMOS, flicker
     - 60.1
     - 1/(a sqrt(W L)) of the PMOS
   * - first-stage NMOS, flicker
     - 30.0
     - 1/(a sqrt(W L)) of the NMOS
   * - rhigh arms, thermal
     - 7.2
     - sqrt(R1 parallel R3)/a
   * - first stages, thermal
     - 1.5
     - 1/(a sqrt(gm))
   * - source and rhigh flicker
     - 0.5
     - fixed

With the thermal parts unchanged, 20 uVrms leaves 18.6 uVrms for the
flicker noise, 13.1 times less power than now. At constant W/L, which
holds the trip point and the crowbar current, the flicker power falls
as the gate area grows. Per chain the PMOS holds 28,900 uV2 um2 and the
NMOS 4,330 uV2 um2 of flicker power times area, so the least total area
for a given power puts 2.6 times as much area in the PMOS as in the
NMOS (1.7 now), and 20 uVrms needs about 161 um2 of first-stage gate
per chain against 12.8 um2 now. That is about 2.5 pF of gate on SP and
on SN against 0.2 pF now.

Three drawn attempts tested the estimate (signoff/attempts/noise-1.md to
-3.md). With the PMOS at twice and at four times its area at constant
W/L the bench read 52.68 and 43.11 uVrms, where 1/sqrt(area) of the
PMOS part gives 52.0 and 42.5. Their det benches read the longest t_dec
at tt as 852 and 1,202 ns against 691 ns (runs of commits 6ba360a and
cd85b77 and of 30e7a7e), about 21 ns for every um2 added per chain, so
the 148 um2 that 20 uVrms needs would add about 3 us at tt. The
overshoot, the push still on after the decision (S*t_dec), grows with
it, and already at four times the PMOS area it read 18.38 mV at tt
against 15 mV. The first-stage current stays at about 2 uA per chain at
constant W/L (1,733 nA against 1,750 nA in the sizing tables at twice
the PMOS area), so the power row does not move with the area, and THD
stayed at 0.15 to 0.48 % over the five locked corners at twice the
area.

A closer to one half would cut every first-stage part by a. The CMC
loop must keep CMC = (VT - a*IN)/(1 - a) at or above 0.25 V, where the
extractor's pull-down is budgeted, at the positive peak of 0.9 V with
VT = 0.494 V at fs_1p08V_70C, so a can rise to 0.375 at most (0.357
now), which is worth 5 % of noise. sizing/size.py refuses R1 = 12 and
R3 = 16 units (a = 0.43): CMC would reach 0.190 V at the peak.

5. Supply rejection
-------------------

The loops hold SP at chain P's trip point VT and SN at chain N's, so the
source sees R3 to a node that follows the supply. A 50 mVpk tone moves
VT by 0.578 of its amplitude (29 mV), which draws (dVT/R3) through the
100 kOhm source and moves IN by dVT*Rs/(Rs + R3). The output follows IN,
and adds (SN - SP)/a wherever the two chains' trip points move apart.

The split below comes from copies of the psrr deck that saved IN, SP,
SN and CMC and, in the schematic rows, fed the chosen devices from a
clean 1.2 V source while the rest kept the tone (commit 30e7a7e,
tt_1p20V_27C, the 1 kHz components over the deck's window). All
components are in phase with the supply to within 1 degree, so they
add.

.. list-table::
   :header-rows: 1
   :widths: 46 18 18 18

   * - Run
     - OUT (mVpk)
     - IN (mVpk)
     - OUT - IN (mVpk)
   * - extracted core
     - 1.144 (32.8 dB)
     - 0.781
     - 0.363
   * - schematic
     - 1.055 (33.5 dB)
     - 0.782
     - 0.273
   * - schematic, output stage on a clean supply
     - 1.020
     - 0.782
     - 0.239
   * - schematic, extractor on a clean supply
     - 1.058
     - 0.776
     - 0.283
   * - schematic, detector stages 2 to 4, extractor and output on a clean supply
     - 1.039
     - 0.785
     - 0.254
   * - schematic, first stages on a clean supply
     - 0.019
     - 0.009
     - 0.010
   * - schematic, detector on a clean supply
     - 0.032
     - 0.006
     - 0.026

The first stages carry the whole path. Of the 1.144 mV on the
extraction, 0.781 mV is IN following VT through R3, as the formula gives
(29 mV times 0.1/3.7), and 0.363 mV is the two trip points moving apart
by 0.13 mV, multiplied by 1/a = 2.8. That difference is 0.097 mV on the
schematic, where the chains are identical, so about three quarters of
it arise in identical chains at their own operating points and the
drawn wiring adds the rest. The gain from a difference
of the chains' supply sensitivities to OUT is large: with the tone on
chain P's first stage alone, OUT moved by 1.61 times the tone.

The levers, with what each is worth:

* R3. The IN part goes as Rs/(Rs + R3). 35 dB asks for 0.889 mVpk in
  all, so with the present difference part R3 must reach about
  5.4 MOhm. R1 must grow with it to hold a, because the difference part
  goes as 1/a. Both raise the summing node's resistance and its rhigh
  body capacitance together, so its pole grows as the square of the
  unit length.
* The trip point's supply sensitivity. Over 210 first-stage sizings at
  tt (a sweep of self-biased inverters, one per size, at 1.2 and
  1.21 V) dVT/dVDD is 0.550 to 0.565 for the twelve whose VT lies at
  0.476 to 0.484 of VDD, and falls only with VT itself (0.519 to 0.542
  at 0.46 to 0.47 of VDD). A lower
  trip point lowers CMC at the positive peak, which the loop's shares at
  fs_1p08V_70C do not allow, so this lever is worth well under 1 dB.
* The difference part. It falls with a larger a, which CMC at the
  positive peak limits to 0.375 (section 4.1), and with supply and
  ground wiring that is the same for both chains.

Three drawn attempts lengthened the arms at a = 0.357
(signoff/attempts/psrr-1.md to -3.md). With 0.32 MOhm units the row
read 35.82 and 36.08 dB on the extraction, and with 0.28 MOhm units
34.997 dB, where the formulas above give 35.3, 35.3 and 34.7 dB with the
difference part of the landed design, so the difference part itself fell
with the longer arms. Every one of them missed the
overshoot row (15.90 to 19.31 mV against 15 mV) for the reason of
doc/failures.rst, item 24.
