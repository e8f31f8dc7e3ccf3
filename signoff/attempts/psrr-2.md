# psrr, attempt 2: 0.32 MOhm units with the push held for the iout rows

## Change and reason

Attempt 1 (0.32 MOhm units, R1 = R2 = 3.2 MOhm, R3 = R4 = 5.76 MOhm,
a = 0.357) met the row, but the push of 0.25/5 um that sizing/size.py
chose for the longer arms gave 0.284 uA at OUT = 0.9 V at fs_1p08V_70C,
under the 0.3 uA of the output stage's iout row. sizing/size.py now
holds the push and the pull at 0.3 uA or more at every level and every
locked corner (the iout rows), not at ss alone, and chose the push of
0.3/5 um (as on the landed design), the pull of 0.15/12 um, an extractor
of 0.25/4 um and 0.2/9 um, and late detector stages 3 and 4 of
0.3/0.13 um NMOS and 0.6/0.13 um PMOS for the heavier gate load. The
layout of attempt 1 was kept, with the output and extractor stacks and
the late stages redrawn (DRC and LVS clean, 58 Rfloat lines, core
130.89 x 155.6 um).

## Run

Branch try-p2, commit 6e7f5cb, extracted core, from the worktree's root:

    signoff sim signoff/kombuf.toml psrr noise --corner tt_1p20V_27C -j 2
    signoff sim signoff/kombuf.toml step --corner tt_1p20V_27C,ss_1p08V_0C -j 2
    signoff sim signoff/kombuf.toml thd step follow hold \
      --corner tt_1p20V_27C,ss_1p08V_0C,ff_1p32V_70C,ff_1p08V_70C,fs_1p08V_70C -j 3
    signoff sim signoff/kombuf.toml offset --corner tt_1p20V_27C --samples 30 -j 2
    signoff sim signoff/kombuf.toml noise --corner ss_1p08V_0C,ff_1p32V_70C,ff_1p08V_70C,fs_1p08V_70C

The third command was stopped once the step bench had shown the
overshoot row missed at tt and ss, and the rest was run afterwards:

    signoff sim signoff/kombuf.toml thd step \
      --corner ff_1p32V_70C,ff_1p08V_70C,fs_1p08V_70C -j 3
    signoff sim signoff/kombuf.toml thd --corner tt_1p20V_27C,ss_1p08V_0C -j 2
    signoff sim signoff/kombuf.toml hold --corner ff_1p32V_70C,ff_1p08V_70C,fs_1p08V_70C -j 3

## Figures

| Row                 | Limit   | tt_1p20V_27C | ss_1p08V_0C | ff_1p32V_70C | ff_1p08V_70C | fs_1p08V_70C |
|---------------------|---------|--------------|-------------|--------------|--------------|--------------|
| psrr (dB)           | >= 35   | 36.08        | tt only     | tt only      | tt only      | tt only      |
| function (mV)       | <= 30   | 7.55         | 8.61        | 12.58        | 12.95        | 14.51        |
| power (uW)          | <= 10   | 6.46         | tt only     | tt only      | tt only      | tt only      |
| offset (mV)         | <= 30   | -17.43       | tt only     | tt only      | tt only      | tt only      |
| ripple (mVpp)       | <= 10   | 0.209        | 0.366       | 0.414        | 0.376        | 0.501        |
| thd (%)             | <= 1    | 0.202        | 0.232       | 0.203        | 0.178        | 0.204        |
| rise (us)           | <= 35   | 4.90         | 6.95        | 4.94         | 6.15         | 7.89         |
| overshoot (mV)      | <= 15   | 18.00        | 19.31       | 9.45         | 7.25         | 5.46         |
| startup (mV)        | <= 10   | 0.145        | 0.198       | 0.295        | 0.214        | 0.276        |
| peak_shares         | <= 0.7  | 0.565        | 0.599       | 0.555        | 0.738        | 0.794        |
| noise (uVrms)       | <= 20   | 67.42        | 59.40       | 81.82        | 72.56        | 71.13        |

The overshoot is 18.00 mV falling and 6.48 mV rising at tt, 19.31 mV
rising and 16.46 mV falling at ss. The offset is |mean| + 3 sigma of 30
samples (sigma 5.28 mV). On the landed design the same rows read
10.65 mV (tt, falling) and 11.82 mV (ss, rising) with the same push and
pull (clean-clone CI of commit 30e7a7e).

## Result

Not kept: the overshoot row is missed at tt and ss. The push and pull
are those of the landed design, so the 1.7-fold rise of the overshoot
is the decision time of the longer arms, whose resistance and body
capacitance both grow with the unit's length (doc/failures.rst,
item 24).
