.. ---------------------------------------------------------------
.. crossings.rst  Row and block figures at the range crossings
.. ---------------------------------------------------------------

kombuf crossings
================

Sections 1 to 6 record ``make crossings`` and ``make pvt-map`` on the
core before the lead capacitors C3 and C4 (commits 5de7ad1 and
1bff867), so their figures are of that earlier network. Section 7
holds the phase-swept overshoot and section 8 the crossings and the
vertices on the core with the lead capacitors.

1. Crossings
------------

The rows of kombuf are locked at five corners: tt_1p20V_27C,
ss_1p08V_0C with wcs passives, and ff_1p32V_70C, ff_1p08V_70C and
fs_1p08V_70C with bcs passives. The specification's ranges, 1.08 to 1.32 V and 0 to 70 C,
also allow corners in which supply, temperature, MOS and passives move
apart. Before the corners are closed, the four block benches (sum, det,
cmx, out) and the row benches hold, step and thd are run once on the
extracted core at each crossing that is not a locked corner, outside
CI. The crossings are listed in the table below.

.. list-table::
   :header-rows: 1
   :widths: 30 10 10 10 20 20

   * - Corner
     - MOS
     - VDD
     - Temp
     - res, cap, hbt
     - Moves apart
   * - ss_1p08V_70C
     - ss
     - 1.08 V
     - 70 C
     - wcs
     - temperature
   * - ff_1p32V_0C
     - ff
     - 1.32 V
     - 0 C
     - bcs
     - temperature
   * - sf_1p20V_27C
     - sf
     - 1.20 V
     - 27 C
     - typ
     - NMOS against PMOS
   * - fs_1p20V_27C
     - fs
     - 1.20 V
     - 27 C
     - typ
     - NMOS against PMOS
   * - ss_1p08V_0C_bcs
     - ss
     - 1.08 V
     - 0 C
     - bcs
     - passives against MOS
   * - ff_1p32V_70C_wcs
     - ff
     - 1.32 V
     - 70 C
     - wcs
     - passives against MOS

2. Run
------

The configuration ``crossings/kombuf_crossings.toml`` holds the six
crossings, the core and the four leaves with their layouts, so that the
row benches simulate the core's own flat extraction and each block bench
its leaf's extraction, and the rows of the benches run there with the
specification's limits (tests/test_crossings.py holds them equal to the
locked rows). The figures below come from one run of ``make crossings``
on commit 5de7ad1, with no uncommitted change under spice/ or benches/,
which ran::

   signoff sim crossings/kombuf_crossings.toml hold step thd sum det cmx out
     --corner ss_1p08V_70C,ff_1p32V_0C,sf_1p20V_27C,fs_1p20V_27C,ss_1p08V_0C_bcs,ff_1p32V_70C_wcs
     -j 3 --out build/crossings/run

on three cores, beside other jobs, in 2476 s of wall time. The hold
bench starts twice, from OUT and CMC at 0 V and from both clamped at the
supply until the ramp ends. The step bench places each of its eight
edges at its own eighth of the dither period, four phases a direction,
and on that core the overshoot peaked within a few tens of nanoseconds
of one phase, which those four missed (doc/failures.rst, item 26). Every hold, step, thd,
sum, cmx and out run completed. The det run failed at ff_1p32V_70C_wcs,
where the upward fine sweep of chain P left its grid three times
(signoff/pending, pvt_map_det), so that crossing has no det figures.

3. Rows of the specification
----------------------------

The table below holds the row figures at each crossing, every one on the
extracted core. Rise and overshoot are the worst of the four edges of
each direction of the step bench. Power is recorded, because the power
row binds at the typical corner alone, and peak_shares is the project's
row of the thd bench. Every row of the specification is met at every
crossing at those four phases a direction. At the worst phase of the
dither the overshoot row failed on that core at ff_1p32V_0C and at
three crossings that this run does not hold, tt_1p32V_0C, ss_1p32V_0C
and ss_1p32V_70C (doc/failures.rst, item 26).

.. list-table::
   :header-rows: 1
   :widths: 30 14 9 9 9 9 9 9

   * - Figure
     - Limit
     - ss_1p08V_70C
     - ff_1p32V_0C
     - sf_1p20V_27C
     - fs_1p20V_27C
     - ss_1p08V_0C_bcs
     - ff_1p32V_70C_wcs
   * - ripple, mV pp (hold)
     - 10 or less
     - 0.393
     - 0.336
     - 0.226
     - 0.295
     - 0.44
     - 0.369
   * - startup from 0 V, mV (hold)
     - 10 or less
     - 0.229
     - 0.251
     - 0.164
     - 0.185
     - 0.25
     - 0.265
   * - startup from VDD, mV (hold)
     - 10 or less
     - 0.229
     - 0.251
     - 0.163
     - 0.185
     - 0.25
     - 0.265
   * - THD at 300 mVpk, % (thd)
     - 1 or less
     - 0.209
     - 0.182
     - 0.157
     - 0.175
     - 0.232
     - 0.157
   * - peak_shares (thd)
     - 0.7 or less
     - 0.782
     - 0.597
     - 0.644
     - 0.664
     - 0.799
     - 0.596
   * - rise, worst edge, us (step)
     - 35 or less
     - 8.1
     - 3.71
     - 5.23
     - 4.9
     - 6.9
     - 4.87
   * - overshoot rising, mV (step)
     - 15 or less
     - 4.72
     - 13.3
     - 3.71
     - 4.63
     - 7.18
     - 9.57
   * - overshoot falling, mV (step)
     - 15 or less
     - 7.24
     - 8.24
     - 9.84
     - 4.72
     - 2.92
     - 4.51
   * - supply power, uW (hold)
     - recorded
     - 2.71
     - 16.3
     - 6.57
     - 7.24
     - 2.52
     - 17.4

