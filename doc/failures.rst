.. ---------------------------------------------------------------
.. failures.rst  Design failures met and their fixes
.. ---------------------------------------------------------------

kombuf design failures
======================

Each failure below was met in a simulation of this project. The note
gives what was seen, its cause and the fix. The CI runs named below
were made with ``CI=true bash .ci/run``, and the CI run of commit
b19b1bb simulated the netlists of commit 923bf1c, which it left
unchanged.

1. Output stack node shorted to DN
----------------------------------

Seen: OUT crept to 0.75 V with IN at 0.6 V, and DN sat at 1.1 V
instead of the rail. This was the first hold run at the typical corner
(``signoff sim signoff/kombuf.toml hold --corner tt_1p20V_27C``), made
on the uncommitted first cut before commit d8e8451, whose netlist was
not kept.

Cause: the sizing script named the middle node of the NMOS output
stack ``dn``. SPICE names are not case sensitive, so that node was the
port DN, and the stack's lower device tied DN to its own source.

Fix: the stack nodes are named ``pstack`` and ``nstack`` (and
``cmc_p``, ``cmc_n`` in the extractor), which no port name matches.

2. rhigh arms 9.5 % high
------------------------

Seen: on the uncommitted first cut before commit d8e8451, the sum
block bench (``signoff sim signoff/kombuf.toml sum --corner
tt_1p20V_27C``) measured R1 = 2.19 MOhm and R3 = 3.94 MOhm at the
typical corner, where the sizing script had aimed at 2.0 and 3.6 MOhm.

Cause: the kit's rhigh cell subtracts 0.04 um from the drawn width, and
its r3_cmc model subtracts another 0.04 um (xw). The script had taken
only the first.

Fix: the unit length is computed with a width loss of 0.08 um. The
ratio a did not move, because all four arms share the unit.

3. Measure windows at the first kept point
------------------------------------------

Seen: in ``signoff sim signoff/kombuf.toml hold`` and ``thd`` at
tt_1p20V_27C before commit d8e8451, the hold and thd post steps refused
their data, because the first raw point lay 5 to 8 ns after the 0.5 ms
window start.

Cause: ngspice keeps no point at tstart itself when tstart is set on
.tran, so a window that starts exactly at tstart is not covered.

Fix: the decks keep points from 10 us before the first window
(``.tran 10n 700u 490u`` and ``.tran 10n 1.5m 0.49m``).

4. Late stages sized for the wrong load
---------------------------------------

Seen: on commit d8e8451 the det block bench (``signoff sim
signoff/kombuf.toml det --corner CORNER`` at the three corners)
measured a skew of DPB against DN of 4.2 to 8.5 ns, against 5 ns.

Cause: the late stages were sized for 25 fF, but DN and DPB drove about
12 um2 of gates, most of it a 0.6/10 um PMOS pair in the output stage
that had been picked for its current at 0.9 V and ss.

Fix: the output and extractor stacks are now the least gate area that
meets their current budgets, and the late stages are chosen for the load
those gates make (71 fF). The same det runs on commit 923bf1c put the
skew at 2.1 to 4.4 ns at the three corners.

5. Decision time budget at ss
-----------------------------

Seen: on commit 923bf1c the det block bench (``signoff sim
signoff/kombuf.toml det --corner ss_1p08V_0C``) measured t_dec of 492
to 590 ns at ss over the three ramp rates, against the plan's first
budget of 0.5 us.

Cause: the summing-node time constant is 365 ns at ss, not the 240 ns
of the plan. The rhigh units give about half of it through their own
body capacitance, and the first stages' gates and Miller charge give the
rest.

Budget changed: the t_dec budget served band A, which must stay at
20 mV or less at ss. In the CI run of commit b19b1bb band A is 9.5 mV
at ss with the measured t_dec, and the rise and thd rows are met there,
so the budget is now t_dec of 0.65 us or less at ss, with A of 20 mV
or less as the binding budget.

6. Output current budgets at ss
-------------------------------

Seen: on commit 923bf1c the out block bench (``signoff sim
signoff/kombuf.toml out --corner CORNER`` at the three corners)
measured 0.33 uA of pull-up at OUT = 0.9 V at ss against the plan's
first budget of 0.5 uA, a flatness of 31 to 54 % against 30 %, and an
up/down balance at 0.6 V of 19 % at the typical corner but 29 % at
ss.

Cause: at 1.08 V the PMOS stack has 0.18 V across it at OUT = 0.9 V and
runs in triode with a full gate drive, so its current falls by half
there. A stack strong enough for 0.5 uA at that point carries over
2 uA at the typical corner, which raises S*t_dec and the overshoot, and
loads the late stages (failure 4). The NMOS and PMOS stacks also move
apart over the corners, so no pair of the tables balances within 20 %
at all three.

Budget changed: the currents serve the shares and the THD. In the CI
run of commit b19b1bb, with the measured currents, the thd row reads
0.16 % at the typical corner, 0.17 % at ss and 0.22 % at ff, against
1 %. The budgets are now 0.3 uA or more in each direction at 0.3 and
0.9 V at ss, flat within 55 %, and balanced within 20 % at the typical
corner, and the thd row at every corner is the check on them.

7. Offset margin with the first-cut first stages
------------------------------------------------

Seen: in the CI run of commit b19b1bb the offset row read -26.1 mV
(\|mean\| + 3 sigma of 30 samples, sigma 6.8 mV) against 30 mV, the
smallest margin of any binding row.

Cause: the trip-point mismatch of the two first stages, referred to the
input by 1/a, dominates the offset. With 2.4 and 3.6 um2 devices it is
near the 7 mV sigma of the plan's budget, which leaves little room for
the systematic part (about -4 mV, most of it the source resistance
against R3 at 0.6 V).

Budget changed: the first-stage devices are now 4 to 8 um2 each, and
the sizing script picked 0.6/8 um NMOS and 1.2/6 um PMOS, twice the
first cut with the same trip point. The first stages now draw about
2.3 uA together, which is the plan's share. On that netlist one offset
run outside CI (``signoff sim signoff/kombuf.toml offset --corner
tt_1p20V_27C --samples 30``) read -18.4 mV with a sigma of 4.5 mV.

