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

That criterion did not describe the drawn loop before the lead
capacitors. On that extracted core, band A from the hold bench was
8.47 mV at tt_1p20V_27C and 8.57 mV at ss_1p08V_0C, below 2*a*S*t_dec
(8.15 to 10.15 mV and 7.33 to 9.99 mV there, with S from the push at
OUT = 0.6 V and t_dec from the det bench), yet the ripple was 0.22 and
0.39 mV. The onset of the
limit cycle was therefore found directly. ``make band-onset`` scales
the four cap_cmim units of a copy of the extracted core by 1/32 to
32 in area and runs the hold bench's first start at tt_1p20V_27C and
ss_1p08V_0C, with each run long enough for OUT, SP and CMC to settle.
The table below gives Ccm as measured at 1 kHz, band A at SP and the
ripple at OUT, from runs at commits f1aa9a6, 9bf64b2 and 6d089ea,
whose extracted core netlists were identical. They are of the core
before the lead capacitors C3 and C4, and ``make band-onset`` has not
run on the core with them (signoff/pending, crossings_lead).

.. list-table::
   :header-rows: 1

   * - Ccm scale
     - tt: Ccm, pF
     - tt: A, mV pp
     - tt: ripple, mV pp
     - ss: Ccm, pF
     - ss: A, mV pp
     - ss: ripple, mV pp
   * - 1/32
     - 0.632
     - 75.0
     - 0.219
     - 0.694
     - 79.8
     - 0.268
   * - 1/8
     - 2.51
     - 40.8
     - 0.260
     - 2.76
     - 41.6
     - 0.324
   * - 1/4
     - 5.02
     - 25.8
     - 0.212
     - 5.52
     - 26.0
     - 0.371
   * - 1/2
     - 10.0
     - 15.2
     - 0.217
     - 11.0
     - 15.3
     - 0.369
   * - 1 (drawn)
     - 20.0
     - 8.47
     - 0.218
     - 22.0
     - 8.57
     - 0.386
   * - 2
     - 40.1
     - 4.68
     - 0.210
     - 44.1
     - 4.74
     - 0.401
   * - 4
     - 80.1
     - 2.58
     - 0.213
     - 88.1
     - 2.66
     - 0.442
   * - 8
     - 160
     - 1.43
     - 0.231
     - 176
     - 1.51
     - 0.582
   * - 11.31
     - 226
     - 1.08
     - 0.379
     - 249
     - 1.21
     - 0.967
   * - 13.45
     - 269
     - (1.80)
     - 4.85
     - 296
     - (2.27)
     - 9.15
   * - 16
     - 320
     - (2.06)
     - 9.14
     - 352
     - (2.20)
     - 12.1
   * - 32
     - 640
     - (1.39)
     - 16.4
     - 704
     - (1.39)
     - 18.4

The ripple jumps between 11.31 and 13.45 times the drawn Ccm at both
corners, to 4.8 and 9.1 mV, and reaches the plan's 2*S*t_dec (16.4 and
18.4 mV) at 32 times. Band A is in brackets where SP also carries the
output's swing. The last band still in the dither regime, 1.08 mV at
tt and 1.21 mV at ss, is the onset band, 0.11 to 0.17 times
2*a*S*t_dec. At ss the ripple creeps up from four times the drawn Ccm
before it jumps. A smaller Ccm raises A and gives no onset down to
1/32, so the floor on Ccm is the 20 mV budget for A at ss, which
26.0 mV at 5.5 pF breaks and 15.3 mV at 11.0 pF meets.

The band budget is restated from this run: A at SP must be at least
four times the onset band, 4.8 mV, at every locked corner. The drawn
20 pF gives 6.14 to 8.57 mV over the five corners (section 2), 7.1
and 7.9 times the onset band at ss and tt, with Ccm eleven times below
the onset. The onset was measured at tt and ss alone, and
signoff/pending keeps the three other corners open (budget_band).

In hold only state 10 (push up) and the two common-mode states occur:
the output needs a net push up because R4 draws OUT towards SN, which
sits at VT below 0.6 V.

2. Figures at the locked corners
--------------------------------

