.. ---------------------------------------------------------------
.. crossings.rst  Row and block figures at the range crossings
.. ---------------------------------------------------------------

kombuf crossings
================

1. Crossings
------------

The rows of kombuf are locked at three corners (tt_1p20V_27C,
ss_1p08V_0C with wcs passives and ff_1p32V_70C with bcs passives). The
specification's ranges, 1.08 to 1.32 V and 0 to 70 C, also allow
corners in which supply, temperature, MOS and passives move apart.
Before the corners are closed, the four block benches (sum, det, cmx,
out) and the row benches hold, step and thd are run once at each of
the crossings below, outside CI. ss_1p08V_0C is the locked slow corner
itself and is run again for a complete table.

The crossings are listed in the table below.

.. list-table::
   :header-rows: 1
   :widths: 30 10 10 10 20 20

   * - Corner
     - MOS
     - VDD
     - Temp
     - res, cap, hbt
     - Moves apart
   * - ss_1p08V_0C
     - ss
     - 1.08 V
     - 0 C
     - wcs
     - locked slow corner
   * - ss_1p08V_70C
     - ss
     - 1.08 V
     - 70 C
     - wcs
     - temperature
   * - ff_1p08V_70C
     - ff
     - 1.08 V
     - 70 C
     - bcs
     - supply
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

The configuration ``crossings/kombuf_crossings.toml`` holds the eight
corners, the schematic netlists and the rows of the benches run there
(ripple, startup, thd, rise and overshoot) with the specification's
limits, which tests/test_crossings.py holds equal to the locked rows.
The figures below come from one run of ``make -f Makefile -f
mk/crossings.mk crossings`` on commit 2862905, with no uncommitted
change under spice/ or benches/. That run used an earlier form of the
configuration, which included the locked limits, so signoff also
judged the power row at every crossing and the target ended with an
error for the two 1.32 V ff crossings. The power row is bound at the
typical corner and 1.2 V alone, so power is only recorded here, and the
configuration now leaves that row out. The target runs::

   signoff sim crossings/kombuf_crossings.toml hold step thd sum det cmx out
     --corner ss_1p08V_0C,ss_1p08V_70C,ff_1p08V_70C,ff_1p32V_0C,sf_1p20V_27C,fs_1p20V_27C,ss_1p08V_0C_bcs,ff_1p32V_70C_wcs
     -j 3 --out build/crossings/run

with the default fixed seed, on three cores. The 56 runs took 1545 s
of wall time. All figures are schematic figures of commit 2862905,
which still carried the estimated wire loads and whole rhigh units of
0.4 MOhm; the drawn core is not run at the crossings. Every run
completed and printed all of its figures. The out bench at
ff_1p32V_70C_wcs met a singular matrix at its first operating point,
which ngspice resolved by gmin stepping, and its rail checks passed.

3. Rows of the specification
----------------------------

The table below holds the row figures at each crossing. A figure that
misses its limit is marked "miss". Rise and overshoot are the worst of
the fourteen edges of the step bench.

.. list-table::
   :header-rows: 1
   :widths: 26 12 8 8 8 8 8 8 8 8 8

   * - Figure
     - Limit
     - ss_1p08V_0C
     - ss_1p08V_70C
     - ff_1p08V_70C
     - ff_1p32V_0C
     - sf_1p20V_27C
     - fs_1p20V_27C
     - ss_1p08V_0C_bcs
     - ff_1p32V_70C_wcs
     - Result
   * - ripple, mV pp (hold)
     - 10 or less
     - 0.475
     - 0.514
     - 0.580
     - 0.276
     - 0.334
     - 0.422
     - 0.537
     - 0.259
     - pass
   * - startup, mV (hold)
     - 10 or less
     - 0.267
     - 0.304
     - 0.354
     - 0.213
     - 0.220
     - 0.265
     - 0.306
     - 0.209
     - pass
   * - THD, % (thd)
     - 1 or less
     - 0.140
     - 0.279
     - 0.651
     - 0.138
     - 0.125
     - 0.126
     - 0.363
     - 0.149
     - pass
   * - rise, us, slowest of 14 edges (step)
     - 35 or less
     - 8.29
     - 10.7
     - 8.18
     - 3.34
     - 5.10
     - 5.68
     - 8.65
     - 4.17
     - pass
   * - overshoot, mV, largest of 14 edges (step)
     - 15 or less
     - 5.72
     - 1.37
     - 1.46
     - 4.08
     - 2.18
     - 4.34
     - 1.76
     - 6.76
     - pass
   * - power, uW (hold)
     - 10 or less at tt only
     - 1.95
     - 2.19
     - 5.51
     - 11.3
     - 4.97
     - 5.21
     - 1.99
     - 11.9
     - recorded