4. Sizing budgets
-----------------

This document does not hold this run's table of the sizing budgets.
Section 5 lists the budgets that the run missed, and section 8.1 gives
the budgets on the core with the lead capacitors.

5. Misses
---------

On that core the overshoot row failed at the worst phase of the
dither at tt_1p32V_0C, ss_1p32V_0C, ss_1p32V_70C and ff_1p32V_0C
(doc/failures.rst, item 26), and every other row of the specification
was met at every crossing. The project's peak_shares row and the
sizing budgets below were missed, and signoff/pending lists them
(kombuf:spec:peak_shares, budget_crossings, budget_band,
kombuf_det:spec:skew, det_dead_zone_ff, pvt_map_det).

1. peak_shares is 0.78 at ss_1p08V_70C and 0.80 at ss_1p08V_0C_bcs
   against 0.7, for the reason of doc/failures.rst, item 21. THD there
   reads 0.21 and 0.23 %.
2. The pull-down at CMC = 0.25 V is 0.553 uA at ss_1p08V_70C against
   0.6 uA. Hot slow NMOS with wcs resistors gives the AND stack the
   least current, and the network draws least there through the wcs
   resistors.
3. The extractor carries 2.34 uA at ff_1p32V_0C against 2 uA, since cold
   fast MOS at the high supply is the strongest case and the trip point
   now puts CMC up to 0.87 V at the trough at 1.32 V. Band A there is
   9.1 mV and the ripple 0.34 mV.
4. The output balance at 0.6 V is 23.5 % at sf_1p20V_27C and 29.6 % at
   ff_1p32V_70C_wcs against 20 %, with the pull held under the push at
   ss (doc/failures.rst, item 13).
5. t_dec reaches 841 ns at ss_1p08V_70C and 671 ns at ss_1p08V_0C_bcs
   against 650 ns, as it then did at the locked slow corner (the
   budget is met with the lead capacitors, doc/design_review.rst,
   section 4).
6. The skew of DPB against DN is 5.05 to 7.24 ns at four crossings
   against 5 ns, as at the locked corners (kombuf_det:spec:skew).
7. Band A is 0.77 to 1.29 times 2*a*S*t_dec against twice. The ripple
   of 0.23 to 0.44 mV shows the dither regime at every crossing.
8. The det bench's dead zone of chain N at ff_1p32V_0C reads 31.3 uV
   against 2.04 uV on chain P: the fine DC sweeps at the fast corners
   can follow another solution (doc/failures.rst, item 15).

6. THD over the vertices of the ranges
--------------------------------------

The error model (doc/model.rst) predicts THD at 300 mVpk, 1 kHz at each
of the 36 vertices of the specification's ranges, from block runs at
that vertex on the extracted leaves. tt is taken at 1.08 and 1.32 V and
at 0 and 70 C with typical passives. ss, ff, sf and fs are taken at the
same four points, once with res, cap and hbt all bcs and once with all
three wcs. A vertex is named by its MOS, supply and temperature and, for
the four skewed processes, its passive extreme (ff_1p08V_70C_bcs, for
example). The configuration ``crossings/kombuf_pvt_map.toml`` holds the
vertices, the core and the four leaves with their layouts, and the thd
row with its locked limit. Its bench map runs ``model/bench.py
--no-thd``, the model bench (now the thd bench) without its transistor
thd run, with the four block decks run one after the other.