In the CI run of commit 0ba211b the offset row read -18.4 mV, the
power row 5.1 uW and the noise estimate at the typical corner 64 uVrms,
down from 90 uVrms in the CI run of commit b19b1bb. The decision time
at ss rose to 611 to 647 ns in that run, inside the budget of
failure 5.

8. Band A against the differential loop's own band
--------------------------------------------------

Seen: in the CI run of commit 0ba211b band A was 6.9 to 7.8 mV at the
three corners, while 2*a*S*t_dec, with S from the pull-up at 0.6 V and
t_dec from the det bench, is 5.5 to 5.9 mV. The budget asks for twice.

Cause: the larger first stages made the detector itself faster, which
narrowed the band, while the summing node grew slower and t_dec longer.

Fix: none yet. In the same run the dither regime holds at every
corner (ripple 0.27 to 0.48 mV, against 16 to 20 mV for a limit
cycle), so the budget stays listed in signoff/pending for the corners
work. A smaller Ccm (15 pF, the low end of its budget) would widen A by
a third.

The crossings (doc/crossings.rst) settled it: the regime held at every
crossing, so Ccm stays at 20 pF and the budget stays listed as unmet.

9. Detector skew on the extraction
----------------------------------

Seen: the det block bench on the first drawn kombuf_det (``signoff sim
signoff/kombuf_det.toml det --corner CORNER``, layout of commit fed80fb)
gave a skew of DPB against DN of 9.25 and 14.70 ns at tt, 12.57 and
17.98 ns at ss and 3.53 and 6.90 ns at ff, against 5 ns. The schematic
gives 1.79 and 2.17 ns at tt.

Cause: the first stage has a gain of about 87, so gate-to-drain wire
capacitance is multiplied onto the megohm nodes SP and SN. The p1 join
ran 34 um over chain N's PMOS gates (SN to p1, 0.139 fF) and each drain
column crossed its own gate poly (SP to p1 0.582 fF, SN to n1
0.693 fF), so chain N carried an effective 87 fF against chain P's
69 fF. Copies of the extracted netlist with chain N's capacitors set
equal to chain P's gave 0.82 and -1.11 ns, which confirmed the cause.

Attempts: shield lines beside the joins (about 7.5 fF more on each
join), joins 1.2 um apart without shields (51.5 and 67.8 ns), and two
redraws with the gates joined on the rows' outer sides (98 to 129 ns)
all made it worse, because Magic counts side coupling up to 8 um and
the new wiring brought the other chain's gates within that window.

Fix: the drain joins of p1 and n1 run 8 um above the gates and are
both 50.6 um long, and the gate feeds of the A and B halves were moved
to even SP and SN. The skew is now -1.19 and 0.89 ns at tt, -0.85 and
0.83 ns at ss and -0.98 and 1.99 ns at ff (the same bench on
layout/det.py of commit 09837b2). The cell grew from 19 to 27 um.

10. Decision time at ss on the extraction
-----------------------------------------

Seen: on the same layout of commit 09837b2 the det bench gives t_dec
of 723 to 939 ns at ss over the three ramp rates, against 650 ns, and
559 to 652 ns at tt, where the schematic gives 485 to 528 ns.

Cause: each first stage keeps about 0.44 fF from gate to drain inside
its rows, which is 38 fF under the Miller gain, and SP carries about
17 fF of wiring. With every wire capacitance removed from a copy of the
extraction, t_dec at tt was 474 to 497 ns.

Fix: none yet. The budget serves band A and the rise and thd rows at
ss, which are the check on it; it is listed in signoff/pending. The
longer decision time shows in the overshoot, which is the push still on
after a decision: on the extracted core it reaches 13.5 mV at ss and
11.9 mV at tt against 15 mV, where the schematic gives 6.1 mV at worst
(``signoff run signoff/kombuf.toml`` and ``make schematic-rows``, both
on commit 09837b2). Every row is met, but the overshoot row has the
least margin of the binding rows.

11. Detector skew seen with schematic neighbours
------------------------------------------------

Seen: the model bench, which simulates every leaf extracted, read a
skew of 4.01 and 3.13 ns at ff from its own det run, where the row of
signoff/kombuf_det.toml gave 1.99 and -0.98 ns on the same layout.

Cause: that configuration listed kombuf_det alone, so its det bench
simulated the extracted detector between the schematic kombuf_sum,
kombuf_cmx and kombuf_out. The extracted gates and wiring on DN load
chain N more than chain P's DPB, so DN comes later.

Fix: signoff/kombuf_det.toml lists the three neighbours with their
layouts as well. The skew row now reads 3.98 and 3.41 ns at tt, 4.91
and 4.40 ns at ss and 4.01 and 3.13 ns at ff (``signoff run
signoff/kombuf_det.toml`` on commit 7dbbbd9 plus
that change), within the 5 ns budget by 0.09 ns at ss. The figures of
item 9 were taken with the schematic neighbours. The same run gives
t_dec of 576 to 669 ns at tt and 745 to 962 ns at ss.

12. THD at ff, 1.08 V and 70 C on the extraction
------------------------------------------------

Seen: with the fourth locked corner ff_1p08V_70C (fast MOS, low supply,
hot, best-case passives), ``signoff sim signoff/kombuf.toml thd --corner
ff_1p08V_70C`` on commit 3737416 read 1.56 % against 1 %, with a
fundamental of 281.7 mVpk. The crossings had run on the schematic only,
where the same point gave 0.65 %.

Cause: a copy of the thd deck that saved CMC, DP, DN and DPB on the same
commit showed the loop leaving its dither regime at the positive peak.
Over the tenth of the period about the peak (source phase 0.65 to 0.75)
the extractor pulled CMC down 53 % of the time and the output pushed up
47 %, and state 00 never came, so the two shares filled the period. CMC
sat at 0.206 to 0.213 V and OUT stayed 18 mV below IN. At 1.08 V the
push stack has 0.18 V across it at OUT = 0.9 V, and the AND pull-down
has only CMC across it. The pull-down cannot be made stronger at 0.2 V
within the 2 uA limit at ff, because every NMOS stack of the tables
carries 3.1 times as much at CMC = 0.65 V at ff_1p32V_70C as at 0.2 V at
ff_1p08V_70C. The network needs 0.33 uA there, so the pull-down share
stays near 0.55 and the push at 0.9 V is the lever.