Every row holds at every crossing. The largest THD, 0.65 % at
ff_1p08V_70C, is five times that of most crossings but keeps 35 %
margin. Ripple stays at 0.26 to 0.58 mV, far below the ripple of a limit
cycle (2*S*t_dec, 9 to 23 mV at these crossings), so the dither regime
holds at every crossing.

4. Sizing budgets
-----------------

The table below holds the figures of the sizing budgets. S is taken
from I_out up at OUT = 0.6 V over 50 pF, t_dec from the slowest of the
three ramps of the det bench, and a from the sum bench. A budget bound
at ss or ff is judged at those crossings only.

.. list-table::
   :header-rows: 1
   :widths: 26 12 8 8 8 8 8 8 8 8 8

   * - Figure
     - Limit
     - ss_1p08V_0C
     - ss_1p08V_70C
     - ff_1p08V_70C
     - ff_1p32V_0C
     - sf_1p20V_27C
     - fs_1p20V_27C
     - ss_1p08V_0C_bcs
     - ff_1p32V_70C_wcs
     - Result
   * - band A at SP, mV pp (hold)
     - 20 or less at ss
     - 6.94
     - 5.70
     - 6.12
     - 9.18
     - 7.82
     - 7.33
     - 7.21
     - 7.60
     - pass
   * - 2*a*S*t_dec, mV (out, det)
     -
     - 5.55
     - 4.06
     - 3.24
     - 7.10
     - 6.35
     - 5.52
     - 3.82
     - 8.09
     - pass
   * - A over 2*a*S*t_dec
     - 2 or more
     - 1.25 miss
     - 1.41 miss
     - 1.89 miss
     - 1.29 miss
     - 1.23 miss
     - 1.33 miss
     - 1.89 miss
     - 0.940 miss
     - miss
   * - t_dec, ns, slowest ramp (det)
     - 650 or less at ss
     - 647
     - 565
     - 353
     - 387
     - 492
     - 475
     - 445
     - 527
     - pass
   * - skew of DPB against DN, ns, larger (det)
     - 5 or less
     - 4.24
     - 4.31
     - 3.28
     - 2.18
     - 2.61
     - 3.18
     - 4.27
     - 2.50
     - pass
   * - I_out up at OUT = 0.3 V, uA (out)
     - 0.3 or more at ss
     - 0.623
     - 0.530
     - 0.725
     - 1.35
     - 0.957
     - 0.843
     - 0.623
     - 1.14
     - pass
   * - I_out up at OUT = 0.9 V, uA (out)
     - 0.3 or more at ss
     - 0.328
     - 0.267 miss
     - 0.315
     - 0.947
     - 0.591
     - 0.554
     - 0.328
     - 0.788
     - miss
   * - I_out down at OUT = 0.3 V, uA (out)
     - 0.3 or more at ss
     - 0.578
     - 0.427
     - 0.530
     - 0.861
     - 0.617
     - 0.678
     - 0.578
     - 0.626
     - pass
   * - I_out down at OUT = 0.9 V, uA (out)
     - 0.3 or more at ss
     - 0.868
     - 0.680
     - 0.962
     - 1.81
     - 1.09
     - 1.28
     - 0.868
     - 1.36
     - pass
   * - I_out flatness up, % (out)
     - 55 or less
     - 47.5
     - 49.6
     - 56.6 miss
     - 29.8
     - 38.3
     - 34.4
     - 47.5
     - 31.0
     - miss
   * - I_out flatness down, % (out)
     - 55 or less
     - 33.5
     - 37.3
     - 44.9
     - 52.3
     - 43.6
     - 47.1
     - 33.5
     - 53.8
     - pass
   * - I_cmx least, CMC 0.3 to 0.65 V, uA (cmx)
     - 0.6 or more at ss
     - 0.886
     - 0.700
     - 0.881
     - 1.43
     - 1.02
     - 1.12
     - 0.886
     - 1.05
     - pass
   * - I_cmx greatest, CMC 0.3 to 0.65 V, uA (cmx)
     - 2 or less at ff
     - 1.38
     - 1.07
     - 1.48
     - 2.59 miss
     - 1.68
     - 1.93
     - 1.38
     - 1.92
     - miss

5. Other block figures
----------------------

The remaining figures of the block benches and of hold are recorded in
the table below. The I_out balance is bound at the typical corner
only.

