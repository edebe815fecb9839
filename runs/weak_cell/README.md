# Write-weak cell

The func and func_aged benches run the whole macro at a corner, where no device has a mismatch
draw. A nominal cell writes far below the level of the worst cell of a real die, so a trim on it
fuses too low a code. The cell at row 15, column 15 of those benches is therefore shifted from its
drawn values in the directions that make its write of a 1 hardest, and the one-cell trim of the
func bench runs on the same shifted cell.

`run.tcl` finds the DC write trip of one cell with its write driver (Q from 0 to 1, WBL held at
VDD for the precharged line), moves each device's delvto by 30 mV and factuo by 0.1 in turn, and
scales each slope by the kit's mismatch sigma of that parameter for the drawn W and L. The shifts
are the most probable point at 3 sigma of the trip, which is about where the worst of a die's 512
write trips (256 cells, both directions) lies. Run: `tclsh runs/weak_cell/run.tcl` on 2026-12-24,
schematic netlists, output in `result.txt`.

| corner | trip, nominal | sigma of the trip | worst cell |
|---|---|---|---|
| tt | 765.7 mV | 20.9 mV | 828.5 mV (0.690 VDD) |
| ss | 807.2 mV | 19.9 mV | 867.1 mV (0.803 VDD) |
| ff | 723.7 mV | 21.3 mV | 787.5 mV (0.597 VDD) |
| sf | 803.2 mV | 20.5 mV | 864.9 mV (0.801 VDD) |
| fs | 647.7 mV | 20.8 mV | 710.2 mV (0.658 VDD) |

The direction hardly changes between corners. The benches use the sf shifts, where the write
binds: delvto -15.7 mV, -0.9 mV, +19.9 mV and +66.9 mV on M2, M3, M5 and M6, and factuo 1.0028,
1.0008, 0.9979 and 0.9867. The sigma counts delvto and factuo only, not the kit's W and L draws,
and the 3 sigma point has not yet been compared with the worst cell of the margins dies (make mc
is not built).