Fix: the sizing script reads tables at all four locked corners and
chooses the push stack to carry the peak's need (370 nA at 0.9 V at
ff_1p08V_70C within a share of 0.45), so the push stack went from 0.3/6
to 0.3/5 um. The extractor's pull-down at CMC = 0.2 V is held by the
new row icmx_low of signoff/kombuf_cmx.toml (0.6 uA, from 0.33 uA over
a share of 0.55). The share sum at the peak stays near 1.0 against the
budget of 0.7 (listed in signoff/pending as budget_shares), but the
push now wins the part that the extractor leaves. Other sizes were
tried on the extraction at that corner: 0.35/6 um gave 0.63 % and
0.45/6 um 0.50 %, the latter with too much current at ss for the
overshoot row, and 0.4/6 um did not fit beside the extractor stacks.

13. One-sided overshoot at ss
-----------------------------

Seen: in the CI run of commit badf76f six of the seven falling edges at
ss_1p08V_0C overshot by 12.6 to 13.5 mV and every rising edge by 1.6 to
1.8 mV. The extracted out bench gave 0.84 uA down against 0.60 uA up at
OUT = 0.6 V at ss, and the sizing script checked the balance at the
typical corner only.

Cause: the worst overshoot of each direction is about S*t_dec (16 mV a
microampere at ss, with t_dec of 745 to 965 ns there). On falling edges
the network drifts CMC upward, which is where the common-mode loop needs
it, so the push still on after the decision counts in full. On rising
edges CMC lags, and OUT first lands short of IN, which hid the push up.
The schematic shows neither (0.6 mV rising and 2.8 mV falling), because
its decision time is shorter.

Fix: the sizing script prints push and pull at OUT = 0.3, 0.6 and 0.9 V
and their balance at each locked corner, and holds the pull under the
push at ss. The pull stack went from 0.15/10 to 0.15/12 um. With the
push of item 12 alone (0.3/5 and 0.15/10 um) falling edges at ss still
reached 13.2 mV against 8.75 mV rising. The balance at 0.6 V is now 1.5 %
at ss and 14 % at tt but 29.6 % at ff_1p32V_70C, against the sizing
budget of 20 % (budget_out_balance in signoff/pending), where the
overshoot is small.

Margin left: in a clean-clone ``CI=true bash .ci/run`` of commit
b3d7483 the worst overshoot is 10.11 mV rising at ff_1p32V_70C and
9.40 mV falling at tt, 33 % below the 15 mV limit. At ss the two
directions give 8.77 and 4.17 mV, 4.6 mV apart against the 3 mV aimed
at, and on the design of commit 12f7e9b the former step bench with seven
edges in each direction gave 11.77 and 7.87 mV there. The gap moves with
the dither phases that the edges meet, so it stays listed in
signoff/pending (budget_overshoot_sides). The stronger pull of 0.15/10 um
gave 13.2 mV falling at ss on the former bench, and a weaker push
returns THD at ff_1p08V_70C toward 1 %. The lever
beyond the output stage is t_dec, which the lead capacitors of item 26
shortened.

14. Benches whose figures could not fail
----------------------------------------

Seen: a read of the step and hold benches and of the measurement showed
that an exponential step response with a 16 us time constant (a true
10 to 90 % time of 35.2 us) read 26.2 us, because the levels came from
30 to 50 us after each edge; that an edge whose meas failed kept the
previous edge's figures; and that a start-up tail with a 1 ms time
constant, 10 mV off at 500 us, read 1.4 mV, because the settled level
was the mean of 600 to 700 us. The det bench ramped chain P upward only,
and its dead zone was 0.8 times a times its 50 uV sweep step at every
corner, a sweep artefact.

Fix: the step figures are measured in benches/measure.py from each
edge's level 100 to 110 us after it, with the swing checked within 10 %
of the 100 mV source step, and a failed edge fails the run. The hold
bench ran 1.5 ms (1.0 ms once the CI span was cut, where its
figures were shown settled, doc/design_review.rst, section 2) and
starts a second time with OUT and CMC precharged to the supply. The
start-up figure is the larger of the distance to the last 100 us and to
the final value of an exponential fitted from 500 us on, because the
last 100 us of a 1.5 ms run are still 3.9 mV off for that tail (6.4 mV
of a 1.0 ms run). tests/test_measure.py feeds both measurements the two
waveforms above, which now read 35.16 us and 10 mV. The det bench
measures t_dec in both directions on both chains, and the dead zone
from fine sweeps in 100 nV steps up and down; halving the step moved
the zone by 0.15 to 0.3 % at tt (doc/operation.rst, section 3).

15. Fine sweeps that left their grid
------------------------------------

Seen: on the extracted detector at ff_1p08V_70C the fine sweeps of the
dead zone read 16.7 and 11.6 uV, where clean sweeps give about 1.6 uV.
A point failed to converge, ngspice wrote it 150 mV off the sweep, and
the points after it followed another solution. The log warned of a
singular matrix on nodes of kombuf_sum.

Cause: Magic extracts the body of every rhigh unit as a node of its own
that only capacitors reach (about 6.7 fF to VSS a unit), which signoff
ties to ground with 1e15 Ohm (an Rfloat line). At DC those 58 nodes
leave the matrix nearly singular. They are no metal and cannot be tied
in the layout without shorting the unit (signoff/pending,
rfloat_rhigh_bodies).

Fix: every configuration runs ngspice with rshunt=1e12, 1e12 Ohm from
every node to ground, which is 1 ppm of the megohm arms. A sweep that
still leaves its grid is run again with a 10 % shorter step, and the run
fails if the third sweep leaves it too. A window of 60 uV about the
trip missed chain N's edge at two ff crossings at 1.32 V, so the sweeps
span 150 uV in 100 nV steps. With the shunt and 50 nV steps over
60 uV, the det bench at
the four locked corners (tt, ss, ff_1p32V_70C, ff_1p08V_70C) gave
zones of 0.635, 0.126, 3.41 and 1.62 uV on chain P and 0.635, 0.126,
3.43 and 0.90 uV on chain N (``signoff sim`` of signoff/kombuf_det.toml
with the shunt, on commit 1aa5f34 plus the change). Two sweeps were run
again at ff_1p08V_70C, and chain N's zone there is still 45 % below
chain P's, which a zone of a few microvolts against a band of about
10 mV leaves without effect on the model. Sweeps can also follow
another solution without leaving their grid: with 150 uV in 100 nV
steps, chain P read 21.7 uV at ff_1p08V_70C and chain N 23.9 uV at
ff_1p32V_70C, against about 1.6 and 3.4 uV on the other chain. This
stays listed in signoff/pending (det_dead_zone_ff).

