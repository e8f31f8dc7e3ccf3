.. ---------------------------------------------------------------
.. model.rst  Error model of the two loops
.. ---------------------------------------------------------------

kombuf error model
==================

The error model (model/loop.py) steps the two loops of kombuf in
discrete time, 2 ns a step, from figures that transistor runs of the
four blocks give at the same corner. The thd bench (model/bench.py,
bench ``thd`` of signoff/kombuf.toml) makes those block runs itself on
the extracted cells, runs the thd deck on the extracted core beside
them, and prints the transistors' THD for the thd row, the loop's
shares about both extremes, the model's figures, and the distance
between the two THD figures at 300 mVpk, 1 kHz as thd_agree_db. The
row model_thd holds it to 3 dB at every corner. With ``signoff sim
... thd --at amp=X`` the bench runs at amplitude X and compares the
model there.

1. Equations
------------

The summing network gives, for a source src behind Rs = 100 kOhm,

.. code-block:: text

   SP = w_in * L_in(src) + (1 - w_in) * L_cm(CMC),   w_in = (1/(R3+Rs)) / (1/(R3+Rs) + 1/R1)
   SN = w_fb * L_in(OUT) + (1 - w_fb) * L_cm(CMC),   w_fb = (1/R4) / (1/R4 + 1/R2)

where L_cm is a first-order lag with the time constant tau_cmc that the
sum bench measures from CMC. L_in is the path from IN (and from FB),
which the lead capacitors C3 and C4 make almost flat: SP jumps at an
edge and comes back down while the arms' own load charges, so the sum
bench gives its first moment, lag_sp, the integral of IN - SP over a
step, each as the fraction of its own step. A positive lag_sp is taken
as a first-order lag of that time constant, and a negative one as a
lead along the input's slope, L_in(x) = x + |lag_sp| dx/dt, with dOUT/dt
from the load's own equation below. In the thd bench's block runs on
the extracted leaves, lag_sp is +24 ns at tt, -75 ns at ss and +36 to
+59 ns at the fast corners (clean-clone CI run of commit 449c918),
against a 474 ns lag at tt without the capacitors. The sum
configuration, whose detector is the schematic one, reads +0.8, -105
and +21 to +42 ns. Each chain is a relay on SP (or SN) with its trip point VT, its
own dead zone (the span of SP over which DP moves from 10 to 90 % of the
supply, taken on a 100 nV grid of IN or FB, and again on a 90 nV grid
where that reads below zero) and a decision time

.. code-block:: text

   t_det(r) = t_d + k / sqrt(r)

fitted through the three ramp rates r of the det bench, for each chain
and each direction of its output apart. The second term is the Miller
charge of the first stage drawn through the network. An
opposite crossing whose edge would come first cancels the pending edge.
DPB reaches the output stage earlier than DN by the skew that the det
bench measures in each direction. The two capacitors integrate

.. code-block:: text

   C_L dOUT/dt = I_out(OUT) - (OUT - SN)/R4          push in state 10, pull in 01
   Ccm dCMC/dt = I_cmx(CMC) - (CMC - SP)/R1 - (CMC - SN)/R2    up in 00, down in 11

with C_L = 50 pF, Ccm from a 1 kHz small signal at CMC in the cmx bench,
and I_out and I_cmx taken point by point from the 10 mV sweeps of the
out and cmx benches (only the points where the gates hold their state).

2. Parameters
-------------

The table below lists what each block run gives to the model.

.. list-table::
   :header-rows: 1
   :widths: 14 46 40

   * - Bench
     - Figures
     - Model quantity
   * - sum
     - r1_mohm to r4_mohm, lag_sp_ns, tau_cmc_ns
     - arm weights, resistor mismatch, the lag (or lead) from IN and FB, the lag from CMC
   * - det
     - vt_p_mv, vt_n_mv, dead_zone_{p,n}_uv, dead_zone_{p,n}_spread_uv,
       rate_{p,n}_{up,down}_mv_per_us, t_det_{p,n}_{up,down}_ns, skew_ns
     - trip-point offset, each chain's dead zone (the mean of the grids
       taken; zero where it lies below zero by less than the spread, half
       the grids' difference), each chain's decision law in each
       direction, skew
   * - cmx
     - cmx_up.txt, cmx_dn.txt, ccm_pf
     - extractor current against CMC, Ccm (extractor time constant Ccm/I_cmx)
   * - out
     - out_up.txt, out_dn.txt
     - output drive against OUT in each direction

