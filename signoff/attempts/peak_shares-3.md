# peak_shares, attempt 3: 0.3 MOhm units and the push held at every corner

## Change and reason

On top of attempt 2, the rhigh units went from 0.26 to 0.3 MOhm
(92.55 um long, R1 = R2 = 2.4 MOhm, R3 = R4 = 6.0 MOhm, a = 0.286
unchanged), and sizing/size.py held the output stacks at 0.3 uA or more
at 0.3, 0.6 and 0.9 V at every corner instead of at ss alone, because
attempt 2's push of 0.25/5 um gave 0.284 uA at 0.9 V at fs_1p08V_70C,
under the output stage's iout row. It chose the push of 0.3/5 um again,
a pull-up of 0.25/2 um and a pull-down of 0.25/6 um. The longer arms cut
I_net and the output's need once more, and sizing/size.py put the worst
share at 0.71.

## Run

Branch ps3, commit bd62720 (sizes of c7c89f7), extracted core, from the
worktree's root:

    signoff sim signoff/kombuf.toml thd \
      --corner tt_1p20V_27C,ss_1p08V_0C,ff_1p32V_70C,ff_1p08V_70C,fs_1p08V_70C -j 3
    signoff sim signoff/kombuf.toml step hold follow \
      --corner tt_1p20V_27C,ss_1p08V_0C,ff_1p32V_70C,ff_1p08V_70C,fs_1p08V_70C -j 3
    signoff sim signoff/kombuf.toml offset --corner tt_1p20V_27C --samples 30 -j 3
    signoff sim signoff/kombuf.toml psrr noise --corner tt_1p20V_27C -j 2

## Figures

| Row                 | Limit   | tt_1p20V_27C | ss_1p08V_0C | ff_1p32V_70C | ff_1p08V_70C | fs_1p08V_70C |
|---------------------|---------|--------------|-------------|--------------|--------------|--------------|
| peak_shares         | <= 0.7  | 0.536        | 0.552       | 0.539        | 0.669        | 0.690        |
| function (mV)       | <= 30   | 9.71         | 12.13       | 15.99        | 16.53        | 19.24        |
| power (uW)          | <= 10   | 6.98         | tt only     | tt only      | tt only      | tt only      |
| offset (mV)         | <= 30   | -24.92       | tt only     | tt only      | tt only      | tt only      |
| ripple (mVpp)       | <= 10   | 0.203        | 0.261       | 0.345        | 0.301        | 0.380        |
| thd (%)             | <= 1    | 0.369        | 0.471       | 0.394        | 0.363        | 0.412        |
| rise (us)           | <= 35   | 4.72         | 5.96        | 4.58         | 5.60         | 7.02         |
| overshoot (mV)      | <= 15   | 12.58        | 16.10       | 14.52        | 6.63         | 5.83         |
| startup (mV)        | <= 10   | 0.136        | 0.149       | 0.255        | 0.179        | 0.212        |

The overshoot is the worse of the rising and falling edges (10.08 and
12.58 mV at tt, 8.62 and 16.10 at ss, 14.52 and 9.31 at ff_1p32V_70C).
The offset is |mean| + 3 sigma of 30 samples (mean -2.63 mV, sigma
7.43 mV). PSRR read 33.98 dB and the noise estimate 84.2 uVrms (83.5 of
it from the first stages' flicker noise). model_thd was not run. The
block benches (`signoff sim signoff/kombuf.toml det cmx out sum` at the
five corners) read t_dec of 1104 to 1424 ns at ss (714 to 973 ns on the
landed design), a skew of 9.34 and 10.28 ns at ss, the extractor and
output currents within their rows, and the det bench failed at
ff_1p32V_70C (its downward fine sweep of chain N left its grid three
times). The drawn core is 138.09 x 149.43 um, 20,635 um2 against the
0.02 mm2 of the floor plan.

## Result

Not kept. peak_shares is met at every locked corner (0.690 at
fs_1p08V_70C, 1.4 % of margin), but the overshoot row is missed at
ss_1p08V_0C with 16.10 mV against 15 mV (doc/failures.rst, item 23).
Attempt 2 left every binding row met with 0.728 but its push misses the
output stage's iout row at fs_1p08V_70C, so the landed design stays
that of attempt 1. Attempt 4 (signoff/attempts/peak_shares-4.md) lies
between attempts 2 and 3.