.. list-table::
   :header-rows: 1
   :widths: 26 12 8 8 8 8 8 8 8 8 8

   * - Figure
     - Limit
     - ss_1p08V_0C
     - ss_1p08V_70C
     - ff_1p08V_70C
     - ff_1p32V_0C
     - sf_1p20V_27C
     - fs_1p20V_27C
     - ss_1p08V_0C_bcs
     - ff_1p32V_70C_wcs
     - Result
   * - I_out balance at 0.6 V, % (out)
     - 20 or less at tt only
     - 28.7
     - 22.1
     - 24.9
     - 13.6
     - 8.69
     - 27.3
     - 28.7
     - 1.29
     - recorded
   * - R1, MOhm (sum)
     -
     - 2.66
     - 2.26
     - 1.36
     - 1.60
     - 2.00
     - 2.00
     - 1.60
     - 2.26
     - recorded
   * - R3, MOhm (sum)
     -
     - 4.79
     - 4.07
     - 2.44
     - 2.87
     - 3.60
     - 3.60
     - 2.87
     - 4.07
     - recorded
   * - a, SP arm (sum)
     -
     - 0.357
     - 0.357
     - 0.356
     - 0.356
     - 0.357
     - 0.357
     - 0.357
     - 0.355
     - recorded
   * - SP time constant, ns (sum)
     -
     - 556
     - 465
     - 298
     - 368
     - 440
     - 442
     - 333
     - 504
     - recorded
   * - trip point VT, mV, both chains (det)
     -
     - 451
     - 451
     - 454
     - 554
     - 529
     - 480
     - 451
     - 564
     - recorded
   * - first-stage crowbar, uA (det)
     -
     - 1.03
     - 1.11
     - 2.11
     - 4.24
     - 2.31
     - 2.25
     - 1.03
     - 3.79
     - recorded
   * - detector delay, ns, slowest ramp (det)
     -
     - 142
     - 146
     - 98.7
     - 68.1
     - 103
     - 92.6
     - 144
     - 75.9
     - recorded
   * - dither period, us (hold)
     -
     - 1.34
     - 1.28
     - 0.818
     - 0.754
     - 0.996
     - 0.989
     - 0.982
     - 1.01
     - recorded
   * - output share in hold (hold)
     -
     - 0.053
     - 0.073
     - 0.092
     - 0.011
     - 0.022
     - 0.041
     - 0.085
     - 0.008
     - recorded
   * - extractor share in hold (hold)
     -
     - 0.004
     - 0.065
     - 0.134
     - 0.004
     - 0.044
     - 0.008
     - 0.027
     - 0.029
     - recorded

6. Misses
---------

I_out up at OUT = 0.9 V is 0.267 uA at ss_1p08V_70C, against 0.3 uA or
more at ss. The PMOS push stack of kombuf_out has only VDD - OUT =
0.18 V across it there, so it works deep in triode and its current
follows the carrier mobility, which falls as temperature rises. The
same stack gives 0.328 uA at ss_1p08V_0C. The rows at this crossing
all hold, with the slowest rise of the run (10.7 us).

The upward I_out flatness is 56.6 % at ff_1p08V_70C, against 55 %.
This is the same PMOS stack at 1.08 V: fast devices raise the current
at OUT = 0.3 V (0.725 uA), while at 0.9 V it stays limited by the
0.18 V of headroom (0.315 uA). The bcs resistors (R3 = 2.44 MOhm) also
raise the current that the network draws, so both shares in hold are
the largest of the run (0.092 and 0.134). The variation of I_out and
the larger shares explain why THD at this crossing is the highest.

I_cmx reaches 2.59 uA at ff_1p32V_0C (pull-down at CMC = 0.65 V), and
the pull-up gives 2.07 to 2.24 uA, against 2 uA or less at ff. The
extractor stacks of kombuf_cmx see the full 1.32 V of gate drive with
cold fast devices. The budget protects band A and power at ff. Band A
is 9.2 mV at this crossing, the largest of the run but well under
20 mV, and power is 11.3 uW, of which the first stages' crowbar
(4.24 uA) takes about half.

Band A reaches 2*a*S*t_dec only 0.94 to 1.89 times, against twice or
more. This budget is already open at the locked corners. At
ff_1p32V_70C_wcs the ratio falls below 1, so the condition of the
dither regime itself is not met by this estimate. That crossing joins
the strongest push (fast MOS at 1.32 V, 1.08 uA at 0.6 V) to the
slowest summing node (wcs rhigh, a time constant of 504 ns and t_dec of
527 ns), so S*t_dec is 11.4 mV, the largest of the run. Ripple stays
at 0.26 mV, but the overshoot of 6.8 mV is the largest of the run.

Power is 11.3 uW at ff_1p32V_0C and 11.9 uW at ff_1p32V_70C_wcs. The
power row is bound at the typical corner, so these figures are not
misses, but they show that the first stages' crowbar current sets
power at 1.32 V.

The t_dec of 647 ns at ss_1p08V_0C meets its 650 ns budget by 0.5 %.

7. Band A
---------

The dither regime held at every crossing: ripple stayed at 0.26 to
0.58 mV, where a limit cycle would give 9 to 23 mV, and THD stayed
within 0.65 %. Band A is therefore left as it is, with Ccm at 20 pF. A
smaller Ccm would widen A, which raises the tracking error (A/a times
I_need/I_out), the THD and the step time at ss. The budget of twice
2*a*S*t_dec stays unmet and is listed in signoff/pending with these
figures.
