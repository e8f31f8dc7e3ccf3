.. ---------------------------------------------------------------
.. design_review.rst  Review findings and what covers each
.. ---------------------------------------------------------------

kombuf design review
====================

1. Findings
-----------

The plan was reviewed before any design work, against the requirements
alone, by working concrete cases through it by hand. No circuit was
simulated in the review. Findings 12 to 14 come from a second review,
of the layout and extraction plan, which read the kit's rules, PCells
and decks. Findings 15 to 21 come from a third review of the drawn
core, which ran its extraction outside the locked corners (commit
badf76f) and read its netlists, benches, layout scripts and CI
outputs. Findings 22 to 27 come from a fourth review, which ran the
extracted core of commit eaf5eea at the vertices of the ranges that no
locked corner or crossing covered and from a 0.6 V supply, and read
its benches, measurements and model. Findings 28 to 33 come from a
fifth review, which ran the extracted core of commit f1aa9a6 with the
thd deck at 330 and 360 mVpk, from a 0.6 V supply at four corners, and
through a clean-clone CI run whose run folders gave the CPU time and
simulated span of each bench. The table below keeps each
finding with the test or run that now covers it in this project. The skew of finding 7
and the S*t_dec of finding 11 come from ``make blocks`` in the CI run of
commit 0ba211b (``CI=true bash .ci/run``), and the overshoot spread of
finding 11 from the CI run of commit b19b1bb, which simulated the
netlists of commit 923bf1c.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - No.
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 1
     - The offset row read a figure from the hold bench, which never
       printed it, so the row would fail as missing at every landing.
     - serious
     - The row reads offset.offset_mv from a short offset bench of its
       own.
     - benches/offset.sp, the offset row over 30 samples in
       ``signoff run``
   * - 2
     - At ss with 300 mVpk at 1 kHz the output needs 0.71 of the loop's
       time and the extractor 0.37, so the loop slews and THD exceeds
       1 %.
     - serious
     - The two shares are budgeted together at 0.7 or less, with
       I_out of 300 nA or more each way at 0.3 and 0.9 V and I_cmx of
       0.6 uA or more at ss.
     - benches/out.sp and benches/cmx.sp print the currents;
       benches/hold.sp prints share_out and share_cmx; the thd row at ss
   * - 3
     - The decision time left out the summing-node pole and the first
       stage's Miller charge, so a detector bench fed by an ideal ramp
       would never see the ripple at ff.
     - serious
     - t_dec = tau_S + t_m + t_d, measured through the real kombuf_sum.
     - benches/det.sp (t_dec_ns, tau through kombuf_sum), the ripple
       row at ff
   * - 4
     - The common-mode dither makes the differential loop
       proportional, so the rise time and THD at ss depend on band A,
       which the plan had not budgeted.
     - serious
     - Band A is budgeted (20 mV or less at ss, twice the differential
       loop's own band everywhere), with Ccm of 15 to 25 pF.
     - band_mvpp and dither_us in benches/hold.sp, the rise and thd
       rows at ss
   * - 5
     - 46 long transients at 5 CPU-minutes a run came to 29 minutes on
       8 cores before any other step.
     - serious
     - Fixed bench lengths, about 30 ms of simulated time a landing, at
       most 5 CPU-minutes a simulated millisecond at ff.
     - One hold run at ff, timed (section 2), and the duration of each
       CI run
   * - 6
     - An operating point at VDD = 0 puts OUT and CMC near IN through
       the well diodes, so start-up would time a 0.1 V move.
     - minor
     - Every bench sets OUT and CMC to 0 V by .ic, without uic, and
       ramps the supply in 10 us.
     - the startup row at every corner
   * - 7
     - DPB comes from stage 3 and DN from stage 4, so every sweep of the
       common-mode loop opens a push one stage wide.
     - minor
     - The late stages are sized for their real gate load, to switch
       within 2.5 ns each at ss (skew 2.0 to 4.2 ns).
     - skew_ns in benches/det.sp
   * - 8
     - The extractor current was specified at CMC = 0.9 V at ss, where
       it is not needed, which forces about 1.9 uA at ff.
     - minor
     - I_cmx is specified over CMC = 0.3 to 0.65 V at ss, with 2 uA at
       most at ff.
     - icmx_up_ua and icmx_dn_ua in benches/cmx.sp
   * - 9
     - The step bench prints one figure for each edge while a row
       reads one figure.
     - minor
     - Not taken: every value printed under a name is judged, so both
       edges are held by one row.
     - the rise and overshoot rows
   * - 10
     - The rows run on leaf blocks extracted one by one and joined by a
       schematic top level, so coupling between leaves (1 fF from DP to
       SN moves SN by 8.6 mV) is never simulated.
     - serious
     - The core is drawn and extracted whole, with the routing between
       leaves and Ccm over the resistors, and every binding row runs on
       that extraction. The full-swing nets couple less than 1 aF
       into SP or SN (doc/layout.rst, section 4).
     - drc and lvs of signoff/kombuf_core.toml, the binding rows of
       signoff/kombuf.toml on the extracted core
   * - 11
     - The overshoot depends on the phase of the common-mode dither at
       the edge, and a bench with one edge for each direction can miss
       the worst phase.
     - serious
     - benches/step.sp makes seven edges in each direction, 50.37 us
       apart, so that each meets the dither at another phase, and
       prints the overshoot of each (four in each direction, 115.37 us
       apart, since finding 17). The case held: at ss the overshoot
       spread from 0.2 to 7.95 mV over the edges. S*t_dec from the
       block benches is 7 to 11 mV, within 12 mV, at the three
       corners.
     - the overshoot row at every corner
   * - 12
     - One 20 pF MIM of 115 x 115 um breaks MIM.g, which allows at most
       5,625 um2 in one device, so drc would fail on kombuf_cmx and the
       core.
     - serious
     - Ccm is four units of 57.74 um (5 pF each), 2 um apart, each with
       its own Metal5 plate at VSS, and the netlist writes the same four
       instances.
     - drc and lvs of signoff/kombuf_cmx.toml and of the core
   * - 13
     - Four single-finger ABBA halves in one diffusion put both row ends
       on chain A's output, so an end dummy shares that drain and LVS
       keeps it, and p1 carries more junction than n1.
     - minor
     - Each half is two fingers with the drain between them, every row
       ends on its source rail and the dummies are tied off; the
       schematic carries the same halves.
     - lvs of signoff/kombuf_det.toml and its skew row
   * - 14
     - R1 = R2 = 5 units and R3 = R4 = 9 units cannot share a centroid
       in one row, because equal odd sets differ by one pitch.
     - minor
     - The units are halved to 10 and 18, laid in ABBA groups, and the
       layout script asserts a zero centroid residue.
     - layout/sum.py (the assertion runs at every ``make layout``),
       lvs of signoff/kombuf_sum.toml
   * - 15
     - THD at ff, 1.08 V, 70 C with best-case passives reads 1.56 % on
       the extraction: at the positive peak the extractor's pull-down
       (CMC near 0.21 V) and the output's push (0.18 V of headroom)
       fill the whole period, and the cmx bench never swept CMC below
       0.3 V. The schematic gave 0.65 %.
     - serious
     - The corner is locked as ff_1p08V_70C, and every configuration
       runs it. The push stack is sized for the peak's need at that
       corner (0.3/5 um), and the pull-down at CMC = 0.2 V is held by a
       row (doc/failures.rst, item 12).
     - the thd row at ff_1p08V_70C, row icmx_low of
       signoff/kombuf_cmx.toml
   * - 16
     - The stability row is one-sided at ss: falling edges overshoot by
       12.6 to 13.5 mV and rising ones by 1.6 to 1.8 mV, because the
       pull (0.84 uA) outweighs the push (0.60 uA) there and the sizing
       script checked the balance at tt only.
     - serious
     - The sizing script prints the balance at every locked corner and
       sizes against the worst, with the pull held under the push at ss
       (0.15/12 um) (doc/failures.rst, item 13).
     - overshoot_rise_mv and overshoot_fall_mv of the step bench at
       ss, the overshoot row at every corner
   * - 17
     - The rise figure takes its levels 30 to 50 us after each edge, so
       an exponential with a 35.2 us rise reads 26.2 us, and a failed
       measure keeps the previous edge's figures.
     - serious
     - Levels 100 us after each edge, the swing checked against the
       source step, a failed edge fails the run, eight edges at
       different dither phases (doc/failures.rst, item 14).
     - tests/test_measure.py (a 16 us exponential reads 35.16 us), the
       rise row
   * - 18
     - The start-up figure compares 500 to 700 us with the mean of 600
       to 700 us, so a 1 ms tail 10 mV off at 500 us reads 1.4 mV, and
       only OUT = CMC = 0 is started.
     - serious
     - A longer hold run (1.5 ms, now 1.0 ms, section 2), a fitted
       tail, and a second start from OUT and CMC at the supply
       (doc/failures.rst, item 14).
     - tests/test_measure.py (the tail reads 10 mV), the startup row
       with both starts at every corner and crossing
   * - 19
     - 58 pieces of the resistor array reach no device and the dummy
       output stage floats, and held-out transient runs of the
       extracted core stopped with "timestep too small".
     - serious
     - The dummy stage's nodes are tied to their rails. The 58 nets
       are the rhigh bodies, which Magic extracts as nodes of their
       own; they are no metal and stay listed as a tool row. Every
       configuration runs with rshunt of 1e12 Ohm. The held-out runs
       completed on the present core (doc/failures.rst, item 15).
     - tests/test_extraction.py, every bench at the locked corners and
       at the crossings (doc/crossings.rst)
   * - 20
     - The det bench ramps chain P upward only, and its dead zone is a
       sweep artefact (0.8 times a times the 50 uV step).
     - minor
     - Both chains in both directions, the zone from 50 nV sweeps,
       which halving moves by 0.2 % at tt; the model reads each chain's
       law and zone.
     - the det bench, model_thd at the four locked corners
   * - 21
     - Power is quoted without its corner: 12.9 uW at ff, 1.32 V, 70 C
       and 1.86 uW at ss, where the README says less than 10 uW.
     - minor
     - The README and the datasheet give the hold bench's power at
       every locked corner; the power row binds at tt alone.
     - the datasheet's section 5.3, the README results
   * - 22
     - THD at fs, 1.08 V, 70 C with best-case passives is 5.93 %: CMC
       sits at 0.18 to 0.20 V at the positive peak, where the extractor
       pulls down 60 to 62 % of the time and the output pushes 38 to
       40 %, so states 00 and 01 never come.
     - serious
     - The corner is locked as fs_1p08V_70C. The first stage is chosen
       for the trip point nearest half the supply (0.494 V at fs against
       0.428 V), which raises CMC at the peak and cuts the network's and
       the load's needs; the pull-down is sized over the loop's CMC span
       at five corners (doc/failures.rst, item 20). The budgets are
       worked through again in section 3 below. The shares stay above
       0.7 at two corners (item 21, signoff/pending). Three drawn
       attempts with longer arms read 0.728, 0.690 and 0.705 at fs, and
       were not kept (signoff/attempts/, items 21 and 23).
     - the thd row and the peak_shares row at fs_1p08V_70C, make
       pvt-map (doc/crossings.rst, section 6)
   * - 23
     - From a 0.6 V supply the unchanged core gives 13 % THD with
       150 mVpk about 0.3 V, because CMC sits at 0.12 V at the peak.
     - minor here
     - None asked. The trip point now sits at 0.46 to 0.50 of the
       supply at the locked corners, which centres the CMC span at any
       supply; the core was not run from 0.6 V again.
     - nothing yet
   * - 24
     - The step bench's edges meet one or two phases of the dither a
       direction, so the worst figure at ss comes from one edge.
     - minor
     - Each edge is placed during the run at its own eighth of the
       dither period, measured from DP just before it, and each edge's
       phase is printed (doc/failures.rst, item 17).
     - tests/test_measure.py (known phases, both orders), the overshoot
       row, phase_gap_rise and phase_gap_fall in the step bench
   * - 25
     - The precharged start of the hold bench is not precharged, because
       its .ic applies while VDD is 0.
     - minor
     - OUT and CMC are clamped to a copy of the supply ramp through
       100 Ohm and released at 10 us; the measurement checks them at
       the supply there (doc/failures.rst, item 18).
     - tests/test_measure.py (start_out_mv, start_cmc_mv), the startup
       row with both starts
   * - 26
     - The THD sweep and its curve predate the output stage's resizing,
       this document gave the offset bench's old window, and the model's
       two share figures always add to one.
     - minor
     - The sweep is run again on the final design, the window is no
       longer quoted here, and the model prints model_peak_shares, the
       same figure as the thd bench's peak_shares.
     - doc/thd_sweep.csv (its first lines name its commit),
       tests/test_model.py
   * - 27
     - A 100 Hz sine run with a 200 ns print step stops with "Timestep
       too small" at IN on the extracted core.
     - minor
     - No option removes it; the datasheet gives the options, the
       10 ns largest step of the project's benches, and 5 ns for a run
       that stops (doc/failures.rst, items 19 and 29).
     - the datasheet's section 3.1
   * - 28
     - THD at fs_1p08V_70C is 0.43 % at 300 mVpk, 1.13 % at 330 mVpk
       and 3.97 % at 360 mVpk, with the pull-down and push states taking
       0.95, 0.998 and 1.0 of the time about the peak, so the row's
       57 % margin hides an amplitude margin under 10 %. Near 0.93 V the
       push, a stack of two PMOS, has 0.15 V across it.
     - serious
     - A push whose strength rises at the top of the swing without
       rising at mid-swing, and a project row of THD at 330 mVpk at
       every locked corner. This belongs to the work on the push and
       the 0.6 V range, which has not landed.
     - nothing yet (signoff/pending, review_thd_amplitude)
   * - 29
     - No row watches the trough. The states 00 and 01 take 0.69 to
       0.78 of the time about the negative peak, and CMC reaches about
       0.87 V at ff_1p32V_70C, above the cmx bench's sweep.
     - serious
     - The thd bench prints trough_shares and CMC at both extremes, and
       the cmx bench holds the pull-up at the highest CMC of the loop.
     - trough_shares of the thd bench, the icmx_high row of
       signoff/kombuf_cmx.toml
   * - 30
     - Band A breaks the plan's dither condition at tt and ss (8.47
       and 8.57 mV against 2*a*S*t_dec of up to 10.2 and 10.0 mV) with
       no limit cycle, so the criterion that sizes Ccm does not describe
       the loop.
     - minor
     - The onset of the limit cycle is found directly with hold runs
       over Ccm at tt and ss, and the band budget is restated from it
       (doc/operation.rst, section 1).
     - ``make band-onset``, recorded in doc/operation.rst, section 1
   * - 31
     - doc/operation.rst gave a trip point of 504.1 mV and a crowbar of
       2.27 uA where the det bench reads 582 mV and 4.25 uA at tt and
       10.45 uA at ff_1p32V_70C, and the power at the worst corner
       (17.6 uW) was quoted nowhere beside the typical one.
     - minor
     - doc/operation.rst, section 2, is regenerated from a recorded run,
       the crowbar's miss is listed, and the README gives the worst
       corner's power beside the typical one.
     - the det bench (icrowbar_ua), the datasheet's power table,
       signoff/pending (budget_crowbar)
   * - 32
     - From a 0.6 V supply the landed core holds half the supply but
       not the swing (an input of 0.45 V stalls OUT at 0.232 V at fs,
       0.54 V, 70 C; 6.6 % THD at 150 mVpk, 150 Hz at tt).
     - serious for the 0.6 V version
     - An architecture change in which one drawn core serves both
       ranges, reviewed before design. It belongs to the work on the
       push and the 0.6 V range, which has not landed.
     - nothing yet (signoff/pending, version_0v6)
   * - 33
     - CI simulated the transistors' THD twice, once in the thd bench
       and once in the model bench, 34.4 ms of the extracted core in
       all.
     - minor
     - One thd bench runs the thd deck and the block decks and prints
       the THD, the shares and the model's agreement; the budget is the
       simulated span, which CI counts and holds at 28 ms.
     - ``make span`` in CI (benches/span.py, tests/test_span.py), the
       README's section 5
   * - 34
     - A step edge swept over the dither period overshot up to
       20.34 mV at four 1.32 V crossings, between the step bench's
       phases.
     - serious
     - Lead capacitors across R3 and R4 cancel the summing node's lag
       (section 4).
     - ``make step-phase``
   * - 35
     - No model THD at tt_1p08V_0C and ss_1p32V_0C_wcs: the det deck
       read dead zones of -1.35 and -5.34 uV, a sign the DC solver sets.
     - minor
     - Each zone on two grids; an unresolved sign reads zero.
     - model_thd row, ``make pvt-map-agree``