16. Detector skew at ss after the output stage changed
------------------------------------------------------

Seen: the skew row of signoff/kombuf_det.toml read 5.44 and 5.13 ns at
ss_1p08V_0C against 5 ns in clean-clone ``CI=true bash .ci/run`` runs of
commits 6aca185 and b3d7483, where the det bench had given 4.89 ns on the same
detector before the output stacks went from 0.3/6 and 0.15/10 um to
0.3/5 and 0.15/12 um (items 12 and 13) and kombuf_out's NMOS gate
contacts moved to clear the core's Metal3 drops.

Cause: DN comes one late stage after DPB, so the skew is one stage's
delay into the gates and wiring of the output stage and the extractor,
and at ss it had 0.09 ns of margin. The new stacks keep the same gate
area, but the pull devices are longer and their gate wiring changed,
which DN and DPB drive through stage 4 and stage 3.

Fix: none yet. The skew budget serves the systematic pushes at each
sweep, and the binding rows that they feed (offset, ripple, function)
are met in the same run. A wider stage 4 would both speed DN and load
DPB, but it is not drawn yet, so the miss stays listed in
signoff/pending.

17. Step edges at one or two phases of the dither
-------------------------------------------------

Seen: the step bench placed its eight edges 115.37 us apart. A copy of
it that saved DP and DN (``signoff sim`` at tt_1p20V_27C on commit
d5eee34) met the dither at 0.45, 0.18, 0.50 and 0.18 of its 1.32 us
period on the rising edges and at 0.28, 0.65, 0.26 and 0.65 on the
falling ones, counted from a rise of DP. The falling overshoot read
7.70, 9.40, 7.52 and 9.40 mV, two values twice each. On the same commit
the bench read 8.77 mV rising (the first edge, after start-up) and
4.17 mV falling at ss_1p08V_0C, and 0.95 and 0.42 mV at ff_1p08V_70C.

Cause: the common-mode dither runs free, and each edge restarts it, so
the phase that an edge meets is set by the time since the edge before.
A fixed spacing repeats one or two phases in each direction. A spacing
swept by a fixed amount does not cure this with four edges a direction,
because the period is 0.9 us at ff_1p32V_70C and 1.9 us at ss_1p08V_0C.
A random search over the spacings of eight edges found no set that
leaves less than 0.64 of the period unmet in either direction at every
period from 0.4 to 2 us.

Fix: benches/step.sp places each edge during the run. Its control block
stops 2 us before an edge is due, takes the dither period and the last
rise of DP from the 10 us before, and starts edge k (k - 0.5)/8 of a
period after a rise of DP. The rising edges thus meet the dither at
1/16, 5/16, 9/16 and 13/16 of its period and the falling ones at 3/16,
7/16, 11/16 and 15/16. Each edge is a 1 us ramp of its own PWL source,
set with alter. Each level is still taken 100 to 110 us after its edge,
and the run stops 110.5 us after the last edge, at 985 to 993 us
instead of 1023 us. measure.py step prints each edge's phase, the time
from the end of the output stage's last push (push_ns) and the period
(dither_us), and fails a run that leaves more than half the period
unmet in either direction. The table below gives the worst edge of
each direction from ``signoff sim signoff/kombuf.toml step hold
--corner tt_1p20V_27C,ss_1p08V_0C,ff_1p32V_70C,ff_1p08V_70C,fs_1p08V_70C
-j 2`` on commit d33742e. Every phase came within 0.012 of its target.

.. list-table::
   :header-rows: 1
   :widths: 22 18 20 20 20

   * - Corner
     - Dither period
     - Worst rising overshoot
     - Worst falling overshoot
     - Longest rise time
   * - tt_1p20V_27C
     - 1.32 us
     - 2.22 mV at 0.56
     - 9.37 mV at 0.68
     - 4.88 us
   * - ss_1p08V_0C
     - 1.91 us
     - 8.84 mV at 0.06
     - 8.92 mV at 0.19
     - 6.70 us
   * - ff_1p32V_70C
     - 0.89 to 0.91 us
     - 10.07 mV at 0.05
     - 7.11 mV at 0.93
     - 4.44 us
   * - ff_1p08V_70C
     - 1.03 to 1.05 us
     - 0.94 mV at 0.06
     - 5.25 mV at 0.69
     - 7.06 us
   * - fs_1p08V_70C
     - 1.16 to 1.19 us
     - 3.41 mV at 0.56
     - 2.63 mV at 0.94
     - 9.30 us

The former bench missed the worst falling edge at ss_1p08V_0C (4.17
against 8.92 mV) and at ff_1p08V_70C (0.42 against 5.25 mV). The step
run took 184 to 291 CPU-seconds over the corners. The former bench on
commit d5eee34 took 254, 192 and 304 s at tt_1p20V_27C, ss_1p08V_0C
and ff_1p08V_70C, where the new one took 245, 184 and 291 s.

18. Precharged start that was not precharged
--------------------------------------------

Seen: the second start of the hold bench set OUT and CMC to VDD with an
.ic. A copy of that start that kept its points from 0 (``signoff sim``
at tt_1p20V_27C on commit d5eee34) read OUT at 0.865 V and CMC at
0.819 V after 1 us, and 0.832 V and 0.507 V where the supply ramp ends
at 10 us, against 1.2 V.

Cause: the .ic applies to the initial operating point, which is solved
with VDD at 0. From t = 0 both nets are free, and they discharge
through the PMOS junctions into the unpowered rail before the supply
comes up.

Fix: the second start holds OUT and CMC at a copy of the supply ramp
through 100 Ohm clamps, and its control block opens them (1e15 Ohm, as
in the first start) at the first point after 10 us. The CMC clamp joins
the flattened net name xdut.CMC, which is the extracted net itself: the
run lists a single node xdut.cmc. The start's points are kept from 0,
and measure.py hold fails a precharged start whose OUT or CMC lies more
than 10 mV from the supply at 10 us, and prints both drops
(start_out_mv, start_cmc_mv). In the run of item 17 on commit d33742e
OUT lay 0.54 to 0.66 mV and CMC 0.36 to 0.50 mV below the supply there,
and the two starts gave start-up figures within 0.5 uV of each other at
every corner (0.273 mV at tt_1p20V_27C, 0.506 mV at fs_1p08V_70C). The
precharged OUT stays within 1 mV of the settled level from 58 us on at
every corner, and its figure from 300 us equals its figure from 500 us.
The hold run took 408 to 694 CPU-seconds over the corners, 546 s at
tt_1p20V_27C.