Beside THD the model gives model_peak_shares. It is the share of time
over source phase 0.2 to 0.3 of the period (0.2 to 0.3 ms of the thd
deck's source, sin(0.6 0.3 1k) from t = 0) in which the extractor pulls
CMC down (DP = DN = 1) or the output stage pushes OUT (DP = 1, DN = 0).
At 1 these two states fill the tenth of the period about the positive
peak, and the loop can no longer follow the source there.

6.1 Model map
~~~~~~~~~~~~~

The figures below come from the first step of ``make pvt-map`` on commit
1bff867, with no uncommitted change under spice/, benches/, layout/,
model/ or crossings/, which ran::

   signoff sim crossings/kombuf_pvt_map.toml map
     --corner $(python3 model/pvt_map.py corners crossings/kombuf_pvt_map.toml)
     -j 3 --out build/pvt_map/map

on three cores beside other jobs, in 523 s of wall time and 23.2
CPU-minutes (23.0 user, 0.2 system). The step writes the map to
build/pvt_map/map.csv and doc/pvt_map.png, each naming its commit. The
table below gives model THD in % at each vertex, with the peak shares
in parentheses.

.. list-table::
   :header-rows: 1
   :widths: 10 12 19 19 19 19

   * - MOS
     - Passives
     - 1.08 V, 0 C
     - 1.08 V, 70 C
     - 1.32 V, 0 C
     - 1.32 V, 70 C
   * - tt
     - typ
     - 0.202 (0.73)
     - 0.219 (0.81)
     - 0.235 (0.57)
     - 0.234 (0.61)
   * - ss
     - bcs
     - 0.263 (0.79)
     - 0.625 (0.92)
     - 0.328 (0.59)
     - 0.274 (0.64)
   * - ss
     - wcs
     - 0.229 (0.69)
     - 0.247 (0.78)
     - no figure
     - 0.271 (0.59)
   * - ff
     - bcs
     - 0.17 (0.77)
     - 0.217 (0.87)
     - 0.208 (0.59)
     - 0.162 (0.63)
   * - ff
     - wcs
     - 0.154 (0.70)
     - 0.163 (0.77)
     - no figure
     - no figure
   * - sf
     - bcs
     - 0.236 (0.75)
     - 0.263 (0.85)
     - 0.25 (0.59)
     - no figure
   * - sf
     - wcs
     - 0.218 (0.68)
     - 0.212 (0.75)
     - 0.2 (0.57)
     - 0.21 (0.59)
   * - fs
     - bcs
     - no figure
     - 0.538 (0.95)
     - 0.268 (0.60)
     - 0.245 (0.65)
   * - fs
     - wcs
     - 0.164 (0.72)
     - 0.182 (0.80)
     - no figure
     - no figure

The map's picture, doc/pvt_map.png, is now that of section 8.2.

Model THD is 0.625 % or less at every vertex with a figure. The highest
figures lie at 1.08 V and 70 C with bcs passives, ss_1p08V_70C_bcs
(0.625 %) and fs_1p08V_70C_bcs (0.538 %), where the peak shares reach
0.92 and 0.95. The trip point of commit 527dc4a (doc/failures.rst,
item 20) took those two vertices from 1.94 % and 5.77 % in the map of
commit af427d3.

Seven vertices have no model figure, because the det deck failed there
and the model needs its figures. At ss_1p32V_0C_wcs, sf_1p32V_70C_bcs and
fs_1p08V_0C_bcs it gave chain P a negative dead zone (-5.3, -28.5 and
-0.89 uV), which the model refuses. At ff_1p32V_0C_wcs and
fs_1p32V_0C_wcs chain P's fine sweep missed the 90 % point ("measure
in_up find(AT): out of interval"), and at ff_1p32V_70C_wcs and
fs_1p32V_70C_wcs it left its grid three times. The fine DC sweeps can
follow another solution at the high supply (doc/failures.rst, item 15),
and signoff/pending lists the seven (pvt_map_det). Section 6.3 gives the
transistors' THD at each of them, so every vertex has a figure.

6.2 Transistors at the worst vertices
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The second step of ``make pvt-map`` reads the map table and runs the thd
bench on the extracted core at the five vertices of highest model THD,
and 10 fixed-seed mismatch samples (seeds 1 to 10) at the worst of
them. The same commit ran::

   signoff sim crossings/kombuf_pvt_map.toml thd
     --corner ss_1p08V_70C_bcs,fs_1p08V_70C_bcs,ss_1p32V_0C_bcs,ss_1p32V_70C_bcs,ss_1p32V_70C_wcs
     -j 3 --out build/pvt_map/thd
   signoff sim crossings/kombuf_pvt_map.toml thd --corner ss_1p08V_70C_bcs
     --samples 10 -j 3 --out build/pvt_map/samples

in 2044 s of wall time and 83.5 CPU-minutes beside other jobs, and wrote
build/pvt_map/worst.csv and build/pvt_map/samples.csv. The table below
sets the transistors' THD and peak shares against the model's at the
five vertices. The model error is 20 log10 of the model's THD over the
transistors'.

.. list-table::
   :header-rows: 1
   :widths: 26 14 14 14 16 16

   * - Vertex
     - Model THD, %
     - Transistor THD, %
     - Model error, dB
     - Model peak shares
     - Transistor peak shares
   * - ss_1p08V_70C_bcs
     - 0.625
     - 0.448
     - +2.89
     - 0.924
     - 0.930
   * - fs_1p08V_70C_bcs
     - 0.538
     - 0.428
     - +1.99
     - 0.948
     - 0.950
   * - ss_1p32V_0C_bcs
     - 0.328
     - 0.225
     - +3.26
     - 0.591
     - 0.593
   * - ss_1p32V_70C_bcs
     - 0.274
     - 0.172
     - +4.07
     - 0.638
     - 0.640
   * - ss_1p32V_70C_wcs
     - 0.271
     - 0.214
     - +2.06
     - 0.592
     - 0.595

Every transistor figure is met, 0.448 % at most. fs_1p08V_70C_bcs is the
locked corner fs_1p08V_70C. The model reads high at all five, by 2.0 to
4.1 dB. Its error exceeds the 3 dB of the model_thd row at
ss_1p32V_0C_bcs and ss_1p32V_70C_bcs, two vertices that are not locked
corners, where the transistors read 0.23 and 0.17 %. The model's peak
shares lie within 0.006 of the transistors' at all five.

6.3 Transistors at the vertices without a model figure
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The thd bench was run on the extracted core of the same commit at the
seven vertices of section 6.1 that have no model figure::

   signoff sim crossings/kombuf_pvt_map.toml thd
     --corner ss_1p32V_0C_wcs,ff_1p32V_0C_wcs,ff_1p32V_70C_wcs,sf_1p32V_70C_bcs,fs_1p08V_0C_bcs,fs_1p32V_0C_wcs,fs_1p32V_70C_wcs
     -j 3 --out build/pvt_map/unmapped

The table below gives the figures. Every one is met.

.. list-table::
   :header-rows: 1
   :widths: 30 20 20

   * - Vertex
     - THD, %
     - peak_shares
   * - ss_1p32V_0C_wcs
     - 0.220
     - 0.559
   * - ff_1p32V_0C_wcs
     - 0.175
     - 0.570
   * - ff_1p32V_70C_wcs
     - 0.157
     - 0.596
   * - sf_1p32V_70C_bcs
     - 0.132
     - 0.628
   * - fs_1p08V_0C_bcs
     - 0.193
     - 0.821
   * - fs_1p32V_0C_wcs
     - 0.203
     - 0.569
   * - fs_1p32V_70C_wcs
     - 0.194
     - 0.604

6.4 Mismatch at the worst vertex
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The table below gives THD on the extracted core at ss_1p08V_70C_bcs for
each mismatch sample, from the second run of section 6.2.

.. list-table::
   :header-rows: 1
   :widths: 20 20

   * - Sample
     - THD, %
   * - 1
     - 0.429
   * - 2
     - 0.480
   * - 3
     - 0.414
   * - 4
     - 0.431
   * - 5
     - 0.417
   * - 6
     - 0.469
   * - 7
     - 0.462
   * - 8
     - 0.412
   * - 9
     - 0.423
   * - 10
     - 0.498

The mean is 0.443 % with a sigma of 0.031 %, from 0.412 to 0.498 %,
against 0.448 % without mismatch. Every sample meets the 1 % row.

6.5 Extractor bench at the vertices
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With IN and FB at ground SP = (1-a)*CMC, which reached the trip point
below CMC = 0.65 V at fs, 1.08 V and 70 C with the trip point of commit
eaf5eea. The cmx deck therefore ties DP, DN, DPB and DNB to the state's
rails through 1 Ohm in its sweeps over 0.3 to 0.65 V and at the lowest
CMC of the loop. Its wide sweeps for the model and its ac run leave the
gates free, as before. The lowest CMC of the loop is now about 0.27 V
(section 3 of doc/design_review.rst), so the icmx_low row reads the
pull-down at 0.25 V.

7. Step overshoot over the dither phase
---------------------------------------

The overshoot of a 100 mV step depends on where the edge meets the
common-mode dither, and it peaks within a window of a few tens of
nanoseconds of the dither period. The step bench's edges, one at each
eighth of the period, rarely fall in that window. The step_phase bench
(benches/step_phase.py) therefore starts each run at the operating point
with the source at its first level, behind 100 kOhm with 50 pF on OUT,
and makes one edge with the step bench's 1 us ramp. A reference run
of 24 us without an edge gives the dither period, and the first edge
comes at 12 us, or later where two spans of 3.5 periods and the 4 us
of settling do not fit before it, once the period over those two spans
agrees within 1 %. The edges step
over one whole period and one step more in steps of 25 ns or less, then
in steps of a tenth of that, 2.5 ns or less, over one coarse step either
side of the largest figure. The overshoot is the peak of OUT beyond its
mean over 20 to 30 us after the edge. The worst edge of each direction
runs again to 110 us, and its level over 100 to 110 us must lie within
0.1 mV of that over 20 to 30 us. The figure of that long run is the
one printed. An edge whose run ngspice stops with "Timestep too small"
runs once more 1 ns later with the same step, and the table gives how
many edges moved so (doc/failures.rst, item 29).

``make step-phase`` runs the bench, with the out and det block benches,
at the twelve crossings of 1.08 or 1.32 V and 0 or 70 C with tt, ss and
ff MOS, ss with wcs passives and ff with bcs, on the extracted core.
The configuration ``crossings/kombuf_step_phase.toml`` holds them and
the row overshoot_phase, 15 mV or less, in both directions.

.. step phase: generated by doc/step_phase_table.py from the runs it names, do not edit

The table below gives the worst overshoot of each direction over the dither
phase, with the phase of its edge after a rise of DP in periods, beside the
push and pull at OUT = 0.6 V from the out bench and chain N's t_dec from the
det bench at the ramp a*S that SN sees while OUT slews (a = R1/(R1 + R3),
0.357), from ``make step-phase`` in build/step_phase_nine at commit e18c5f3 (tt_1p08V_0C, tt_1p08V_70C, tt_1p32V_70C, ss_1p08V_0C, ss_1p08V_70C, ff_1p08V_0C, ff_1p08V_70C, ff_1p32V_70C); ``make step-phase`` in build/step_phase_two at commit 93af42e (ss_1p32V_0C, ff_1p32V_0C); ``make step-phase`` in build/step_phase_ss70 at commit 93af42e (ss_1p32V_70C); ``make step-phase`` in build/step_phase_tt at commit 21d75fc with uncommitted changes (M doc/failures.rst) (tt_1p32V_0C).

.. list-table::
   :header-rows: 1

   * - Corner
     - Rising, mV (phase)
     - Falling, mV (phase)
     - Dither period, us
     - Push at 0.6 V, uA
     - Pull at 0.6 V, uA
     - t_dec N up, down at a*S, ns
     - S*t_dec up, down, mV
     - Runs
     - Row
   * - tt_1p08V_0C
     - 5.44 (0.752)
     - 3.30 (0.273)
     - 1.866
     - 0.819
     - 0.838
     - 178, 162
     - 2.9, 2.7
     - 190
     - met
   * - tt_1p08V_70C
     - 4.35 (0.481)
     - 2.45 (0.178)
     - 1.745
     - 0.688
     - 0.630
     - 181, 155
     - 2.5, 2.0
     - 180
     - met
   * - tt_1p32V_0C
     - 4.83 (0.772)
     - 5.38 (0.331)
     - 1.565
     - 1.426
     - 1.133
     - 133, 129
     - 3.8, 2.9
     - 167 (2 edges 1 ns later)
     - met
   * - tt_1p32V_70C
     - 3.46 (0.686)
     - 4.64 (0.180)
     - 1.466
     - 1.188
     - 0.835
     - 135, 126
     - 3.2, 2.1
     - 159
     - met
   * - ss_1p08V_0C
     - 5.05 (0.450)
     - 2.88 (0.304)
     - 2.502
     - 0.719
     - 0.708
     - 153, 143
     - 2.2, 2.0
     - 241
     - met
   * - ss_1p08V_70C
     - 4.57 (0.032)
     - 2.34 (0.072)
     - 2.344
     - 0.602
     - 0.542
     - 172, 159
     - 2.1, 1.7
     - 228
     - met
   * - ss_1p32V_0C
     - 3.88 (0.810)
     - 4.64 (0.335)
     - 2.041
     - 1.304
     - 1.012
     - 89, 95
     - 2.3, 1.9
     - 205
     - met
   * - ss_1p32V_70C
     - 2.99 (0.736)
     - 4.40 (0.142)
     - 1.933
     - 1.076
     - 0.752
     - 110, 109
     - 2.4, 1.6
     - 196
     - met
   * - ff_1p08V_0C
     - 2.93 (0.387)
     - 3.49 (0.237)
     - 1.344
     - 0.919
     - 0.967
     - 178, 164
     - 3.3, 3.2
     - 148
     - met
   * - ff_1p08V_70C
     - 4.34 (0.479)
     - 2.24 (0.285)
     - 1.222
     - 0.774
     - 0.718
     - 163, 138
     - 2.5, 2.0
     - 138
     - met
   * - ff_1p32V_0C
     - 5.21 (0.788)
     - 5.61 (0.132)
     - 1.145
     - 1.543
     - 1.245
     - 147, 138
     - 4.6, 3.4
     - 133
     - met
   * - ff_1p32V_70C
     - 3.34 (0.752)
     - 4.37 (0.977)
     - 1.034
     - 1.297
     - 0.913
     - 134, 115
     - 3.5, 2.1
     - 124
     - met

.. step phase end

The runs shared the 8-core machine with other runs. build/step_phase_nine
took 3434 s of wall time and 372 CPU-minutes, user and system, for its
eight crossings; build/step_phase_two took 1608 s and 95 CPU-minutes,
build/step_phase_ss70 1582 s and 50 CPU-minutes, and build/step_phase_tt
1330 s and 57 CPU-minutes. The three commits have the same netlists and
extraction; 93af42e and 21d75fc change only what the bench does with a
run that ngspice stops, none of the 93af42e runs named here stopped,
and the change that 21d75fc names is a document. In
build/step_phase_nine two rising edges at tt_1p32V_0C stopped with
"Timestep too small" at IN and the bench failed the corner there
(doc/failures.rst, item 29); in build/step_phase_tt they ran 1 ns
later and landed at the phases that their neighbours leave.

The row is met at all twelve crossings, by 9.39 mV at ff_1p32V_0C on
falling steps, the closest; ss_1p32V_0C, ss_1p32V_70C and ff_1p32V_0C
read the same to 0.01 mV as in the run of commit 449c918. On the
network before the lead capacitors the same bench read 20.34 and
16.52 mV at ss_1p32V_0C, 15.66 and 10.61 mV at ss_1p32V_70C and 15.43
and 12.24 mV at ff_1p32V_0C, 1.00 to 1.05 times S*t_dec at the ramp
a*S, where t_dec held the summing node's lag (make step-phase on
commits da78ac9 and 3660f0f; doc/failures.rst, item 26). With the lag
cancelled, t_dec at a*S is 89 to 181 ns over the twelve crossings, and
the worst overshoot is 0.90 to 2.68 times S*t_dec, so S*t_dec no longer
bounds it; the rest was not split by mechanism here.


