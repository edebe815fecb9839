# Margins dies

`make mc` runs the margins bench on dies at fixed seeds at the two skewed corners, in draws of 50
dies a corner (`make mc` for seeds 1 to 50, `make mc MC_DRAW=2` for seeds 20001 to 20050), at sf (1.08 V,
-40 C, where the write binds) and fs (1.08 V, 85 C, where the half-select binds), and
`report.tcl` tabulates every die's c0 cold and hot, fused code, rejection, fresh write margin and
aged half-select SNM, then each corner's mean, sigma (of the sample) and mean - 3 sigma with the
shares of dies at c0 = 0, at c0 >= 6 and rejected. The c0 of a die is the larger of its cold and
hot c0, which the fuse rule takes.

## Results

Both draws ran on 2026-12-25 with the row and bitline loads that the margins die reads from the
run's extraction of the drawn column (1.526 fF of WWL wire a cell, 16 cells a row, and 23.0 and
24.2 fF on the bitlines with the other access drains): `make mc MC_JOBS=6` at commit ee3aa2f
(07:42 to 08:44) and `make mc MC_DRAW=2 MC_JOBS=8` at commit ad45c33 (08:44 to 09:36), whose
margins bench is the same file. The cells are the schematic netlists of bitcell, wdrv and wwldrv
with mismatch. In draw 1 the one-cell deck of sf seed 39 stopped at the hot trim on a too small
time step and the die gave no figures. It was run again with the retry of a stopped transient
that the bench took afterwards, on the same header and netlist:
`SIGNOFF_HEADER=.../sf_sample_39/header.spice SIGNOFF_NETLIST=.../sf_sample_39/cells.spice
SIGNOFF_SEED=39 ... tclsh benches/margins.tcl` from a worktree of ad45c33 with that change. The
table was then written by `tclsh runs/mc/report.tcl build/mc/draw1 build/mc/draw2 build/mc/rerun
runs/mc/result.txt`, which takes the second run of that die and lists it at the end.
`result.txt` holds all 100 dies a corner. `result_old_loads.txt` is draw 1 as first run at
47aedc3 on the loads of a 2 um cell (6.4 fF of WWL wire a row and 11 fF a bitline).

| corner | dies | write margin, mean / sigma / mean - 3 sigma | aged HS-SNM, mean / sigma / mean - 3 sigma | fused codes | c0 = 0 | c0 >= 6 | rejected |
|---|---|---|---|---|---|---|---|
| sf | 100 | 130.4 / 25.3 / 54.5 mV | 276.1 / 16.2 / 227.5 mV | 5 (77 dies), 6 (23) | 0 | 0 | 0 |
| fs | 100 | 207.7 / 21.1 / 144.5 mV | 212.4 / 15.4 / 166.3 mV | 2 (10), 3 (90) | 10 % | 0 | 0 |
| sf, old loads, draw 1 | 50 | 140.6 / 24.9 / 66.0 mV | 268.9 / 17.7 / 215.7 mV | 5 (23), 6 (27) | 0 | 0 | 0 |
| fs, old loads, draw 1 | 50 | 209.9 / 19.5 / 151.5 mV | 208.4 / 16.7 / 158.3 mV | 3 (50) | 0 | 0 | 0 |

Both rows hold with room: the write margin and the aged half-select SNM are limited at 30 mV
(mean - 3 sigma). On the heavier loads the dies write at lower codes: at sf 77 of 100 dies fuse 5
where 23 of 50 did, and at fs 10 dies fuse 2. Seed for seed, 19 of the 100 dies of draw 1
fuse one code lower than on the old loads and none higher. No die fuses code 7 at these corners, so the margins at code 7 are not reached
by any of the 200 dies.

## The write-weak cell against the dies

The func benches fuse the write-weak cell at code 5 at sf (c0 cold 3) and 3 at fs. At sf, 77 of
the 100 dies fuse 5 and 23 fuse 6, so the weak cell stands near the median die's worst cell, not
the worst die's. Its pulse write level at sf, 873.8 mV (runs/weak_cell), lies 1 mV under code 3,
and the dies' c0 cold splits between 3 and 4 at that level. A die that fuses 6 runs the macro one
code higher than the func benches do; code 6 and above are covered on transistors by
`make tmsweep` only.
