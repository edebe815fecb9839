# The whole macro at the corners

`make corners` runs func and func_aged, the whole macro fresh and aged, at the five corners
through `signoff sim`, and `report.tcl` tabulates the bits read right, the fused code of the
write-weak cell's trim and the power. The column is the extracted netlist of the drawn column
(capacitance only), and the other blocks are their schematics.

Run on 2026-12-24 as `make corners CORNERS_JOBS=8` at commit e052e16, on 8 cores with two other
simulations on the machine for its first minutes. `result.txt` is the table it wrote.
It took 36 minutes and 180 processor minutes (10 runs of 15 to 20 minutes).

| corner | bits read right, fresh / aged | fused code (c0 cold, hot) | power, fresh |
|---|---|---|---|
| tt | 768 / 768 | 4 (2, 0) | 116.83 uW |
| ss | 768 / 768 | 6 (4, 2) | 93.45 uW |
| ff | 768 / 768 | 3 (1, 0) | 149.43 uW |
| sf | 768 / 768 | 5 (3, 2) | 96.51 uW |
| fs | 768 / 768 | 3 (1, 0) | 95.43 uW |

The power is that of the first 32 cycles (writes and reads alternating). On the schematic column
it was 112.8 uW at tt (closing CI run of 0782dc7), so the extracted column adds about 4 uW.