19. Simulator stop with a coarse time step
------------------------------------------

Seen: a 300 mVpk, 100 Hz sine about 0.6 V through 100 kOhm into the
extracted kombuf with 50 pF, after the benches' 10 us supply ramp, was
run with ``.tran 200n 300u`` under the project's options (method=gear
reltol=1e-4 klu rshunt=1e12) through ``signoff sim`` of a scratch
configuration that includes signoff/kombuf.toml, on commit d5eee34. At
tt_1p20V_27C ngspice stopped at 89.8 us with "Timestep too small; time
= 8.97786e-05, timestep = 2.5e-19: trouble with node "in"". At
ff_1p08V_70C the same deck ran 1 ms. The deck held these lines::

   vdd  vdd 0 pwl(0 0 10u {vdd})
   vsrc src 0 sin(0.6 0.3 100)
   rsrc src in 100k
   xdut in out vdd 0 kombuf
   cload out 0 50p
   .save v(out) v(src)
   .tran 200n 300u

Cause: without a fourth field, .tran limits the step to the print
step, here 200 ns. Between two sweeps of the dither both chains sit
still while CMC ramps, so the step grows toward that limit. The last
accepted step was 163 ns long, taken with both chains high and SP about
4 mV above the lower trip point. A Newton iterate of the next step
turned NaN (with ``set ngdebug`` ngspice reports "node in is nan"), and
no shorter step converged, down to 2.5e-19 s. The same stop came with
method=trap (at 171.9 us), with Sparse in place of KLU (72.5 us),
without the shunt (rshunt=1e20, 95.2 us), with itl4=100 (unchanged) and
with ideal resistors in place of the rhigh units (143.3 us), so neither
the integration method, the solver, the shunt nor the rhigh model is
the cause. The MOS and rhigh models run through ngspice's OSDI
interface, which evaluates each device at the last Newton iterate
(src/osdi/osdiload.c of ngspice), so a retry after a NaN iterate starts
from NaN again. That last point is read from the ngspice source and was
not measured.

Fix: no option was found that removes the stop, so the step is limited
instead. With a 20 ns print step (``.tran 20n 1m``) the deck completed
1 ms at all five locked corners, taking 181 to 336 CPU-seconds per
simulated millisecond, and ``.tran 200n 300u 0 20n`` completed at
tt_1p20V_27C. The stop is a chance event at one sweep, so a longer
limit is not safe even where it completes: a 50 ns limit stopped at
47.2 us at tt_1p20V_27C, while a 100 ns limit ran the 300 us there.
The benches of this project take 10 ns steps. On the core with the lead
capacitors C3 and C4, whose top plates are IN and FB, a 20 ns largest
step can stop ngspice with "Timestep too small" at node IN, and in rare
runs a 10 ns step too (item 29). It is a chance event there as well:
one 100 mV step from the operating point over 70 us with ``.tran 20n``
completed at tt_1p20V_27C, tt_1p32V_0C, ss_1p32V_70C and ff_1p32V_0C
(ngspice of a copy of benches/step_phase.sp on the extracted core of
commit e18c5f3, outside CI). A bench of kombuf therefore limits the
step to 10 ns, with the print step or with the fourth field of .tran,
and runs a deck that stops again with 5 ns, as the datasheet's section
3.1 gives.

20. THD at fs, 1.08 V and 70 C
------------------------------

Seen: with the fifth locked corner fs_1p08V_70C (fast NMOS, slow PMOS,
low supply, hot, best-case passives), a copy of the thd deck that also
saved CMC, DP, DN, DPB, SP and SN read THD of 5.93 % on the extracted
core of commit d5eee34, with a fundamental of 271.7 mVpk (``signoff
sim`` of a scratch configuration that includes signoff/kombuf.toml).

Cause: over the tenth of the period about the positive peak (0.2 to
0.3 ms) the extractor pulled CMC down 62 % of the time and the output
pushed up 38 %, and states 00 and 01 never came, so the loop left its
dither regime. CMC sat at 0.18 to 0.19 V, SP at 0.434 V and OUT 58 to
76 mV below the source. The first stage trips at 0.428 V there (0.40 of
VDD, in the sizing tables), and the loop holds SP at the trip point, so
CMC = (VT - a*IN)/(1 - a) falls to about 0.17 V at IN = 0.9 V, where
the pull-down has only CMC across it. The network draws
2*(0.9 V - VT)/R3 = 0.39 uA through CMC and the load (0.9 V - VT)/R4 =
0.19 uA from a push of 0.34 uA, which with 0.59 uA of pull-down asks
for 1.2 of the time. This is the mechanism of item 12; fs is worse than
ff because its trip point is lower and its push weaker.

Fix: the first stage is chosen for the trip point nearest half the
supply at the corner where it sits lowest. Its PMOS went from 1.2/6 to
2.0/4 um (two halves of 1/4 um, the NMOS unchanged), which moves the
trip point from 0.504 to 0.576 V at tt and from 0.428 to 0.494 V at fs.
CMC then stays at 0.26 V or above at the peak, and the network and the
load need 14 % less. The extractor's pull-down went from 0.15/6 to
0.2/9 um, sized over the CMC span of the loop at all five corners,
where CMC now reaches 0.87 V at the trough at ff_1p32V_70C. On the
drawn core of commit 2dcbb66 the thd bench reads 0.428 % at fs,
0.165 % at ff_1p08V_70C and 0.170 % at tt (``signoff sim
signoff/kombuf.toml thd step hold follow --corner`` with the five
locked corners), and every binding row is met at the five corners. The
crowbar current of each first stage rose from 1.14 to 1.75 uA in the
tables, and the hold bench reads 6.84 uW at tt.

The extractor's pull-down at the lowest CMC is now held at 0.25 V (the
icmx_low row of signoff/kombuf_cmx.toml), because the loop no longer
reaches 0.2 V. No stack meets 0.6 uA at 0.2 V at fs_1p08V_70C within
2 uA at 0.87 V at ff_1p32V_70C: the ratio is 3.8 for every NMOS stack
of the tables.