2. Measurements behind the findings
-----------------------------------

The CPU cost of finding 5 was measured with ``signoff sim
signoff/kombuf.toml hold --corner ff_1p32V_70C`` on the first-cut
netlists before commit d8e8451. This one hold run of 0.7 ms took 99 s
of CPU, which is 2.4 CPU-minutes a simulated millisecond, against the
ceiling of 5.

The drawn core was timed the same way, with ``signoff sim
signoff/kombuf.toml hold --corner ff_1p32V_70C`` on the extracted core.
With ngspice's default Sparse solver the extracted hold run at the
typical corner took 373 s of CPU (8.9 CPU-minutes a simulated
millisecond), and with KLU 207 s, with the same figures to four digits,
so every configuration now selects KLU (the noise deck keeps Sparse).
With KLU the ff hold run took 232 s of CPU on the layout of commit
fed80fb and 268 s on the final layout of commit 09837b2, which is 5.5
and 6.4 CPU-minutes a simulated millisecond, against 2.4 on the
schematic and the ceiling of 5. The second run shared the machine with
nine other simulations, which inflates its CPU time. The whole
``signoff run signoff/kombuf.toml`` on the extracted core took 136
CPU-minutes on the layout of commit fed80fb, which is about 68 minutes
of simulation on two cores.