A missing or unreadable figure or curve stops the bench, which then
fails its run, as does a dead zone below zero on both grids. A zone
whose sign the two grids do not agree on is set by the DC solver, not
by the circuit, and the model reads it as a relay without a dead zone. The tests in tests/test_model.py check the relay limit
cycle against its closed form (band h + 2*s*t_d, period 4*t_d + 2*h/s),
a linear output stage whose harmonics vanish, the gain that the source
against R3 sets, and garbled or missing block figures.

3. Predictions
--------------

Besides THD at 300 mVpk, the bench predicts THD at seven amplitudes from
50 to 500 mVpk, the gain error and tracking error at the follow bench's
inputs, the systematic offset, and the ripple, band and dither period
in hold. ``make budget`` sets them against the rows of the same sign-off
run, with the offset and noise by source (model/budget.py,
model/sources.py).

It also prints model_peak_shares, the time that states 11 (the
extractor's pull-down) and 10 (the output's push) take over the tenth
of the period about the positive peak of the 300 mVpk sine, which is
the thd bench's peak_shares on the transistors. With ``--no-thd`` the
bench makes the four block runs and the predictions without the thd
run of the core; ``make pvt-map`` runs it so at every vertex of the
ranges (doc/crossings.rst, section 6).

4. Known deviations
-------------------

On the core with the lead capacitors the model's band at SP in hold
lies within -6.4 to +1.1 % of the transistors', its dither period is
4.5 to 6.5 % shorter, and its THD at 300 mVpk lies -0.21 to +1.08 dB
from theirs (``make budget`` on the clean-clone CI run of commit
449c918, which the README names). The rest of this section is of the
network before the lead capacitors (up to commit 13f7abe), whose lag
from IN was a first-order 474 ns at tt; it was not rerun. There the
model's band read 30 to 34 % above the transistors' and its dither
period 9 to 13 % longer. The transistor waveform of SP turned about
150 ns after each crossing more sharply than two first-order lags
allow. A
charge kick of about 0.6 mV from the first stage onto SP shows in a det
run that wrote SP's waveform at tt, and explains only part of it. Two
trial models, outside the committed code, made the band at tt larger
instead: a Miller capacitance of 0.6 fF times a first-stage gain of 86
at SP gave 19.8 mV, and the arms as RC ladders (7 fF a unit and
240 fF at SP, which reproduce tau_sp and tau_cmc) gave 15.2 mV, against
13.4 mV for the two lags and 10.1 mV on the transistors. Neither is in
the model. A small-signal run of the sum bench from CMC to SP points
the other way. At 631 kHz, near the dither frequency, the phase is
54.2 degrees with SP parked at the trip point and 58.7 degrees with SP
10 mV below it, where tau_cmc is taken, and the magnitude is 0.351
against 0.360. Above the first stage's output pole its gate-drain
coupling loads SP like a conductance, which cuts the triangle at SP and
its lag at once. That run was made on a copy of the sum bench at tt
(the extracted kombuf_sum and the schematic detector) and is not in CI.
A hold run on the extracted core at tt that wrote CMC, DP and DN gives
a CMC band of 46.1 mV against the model's 51.0 mV, and 108 and 93 ns
from SP's crossing to DP's edge against 115 ns in the decision law.

A third trial model, also outside the committed code, steps SP against
its motion by a fixed kick at each edge of DP (and SN at each edge of
DN), decaying with tau_sp, as the first stage's gate-drain charge would.
With a 2 mV kick the hold figures at tt come close to the transistors'
(band 9.5 mV, CMC band 46.9 mV, dither period 1.36 us), but THD at
300 mVpk moves to 3.8, 3.6 and 1.6 dB above the transistors' at tt, ss
and ff, and with 1 mV or 3 mV it moves by -0.7 to +4.4 dB from corner to
corner. A step at the edge is too coarse for the timing of the pushes,
so the kick is left out until its charge and timing can be taken from a
det run (trial runs on the block runs of the CI run of 13620eb). Because the error of the proportional loop grows with the
band, the model read THD high at 300 mVpk on that network, by 1.2 to
2.7 dB.
Below 100 mVpk the transistors' THD stops falling, because the
harmonics of the dither and ripple no longer shrink with the signal,
and the model reads low there (doc/thd_sweep.csv, made on the network
before the lead capacitors).
