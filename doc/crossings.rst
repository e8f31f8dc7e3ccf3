.. ---------------------------------------------------------------
.. crossings.rst  Row and block figures at the range crossings
.. ---------------------------------------------------------------

kombuf crossings
================

1. Crossings
------------

The rows of kombuf are locked at four corners: tt_1p20V_27C,
ss_1p08V_0C with wcs passives, and ff_1p32V_70C and ff_1p08V_70C with
bcs passives. The specification's ranges, 1.08 to 1.32 V and 0 to 70 C,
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
on commit 6aca185, with no uncommitted change under spice/ or benches/,
which ran::

   signoff sim crossings/kombuf_crossings.toml hold step thd sum det cmx out
     --corner ss_1p08V_70C,ff_1p32V_0C,sf_1p20V_27C,fs_1p20V_27C,ss_1p08V_0C_bcs,ff_1p32V_70C_wcs
     -j 3 --out build/crossings/run

on three cores, beside a CI run, in 3187 s of wall time. The hold bench
starts twice, from OUT and CMC at 0 V and at the supply. Every hold,
step, thd, sum, cmx and out run completed. The det bench of that commit
swept the dead zone 60 uV about the trip, which missed chain N's edge at
ff_1p32V_0C and ff_1p32V_70C_wcs, so those two runs failed. The det
bench of commit b3d7483 sweeps 150 uV in 100 nV steps and completed at
both, and at ss_1p08V_70C (``signoff sim crossings/kombuf_crossings.toml
det --corner ff_1p32V_0C,ff_1p32V_70C_wcs,ss_1p08V_70C``). The det
figures below come from that second run at those three crossings, and
from the first at the other three. No netlist changed between the two
commits.

3. Rows of the specification
----------------------------

The table below holds the row figures at each crossing, every one on the
extracted core. Rise and overshoot are the worst of the four edges of
each direction of the step bench. Power is recorded, because the power
row binds at the typical corner alone. Every row is met at every
crossing.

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
     - 0.67
     - 0.33
     - 0.328
     - 0.557
     - 0.674
     - 0.32
   * - startup from 0 V, mV (hold)
     - 10 or less
     - 0.375
     - 0.23
     - 0.225
     - 0.319
     - 0.377
     - 0.224
   * - startup from VDD, mV (hold)
     - 10 or less
     - 0.375
     - 0.229
     - 0.225
     - 0.318
     - 0.376
     - 0.224
   * - THD at 300 mVpk, % (thd)
     - 1 or less
     - 0.406
     - 0.305
     - 0.279
     - 0.286
     - 0.478
     - 0.293
   * - rise, worst edge, us (step)
     - 35 or less
     - 8.55
     - 3.41
     - 5.08
     - 4.83
     - 6.89
     - 4.99
   * - overshoot rising, mV (step)
     - 15 or less
     - 0.935
     - 7.82
     - 1
     - 5.7
     - 2.67
     - 4.17
   * - overshoot falling, mV (step)
     - 15 or less
     - 5.73
     - 7.29
     - 2.54
     - 10.3
     - 0.267
     - 3.63
   * - supply power, uW (hold)
     - recorded
     - 2.02
     - 12
     - 4.91
     - 5.3
     - 1.9
     - 12.8

4. Sizing budgets
-----------------