The CI run of commit e903fde (``CI=true bash .ci/run`` on a fresh clone
with an empty HOME) took 25.5 minutes of wall time and 142 CPU-minutes
on 8 cores. The same work on two cores is about 71 minutes, against the
limit of 120. With the model bench (its own block runs and a thd run
of the extracted core at each corner) and the two circuit faults, the
CI run of commit 4cba335, made the same way, took 24.2 minutes of wall
time and 137 CPU-minutes (136 min user, 1 min system) on 8 cores, about
68 minutes on two cores.

The fourth locked corner, the 1.5 ms hold bench with its second start,
the longer step bench and the det bench's both directions raised that
to 209 CPU-minutes in the clean-clone CI run of commit 6aca185, which
shared the machine with the crossings run. The offset bench now runs
0.2 ms, the follow bench 0.75 ms and the thd and psrr benches 1.2 ms,
each window starting where the loop had settled (the comments in the
decks give the checks). The clean-clone CI run of commit b3d7483
(``CI=true bash .ci/run``, empty HOME, nothing else running) then took
28.5 minutes of wall time and 168 CPU-minutes (166.7 min user, 1.2 min
system) on 8 cores, about 84 minutes on two cores, against the limit of
120. The same run of commit 5246805, which changed no bench or netlist,
took 29.0 minutes and 176 CPU-minutes, and of commit b26ad30, which
changed no bench or netlist either, 30.1 minutes and 185 CPU-minutes
(11023 s user, 80 s system) with identical figures. The same work thus
spreads from 168 to 185 CPU-minutes between runs, and the larger figure
was over the 180 that a 2-core machine allows, and signoff/pending
listed it until the run below.

