# model_thd, attempt 2: the second grid only for a zone below zero

## Change and reason

Attempt 1 took every dead zone on grids of 100 and 90 nV; its 90 nV
sweeps stopped at five vertices that had a model figure, and its mean
moved the model where the zone was positive. benches/det.sp now takes
a chain's zone again on the 90 nV grid only where the 100 nV grid reads
it below zero, and prints the mean of the grids taken and half their
difference (zero for one grid). model/blocks.py is that of attempt 1:
a mean below zero that the spread reaches past zero reads as no dead
zone, and a zone below zero on both grids fails the run. Where the
first grid reads zero or more, the zone is the deck's before the
change.

## Runs

Commit 072ad23, on the extracted leaves and core, beside one another:

    make pvt-map-model PVT_MAP_CORES=4     # 870 s wall, 55.7 CPU-minutes
    make pvt-map-agree PVT_MAP_CORES=2     # 3821 s wall, 140.2 CPU-minutes
    make pvt-map-spice PVT_MAP_CORES=3

## Figures

The model_thd row (agree.thd_agree_db, at most 3 dB), build/pvt_map/agree:

| Crossing          | Transistor THD (%) | Model THD (%) | Agreement (dB) |
|-------------------|--------------------|---------------|----------------|
| tt_1p08V_0C       | 0.2085             | 0.1996        | 0.379          |
| tt_1p08V_70C      | 0.2560             | 0.2499        | 0.208          |
| tt_1p32V_0C       | 0.2140             | 0.2288        | 0.578          |
| tt_1p32V_70C      | 0.1953             | 0.2191        | 1.000          |
| ss_1p08V_0C_wcs   | 0.2485             | 0.2425        | 0.214          |
| ss_1p08V_70C_wcs  | 0.2955             | 0.2899        | 0.166          |
| ss_1p32V_0C_wcs   | 0.2373             | 0.2528        | 0.551          |
| ss_1p32V_70C_wcs  | 0.2308             | 0.2519        | 0.760          |
| ff_1p08V_0C_bcs   | 0.1695             | 0.1670        | 0.131          |
| ff_1p08V_70C_bcs  | 0.2521             | 0.2514        | 0.023          |
| ff_1p32V_0C_bcs   | 0.1832             | 0.1997        | 0.748          |
| ff_1p32V_70C_bcs  | 0.1262             | 0.1428        | 1.076          |

signoff: "row model_thd, met: 1.076 dB (at most 3) at ff_1p32V_70C_bcs;
12 values from 0.02304 to 1.076". At tt_1p08V_0C chain N reads -0.513
+- 0.835 uV and at ss_1p32V_0C_wcs chain P -2.491 +- 2.846 uV, both
read as zero; every other zone of the twelve took one grid (spread 0).
The thd row is met at all twelve. The map has 6 vertices without a
figure, the six of commit 21d75fc (ff and fs with wcs passives, DC
sweeps that stop), against 8 before.

## Result

Kept. The row is met at the twelve crossings with 1.9 dB of margin.