21. Peak shares above 0.7 by the dither
---------------------------------------

Seen: with the fix of item 20 the thd bench's peak_shares (the time in
states 11 and 10 over the tenth of the period about the positive peak)
reads 0.95 at fs_1p08V_70C, 0.87 at ff_1p08V_70C and 0.65 at tt on the
drawn core of commit 2dcbb66, against the budget of 0.7, while THD is
0.43 % or less.

Cause: the output pushes in state 10 for f_out = I_need/I_push of the
time, and the common-mode dither splits the rest between states 11 and
00 in the inverse ratio of the extractor's currents, their difference
carrying the network's current. So the time left to state 00 is
f00 = ((1 - f_out) * I_down - I_net)/(I_down + I_up). At the peak CMC
is at its lowest, where the pull-down is in triode and the pull-up in
saturation, so even with no need at all f00 is only
I_down/(I_down + I_up), about 0.45 at fs. At the trough the same holds
mirrored, so a stronger pull-down moves the excess to the trough. The
formula, which sizing/size.py prints for each corner, gives 0.99 at fs
and 0.67 at tt, where the thd bench reads 0.95 and 0.65.

Fix: none landed. Longer arms cut I_net and the output's need, and a
smaller a lifts CMC at the peak, so three drawn attempts lengthened them
and let the extractor reach 4 uA at ff (signoff/attempts/peak_shares-2.md
to -4.md). With 0.26 MOhm units (R3 = 5.2 MOhm, a = 0.286) the row read
0.728 at fs_1p08V_70C with every binding row met, but the push that
sizing/size.py then chose gave 0.284 uA at 0.9 V there, under the output
stage's iout row. With 0.3 MOhm units and the push of 0.3/5 um held at
0.3 uA or more at every corner, the row read 0.690, and the falling
overshoot at ss_1p08V_0C 16.1 mV against 15 mV (item 23). The formula
read 0.03 to 0.04 above the bench in every attempt. The attempt between
the two read 0.705 (item 23). The row stays in signoff/pending with the
four records.

22. Overshoot margin at ss after the trip point moved
-----------------------------------------------------

Seen: in the clean-clone ``CI=true bash .ci/run`` of commit edd2baf the
overshoot row reads 11.82 mV at ss_1p08V_0C against 15 mV, 21 % of
margin against the 30 % aimed at, on the rising edges (10.22 to
11.82 mV at three of the four phases; falling 3.37 mV). Before the trip
point moved it read 8.77 mV there (clean-clone CI of commit b3d7483).
At tt the falling edges now lead with 10.65 mV.

Cause: not isolated. The overshoot is the push still on after the
decision, about S*t_dec. The push at 0.6 V is unchanged (0.72 uA at ss),
and t_dec at ss is 714 to 973 ns against 699 to 970 ns before, so
neither the output stage nor the decision time explains the rise alone.

Fix: none made. A weaker push would cut S at ss, but the push at 0.9 V
at fs_1p08V_70C is the one that carries the positive peak there (item
20), and every push stack of the tables gives 0.467 times its current at
0.6 V at ss, so the two cannot be traded apart by sizing. The row is
met at every locked corner at the step bench's four phases a direction,
and missed at the worst phase of the dither at crossings at 1.32 V
(item 26).

23. Overshoot at ss with longer arms
------------------------------------

Seen: with 0.3 MOhm rhigh units (R1 = 2.4, R3 = 6.0 MOhm) and the push
of 0.3/5 um, the step bench on the drawn core (branch ps3, commit
bd62720) read a falling overshoot of 16.10 mV at ss_1p08V_0C against
15 mV, 14.52 mV rising at ff_1p32V_70C and 12.58 mV falling at tt.
The clean-clone CI run of commit edd2baf read 11.82 mV at ss and
10.65 mV at tt on the landed design.

Cause: the overshoot is the push still on after the decision, about
S*t_dec. The arms' body capacitance and resistance both grow with the
unit's length, so the summing-node pole, and with it t_dec, grows about
as the square of the length. The attempt with 0.26 MOhm units and a push
of 0.25/5 um read 8.12 mV at ss, so the push's strength at ss and the
arms' length share one budget with the peak shares at fs.

Fix: the attempt was not kept. The step between the two, 0.26 MOhm
units with the push of 0.3/5 um (signoff/attempts/peak_shares-4.md),
read 0.705 at fs_1p08V_70C with the overshoot at 11.37 mV, and the
offset at -28.41 mV against 30 mV, because the smaller a raises the
trip points' mismatch at the input (sigma 8.65 mV against 5.87 mV).

24. Supply rejection against the overshoot
------------------------------------------

Seen: the psrr stretch row reads 32.81 dB at tt_1p20V_27C on the drawn
core against 35 dB. Three drawn attempts lengthened the rhigh arms at
a = 0.357 (signoff/attempts/psrr-1.md to -3.md). With 0.32 MOhm units
the row read 35.82 dB with the push of 0.25/5 um that sizing/size.py
chose and 36.08 dB with the push of 0.3/5 um held for the iout rows,
and the overshoot row read 18.45 mV at tt and 19.31 mV at ss_1p08V_0C
against 15 mV. With 0.28 MOhm units and a push of 0.27/5 um the row read
34.997 dB and the overshoot 15.90 mV at tt.

Cause: IN follows the trip point through R3, which gives 0.78 of the
1.14 mVpk that the tone leaves on OUT (doc/operation.rst, section 5),
so the row needs R3 of about 5 MOhm. The summing node's resistance and
the arms' body capacitance both grow with the unit's length, so t_dec,
and with it the push still on after each decision (S*t_dec), grows
about as the square of the length: 1.7 times at 0.32 MOhm with the
same push and pull. The push must still carry 0.3 uA at 0.9 V at
fs_1p08V_70C, and every push stack of the tables gives 0.467 times its
current at 0.6 V at ss there, so S cannot fall to make up for it, and
the weaker push of attempt 1 left its iout row at 0.284 uA.

Fix: none landed. The psrr row stays missed in signoff/pending with the
three records.

25. Input noise against the decision time
-----------------------------------------