With the fifth locked corner, the step bench's placed edges, the hold
bench's clamped second start, and offset and follow runs 45 and 40 %
shorter, the clean-clone CI run of commit edd2baf (``CI=true bash
.ci/run``, empty HOME) took 32.9 minutes of wall time and 186
CPU-minutes (11128 s user, 48 s system) on 8 cores, while two ngspice
runs of another worktree shared the machine. By the run folders' times
the hold bench took 30 % of the simulation, the thd bench 18 %, the
model bench's own thd run 15 %, step 13 %, offset 7 %, follow 7 % and
psrr 3 %. The run is over the 180 CPU-minutes that a 2-core machine
allows.

The thd and psrr benches, and the model bench's own thd run, then took
their period from 0.1 ms instead of 0.2 ms and stop at 1.1 ms. On the
extracted core of commit c034588 the two windows of one run differ in
THD by 0.00024 % at most over the five corners and in PSRR by 0.0003 dB,
and the model's own THD moves by 0.3 % of its value at most. A print
step of 20 ns instead of 10 ns saved only 4 to 9 % of the thd bench's
time and was not taken. The clean-clone CI run of commit 289d3d8
(``CI=true bash .ci/run``, empty HOME, nothing else running) took
26.3 minutes of wall time and 177 CPU-minutes (10586 s user, 43 s
system) on 8 cores, about 89 minutes on two cores. The same run of
commit 3617904, which changed no bench or netlist, while three ngspice
runs of another worktree shared the machine, took 36.1 minutes and
173 CPU-minutes (10328 s user, 43 s system) with identical figures.
Identical work has spread by about 10 % between runs, so the margin of
3 to 7 CPU-minutes is smaller than that spread.