8. Crossings and vertices on the core with the lead capacitors
--------------------------------------------------------------

Sections 1 to 6 ran on the core before C3 and C4. This section holds
``make crossings`` and ``make pvt-map`` on the core with them, at commit
21d75fc (netlists and extraction those of commit e18c5f3), run outside
CI on the 8-core machine beside other runs.

8.1 Rows and budgets at the six crossings
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``make crossings`` ran the benches of section 2 at the six crossings in
5057 s of wall time. Its hold runs gave no figure, because the
crossings configuration still read the band over 1.4 to 1.5 ms of a
hold run that has lasted 1.0 ms since commit 68cfb18; commit 291089d
reads it over 0.9 to 1.0 ms, as the locked hold bench does, and
tests/test_crossings.py now holds the two alike. Its step run at
ff_1p32V_0C reached signoff's 30-minute time-out while the machine
carried about three times its cores in runs. The det run at
ff_1p32V_70C_wcs failed in a DC sweep (signoff/pending, pvt_map_det),
so its decision times and skew are not given.

The hold bench then ran again at the six crossings on commit 291089d,
and the step bench at ff_1p32V_0C, each as a run of its own beside
other runs::

   signoff sim crossings/kombuf_crossings.toml hold
     --corner ss_1p08V_70C,ff_1p32V_0C,sf_1p20V_27C,fs_1p20V_27C,ss_1p08V_0C_bcs,ff_1p32V_70C_wcs
     -j 2 --out build/crossings_rerun/hold
   signoff sim crossings/kombuf_crossings.toml step --corner ff_1p32V_0C
     -j 1 --out build/crossings_rerun/step

