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