The table below holds the figures of the sizing budgets on the
extracted leaves. S is taken from I_out up at OUT = 0.6 V over 50 pF,
t_dec from the slowest of the twelve decision times of the det bench
(both chains, both directions, three ramps), and a is 0.357. A budget
bound at ss or ff is judged at those crossings only.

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
   * - band A at SP, mV pp (hold)
     - 20 or less at ss
     - 8.66
     - 11.5
     - 10.6
     - 9.63
     - 11.3
     - 9.19
   * - A over 2*a*S*t_dec
     - 2 or more
     - 1.18
     - 1.02
     - 1.00
     - 1.04
     - 1.58
     - 0.75
   * - t_dec, ns, slowest (det)
     - 650 or less at ss
     - 852
     - 510
     - 681
     - 665
     - 699
     - 665
   * - skew, ns, larger (det)
     - -5 to 5
     - 4.27
     - 3.73
     - 3.74
     - 4.68
     - 3.78
     - 4.63
   * - I_out up at 0.3, 0.9 V, uA (out)
     - 0.3 or more at ss
     - 0.64, 0.32
     - 1.62, 1.14
     - 1.15, 0.71
     - 1.01, 0.66
     - 0.75, 0.39
     - 1.37, 0.95
   * - I_out down at 0.3, 0.9 V, uA (out)
     - 0.3 or more at ss
     - 0.36, 0.57
     - 0.72, 1.51
     - 0.52, 0.92
     - 0.57, 1.07
     - 0.48, 0.73
     - 0.52, 1.13
   * - I_out flatness up, down, % (out)
     - 55 or less
     - 49.6, 37.5
     - 29.7, 52.4
     - 38.2, 43.8
     - 34.4, 47.2
     - 47.5, 33.7
     - 31.0, 54.0
   * - I_out balance at 0.6 V, % (out)
     - 20 or less
     - 10.0
     - 19.4
     - 23.5
     - 4.0
     - 1.5
     - 29.6
   * - I_cmx least at 0.3 to 0.65 V, uA (cmx)
     - 0.6 or more
     - 0.70
     - 1.43
     - 1.02
     - 1.12
     - 0.89
     - 1.05
   * - I_cmx most at 0.3 to 0.65 V, uA (cmx)
     - 2 or less at ff
     - 1.07
     - 2.60
     - 1.68
     - 1.93
     - 1.38
     - 1.92
   * - pull-down at CMC = 0.2 V, uA (cmx)
     - 0.6 or more
     - 0.50
     - 0.99
     - 0.72
     - 0.79
     - 0.68
     - 0.72
   * - dead zone P, N, uV (det)
     - 
     - 0.254, 0.254
     - 1.83, 1.83
     - 0.567, 0.568
     - 0.717, 0.717
     - 0.128, 0.0766
     - 3.41, 34.6
   * - a_match, % (sum)
     - -0.25 to 0.25
     - -7.8e-07
     - -1.0e-07
     - -2.2e-10
     - 3.5e-07
     - -4.3e-07
     - 6.3e-07

5. Misses
---------

Every row of the specification is met at every crossing. The sizing
budgets below are missed, and signoff/pending lists them
(budget_crossings, budget_band, budget_tdec, det_dead_zone_ff).

1. The pull-down at CMC = 0.2 V is 0.50 uA at ss_1p08V_70C against
   0.6 uA. Hot slow NMOS with wcs resistors gives the AND stack the
   least current. The THD row there reads 0.41 %, because the network
   draws less from CMC through the wcs resistors.
2. The extractor carries 2.60 uA at ff_1p32V_0C against 2 uA, since
   cold fast MOS at the high supply is the strongest case and the
   stacks are held at 2 uA at the two locked ff corners. Band A there is
   11.5 mV and the ripple 0.33 mV.
3. The output balance at 0.6 V is 23.5 % at sf_1p20V_27C and 29.6 % at
   ff_1p32V_70C_wcs against 20 %. Slow NMOS and a pull held under the
   push at ss (doc/failures.rst, item 13) weaken the pull there. The
   overshoot rows at those crossings read 2.5 and 4.2 mV.
4. t_dec reaches 852 ns at ss_1p08V_70C and 699 ns at ss_1p08V_0C_bcs
   against 650 ns, as at the locked slow corner (budget_tdec).
5. Band A is 0.75 to 1.58 times 2*a*S*t_dec against twice. The ripple
   of 0.32 to 0.67 mV shows the dither regime at every crossing, where a
   limit cycle would give 2*S*t_dec, 20 to 35 mV.
6. The det bench's dead zone of chain N at ff_1p32V_70C_wcs reads
   34.6 uV against 3.41 uV on chain P, after two sweeps that left their
   grid were run again. The fine DC sweeps at the fast corners can follow
   another solution (doc/failures.rst, item 15).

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
--no-thd``, the model bench without its transistor thd run, with the
four block decks run one after the other.

