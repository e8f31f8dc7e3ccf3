# peak_shares, attempt 2: longer arms and a stronger extractor

## Change and reason

The summing network went from 10 and 18 units of 0.2 MOhm (R1 = 2.0,
R3 = 3.6 MOhm, a = 0.357) to 8 and 20 units of 0.26 MOhm (R1 = 2.08,
R3 = 5.2 MOhm, a = 0.286), drawn as 80.2 um rhigh units in the same
58 places. sizing/size.py let the extractor reach 4 uA at ff instead of
2 uA, and took the pair with the least share of the loop's time whose
gates a late stage still drives within the skew budget. It chose a
pull-up of 0.15/1.5 um and a pull-down of 0.2/5 um (was 0.15/2 and
0.2/9) and a push of 0.25/5 um (was 0.3/5).

At the positive peak the state 00 keeps
f00 = ((1 - f_out) * I_down - I_net)/(I_down + I_up) of the time, and
I_net = 2*|IN - VT|/R3 and the output's need |IN - VT|/R4 both fall as
the arms grow. A smaller a also narrows the CMC swing, so CMC sits
higher at the peak (0.332 V against 0.269 V at fs_1p08V_70C), where
the pull-down has more voltage across it. sizing/size.py put the worst
share at 0.76 (0.99 before).

## Run

Branch ps2, commit 8d7ae2d (sizes of 40c1031), extracted core, from the
worktree's root:

    signoff sim signoff/kombuf.toml thd step hold follow \
      --corner tt_1p20V_27C,ss_1p08V_0C,ff_1p32V_70C,ff_1p08V_70C,fs_1p08V_70C -j 3
    signoff sim signoff/kombuf.toml offset --corner tt_1p20V_27C --samples 30 -j 3
    signoff sim signoff/kombuf.toml psrr noise --corner tt_1p20V_27C -j 2
    signoff sim signoff/kombuf.toml det cmx out sum \
      --corner tt_1p20V_27C,ss_1p08V_0C,ff_1p32V_70C,ff_1p08V_70C,fs_1p08V_70C -j 3

DRC and LVS were clean on the five drawn cells, and the extraction held
58 Rfloat lines (the rhigh bodies).

## Figures

| Row                 | Limit   | tt_1p20V_27C | ss_1p08V_0C | ff_1p32V_70C | ff_1p08V_70C | fs_1p08V_70C |
|---------------------|---------|--------------|-------------|--------------|--------------|--------------|
| peak_shares         | <= 0.7  | 0.524        | 0.548       | 0.520        | 0.693        | 0.728        |
| function (mV)       | <= 30   | 11.0         | 13.6        | 16.5         | 18.1         | 20.9         |
| power (uW)          | <= 10   | 6.91         | tt only     | tt only      | tt only      | tt only      |
| offset (mV)         | <= 30   | -18.9        | tt only     | tt only      | tt only      | tt only      |
| ripple (mVpp)       | <= 10   | 0.204        | 0.294       | 0.355        | 0.289        | 0.389        |
| thd (%)             | <= 1    | 0.309        | 0.443       | 0.306        | 0.314        | 0.373        |
| rise (us)           | <= 35   | 5.10         | 7.26        | 4.68         | 6.41         | 8.12         |
| overshoot (mV)      | <= 15   | 3.31         | 8.12        | 6.94         | 1.93         | 5.69         |
| startup (mV)        | <= 10   | 0.138        | 0.156       | 0.266        | 0.168        | 0.225        |
| iout, push (uA)     | >= 0.3  | 0.585        | 0.333       | 0.807        | 0.322        | 0.284        |
| skew (ns)           | <= 5    | 6.35         | 9.22        | failed       | 5.69         | 6.65         |

The offset is |mean| + 3 sigma of 30 samples (mean -1.09 mV, sigma
5.94 mV). PSRR read 33.3 dB (32.8 before) and the noise estimate
84.2 uVrms (67.6 before, 83.7 of it from the first stages' flicker
noise). model_thd was not run. The det bench failed at ff_1p32V_70C on
the extraction (its fine sweep of chain P left its grid three times),
as in the pending row det_dead_zone_ff, and completed there on the
schematic.

## Result

Not kept. peak_shares fell from 0.950 to 0.728 at fs_1p08V_70C and
every binding row was met, with the overshoot at ss down from 11.82 to
8.12 mV, but the row is still missed there. The push of 0.25/5 um
gives 0.284 uA at 0.9 V at fs_1p08V_70C, under the output stage's own
iout row of 0.3 uA, because sizing/size.py held that floor at ss alone.
Attempt 3 holds it at every corner and lengthens the arms again.
