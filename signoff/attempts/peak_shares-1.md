# peak_shares, attempt 1: the trip point nearest half the supply

## Change and reason

The first stage's PMOS went from 1.2/6 um to 2.0/4 um (two halves of
1/4 um, NMOS unchanged at 0.6/8 um), and the extractor's pull-down from
0.15/6 um to 0.2/9 um. sizing/size.py now chooses the first stage for
the trip point nearest VDD/2 at its lowest corner, and the extractor
pair for the least share of the loop's time at the two peaks.

The loop holds SP at the trip point VT, so CMC = (VT - a*IN)/(1 - a) at
the positive peak falls towards VSS when VT is low, where the pull-down
has little voltage across it, and the network's and the load's needs
grow with 0.9 V - VT. The trip point moved from 0.428 to 0.494 V at
fs_1p08V_70C and from 0.504 to 0.576 V at tt (sizing tables).

## Run

Commit 2dcbb66 (netlists and layout of 527dc4a), extracted core:

    signoff sim signoff/kombuf.toml thd step hold follow \
      --corner tt_1p20V_27C,ss_1p08V_0C,ff_1p32V_70C,ff_1p08V_70C,fs_1p08V_70C -j 4
    signoff sim signoff/kombuf.toml psrr noise offset --corner tt_1p20V_27C --samples 30 -j 2

## Figures

| Row               | Limit   | tt_1p20V_27C | ss_1p08V_0C | ff_1p32V_70C | ff_1p08V_70C | fs_1p08V_70C |
|-------------------|---------|--------------|-------------|--------------|--------------|--------------|
| peak_shares       | <= 0.7  | 0.651        | 0.693       | 0.635        | 0.871        | 0.950        |
| function (mV)     | <= 30   | 10.77        | 11.89       | 17.50        | 17.90        | 19.42        |
| power (uW)        | <= 10   | 6.84         | tt only     | tt only      | tt only      | tt only      |
| offset (mV)       | <= 30   | -18.93       | tt only     | tt only      | tt only      | tt only      |
| ripple (mVpp)     | <= 10   | 0.216        | 0.386       | 0.398        | 0.409        | 0.549        |
| thd (%)           | <= 1    | 0.170        | 0.203       | 0.131        | 0.165        | 0.428        |
| rise (us)         | <= 35   | 4.90         | 6.49        | 5.02         | 6.14         | 7.93         |
| overshoot (mV)    | <= 15   | 3.93         | 11.82       | 7.33         | 2.53         | 4.88         |
| startup (mV)      | <= 10   | 0.154        | 0.222       | 0.286        | 0.240        | 0.298        |

The offset is |mean| + 3 sigma of 30 samples (mean -1.33 mV, sigma
5.87 mV), printed with the sign of the mean. model_thd was not run in
this attempt.

## Result

Kept: THD at fs_1p08V_70C fell from 5.93 % to 0.43 % and every binding
row is met at the five corners. peak_shares is still missed at
ff_1p08V_70C and fs_1p08V_70C, because the common-mode dither gives the
pull-down state most of the time that the push leaves, in the ratio of
the extractor's currents at the peak's CMC (doc/failures.rst, item 21).