and the table takes its hold figures and that step figure from them. The
step run took 1158 s of wall time. The hold run took 2743 s and 42.5
CPU-minutes, user and system.

The table below gives the figures, every one on the extracted core or
leaf. Rise and overshoot are the worst of the step bench's four edges
a direction, t_dec the slowest of the det bench's twelve decision
times, and I_cmx the largest of the cmx bench's six currents.

.. list-table::
   :header-rows: 1
   :widths: 30 12 10 10 10 10 10 10

   * - Figure
     - Limit
     - ss_1p08V_70C
     - ff_1p32V_0C
     - sf_1p20V_27C
     - fs_1p20V_27C
     - ss_1p08V_0C_bcs
     - ff_1p32V_70C_wcs
   * - ripple, mV pp (hold)
     - 10 or less
     - 0.567
     - 0.400
     - 0.224
     - 0.452
     - 0.586
     - 0.480
   * - startup, mV (hold)
     - 10 or less
     - 0.290
     - 0.227
     - 0.128
     - 0.230
     - 0.305
     - 0.264
   * - supply power, uW (hold)
     - recorded
     - 2.62
     - 15.83
     - 6.35
     - 7.03
     - 2.45
     - 16.75
   * - THD at 300 mVpk, % (thd)
     - 1 or less
     - 0.295
     - 0.183
     - 0.169
     - 0.203
     - 0.308
     - 0.145
   * - peak_shares (thd)
     - 0.7 or less
     - 0.782
     - 0.593
     - 0.639
     - 0.665
     - 0.797
     - 0.597
   * - rise, worst edge, us (step)
     - 35 or less
     - 8.45
     - 3.44
     - 5.30
     - 4.88
     - 6.57
     - 5.06
   * - overshoot rising, mV (step)
     - 15 or less
     - 4.51
     - 3.61
     - 1.99
     - 2.39
     - 1.66
     - 1.35
   * - overshoot falling, mV (step)
     - 15 or less
     - 1.43
     - 3.70
     - 2.36
     - 1.75
     - 3.04
     - 2.53
   * - pull-down at CMC = 0.25 V, uA (cmx)
     - 0.6 or more
     - 0.553
     - 1.096
     - 0.796
     - 0.864
     - 0.760
     - 0.792
   * - I_cmx, largest, uA (cmx)
     - 2 or less
     - 0.99
     - 2.34
     - 1.54
     - 1.73
     - 1.29
     - 1.83
   * - push and pull at 0.6 V apart, % (out)
     - 20 or less
     - 10.0
     - 19.4
     - 23.5
     - 4.0
     - 1.5
     - 29.6
   * - t_dec, slowest, ns (det)
     - recorded
     - 263
     - 202
     - 248
     - 225
     - 341
     - det run failed
   * - skew of DPB against DN, ns (det)
     - 5 or less
     - 5.70
     - 3.75
     - 3.56
     - 4.98
     - 5.65
     - det run failed