Seen: the noise stretch row reads 67.6 uVrms at tt against 20 uVrms,
and the first stages' flicker noise gives 67.2 uVrms of it, 60.1 from
the PMOS. Three drawn attempts enlarged the first-stage PMOS at
constant W/L (signoff/attempts/noise-1.md to -3.md): twice its area
read 52.68 uVrms, four times 43.11 uVrms, and twice its area on the
0.32 MOhm arms of psrr attempt 1 52.65 uVrms. At four times the area
the overshoot row read 18.38 mV at tt against 15 mV.

Cause: the flicker noise at the input goes as 1/(a sqrt(W*L)), and the
gate area that lowers it loads SP and SN. Each um2 added to a chain's
first stage added about 21 ns of t_dec at tt, and the overshoot is the
push still on after the decision. 20 uVrms needs about 161 um2 of first
stage a chain against 12.8 um2 (doc/operation.rst, section 4.1), and a
cannot rise past 0.375 because CMC at the positive peak at
fs_1p08V_70C would fall under the extractor's 0.25 V.

Fix: none landed. The noise row stays missed in signoff/pending with
the three records.

26. Overshoot at the worst dither phase at 1.32 V
-------------------------------------------------

Seen: one step edge a run, moved over the whole dither period in steps
of 25 ns and then 2.5 ns about the largest figure (``make step-phase``,
extracted core, doc/crossings.rst, section 7), overshot on rising steps
20.34 mV at ss_1p32V_0C, 18.42 mV at tt_1p32V_0C, 15.66 mV at
ss_1p32V_70C and 15.43 mV at ff_1p32V_0C against 15 mV, and 16.52 mV
on falling steps at ss_1p32V_0C. The peak is narrow: 5 ns to one side
of it the overshoot was 3.7 mV lower at ss_1p32V_70C and 1.0 mV lower
at ff_1p32V_0C, where the median of the coarse rising edges was 9.41
and 6.00 mV. The step bench's four edges a direction, each at its own
eighth of the period, read 13.3 mV at ff_1p32V_0C (``make crossings``
on commit 5de7ad1) and did not meet the peak.

Cause: after a rising step the push stays on until chain N decides,
and while it is on CMC holds, so SP holds too. Where the edge lands so
that the last push starts with SP just above VT, nothing but chain N's
decision ends it, and OUT runs past its level by about S*t_dec, with
t_dec taken at the ramp a*S that SN then sees. With S from the out
bench and t_dec from the det bench at the same corner, the worst
overshoot of each direction is 1.00 to 1.05 times S*t_dec at the four
crossings that miss (20.23 mV rising at ss_1p32V_0C) and 0.85 to 1.05
times at every crossing. The push at OUT = 0.6 V is
1.30 uA at ss_1p32V_0C and 1.54 uA at ff_1p32V_0C against 0.72 uA at
ss_1p08V_0C, while t_dec shrinks less. The push cannot be weaker, because at fs_1p08V_70C it
carries the positive peak's need at OUT = 0.9 V in half the time
(336 nA against 332 nA in sizing/size.py), and a PMOS stack whose gates
are at VSS gives the same ratio of its current at 1.32 V and 0.6 V to
that at 1.08 V and 0.9 V at every size. t_dec is mostly the first
stages' gate charge through R1 || R3: a copy of the extracted det leaf
with the first-stage devices at 0.15/0.5 um read 249 to 261 ns at tt
against 575 to 691 ns. The offset and noise budgets hold that gate
area, and shorter arms raise the need at fs in the ratio that they
shorten t_dec.

Attempt 1 (signoff/attempts/overshoot_phase-1.md) drew the first-stage
PMOS at 1.8/3.6 um instead of 2/4 um, the same W/L in 19 % less area.
Run at ss_1p32V_70C and ff_1p32V_0C only, before the other crossings
had run, the sweep read 14.93 and 14.72 mV, 0.5 and 1.9 % inside the
row, 0.7 mV less than the landed design. The det bench's fine sweeps of
chain P left their grid three times at ff_1p08V_70C and fs_1p08V_70C,
where the thd bench runs the det deck for the model, and the noise row
worsened by 9 %. At ss_1p32V_0C, which the attempt did not run, 0.7 mV
less would still leave the row about 4.6 mV short.

Fix: lead capacitors C3 = C4 = 204 fF (cap_cmim, 11.6 um square)
across the signal arms R3 and R4, one on each side so that SP and SN
see the same network. R3*C3 = R1*C_S, with C_S = 369 fF the summing
node's own load (474 ns over R1 || R3 at tt), makes the divider flat,
so SN follows OUT's ramp without the node's lag and chain N decides
about as OUT reaches its level. The push, the pull, the arms and the
detector are unchanged; the capacitors' bottom plates are the summing
nodes (item 27), and their tracks are balanced for the skew (item 28).
A first cut with ideal capacitors on a copy of the extracted core of
commit 13f7abe at ss_1p32V_0C read 3.97 mV rising and 6.07 mV falling
with 150 fF on the FB side alone, but it moved the follower's mean by
+1.0 mV and raised the ripple on OUT from 0.47 to 1.22 mV pp; with 150
and 200 fF on both sides the mean moved by 0.03 mV and the ripple by
0.1 mV pp at most, and the sweeps, stopped after 16 to 20 rising and 76
to 80 falling coarse edges, read up to 4.45 and 8.15 mV (150 fF) and
4.84 and 5.11 mV (200 fF). On the drawn core the sweep reads 3.88 and
4.64 mV at ss_1p32V_0C, 2.99 and 4.40 mV at ss_1p32V_70C, 5.21 and
5.61 mV at ff_1p32V_0C and 4.83 and 5.38 mV at tt_1p32V_0C, rising and
falling, and 5.61 mV at worst over the twelve crossings (make
step-phase on commits e18c5f3, 93af42e and 21d75fc, doc/crossings.rst,
section 7). Through C3 and the 100 kOhm source the dither reaches IN:
0.96 mV pp at tt against 0.22 mV pp without the capacitors, while OUT
carries 0.26 against 0.21 mV pp (20 us at DC input 0.6 V on the
extracted cores of commits 449c918 and 13f7abe, ngspice outside CI).


27. Series resistor of the lead capacitors on the summing nodes
---------------------------------------------------------------

