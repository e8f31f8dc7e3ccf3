# noise, attempt 3: twice the PMOS area on the longer arms

## Change and reason

The merge of noise attempt 1 (first-stage PMOS of 2.8/5.6 um, twice its
area at constant W/L) with psrr attempt 1 (0.32 MOhm units, R1 = R2 =
3.2 MOhm, R3 = R4 = 5.76 MOhm, a = 0.357), so that the noise gain is
tried where the supply rejection is met. The longer arms add rhigh
thermal noise (9.04 against 7.20 uVrms), and the noise row asks what
the two together leave. The trip points sit 2 to 3 mV lower, which
moved sizing/size.py's extractor choice to another pair of the same
worst share, so the extractor was held at the drawn 0.3/5 um and
0.15/7 um of psrr attempt 1. DRC and LVS were clean.

## Run

Branch try-n3, commit 0e87696, extracted core, from the worktree's root:

    signoff sim signoff/kombuf.toml psrr noise --corner tt_1p20V_27C -j 2
    signoff sim signoff/kombuf.toml thd step follow hold \
      --corner tt_1p20V_27C,ss_1p08V_0C,ff_1p32V_70C,ff_1p08V_70C,fs_1p08V_70C -j 2
    signoff sim signoff/kombuf.toml step thd \
      --corner tt_1p20V_27C,ss_1p08V_0C,ff_1p32V_70C,ff_1p08V_70C,fs_1p08V_70C -j 2
    signoff sim signoff/kombuf.toml offset --corner tt_1p20V_27C --samples 30 -j 2

The second and third commands were stopped once the overshoot row had
failed at tt, and the rest was run afterwards:

    signoff sim signoff/kombuf.toml step --corner ss_1p08V_0C
    signoff sim signoff/kombuf.toml follow hold --corner ff_1p32V_70C,ff_1p08V_70C -j 2
    signoff sim signoff/kombuf.toml hold --corner fs_1p08V_70C

The step bench stopped at ss_1p08V_0C with its own error "fewer than 3
dither cycles before edge 2", so rise and overshoot were not measured
there. "-" marks a row not measured.

## Figures

| Row                 | Limit   | tt_1p20V_27C | ss_1p08V_0C | ff_1p32V_70C | ff_1p08V_70C | fs_1p08V_70C |
|---------------------|---------|--------------|-------------|--------------|--------------|--------------|
| noise (uVrms)       | <= 20   | 52.65        | -           | -            | -            | -            |
| psrr (dB)           | >= 35   | 35.89        | tt only     | tt only      | tt only      | tt only      |
| function (mV)       | <= 30   | 8.04         | 9.22        | 12.40        | 13.69        | 15.20        |
| power (uW)          | <= 10   | 6.24         | tt only     | tt only      | tt only      | tt only      |
| offset (mV)         | <= 30   | -19.55       | tt only     | tt only      | tt only      | tt only      |
| ripple (mVpp)       | <= 10   | 0.195        | 0.422       | 0.413        | 0.424        | 0.581        |
| thd (%)             | <= 1    | 0.190        | 0.245       | 0.187        | 0.175        | 0.217        |
| rise (us)           | <= 35   | 5.44         | -           | 5.04         | 7.16         | 9.27         |
| overshoot (mV)      | <= 15   | 17.54        | -           | 12.71        | 5.20         | 7.99         |
| startup (mV)        | <= 10   | 0.130        | 0.233       | 0.295        | 0.230        | 0.316        |
| peak_shares         | <= 0.7  | 0.576        | 0.613       | 0.565        | 0.767        | 0.828        |

The noise at tt splits into 51.85 uVrms of first-stage flicker, 1.56
first-stage thermal, 9.04 rhigh thermal, 0.20 rhigh flicker and 0.50
from the source. The offset is |mean| + 3 sigma of 30 samples (sigma 6.35 mV). The overshoot at tt is on a falling edge
(rising 5.67 mV). The push is that of psrr attempt 1, which gave
0.284 uA at 0.9 V at fs_1p08V_70C against the iout row's 0.3 uA.

## Result

Not kept. The longer arms cost 1.8 uVrms of rhigh thermal noise in
quadrature and leave the total at 52.65 uVrms, as on the short arms,
and the overshoot row is missed at tt, as with psrr attempt 1 alone.
