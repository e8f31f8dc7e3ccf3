# noise, attempt 2: first-stage PMOS at four times its area

## Change and reason

The first-stage PMOS gives 60.1 of the 67.6 uVrms at tt (80 % of the
power; doc/operation.rst, section 4.1), and its flicker noise at the
input goes as 1/sqrt(W*L). Attempt 1 doubled its area; this one
quadruples it at constant W/L, so the trip point and the crowbar
current stay: each chain's first-stage PMOS is 4/8 um in total, two
ABBA halves of w = 2 um, l = 8 um, two fingers each (2/4 um before;
NMOS unchanged at 0.6/8 um). The estimate for this area is 42.5 uVrms
of first-stage flicker noise. The tables' trip points fall by up to
3 mV, which moved sizing/size.py's choice of extractor between two
pairs of the same worst share (0.998 against 1.000), so the extractor
was held at its drawn stacks. The PMOS halves, 17.06 um long, get a
row pitch of their own (16.76 um) centred on the NMOS row. DRC and LVS
were clean and the extraction held 58 Rfloat lines.

## Run

Branch try-n2, commit cd85b77, extracted core, from the worktree's root:

    signoff sim signoff/kombuf.toml psrr noise --corner tt_1p20V_27C -j 2
    signoff sim signoff/kombuf.toml step --corner tt_1p20V_27C,ss_1p08V_0C -j 2
    signoff sim signoff/kombuf.toml offset --corner tt_1p20V_27C --samples 30 -j 2
    signoff sim signoff/kombuf.toml thd step follow hold \
      --corner tt_1p20V_27C,ss_1p08V_0C,ff_1p32V_70C,ff_1p08V_70C,fs_1p08V_70C -j 2

The last command was stopped once the step bench had shown the
overshoot row missed at tt and ss, after follow at every corner and
the hold runs at the two fast corners had given their power figures,
and the rest was run afterwards:

    signoff sim signoff/kombuf.toml thd step \
      --corner ff_1p32V_70C,ff_1p08V_70C,fs_1p08V_70C -j 3
    signoff sim signoff/kombuf.toml thd --corner tt_1p20V_27C,ss_1p08V_0C -j 2
    signoff sim signoff/kombuf.toml hold --corner tt_1p20V_27C,ss_1p08V_0C,fs_1p08V_70C -j 3

Ripple and start-up at ff_1p32V_70C and ff_1p08V_70C, and the noise
away from tt, were not measured ("-" below). The det bench failed at tt
on this extraction: its downward fine sweep of chain P left its grid
three times, and its log points to the sweep's first point, whose
operating point failed. t_dec below comes from a copy of the det deck in which that
failure voids only the dead zone (the t_dec part unchanged).

## Figures

| Row                 | Limit   | tt_1p20V_27C | ss_1p08V_0C | ff_1p32V_70C | ff_1p08V_70C | fs_1p08V_70C |
|---------------------|---------|--------------|-------------|--------------|--------------|--------------|
| noise (uVrms)       | <= 20   | 43.11        | -           | -            | -            | -            |
| psrr (dB)           | >= 35   | 32.64        | tt only     | tt only      | tt only      | tt only      |
| function (mV)       | <= 30   | 11.67        | 12.94       | 18.06        | 19.40        | 20.68        |
| power (uW)          | <= 10   | 6.37         | tt only     | tt only      | tt only      | tt only      |
| offset (mV)         | <= 30   | 16.25        | tt only     | tt only      | tt only      | tt only      |
| ripple (mVpp)       | <= 10   | 0.243        | 0.516       | -            | -            | 0.751        |
| thd (%)             | <= 1    | 0.201        | 0.246       | 0.178        | 0.234        | 0.548        |
| rise (us)           | <= 35   | 5.17         | 6.94        | 4.76         | 6.32         | 7.74         |
| overshoot (mV)      | <= 15   | 18.38        | 16.53       | 11.46        | 9.83         | 6.24         |
| startup (mV)        | <= 10   | 0.171        | 0.282       | -            | -            | 0.390        |
| peak_shares         | <= 0.7  | 0.657        | 0.697       | 0.647        | 0.883        | 0.958        |

The noise at tt splits into 42.48 uVrms of first-stage flicker,
1.53 first-stage thermal, 7.20 rhigh thermal, 0.28 rhigh flicker and
0.50 from the source. The offset is |mean| + 3 sigma of 30 samples
(sigma 5.28 mV). t_dec at tt is 824 to 1,202 ns over both chains, both
directions and three ramp rates (555 to 691 ns on the landed design);
the overshoot is falling at tt (rising 6.73 mV) and rising at ss
(falling 12.67 mV).

## Result

Not kept. The noise fell as estimated, to 43.1 uVrms against 20, and
the 24 um2 added to each summing node's gate lengthened t_dec by half to three
quarters, so the overshoot row is missed at tt and ss.