Every row of the specification is met at every crossing: THD is 0.308 %
at most (ss_1p08V_0C_bcs), the step bench's overshoot 4.51 mV at most
(ss_1p08V_70C, rising) and the ripple 0.586 mV pp at most
(ss_1p08V_0C_bcs). At ff_1p32V_0C the step bench's overshoot is 3.70 mV,
where the earlier core read 13.3 mV. The project's peak_shares row is
missed at ss_1p08V_70C (0.782) and ss_1p08V_0C_bcs (0.797) against 0.7,
as on the earlier core (0.78 and 0.80; signoff/pending,
kombuf:spec:peak_shares). The extractor and the output stage are
unchanged, and their budgets read as in section 5: the pull-down at CMC
= 0.25 V is 0.553 uA at ss_1p08V_70C against 0.6 uA, I_cmx reaches 2.34
uA at ff_1p32V_0C against 2 uA, and push and pull at 0.6 V lie 23.5 %
apart at sf_1p20V_27C and 29.6 % at ff_1p32V_70C_wcs against 20 %
(signoff/pending, budget_crossings). The slowest decision time is 341
ns, at ss_1p08V_0C_bcs, where the earlier core read 841 ns at
ss_1p08V_70C, and the skew reads 5.70 ns at ss_1p08V_70C and 5.65 ns at
ss_1p08V_0C_bcs against 5 ns (signoff/pending, kombuf_det:spec:skew).

