# psrr, attempt 1: 0.32 MOhm rhigh units at the same arm ratio

## Change and reason

The supply tone reaches OUT through the first stages' trip point: IN
follows VT through R3 and the 100 kOhm source (0.781 of the 1.144 mVpk
on the landed design), and the two chains' trip points move apart by
0.13 mV, which OUT shows times 1/a (0.363 mVpk; doc/operation.rst,
section 5). The first part goes as Rs/(Rs + R3) and the second as 1/a,
so the rhigh unit grew from 0.2 to 0.32 MOhm with the unit counts kept:
R1 = R2 = 3.2 MOhm and R3 = R4 = 5.76 MOhm, a = 0.357 as before. For the
network's smaller current sizing/size.py then chose a push of 0.25/5 um
(0.3/5 before), the pull of 0.15/12 um and an extractor of 0.3/5 um
and 0.15/7 um. The layout draws 98.72 um units, so the detector, the
output stage and the extractor stacks sit 37.05 um higher and the core
is 130.89 x 155.6 um (20,366 um2, 15,534 um2 before). DRC and LVS were
clean and the extraction held 58 Rfloat lines.

## Run

Branch try-p1, commit 30defb6 (sizes of a309343), extracted core, from
the worktree's root:

    signoff sim signoff/kombuf.toml psrr noise --corner tt_1p20V_27C -j 3
    signoff sim signoff/kombuf.toml thd step follow hold \
      --corner tt_1p20V_27C,ss_1p08V_0C,ff_1p32V_70C,ff_1p08V_70C,fs_1p08V_70C -j 3
    signoff sim signoff/kombuf_out.toml out --corner fs_1p08V_70C,ff_1p08V_70C -j 2
    signoff sim signoff/kombuf.toml offset --corner tt_1p20V_27C --samples 30

## Figures

| Row                 | Limit   | tt_1p20V_27C | ss_1p08V_0C | ff_1p32V_70C | ff_1p08V_70C | fs_1p08V_70C |
|---------------------|---------|--------------|-------------|--------------|--------------|--------------|
| psrr (dB)           | >= 35   | 35.82        | tt only     | tt only      | tt only      | tt only      |
| function (mV)       | <= 30   | 7.81         | 8.97        | 12.36        | 13.21        | 14.77        |
| power (uW)          | <= 10   | 6.41         | tt only     | tt only      | tt only      | tt only      |
| offset (mV)         | <= 30   | -17.74       | tt only     | tt only      | tt only      | tt only      |
| ripple (mVpp)       | <= 10   | 0.189        | 0.361       | 0.410        | 0.363        | 0.508        |
| thd (%)             | <= 1    | 0.180        | 0.230       | 0.175        | 0.166        | 0.208        |
| rise (us)           | <= 35   | 5.30         | 7.82        | 4.97         | 7.33         | 9.01         |
| overshoot (mV)      | <= 15   | 18.45        | 14.58       | 12.33        | 8.03         | 3.42         |
| startup (mV)        | <= 10   | 0.128        | 0.201       | 0.290        | 0.197        | 0.277        |
| peak_shares         | <= 0.7  | 0.572        | 0.616       | 0.558        | 0.761        | 0.823        |

The overshoot at tt is on a rising edge (falling 14.80 mV). The offset
is |mean| + 3 sigma of 30 samples (sigma 5.68 mV). The noise
bench read 67.42 uVrms at tt (67.61 before), with the rhigh arms' thermal
part at 9.04 uVrms (7.20 before). The out bench read a push of 0.284 uA
at OUT = 0.9 V at fs_1p08V_70C, under the 0.3 uA of kombuf_out's iout
row (0.322 uA at ff_1p08V_70C).

## Result

Not kept. The row is met with 0.82 dB to spare, but the overshoot row
is missed at tt and the output stage's iout row at fs_1p08V_70C. The
arms' resistance and body capacitance both grow with the unit, so the
decision time, and with it the push still on after each decision, grew
by more than the weaker push saves.