The detector's supply current at the trip point holds both first
stages' crowbar current and the second stages' share. The plan budgets
2.4 uA for the two first stages at the typical corner, and the det
bench reads about 1.8 times that there and more than four times at
ff_1p32V_70C, since the trip point moved up to centre the CMC span
(doc/design_review.rst, section 3). The power row at tt_1p20V_27C is
met, and signoff/pending lists the crowbar budget as missed
(budget_crowbar). The supply power of the hold bench at ff_1p32V_70C is
the largest of the locked corners.

The shares are the time fractions of the loop's states over the tenth
of the period about each extreme of a 300 mVpk sine: the extractor's
pull-down and the output's push about the positive peak, and the
extractor's pull-up and the output's pull about the trough. The output
and extractor shares in hold are DC figures, \|t10 - t01\| and
\|t00 - t11\| over the hold bench's last 100 us.

.. budgets: generated by doc/operation.py from the run it names, do not edit

The table below gives the budgets' quantities on the extracted cells at every locked
corner, from ``CI=true bash .ci/run`` at commit 449c918.

.. list-table::
   :header-rows: 1

   * - Quantity
     - Budget
     - Bench
     - tt_1p20V_27C
     - ss_1p08V_0C
     - ff_1p32V_70C
     - ff_1p08V_70C
     - fs_1p08V_70C
   * - band A at SP, mV pp
     - 4.8 or more, 20 or less at ss
     - hold
     - 9.85
     - 10.6
     - 7.61
     - 6.92
     - 7.35
   * - dither period, us
     -
     - hold
     - 1.66
     - 2.49
     - 1.04
     - 1.22
     - 1.4
   * - t_dec, both chains and directions, three rates, ns
     - 650 or less at ss
     - det
     - 89.1 to 233
     - 31.3 to 288
     - 93.4 to 161
     - 102 to 186
     - 113 to 237
   * - summing-node lag from IN, first moment, ns
     -
     - sum
     - 23.9
     - -75.3
     - 59.3
     - 47.5
     - 36.2
   * - 2*a*S*t_dec, S from the push at 0.6 V, mV
     -
     - out, det, sum
     - 1.31 to 3.42
     - 0.321 to 2.96
     - 1.72 to 2.97
     - 1.12 to 2.05
     - 1.04 to 2.18
   * - S*t_dec up, mV
     -
     - out, det
     - 1.83 to 4.8
     - 0.45 to 4.14
     - 2.42 to 4.18
     - 1.57 to 2.89
     - 1.46 to 3.06
   * - S*t_dec down, mV
     -
     - out, det
     - 1.58 to 4.13
     - 0.443 to 4.08
     - 1.71 to 2.94
     - 1.46 to 2.68
     - 1.52 to 3.2
   * - worst overshoot rising, falling, of four edges a direction at fixed eighths of the dither period, mV
     - 15 or less (row)
     - step
     - 3.82, 2.47
     - 3.54, 0.402
     - 1.77, 2.83
     - 1.47, 0.282
     - 4.5, 0.342
   * - skew of DPB against DN, rising, falling, ns
     - 5 or less
     - det
     - 4.25, 2.85
     - 6.23, 5.22
     - 4.4, 1.15
     - 4.36, 2.62
     - 5.33, 2.49
   * - trip point VT, chain P, chain N, mV
     -
     - det
     - 582, 582
     - 511.3, 511.3
     - 665.4, 665.4
     - 523.6, 523.6
     - 487.6, 487.6
   * - detector supply current at VT, uA
     - 2.4 at tt (two first stages)
     - det
     - 4.25
     - 1.56
     - 10.4
     - 5.44
     - 3.35
   * - supply power, uW
     - 10 or less at tt (row)
     - hold
     - 6.63
     - 2.41
     - 16.9
     - 7.62
     - 4.76
   * - I_out up at OUT = 0.3, 0.6, 0.9 V, uA
     - 0.3 or more
     - out
     - 1.08, 1.03, 0.686
     - 0.747, 0.719, 0.392
     - 1.37, 1.3, 0.946
     - 0.87, 0.774, 0.378
     - 0.69, 0.646, 0.336
   * - I_out down at OUT = 0.3, 0.6, 0.9 V, uA
     - 0.3 or more
     - out
     - 0.542, 0.884, 0.994
     - 0.484, 0.708, 0.731
     - 0.521, 0.913, 1.13
     - 0.442, 0.718, 0.805
     - 0.422, 0.674, 0.743
   * - I_out flatness up, down, %
     - 55 or less
     - out
     - 36.2, 45.5
     - 47.5, 33.7
     - 31, 54
     - 56.5, 45.1
     - 51.4, 43.3
   * - I_out balance at 0.6 V, %
     - 20 or less
     - out
     - 14
     - 1.5
     - 29.6
     - 7.24
     - 4.22
   * - I_cmx up at CMC = 0.3, 0.475, 0.65 V, uA
     - 0.6 or more, 2 or less at ff
     - cmx
     - 1.42, 1.41, 1.32
     - 0.947, 0.941, 0.886
     - 1.83, 1.79, 1.67
     - 1.14, 1.11, 0.953
     - 0.858, 0.847, 0.771
   * - I_cmx down at CMC = 0.3, 0.475, 0.65 V, uA
     - 0.6 or more, 2 or less at ff
     - cmx
     - 0.97, 1.37, 1.64
     - 0.874, 1.17, 1.29
     - 0.933, 1.37, 1.71
     - 0.781, 1.1, 1.31
     - 0.746, 1.04, 1.22
   * - I_cmx up at CMC = 0.68 VDD, uA
     - 0.6 or more
     - cmx
     - 1.09
     - 0.801
     - 1.26
     - 0.828
     - 0.685
   * - I_cmx down at CMC = 0.25 V, uA
     - 0.6 or more
     - cmx
     - 0.831
     - 0.76
     - 0.792
     - 0.67
     - 0.642
   * - Ccm, pF
     - 15 to 25
     - cmx
     - 20.5
     - 22.5
     - 18.5
     - 18.5
     - 18.5
   * - output share, extractor share in hold
     -
     - hold
     - 0.0049, 0.042
     - 0.027, 0.067
     - 0.027, 0.085
     - 0.043, 0.045
     - 0.071, 0.037
   * - shares about the peak, about the trough, 300 mVpk
     - 0.7 or less
     - thd
     - 0.648, 0.688
     - 0.691, 0.665
     - 0.635, 0.782
     - 0.87, 0.726
     - 0.95, 0.727
   * - CMC about the peak, about the trough, V
     -
     - thd
     - 0.416, 0.729
     - 0.306, 0.62
     - 0.546, 0.855
     - 0.329, 0.638
     - 0.272, 0.582