8.2 THD over the vertices
~~~~~~~~~~~~~~~~~~~~~~~~~

The three steps of ``make pvt-map`` ran on commit 072ad23 beside one
another, as ``make pvt-map-model PVT_MAP_CORES=4``, ``make
pvt-map-spice PVT_MAP_CORES=3`` and ``make pvt-map-agree
PVT_MAP_CORES=2``. The first mapped model THD at the 36 vertices of
section 6 in 870 s of wall time and 55.7 CPU-minutes, user and system;
the second ran the thd bench at the five vertices of highest model THD
and 10 mismatch samples at the worst in 3244 s and 146.9 CPU-minutes;
the third ran the model_thd row at its twelve crossings in 3821 s and
140.2 CPU-minutes. The table below gives model THD in % at each vertex,
with the peak shares in parentheses; doc/pvt_map.png shows the same map.

.. list-table::
   :header-rows: 1
   :widths: 10 12 19 19 19 19

   * - MOS
     - Passives
     - 1.08 V, 0 C
     - 1.08 V, 70 C
     - 1.32 V, 0 C
     - 1.32 V, 70 C
   * - tt
     - typ
     - 0.200 (0.73)
     - 0.250 (0.82)
     - 0.229 (0.58)
     - 0.219 (0.61)
   * - ss
     - bcs
     - 0.294 (0.79)
     - 0.703 (0.92)
     - 0.313 (0.59)
     - 0.256 (0.64)
   * - ss
     - wcs
     - 0.242 (0.69)
     - 0.290 (0.78)
     - 0.253 (0.56)
     - 0.252 (0.59)
   * - ff
     - bcs
     - 0.167 (0.77)
     - 0.251 (0.87)
     - 0.200 (0.60)
     - 0.143 (0.63)
   * - ff
     - wcs
     - no figure
     - 0.183 (0.77)
     - no figure
     - no figure
   * - sf
     - bcs
     - 0.230 (0.75)
     - 0.285 (0.85)
     - 0.232 (0.59)
     - 0.247 (0.64)
   * - sf
     - wcs
     - 0.207 (0.68)
     - 0.212 (0.74)
     - 0.190 (0.57)
     - 0.185 (0.59)
   * - fs
     - bcs
     - 0.251 (0.82)
     - 0.613 (0.95)
     - 0.261 (0.60)
     - 0.235 (0.65)
   * - fs
     - wcs
     - no figure
     - 0.244 (0.80)
     - no figure
     - no figure

.. figure:: pvt_map.png
   :width: 60 %

   Model THD at 300 mVpk, 1 kHz at every vertex (``make pvt-map``,
   commit 072ad23).

Model THD is 0.703 % or less at every vertex with a figure, highest at
ss_1p08V_70C_bcs (0.703 %) and fs_1p08V_70C_bcs (0.613 %), where the
peak shares reach 0.92 and 0.95; on the core before the lead capacitors
those two read 0.625 and 0.538 % (section 6.1). At tt_1p08V_0C (chain N)
and ss_1p32V_0C_wcs (chain P) the det deck reads a dead zone below zero
on its 100 nV grid and takes it again on a 90 nV grid: -0.513 +- 0.835
and -2.491 +- 2.846 uV, mean and half difference, signs that the DC
solver sets, which the model reads as no dead zone (doc/model.rst,
section 2). Six vertices have no model figure, because the det deck
stops there with "Transient op failed, timestep too small" in a DC
sweep: ff_1p08V_0C_wcs, ff_1p32V_0C_wcs, ff_1p32V_70C_wcs,
fs_1p08V_0C_wcs, fs_1p32V_0C_wcs and fs_1p32V_70C_wcs (signoff/pending,
pvt_map_det). None of them is a crossing of the model_thd row.

