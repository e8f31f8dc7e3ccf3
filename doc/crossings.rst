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
