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

.. figure:: pvt_map.png
   :width: 60 %

   Model THD at 300 mVpk, 1 kHz at every vertex (``make pvt-map``,
   commit 1bff867).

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
