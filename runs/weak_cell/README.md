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
1.0008, 0.9979 and 0.9867. This sigma counts delvto and factuo only. The pulse write levels
below add the W and L draws and both directions.

## Pulse write levels

The trim and the margins write with a 9.5 ns WWL pulse in both directions, and the kit draws w and
l as well as delvto and factuo. `pulse.tcl` therefore measures the write level that the trim sees.
Its deck is the one-cell deck of the margins bench without the mismatch copy: one cell with its
write driver and its WWL driver stage, the row's 15 other cells as WWL load, 11 fF on each bitline
and 13 ns cycles. The lowest WWL that writes a 1 and the lowest that writes a 0 are bisected
together, first nominally and then with each of the 32 drawn parameters of the cell's eight devices
moved by 2 sigma in turn (alters on the kit's PSP instances, read back after each alter). The
slopes are scaled by the kit's sigmas (tcl/sensitivity.tcl), which are delvto 3.9 mV um (NMOS) and
2.2 mV um (PMOS) over sqrt(W L), factuo 0.5 % um and 0.33 % um over sqrt(W L), and 4 nm in w and 2
nm in l for every size. These are the constants of the kit's ngspice mismatch parameters
(sg13g2_lv_nmos_delvto_mm and the like), which its mismatch models apply as agauss draws at one
sigma. The nominal trip is found again on the same grid as the moved trips, so the bisection's
resolution is 0.04 mV a trip and 0.02 mV a sigma in a slope.

The most probable point at 3 sigma of the direction with the higher 3 sigma level is then
simulated, and so are the shifts that the func benches use now (tcl/sequence.tcl). Run: `tclsh
runs/weak_cell/pulse.tcl sf tt` on 2026-12-24, schematic netlists, output in `result_pulse.txt`
(438 transients and about 8.5 minutes a corner on one thread of a loaded machine).

| corner | nominal, write 1 / write 0 | sigma, write 1 / write 0 | new point | present shifts |
|---|---|---|---|---|
| sf, 1.08 V, -40 C | 810.6 / 810.2 mV | 21.14 / 21.10 mV | 874.2 mV, 3.01 sigma | 873.8 mV, 2.99 sigma |
| tt, 1.20 V, 27 C | 775.8 / 775.0 mV | 22.07 / 21.97 mV | 842.2 mV, 3.01 sigma | 841.1 mV, 2.96 sigma |

The levels are the write level of the shifted cell (the higher of its two directions), and the
sigma position is that of its write of a 1. The two directions are mirror images and have the same
nominal level and sigma within 1 mV, and the write of a 1 binds by 0.6 mV at sf. The W and L draws
add 0.1 mV to the sigma (21.07 to 21.14 mV for the write of a 1 at sf), and with delvto and factuo
alone the pulse level has a sigma 0.6 mV above the 20.5 mV of the DC trip. At the minimum length of
0.13 um a slightly longer NMOS conducts more in the kit's models (reverse short-channel effect), so
a longer access device eases the write and a longer pull-down resists it.

The new point at sf moves xm6 by +67.4 mV and factuo 0.986, xm2 by -16.7 mV, xm5 by +15.6 mV, xm3
by -0.9 mV, and every w and l by less than 0.2 sigma (0.62 nm at most). The present shifts already
sit at 2.99 sigma of the pulse write level at sf and at 2.96 sigma at tt, 0.4 mV and 1.1 mV below
the new point, which is far below one trim step (32 mV at 1.08 V). The shifts in tcl/sequence.tcl
are therefore kept.

## Against the margins dies

Draw 1 of `make mc` (runs/mc, 50 dies at sf from seeds 1 to 50, commit 47aedc3, schematic
netlists) puts c0 cold at 3 in 23 dies and at 4 in 27, so 23 dies fuse 5 and 27 fuse 6. The
write-weak cell gives c0 cold 3 at sf in the func trim and fuses 5 (runs/corners, `make corners`
at commit e052e16, extracted column). The 3 sigma point of one cell is therefore near the worst
cell of the median die, not of the worst die. In the whole macro of `make tmsweep` at sf, -40 C
(runs/tmsweep, 2026-12-24, schematic netlists), the same cell needs code 4, as the 27 dies that
fuse 6 do.