The clean-clone CI run of commit f1aa9a6 simulated 34.4 ms of the
extracted core, counted as the sum of each deck's .tran span over
corners and samples, and the model bench ran the thd deck a second time
at every corner. The thd bench now runs the thd deck and the block
decks itself and prints the THD, the shares and the model's agreement,
which saves 5.5 ms. The hold bench was cut from 1.5 to 1.0 ms on its
own waveforms: a copy of its first start, run to 1.5 ms at the five
locked corners on the extracted core of commit f1aa9a6 (``signoff sim``
of a scratch configuration holding that deck), gave the figures below
when the run was taken as if it had ended at 1.0 ms, with every window
moved to the new end. No figure moved by more than 0.13 %.

.. list-table::
   :header-rows: 1

   * - Corner
     - Power, uW (1.5 / 1.0 ms)
     - Start-up, mV
     - Ripple, mV pp
     - Band A, mV pp
   * - tt_1p20V_27C
     - 6.8361 / 6.8366
     - 0.1543 / 0.1540
     - 0.2177 / 0.2170
     - 8.4716 / 8.4717
   * - ss_1p08V_0C
     - 2.4736 / 2.4769
     - 0.2220 / 0.2219
     - 0.3859 / 0.3860
     - 8.5685 / 8.5688
   * - ff_1p32V_70C
     - 17.5988 / 17.5958
     - 0.2857 / 0.2856
     - 0.3980 / 0.3981
     - 6.7936 / 6.7936
   * - ff_1p08V_70C
     - 7.9122 / 7.9123
     - 0.2404 / 0.2401
     - 0.4098 / 0.4096
     - 6.1425 / 6.1423
   * - fs_1p08V_70C
     - 4.9683 / 4.9692
     - 0.2981 / 0.2978
     - 0.5471 / 0.5473
     - 6.4409 / 6.4405

