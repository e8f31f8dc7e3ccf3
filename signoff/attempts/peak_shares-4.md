# peak_shares, attempt 4: 0.26 MOhm units with the push held at every corner

## Change and reason

Between attempts 2 and 3: the arms of attempt 2 (0.26 MOhm units,
R1 = R2 = 2.08 MOhm, R3 = R4 = 5.2 MOhm, a = 0.286) with the output
stacks held at 0.3 uA or more at every corner, as in attempt 3. Attempt 2
met every binding row but left the push under its iout row at
fs_1p08V_70C, and attempt 3's longer arms met the row but overshot at ss.
sizing/size.py chose the push of 0.3/5 um, a pull-up of 0.25/2 um and a
pull-down of 0.35/8 um, and, for the heavier gate load, late stages 3
and 4 of 0.3/0.13 um NMOS and 0.6/0.13 um PMOS (0.15 and 0.3 um before).
It put the worst share at 0.73.

## Run

Branch ps4, commit 1eb2613 (sizes of 6d88703), extracted core, from the
worktree's root:

    signoff sim signoff/kombuf.toml thd step \
      --corner tt_1p20V_27C,ss_1p08V_0C,ff_1p32V_70C,ff_1p08V_70C,fs_1p08V_70C -j 3
    signoff sim signoff/kombuf.toml hold follow \
      --corner tt_1p20V_27C,ss_1p08V_0C,ff_1p32V_70C,ff_1p08V_70C,fs_1p08V_70C -j 3
    signoff sim signoff/kombuf.toml offset --corner tt_1p20V_27C --samples 30 -j 3

DRC and LVS were clean, and the extraction held 58 Rfloat lines.

## Figures

| Row                 | Limit   | tt_1p20V_27C | ss_1p08V_0C | ff_1p32V_70C | ff_1p08V_70C | fs_1p08V_70C |
|---------------------|---------|--------------|-------------|--------------|--------------|--------------|
| peak_shares         | <= 0.7  | 0.529        | 0.541       | 0.532        | 0.679        | 0.705        |
| function (mV)       | <= 30   | 11.15        | 13.95       | 17.89        | 18.94        | 22.03        |
| power (uW)          | <= 10   | 7.11         | tt only     | tt only      | tt only      | tt only      |
| offset (mV)         | <= 30   | -28.41       | tt only     | tt only      | tt only      | tt only      |
| ripple (mVpp)       | <= 10   | 0.225        | 0.314       | 0.354        | 0.310        | 0.378        |
| thd (%)             | <= 1    | 0.371        | 0.486       | 0.386        | 0.367        | 0.422        |
| rise (us)           | <= 35   | 4.56         | 6.07        | 4.66         | 5.69         | 6.72         |
| overshoot (mV)      | <= 15   | 11.37        | 10.62       | 10.69        | 5.23         | 3.68         |
| startup (mV)        | <= 10   | 0.150        | 0.173       | 0.267        | 0.191        | 0.215        |

At fs_1p08V_70C the pull-down takes 0.402 and the push 0.303 of the
time about the peak. The offset is |mean| + 3 sigma of 30 samples
(mean -2.45 mV, sigma 8.65 mV). model_thd, psrr, noise and the block
benches were not run.

## Result

Not kept. The row is missed by 0.0045 at fs_1p08V_70C, and the offset
row keeps 1.6 mV of margin, because the smaller a raises the input
referred mismatch of the trip points and sigma grew from 5.87 to
8.65 mV. Attempts 2 to 4 show that the arms long enough for the shares
raise the offset and the decision time, and a push strong enough for
the peak at fs raises the overshoot at ss, so no sizing of this
architecture found here meets the row with margin on every binding row.