The model_thd row holds the model against the transistors at the
twelve crossings of tt with typical passives, ss with wcs and ff with
bcs, on the extracted leaves and core (build/pvt_map/agree, the thd
bench's own transistor runs, commit 072ad23). It is
met at all twelve, 1.076 dB at most at ff_1p32V_70C_bcs; signoff reads
"row model_thd, met: 1.076 dB (at most 3) at ff_1p32V_70C_bcs; 12
values from 0.02304 to 1.076".

.. list-table::
   :header-rows: 1
   :widths: 28 24 24 24

   * - Crossing
     - Transistor THD, %
     - Model THD, %
     - Agreement, dB
   * - tt_1p08V_0C
     - 0.209
     - 0.200
     - 0.38
   * - tt_1p08V_70C
     - 0.256
     - 0.250
     - 0.21
   * - tt_1p32V_0C
     - 0.214
     - 0.229
     - 0.58
   * - tt_1p32V_70C
     - 0.195
     - 0.219
     - 1.00
   * - ss_1p08V_0C_wcs
     - 0.248
     - 0.242
     - 0.21
   * - ss_1p08V_70C_wcs
     - 0.295
     - 0.290
     - 0.17
   * - ss_1p32V_0C_wcs
     - 0.237
     - 0.253
     - 0.55
   * - ss_1p32V_70C_wcs
     - 0.231
     - 0.252
     - 0.76
   * - ff_1p08V_0C_bcs
     - 0.169
     - 0.167
     - 0.13
   * - ff_1p08V_70C_bcs
     - 0.252
     - 0.251
     - 0.02
   * - ff_1p32V_0C_bcs
     - 0.183
     - 0.200
     - 0.75
   * - ff_1p32V_70C_bcs
     - 0.126
     - 0.143
     - 1.08

The table below sets the transistors' THD against the model's at the
five worst vertices (build/pvt_map/worst.csv). The model error is
20 log10 of the model's THD over the transistors'.

.. list-table::
   :header-rows: 1
   :widths: 26 14 14 14 16 16

   * - Vertex
     - Model THD, %
     - Transistor THD, %
     - Model error, dB
     - Model peak shares
     - Transistor peak shares
   * - ss_1p08V_70C_bcs
     - 0.703
     - 0.645
     - +0.74
     - 0.924
     - 0.930
   * - fs_1p08V_70C_bcs
     - 0.613
     - 0.617
     - -0.06
     - 0.949
     - 0.950
   * - ss_1p32V_0C_bcs
     - 0.313
     - 0.251
     - +1.93
     - 0.592
     - 0.593
   * - ss_1p08V_0C_bcs
     - 0.294
     - 0.308
     - -0.41
     - 0.792
     - 0.797
   * - ss_1p08V_70C_wcs
     - 0.290
     - 0.295
     - -0.17
     - 0.779
     - 0.782

Every transistor figure is met, 0.645 % at most at ss_1p08V_70C_bcs, and
the model lies within -0.41 to +1.93 dB of the transistors, inside the 3
dB of the model_thd row at all five; before the lead capacitors it read
2.0 to 4.1 dB high there (section 6.2). The 10 mismatch samples at
ss_1p08V_70C_bcs read 0.618 to 0.742 %, mean 0.653 % and sigma 0.038 %,
every one under 1 % (build/pvt_map/samples.csv).

The thd bench ran on the extracted core of commit 21d75fc, whose
netlists and extraction are those of 072ad23, at the six vertices
without a model figure, and at tt_1p08V_0C and ss_1p32V_0C_wcs, which
the model_thd row now covers::

   signoff sim crossings/kombuf_pvt_map.toml thd
     --corner tt_1p08V_0C,ss_1p32V_0C_wcs,ff_1p08V_0C_wcs,ff_1p32V_0C_wcs,ff_1p32V_70C_wcs,fs_1p08V_0C_wcs,fs_1p32V_0C_wcs,fs_1p32V_70C_wcs
     -j 2 --out build/pvt_map/unmapped

At the lowest priority beside other runs, ff_1p32V_70C_wcs and
fs_1p08V_0C_wcs reached signoff's 30-minute time-out there and ran
again at normal priority (the same command with those two corners and
--out build/pvt_map/unmapped2, on commit 1d06342, whose netlists and
extraction are also those of 21d75fc). The table below gives the six.
Every one is met, 0.215 % at most, so every vertex has a THD figure.

.. list-table::
   :header-rows: 1
   :widths: 30 20 20

   * - Vertex
     - THD, %
     - peak_shares
   * - ff_1p08V_0C_wcs
     - 0.174
     - 0.692
   * - ff_1p32V_0C_wcs
     - 0.170
     - 0.566
   * - ff_1p32V_70C_wcs
     - 0.145
     - 0.597
   * - fs_1p08V_0C_wcs
     - 0.210
     - 0.717
   * - fs_1p32V_0C_wcs
     - 0.215
     - 0.568
   * - fs_1p32V_70C_wcs
     - 0.203
     - 0.604