The start-up figure's fitted tail still reads a 1 ms tail, 10 mV off at
500 us, as 10 mV in a 1.0 ms run (tests/test_measure.py). Simulator
options were not changed. The clean-clone CI run of commit 3182719
(``CI=true bash .ci/run``, empty HOME, nothing else running) then
simulated 26.35 ms of the extracted core, by ``make span``, and took
17.0 minutes of wall time and 111 CPU-minutes (6615 s user, 54 s
system) on 8 cores, about 56 minutes on two. Its figures equal those of
the clean-clone run of commit 9bf64b2 to the last digit.


3. Budgets after the trip point change
--------------------------------------

Finding 22 changed the first stage's trip point, which is an
architecture change, so the budgets of the plan's sections 2 and 4
were worked through again on the drawn core of commit 2dcbb66. The
first stage's PMOS went from 1.2/6 to 2.0/4 um and the extractor's
pull-down from 0.15/6 to 0.2/9 um; the arms, the output stage and Ccm
are unchanged. The loop holds SP at the trip point, so CMC =
(VT - a*IN)/(1 - a) spans 0.33 V for IN from 0.3 to 0.9 V at
a = 0.357, and the trip point places that span.

The table below gives, at each locked corner, the trip point of the
sizing tables, the CMC span that sizing/size.py computes from it, the
CMC that the extracted thd run holds about each peak, and the loop's
shares at the positive peak from the formula of doc/failures.rst,
item 21, against the thd bench's peak_shares. The runs are ``signoff
sim`` of the thd deck with CMC, DP and DN saved, and of
signoff/kombuf.toml (thd).

