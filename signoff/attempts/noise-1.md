# noise, attempt 1: first-stage PMOS at twice its area

## Change and reason

The first stages' flicker noise is 67.2 of the 67.6 uVrms at tt, and
the copy of the noise bench that prints each device's part gave 60.1
uVrms to the first-stage PMOS and 30.0 to the NMOS (doc/operation.rst,
section 4.1). The PMOS is the cheapest place for gate area: its part
falls as 1/sqrt(W*L), and at constant W/L the trip point and the
crowbar current stay. Each chain's first-stage PMOS became 2.8/5.6 um
in total, two ABBA halves of w = 1.4 um, l = 5.6 um, two fingers each
(2/4 um before, 8 to 15.7 um2 per chain; NMOS unchanged at 0.6/8 um).
The estimate was 52.0 uVrms of first-stage flicker noise. The halves fit
the detector's 16.88 um pitch; the rows above them moved up 0.2 um.
DRC and LVS were clean and the extraction held 58 Rfloat lines.

## Run

Branch try-n1, commit 6ba360a, extracted core, from the worktree's root:

    signoff sim signoff/kombuf.toml det noise --corner tt_1p20V_27C
    signoff sim signoff/kombuf.toml psrr noise --corner tt_1p20V_27C -j 2
    signoff sim signoff/kombuf.toml step \
      --corner tt_1p20V_27C,ss_1p08V_0C,ff_1p32V_70C,ff_1p08V_70C,fs_1p08V_70C -j 3
    signoff sim signoff/kombuf.toml thd \
      --corner tt_1p20V_27C,ss_1p08V_0C,ff_1p32V_70C,ff_1p08V_70C,fs_1p08V_70C -j 2
    signoff sim signoff/kombuf.toml follow \
      --corner tt_1p20V_27C,ss_1p08V_0C,ff_1p32V_70C,ff_1p08V_70C,fs_1p08V_70C -j 2
    signoff sim signoff/kombuf.toml hold \
      --corner tt_1p20V_27C,ss_1p08V_0C,ff_1p32V_70C,ff_1p08V_70C,fs_1p08V_70C
    signoff sim signoff/kombuf.toml offset --corner tt_1p20V_27C --samples 30 -j 2
    signoff sim signoff/kombuf.toml model --corner tt_1p20V_27C

The hold run at ff_1p32V_70C was stopped after its power figure, so
ripple and start-up there were not measured ("-" below).

## Figures

| Row                 | Limit   | tt_1p20V_27C | ss_1p08V_0C | ff_1p32V_70C | ff_1p08V_70C | fs_1p08V_70C |
|---------------------|---------|--------------|-------------|--------------|--------------|--------------|
| noise (uVrms)       | <= 20   | 52.68        | -           | -            | -            | -            |
| psrr (dB)           | >= 35   | 32.80        | tt only     | tt only      | tt only      | tt only      |
| function (mV)       | <= 30   | 11.15        | 12.31       | 17.68        | 18.53        | 19.91        |
| power (uW)          | <= 10   | 6.62         | tt only     | tt only      | tt only      | tt only      |
| offset (mV)         | <= 30   | -15.04       | tt only     | tt only      | tt only      | tt only      |
| ripple (mVpp)       | <= 10   | 0.221        | 0.433       | -            | 0.472        | 0.619        |
| thd (%)             | <= 1    | 0.181        | 0.219       | 0.152        | 0.196        | 0.476        |
| rise (us)           | <= 35   | 4.66         | 6.62        | 4.90         | 6.30         | 7.82         |
| overshoot (mV)      | <= 15   | 7.97         | 14.00       | 9.35         | 3.33         | 4.95         |
| startup (mV)        | <= 10   | 0.158        | 0.243       | -            | 0.271        | 0.330        |
| model_thd (dB)      | <= 3    | not measured | -           | -            | -            | -            |

The noise at tt splits into 52.16 uVrms of first-stage flicker, 1.50
first-stage thermal, 7.20 rhigh thermal, 0.24 rhigh flicker and 0.50
from the source. The offset is |mean| + 3 sigma of 30 samples (sigma 4.90 mV;
the landed design reads -18.93 mV, clean-clone CI of commit 289d3d8). t_dec at tt
is 643 to 852 ns over both chains, both directions and three ramp rates
(555 to 691 ns on the landed design), and the first-stage crowbar
current in the sizing tables is 1,733 nA against 1,750 nA. The
overshoot at ss is on a falling edge (rising 6.63 mV); the landed
design reads 11.82 mV there. peak_shares reads 0.955 at fs_1p08V_70C
(0.950 on the landed design).

The model bench stopped at tt: the det bench on this extraction read
chain N's dead zone as -5.82 uV with one of its fine sweeps run again
(chain P 0.64 uV), and the model refuses a dead zone that is not
positive, so the model_thd row, which CI holds, gives no value.

## Result

Not kept. The noise fell as estimated, to 52.7 uVrms, still 2.6 times
the row. Every binding row that was run is met, but the overshoot at
ss_1p08V_0C keeps 7 % of margin against 21 % on the landed design, and
the model_thd row cannot be measured until the det bench's fine sweeps
stop following another solution (signoff/pending, det_dead_zone_ff).