Seen: with the lead capacitors' top plates on SP and SN (commit
2352b3c), the thd bench's det runs failed at four of the five locked
corners ("Transient op failed, timestep too small" in a DC sweep of
IN near the trip point), so thd, peak_shares and model_thd had no
figure there. In the same run the hold run at ff_1p32V_70C reached
its 30-minute time-out while step-phase runs shared the machine; that
time-out's cause was not separated.

Cause: the kit's cap_cmim puts 55 mOhm in series with its top plate
(PLUS). On a megohm node the resistor's 18 S sits beside conductances
of 0.3 to 0.5 uS, and the DC sweeps through the first stage's
high-gain region lost convergence. The same det deck on a copy of the
tt cells with plain 204 fF capacitors, or with the cap_cmim plates
turned, completed with the same decision times to 0.01 ns.

Fix: the bottom plates (MINUS, Metal5) are SP and SN and the top
plates take IN and FB (commit 2b46bb8), where the resistor meets the
source, the load or a bench's ideal source.


28. Detector skew after the lead capacitors' routing
----------------------------------------------------

Seen: with C4's Metal5 strip left of C3 and SN's Metal4 track 85 um
long against SP's 71 um (commit 2b46bb8), the det bench's skew of DPB
against DN read 13.42 ns at ss_1p08V_0C against the 8.03 ns of the
design before the lead capacitors, and 9.87 ns at tt against 5.56 ns.

Cause: SN carried 2.9 fF more than SP in the extracted sum cell, where
the network before had carried about the same on both. DN comes one
stage after DPB, and a heavier SN delays chain N's decision further: on
a copy of the det bench's leaf cells at ss, 4 fF more on SP read
7.31 ns and 4 fF more on SN 19.87 ns.

Fix: SN's strip rises right of C3 and its track runs 69 um, and SP's
track reaches 11 um past its drop, so that SP carries 1.5 fF more than
SN in the cell (commit 449c918). The skew reads 6.23 ns at ss,
4.25 ns at tt, 4.40 ns at ff_1p32V_70C, 4.36 ns at ff_1p08V_70C and
5.33 ns at fs_1p08V_70C (``signoff run signoff/kombuf_det.toml``).


29. Simulator stop at IN with the benches' 10 ns step
-----------------------------------------------------

Seen: in ``make step-phase`` on commit e18c5f3, two of the 64 rising
coarse edges at tt_1p32V_0C (rise_coarse_006 and rise_coarse_025)
stopped with "Timestep too small; time = 2.09527e-05, timestep =
1.25e-20: trouble with node "in"" (and at 20.4786 us), 5.9 and 4.9 us
after the source's edge, with OUT settling and both chains low, so the
bench failed the corner. The other 1572 runs of that make step-phase,
at tt_1p32V_0C and eight other crossings, completed with the same 10 ns
step.

Cause: not found in full. The stop of rise_coarse_006 repeats exactly
on a copy of its deck. The same deck completed with a 5 ns largest
step, with method=trap, and with C3 and C4 as the kit's cmim_core
alone, without the 55 mOhm that cap_cmim puts in series with the top
plate, here on IN and on FB, which is OUT in the core (ngspice of
copies on the extracted core of e18c5f3, outside CI). IN carries about
6 fF besides that resistor, so its time constant through it is about
0.3 fs. The stop is of the kind of item 19, which came on the network
before the lead capacitors with a 200 ns step.

On the schematic, where IN carries no wiring capacitance, the stop is
common: ``make schematic-rows`` on commit afce02c stopped at IN in 5 of
its 15 follow, hold and thd runs (follow at ff_1p08V_70C, hold at
ff_1p08V_70C and ff_1p32V_70C, thd at tt_1p20V_27C and ff_1p32V_70C,
at 0.15 to 0.40 ms), while its step and offset runs completed.

Fix: the step_phase bench runs an edge that stops once more 1 ns
later with the same 10 ns step, marks its folder with rerun.txt and
prints the count; a second stop, or a stop of the reference run, fails
the bench (commit 21d75fc). A first cut ran the edge again with a 5 ns
largest step (commit 93af42e): that run integrates the dither before
the edge apart from its neighbours, the two edges met the phases 0.344
and 0.645 in place of about 0.451 and 0.753, and the bench failed the
corner on a 49.7 ns gap in the rising phases. Moved 1 ns, both edges
completed at 0.452 and 0.754, and the corner reads 4.83 mV rising
(doc/crossings.rst, section 7). The cause in the circuit is not
mended. The benches of CI run at 10 ns and a stop there fails the run;
none stopped in the clean-clone CI runs of commits 449c918 and e18c5f3.

30. Negative dead zone at two paired crossings
----------------------------------------------

Seen: ``make pvt-map`` on commit 21d75fc gave no model THD at
tt_1p08V_0C and ss_1p32V_0C_wcs, where the det deck read dead zones of
-1.348 uV (chain N) and -5.337 uV (chain P) and the model refused any
zone that is not positive. The model_thd row at the twelve crossings of
tt, ss and ff with their paired passives (crossings/kombuf_pvt_map.toml,
commit 3cbffc8) was not measured at both: ``signoff sim
crossings/kombuf_pvt_map.toml agree --corner
tt_1p08V_0C,ss_1p32V_0C_wcs -j 2``.

Cause: the DC solver, not the circuit, sets the last microvolts of the
zone. A static transfer curve cannot pass 10 % on the way down above
the input where it passes 90 % on the way up, and on a 90 nV grid both
chains read about +0.3 uV at both vertices. Tightening the solver did
not settle it: vntol=1e-9 on the fine sweeps read -39.4 uV for chain P
at ss_1p32V_0C_wcs, and reltol=1e-6 with it stopped the sweeps
(ngspice of copies of those runs, outside CI).

Fix: the deck takes a zone below zero on the 100 nV grid again on a
90 nV grid and prints the mean and half the difference; the model reads
a mean below zero that the spread reaches past zero as no dead zone,
and fails a zone below zero on both grids (commit 072ad23). A first cut
took every zone on both grids (commit 420851a): its 90 nV sweeps
stopped at five vertices that had a figure and moved the model where
the zone was positive, so it was left out
(signoff/attempts/model_thd-1.md). The model is insensitive to such a
zone: on the block runs of the agree run at tt_1p08V_0C (``make
pvt-map-agree``, commit 072ad23) it gives 0.1990 to 0.2014 % THD for
zones of 0 to 10 uV on both chains (model/loop.py on those runs,
outside CI).