.. budgets end

3. Decision time and overshoot
------------------------------

The push that is still on after a decision, S*t_dec, sets the
overshoot of a large step, and band A sets the loop's gain. S is
I_out/50 pF at OUT = 0.6 V from the out bench and t_dec spans both
chains, both directions and the det bench's three ramp rates, so the
table of section 2 gives S*t_dec as a range. t_dec runs from the moment
the ramped input passes its trip level, so it holds the summing node's
lag from IN. Without the lead capacitors that lag was 474 ns at tt and
most of t_dec; with them it is 24 ns at tt and a lead of 75 ns at ss
(the thd bench's sum runs of the CI run of commit 449c918). A step reaches
the overshoot that S*t_dec bounds only where its edge meets the dither
at a bad phase. The step bench places each of its eight edges, four in
each direction, at its own eighth of the dither period, measured from
DP just before the edge, and prints each edge's phase (doc/failures.rst,
item 17), so its figures in section 2 are not the worst over the
period. ``make step-phase`` moves one edge over the whole period. On
the network before the lead capacitors its worst overshoot was 0.85 to
1.05 times S*t_dec at the ramp a*S at the twelve crossings, and it
missed the row at four at 1.32 V, by up to 20.34 mV at ss_1p32V_0C; on
the core with them it reads 2.24 to 5.61 mV at the twelve crossings,
5.61 mV on falling steps at ff_1p32V_0C at worst (doc/crossings.rst,
section 7).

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
