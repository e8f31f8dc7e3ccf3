# model_thd, attempt 1: every dead zone on two grids

## Change and reason

The model_thd row of crossings/kombuf_pvt_map.toml (the locked row at
the twelve crossings of tt with typical passives, ss with wcs and ff
with bcs) was not measured at tt_1p08V_0C and ss_1p32V_0C_wcs: the det
deck read dead zones below zero there (chain N -1.348 uV, chain P
-5.337 uV on its 100 nV grid), and model/blocks.py refused any zone that
is not positive. On a 90 nV grid both chains read about +0.3 uV (ngspice
of copies of those runs, outside CI), so the sign is set by the DC
solver. benches/det.sp swept each zone on grids of 100 and 90 nV and
printed the mean and half the difference (the spread); model/blocks.py
read a mean below zero as zero where the spread reaches past zero, and
failed a zone below zero on both grids.

## Runs

Before the change, commit 3cbffc8 (the row alone on the det deck of
fee3496), in a worktree of that commit:

    signoff sim crossings/kombuf_pvt_map.toml agree \
      --corner tt_1p08V_0C,ss_1p32V_0C_wcs -j 2 --out /tmp/runA

"row model_thd, not measured: 2 of 2 runs gave no value" (dead_zone_n
= -1.348 uV at tt_1p08V_0C, dead_zone_p = -5.337 uV at
ss_1p32V_0C_wcs), 570 s wall, 21.1 CPU-minutes, beside the map run below.

The change, commit 420851a:

    make pvt-map-model PVT_MAP_CORES=4

1105 s wall, 72.0 CPU-minutes, user and system.

## Figures

| Figure                                   | fee3496 (make pvt-map of 21d75fc) | 420851a |
|------------------------------------------|-----------------------------------|---------|
| model THD at tt_1p08V_0C (%)             | no figure                         | 0.1996  |
| model THD at ss_1p32V_0C_wcs (%)         | no figure                         | 0.2528  |
| vertices without a model figure          | 8                                 | 11      |
| model THD at ff_1p08V_70C_bcs (%)        | 0.251                             | 0.3050  |
| model THD at sf_1p32V_70C_bcs (%)        | 0.247                             | 0.1769  |

At tt_1p08V_0C chain N read -0.513 +- 0.835 uV and at ss_1p32V_0C_wcs
chain P -2.491 +- 2.846 uV, both read as zero. Five vertices that had a
figure lost it: the det run stopped with "Transient op failed, timestep
too small" at ff_1p08V_70C_wcs, sf_1p32V_70C_wcs, fs_1p32V_70C_bcs and
fs_1p08V_70C_wcs, and missed chain N's edge at sf_1p32V_0C_wcs
("measure fb_down find(AT): out of interval"). Those stops lie in the
90 nV sweeps, since the 100 nV sweeps are those of the deck before,
which completed there. The agree bench was not run on this commit, so
the row has no figure from it.

## Result

Not kept. The two vertices got model figures, but five others lost
theirs, so the listed miss pvt_map_det grew from 8 to 11 vertices, over
a tenth, and the mean of two grids moved the model at vertices whose
zone was positive (ff_1p08V_70C_bcs by +1.7 dB).
