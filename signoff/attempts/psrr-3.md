# psrr, attempt 3: the shortest arms for 35 dB

## Change and reason

Attempts 1 and 2 (0.32 MOhm units) met the row with 0.8 and 1.1 dB to
spare and missed the overshoot row. From the landed design and attempt
2, which share the push and the pull, the OUT tone and the overshoot
were set as functions of the unit: the IN part as Rs/(Rs + R3), the
difference part between its two measured values, and the overshoot as
its landed value plus a term in the square of the unit. They put 35 dB
at 0.277 MOhm and 15 mV of overshoot at ss below 0.258 MOhm, and a push
weak enough to close the gap at 0.28 MOhm just keeps 0.3 uA at 0.9 V at
fs. So the unit became 0.28 MOhm (R1 = R2 = 2.8 MOhm, R3 = R4 =
5.04 MOhm, a = 0.357), and a push stack of 0.27/5 um was added to the
sizing tables, which sizing/size.py then chose (0.305 uA at 0.9 V at fs
in its tables), with the pull of 0.15/12 um, an extractor of 0.25/4 um
and 0.2/9 um and the late stages of attempt 2. The layout draws
86.37 um units, everything above the sum 24.7 um higher than on the
landed design, a core of 18,750 um2. DRC and LVS were clean and the
extraction held 58 Rfloat lines.

## Run

Branch try-p3, commit e272fd8, extracted core, from the worktree's root:

    signoff sim signoff/kombuf.toml psrr noise --corner tt_1p20V_27C -j 2
    signoff sim signoff/kombuf.toml step --corner tt_1p20V_27C,ss_1p08V_0C -j 2
    signoff sim signoff/kombuf.toml step --corner ff_1p32V_70C,ff_1p08V_70C,fs_1p08V_70C -j 2
    signoff sim signoff/kombuf.toml follow thd \
      --corner tt_1p20V_27C,ss_1p08V_0C,ff_1p32V_70C,ff_1p08V_70C,fs_1p08V_70C -j 2

The row and the overshoot row were both missed by then, so the offset
and hold benches were not run, and power, offset, ripple and start-up
are not measured ("-" below).

## Figures

| Row                 | Limit   | tt_1p20V_27C | ss_1p08V_0C | ff_1p32V_70C | ff_1p08V_70C | fs_1p08V_70C |
|---------------------|---------|--------------|-------------|--------------|--------------|--------------|
| psrr (dB)           | >= 35   | 34.997       | tt only     | tt only      | tt only      | tt only      |
| function (mV)       | <= 30   | 8.59         | 9.81        | 13.69        | 14.52        | 16.20        |
| power (uW)          | <= 10   | -            | tt only     | tt only      | tt only      | tt only      |
| offset (mV)         | <= 30   | -            | tt only     | tt only      | tt only      | tt only      |
| ripple (mVpp)       | <= 10   | -            | -           | -            | -            | -            |
| thd (%)             | <= 1    | 0.178        | 0.224       | 0.164        | 0.157        | 0.222        |
| rise (us)           | <= 35   | 4.92         | 7.23        | 4.86         | 6.83         | 8.45         |
| overshoot (mV)      | <= 15   | 15.90        | 15.76       | 12.53        | 6.39         | 6.03         |
| startup (mV)        | <= 10   | -            | -           | -            | -            | -            |
| peak_shares         | <= 0.7  | 0.581        | 0.622       | 0.568        | 0.780        | 0.847        |

The overshoot is rising at tt (falling 7.80 mV) and falling at ss
(rising 8.89 mV). The noise bench read 67.44 uVrms at tt.

## Result

Not kept. The row is missed by 0.003 dB and the overshoot row by
0.9 mV at tt and 0.76 mV at ss, as the interpolation from the landed
design and attempt 2 put them. With the push that the iout rows need,
the arms long enough for 35 dB leave the overshoot above 15 mV, and arms
short enough for the overshoot leave the row below 35 dB: in this
architecture, with the summing node's pole set by the rhigh arms, the
two rows do not meet together (doc/failures.rst, item 24).
