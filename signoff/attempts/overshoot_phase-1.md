# overshoot_phase, attempt 1: first-stage PMOS at 1.8/3.6 um

## Change and reason

The worst overshoot over the dither phase is about S*t_dec, and t_dec is
mostly the first stages' gate charge through R1 || R3 (a copy of the
extracted det leaf with the first-stage devices at 0.15/0.5 um read
249 to 261 ns at tt against 575 to 691 ns). The first-stage PMOS holds
8 of the 12.8 um2 of gate on each of SP and SN. The attempt draws it at
1.8/3.6 um instead of 2/4 um: the same W/L, so the same trip point and
crowbar current, in 19 % less area, which the noise row allows within a
tenth. sizing/size.py took it from the tables with the first-stage area
capped at 6.5 um2 (sizing/candidates.py gained the width 1.8 um and the
length 3.6 um). layout/det.py moved the PMOS under the NMOS drain for
the shorter gate (P_OFFSET 4.46 um, sources at 0.15 and 8.11 um), the n1
escape from 4.7 to 5.1 um off the centre line, clear of the inner
PMOS's source, and each dummy PMOS's gate tie onto its own source.
tests/test_sources.py reads the new PMOS size. Nothing else changed, and
the branch is not part of main, so these values reproduce it.

## Run

Branch try-os1, commit 96b7474, extracted core, from the worktree's
root:

    make step-phase STEP_PHASE_CORNERS=ss_1p32V_70C,ff_1p32V_0C \
      STEP_PHASE_DIR=build/step_phase_att1
    signoff run signoff/kombuf_det.toml
    signoff run signoff/kombuf_core.toml
    signoff run signoff/kombuf.toml

DRC and LVS of kombuf_det and kombuf_core were clean. The three signoff
runs shared the machine with three step-phase runs, with a load of up
to 28 processes on 8 cores, and every hold run of signoff/kombuf.toml reached the
time-out of 30 minutes, so power, ripple and startup have no figure.

## Figures

The row, one edge a run over the whole dither period (limit 15 mV), on
the landed design (commit da78ac9) and on the attempt:

| Corner       | Rising, landed | Rising, attempt | Falling, landed | Falling, attempt |
|--------------|----------------|-----------------|-----------------|------------------|
| ss_1p32V_70C | 15.66          | 14.93           | 10.61           | 10.55            |
| ff_1p32V_0C  | 15.43          | 14.72           | 12.24           | 11.66            |

The binding rows and the listed misses of signoff/kombuf.toml on the
attempt (landed figures of the clean-clone CI of 9bf64b2 in brackets):

| Row                 | Limit   | tt_1p20V_27C   | ss_1p08V_0C    | ff_1p32V_70C   | ff_1p08V_70C   | fs_1p08V_70C   |
|---------------------|---------|----------------|----------------|----------------|----------------|----------------|
| function (mV)       | <= 30   | 10.67 (10.77)  | 11.79 (11.89)  | 17.47 (17.5)   | 17.73 (17.9)   | 19.30 (19.42)  |
| offset (mV)         | <= 30   | -16.71 (-18.93)| tt only        | tt only        | tt only        | tt only        |
| thd (%)             | <= 1    | 0.167 (0.170)  | 0.200 (0.203)  | 0.126 (0.131)  | no figure      | no figure      |
| rise (us)           | <= 35   | 4.88 (4.90)    | 6.88 (6.49)    | 5.00 (5.01)    | 6.31 (6.37)    | 8.18 (7.93)    |
| overshoot (mV)      | <= 15   | 7.37 (10.65)   | 8.10 (11.82)   | 6.76 (7.43)    | 2.01 (2.61)    | 3.80 (4.96)    |
| model_thd (dB)      | <= 3    | 1.58 (1.59)    | 0.96 (1.05)    | 1.89 (1.84)    | no figure      | no figure      |
| peak_shares         | <= 0.7  | 0.649 (0.651)  | 0.693 (0.693)  | 0.632 (0.635)  | no figure      | no figure      |
| psrr (dB, stretch)  | >= 35   | 32.82 (32.81)  | tt only        | tt only        | tt only        | tt only        |
| noise (uV, stretch) | <= 20   | 73.84 (67.61)  | 64.63 (59.38)  | 90.30 (82.31)  | 79.90 (73.03)  | 78.28 (71.62)  |
| power, ripple, startup |      | no figure      | no figure      | no figure      | no figure      | no figure      |

The step bench's overshoot figures are at its four phases a direction,
which meet the dither at other phases on the attempt than on the landed
design. The thd bench had no figure at ff_1p08V_70C and fs_1p08V_70C,
because its det deck failed there: the upward fine sweep of chain P left
its grid three times (signoff/pending, det_dead_zone_ff).

## Result

Not kept. The row is met at both crossings by 0.07 and 0.28 mV, 0.5 and
1.9 %, and the det bench, and with it the thd bench and the model, fails at two
locked corners. The noise row worsened by 8.8 to 9.7 %. With the noise
budget spent, the first-stage area gives no more than this. The other
crossings ran later on the landed design, and at ss_1p32V_0C it
overshoots 20.34 mV rising and 16.52 mV falling (doc/crossings.rst,
section 7), more than the 0.7 mV that the attempt gained could close.
The attempt was not run there.