.. list-table::
   :header-rows: 1

   * - Corner
     - VT (V)
     - CMC at peak and trough, formula (V)
     - CMC at peak and trough, extracted (V)
     - Shares at the peak, formula
     - peak_shares, extracted
   * - tt_1p20V_27C
     - 0.576
     - 0.396, 0.730
     - 0.395 to 0.440, 0.704 to 0.750
     - 0.67
     - 0.651
   * - ss_1p08V_0C
     - 0.499
     - 0.277, 0.610
     - not saved
     - 0.73
     - 0.693
   * - ff_1p32V_70C
     - 0.665
     - 0.534, 0.868
     - not saved
     - 0.65
     - 0.635
   * - ff_1p08V_70C
     - 0.529
     - 0.323, 0.656
     - 0.318 to 0.343, 0.621 to 0.651
     - 0.90
     - 0.871
   * - fs_1p08V_70C
     - 0.494
     - 0.269, 0.602
     - 0.264 to 0.285, 0.566 to 0.596
     - 0.99
     - 0.950

At the low supply CMC now spans 0.26 to 0.66 V, so the pull-down keeps
at least 0.26 V and the pull-up 0.42 V across it. At 1.32 V the span
moves up to 0.53 to 0.87 V, where the pull-up keeps 0.45 V and the
pull-down reaches 1.97 uA in the tables, inside the 2 uA limit at ff.
The shares budget of 0.7 is still missed at ff_1p08V_70C and
fs_1p08V_70C, for the reason of doc/failures.rst, item 21, and
signoff/pending lists it.

The other budgets that the change touches were measured on the same
commit at the typical corner (``signoff sim signoff/kombuf.toml psrr
noise offset --corner tt_1p20V_27C --samples 30``, and hold).

.. list-table::
   :header-rows: 1

   * - Budget
     - Before (CI run of commit b3d7483)
     - After (commit 2dcbb66)
     - Reason
   * - Supply power at tt
     - 5.04 uW
     - 6.84 uW
     - each first stage's crowbar current rose from 1.14 to 1.75 uA
   * - Offset, 30 samples
     - -18.98 mV
     - -18.93 mV
     - the mean moved to -1.3 mV as VT came to the input's 0.6 V; sigma
       rose to 5.87 mV
   * - Input noise (estimate)
     - 69.2 uVrms
     - 67.6 uVrms
     - the first stages' flicker noise stays the main part; the rhigh
       arms give 7.2 uVrms
   * - PSRR at tt
     - 33.9 dB
     - 32.8 dB
     - not split by mechanism here; the stretch row stays listed
   * - Skew of DPB against DN at ss
     - 5.44 ns
     - 8.03 ns
     - DN drives the larger pull-down gate (1.8 against 0.9 um2)
       through stage 4; not separated from the first stage's change


4. Review of the lead capacitors
--------------------------------

