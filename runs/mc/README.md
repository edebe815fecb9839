# Margins dies

`make mc` runs the margins bench on dies at fixed seeds at the two skewed corners, in draws of 50
dies a corner (`make mc` for seeds 1 to 50, `make mc MC_DRAW=2` for seeds 20001 to 20050), at sf (1.08 V,
-40 C, where the write binds) and fs (1.08 V, 85 C, where the half-select binds), and
`report.tcl` tabulates every die's c0 cold and hot, fused code, rejection, fresh write margin and
aged half-select SNM, then each corner's mean, sigma (of the sample) and mean - 3 sigma with the
shares of dies at c0 = 0, at c0 >= 6 and rejected. The c0 of a die is the larger of its cold and
hot c0, which the fuse rule takes.

## Results

Draw 1 was run on 2026-12-24 as `make mc MC_DIES=50 MC_JOBS=6` at commit 47aedc3, when the
target still ran one draw of `MC_DIES` dies, on the schematic netlists of bitcell, wdrv and
wwldrv: seeds 1 to 50 at each corner, half of the 100 and 100 of the two draws. It took 63
minutes on 8 cores shared with two other simulations, 375 processor minutes (3.7 a die).
`result.txt` is the table it wrote. Draw 2 is not run yet. It was started on 2026-12-24 beside
make tmsweep and stopped after 8 of its 100 runs, for lack of time before the closing CI run,
and its runs are not in the table.

| corner | dies | write margin, mean / sigma / mean - 3 sigma | aged HS-SNM, mean / sigma / mean - 3 sigma | fused codes | c0 = 0 | c0 >= 6 | rejected |
|---|---|---|---|---|---|---|---|
| sf | 50 | 140.6 / 24.9 / 66.0 mV | 268.9 / 17.7 / 215.7 mV | 5 (23 dies), 6 (27) | 0 | 0 | 0 |
| fs | 50 | 209.9 / 19.5 / 151.5 mV | 208.4 / 16.7 / 158.3 mV | 3 (50) | 0 | 0 | 0 |

Both rows hold with room: the write margin and the aged half-select SNM are limited at 30 mV
(mean - 3 sigma). No die fuses code 7 at these corners, so the margins at code 7 are not reached
by any of these dies.

## The write-weak cell against the dies

The func benches fuse the write-weak cell at code 5 at sf (c0 cold 3) and 3 at fs. At sf, 23 of
the 50 dies fuse 5 and 27 fuse 6, so the weak cell stands near the median die's worst cell, not
the worst die's. Its pulse write level at sf, 873.8 mV (runs/weak_cell), lies 1 mV under code 3,
and the dies' c0 cold splits between 3 and 4 at that level. A die that fuses 6 runs the macro one
code higher than the func benches do; code 6 and above are covered on transistors by
`make tmsweep` only.