Beside THD the model gives model_peak_shares. It is the share of time
over source phase 0.2 to 0.3 of the period (0.2 to 0.3 ms of the thd
deck's source, sin(0.6 0.3 1k) from t = 0) in which the extractor pulls
CMC down (DP = DN = 1) or the output stage pushes OUT (DP = 1, DN = 0).
At 1 these two states fill the tenth of the period about the positive
peak, and the loop can no longer follow the source there.

6.1 Model map
~~~~~~~~~~~~~

The figures below come from the first step of ``make pvt-map`` on commit
af427d3, with no uncommitted change under spice/, benches/, layout/,
model/ or crossings/, which ran::

   signoff sim crossings/kombuf_pvt_map.toml map
     --corner $(python3 model/pvt_map.py corners crossings/kombuf_pvt_map.toml)
     -j 3 --out build/pvt_map/map

on three cores beside other jobs, in 779 s of wall time and 35.2
CPU-minutes (34.9 user, 0.2 system), about 59 CPU-seconds a vertex. The
step writes the map to build/pvt_map/map.csv and doc/pvt_map.png, each
naming its commit. The table below gives model THD in % at each vertex,
with the peak shares in parentheses.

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
     - 0.264 (0.80)
     - 0.597 (0.91)
     - 0.380 (0.62)
     - 0.464 (0.68)
   * - ss
     - bcs
     - 0.504 (0.86)
     - 1.94 (1.00)
     - 0.544 (0.64)
     - 0.638 (0.71)
   * - ss
     - wcs
     - 0.288 (0.74)
     - 0.470 (0.86)
     - 0.395 (0.60)
     - 0.475 (0.65)
   * - ff
     - bcs
     - 0.296 (0.86)
     - 0.736 (0.99)
     - 0.369 (0.66)
     - 0.455 (0.72)
   * - ff
     - wcs
     - 0.190 (0.77)
     - no figure
     - 0.262 (0.63)
     - 0.320 (0.67)
   * - sf
     - bcs
     - 0.336 (0.81)
     - 0.857 (0.94)
     - 0.466 (0.64)
     - 0.548 (0.69)
   * - sf
     - wcs
     - 0.278 (0.73)
     - 0.331 (0.81)
     - 0.337 (0.61)
     - 0.415 (0.65)
   * - fs
     - bcs
     - 0.663 (0.92)
     - 5.77 (1.00)
     - 0.424 (0.67)
     - 0.532 (0.74)
   * - fs
     - wcs
     - 0.223 (0.81)
     - 0.497 (0.92)
     - 0.306 (0.63)
     - 0.370 (0.68)

.. figure:: pvt_map.png
   :width: 60 %

   Model THD at 300 mVpk, 1 kHz at every vertex (``make pvt-map``,
   commit af427d3).

Model THD exceeds 1 % at two vertices, fs_1p08V_70C_bcs (5.77 %) and
ss_1p08V_70C_bcs (1.94 %). Both are at the low supply and hot with bcs
passives, and both have peak shares of 1.00. Every vertex at 1.08 V and
70 C with bcs passives has peak shares of 0.93 or more. With the other
conditions held, 70 C gives more THD than 0 C, and bcs passives more
than wcs, at every vertex of the map.

At ff_1p08V_70C_wcs the det deck failed with "the downward fine sweep of
chain N left its grid three times", so the map has no figure there and
``make pvt-map`` ends with an error. The failure repeats in a det run of
its own at that vertex. A diagnosis run with the Sparse solver in place
of KLU, outside the map, completed the det deck but gave chain N a dead
zone of -9.3 uV, which the model refuses.

6.2 Transistors at the worst vertices
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The second step of ``make pvt-map`` reads the map table and runs the thd
bench on the extracted core at the five vertices of highest model THD,
and 10 fixed-seed mismatch samples (seeds 1 to 10) at the worst of
them. ff_1p08V_70C_wcs, which has no model figure, is not a candidate.
Commit 52ece5c, which differs from af427d3 in model/pvt_map.py,
mk/pvt_map.mk and their tests only, ran::

   signoff sim crossings/kombuf_pvt_map.toml thd
     --corner fs_1p08V_70C_bcs,ss_1p08V_70C_bcs,sf_1p08V_70C_bcs,ff_1p08V_70C_bcs,fs_1p08V_0C_bcs
     -j 3 --out build/pvt_map/thd
   signoff sim crossings/kombuf_pvt_map.toml thd --corner fs_1p08V_70C_bcs
     --samples 10 -j 3 --out build/pvt_map/samples

in 1973 s of wall time and 74.9 CPU-minutes, and wrote
build/pvt_map/worst.csv and build/pvt_map/samples.csv. The table below
sets the transistors' THD against the model at the five vertices. The
model error is 20 log10 of the model's THD over the transistors'.

.. list-table::
   :header-rows: 1
   :widths: 30 17 17 17 19

   * - Vertex
     - Model THD, %
     - Transistor THD, %
     - Model error, dB
     - Model peak shares
   * - fs_1p08V_70C_bcs
     - 5.77
     - 5.93
     - -0.23
     - 1.00
   * - ss_1p08V_70C_bcs
     - 1.94
     - 2.17
     - -0.97
     - 1.00
   * - sf_1p08V_70C_bcs
     - 0.857
     - 0.656
     - +2.33
     - 0.94
   * - ff_1p08V_70C_bcs
     - 0.736
     - 0.597
     - +1.81
     - 0.99
   * - fs_1p08V_0C_bcs
     - 0.663
     - 0.540
     - +1.78
     - 0.92

fs_1p08V_70C_bcs is the locked corner fs_1p08V_70C. The thd row's 1 %
is missed there (5.93 %) and at ss_1p08V_70C_bcs (2.17 %), which is
neither a locked corner nor one of the crossings of section 1. The
model's error at the five vertices lies from -0.97 to +2.33 dB, within
the 3 dB of the model_thd row. It reads low at the two vertices whose
peak shares are 1 and high at the other three. The thd bench of commit
52ece5c prints no peak shares, so none is given for the transistors.

6.3 Mismatch at the worst vertex
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The table below gives THD on the extracted core at fs_1p08V_70C_bcs for
each mismatch sample, from the second run above.

.. list-table::
   :header-rows: 1
   :widths: 20 20

   * - Sample
     - THD, %
   * - 1
     - 6.45
   * - 2
     - 6.52
   * - 3
     - 5.80
   * - 4
     - 6.59
   * - 5
     - 6.24
   * - 6
     - 5.16
   * - 7
     - 6.37
   * - 8
     - 7.06
   * - 9
     - 6.21
   * - 10
     - 6.12

The mean is 6.25 % with a sigma of 0.51 %, from 5.16 to 7.06 %, against
5.93 % without mismatch. Every sample misses the 1 % row.

6.4 Extractor bench at the vertices
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With IN and FB at ground SP = (1-a)*CMC, which reaches the trip point
below CMC = 0.65 V at fs, 1.08 V and 70 C. The cmx deck therefore ties
DP, DN, DPB and DNB to the state's rails through 1 Ohm in its sweeps over
0.3 to 0.65 V and at 0.2 V. Its wide sweeps for the model and its ac run
leave the gates free, as before. The deck held its states at all 36
vertices, at 35 within the map run above and at ff_1p08V_70C_wcs in a
cmx run of its own (``signoff sim`` of a configuration that adds bench
cmx to crossings/kombuf_pvt_map.toml, commit 52ece5c). The pull-down at
CMC = 0.2 V (icmx_low_ua) is below its 0.6 uA sizing budget at four
vertices, all at 1.08 V and 70 C: 0.504 uA at ss, 0.534 uA at sf,
0.564 uA at tt and 0.593 uA at fs, the same within 1 nA for bcs and wcs
passives.