Finding 34 added two capacitors to the summing network, which is an
architecture change, so the rows, the listed misses and the budgets
that it could move were read again on the clean-clone CI run of commit
449c918 (``CI=true bash .ci/run``, empty HOME), against the CI run of
commit 9bf64b2 on the network before them, whose design files are
those of commit 13f7abe. C3 runs from IN to SP and C4 from FB to SN,
204 fF each, with R3*C = R1*C_S, C_S = 369 fF being the summing node's
own load (sizing/size.py). The arms, the detector, the extractor and
the output stage are unchanged. The IN ripple comes from 20 us runs at
DC input 0.6 V at tt on the two extracted cores, outside CI.

.. list-table::
   :header-rows: 1

   * - Quantity
     - Before (CI of 9bf64b2 unless named)
     - After (CI of 449c918)
     - Reason
   * - Lag of SP from IN, tt (the thd bench's sum run)
     - 474 ns
     - 24 ns
     - the divider is about flat; -75 ns at ss and +36 to +59 ns at
       the fast corners, as rhigh and cap_cmim move apart
   * - Lag of SP from CMC, tt
     - 394 ns
     - 655 ns
     - C3 loads SP from CMC's side (both from a copy of the sum bench
       on the schematic, outside CI)
   * - t_dec at ss, both chains, three rates
     - 714 to 973 ns (det bench, commit 2dcbb66)
     - 31 to 288 ns
     - the summing node's lag was most of it (budget_tdec is met)
   * - Overshoot, step bench, worst corner
     - 11.82 mV at ss_1p08V_0C
     - 4.50 mV at fs_1p08V_70C
     - the push ends about as OUT reaches its level
   * - Skew of DPB against DN at ss
     - 8.03 ns (det bench, commit 2dcbb66)
     - 6.23 ns
     - SP carries 1.5 fF more than SN in the sum cell
       (doc/failures.rst, item 28)
   * - Offset, 30 samples
     - -18.93 mV
     - 21.57 mV
     - mean 0.44 mV, sigma 7.04 mV against 5.87 mV at commit 2dcbb66
       (section 3); not split by source
   * - THD, worst corner
     - 0.43 % at fs_1p08V_70C
     - 0.62 % at fs_1p08V_70C
     - the model of the run reads the same (0.06 dB apart) and
       1.23 % at 330 mVpk (review_thd_amplitude)
   * - Model against transistors, THD
     - 1.05 to 2.33 dB
     - 0.02 to 1.08 dB
     - the lag from IN is now small and the model's lead term follows it
   * - peak_shares at fs_1p08V_70C
     - 0.950
     - 0.950
     - unchanged
   * - trough shares at ff_1p32V_70C
     - 0.782 (thd bench, commit 21b675c)
     - 0.782
     - unchanged
   * - Ripple, worst corner
     - 0.55 mV pp
     - 0.71 mV pp
     - band A is wider, 6.92 to 10.60 mV against 6.14 to 8.57 mV
   * - Dither period over the locked corners
     - 0.9 to 1.9 us (datasheet, section 3.1)
     - 1.0 to 2.5 us
     - CMC reaches SP and SN more slowly
   * - PSRR at tt (stretch)
     - 32.81 dB
     - 32.31 dB
     - not split by mechanism here
   * - Input noise at tt (stretch, estimate)
     - 67.61 uVrms
     - 67.60 uVrms
     - the capacitors add no noise source
   * - Supply power at tt
     - 6.84 uW
     - 6.63 uW
     - not split by mechanism here
   * - Ripple at IN, tt
     - 0.22 mV pp (core of 13f7abe)
     - 0.96 mV pp (core of 449c918)
     - SP's dither reaches the source through C3 and 100 kOhm
   * - Core area
     - 15534 um2 (layout of commit 89fbd9e)
     - 17433 um2
     - the capacitors lie left of the network

No listed miss grew by more than a tenth; PSRR fell by 0.50 dB, which is
6 % in amplitude. Every row held where it held before. At the crossings
and the vertices of the ranges (doc/crossings.rst, sections 7 and 8)
every row of the specification is met on the core with the capacitors;
THD at the worst vertex, ss_1p08V_70C_bcs, rose from 0.448 to 0.645 %,
and the sweep of one step edge over the dither phase reads 5.61 mV at
worst.
