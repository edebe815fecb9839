# WWL-to-latch gap on the extracted column

The control timing bench measures wwl_to_latch_ps from WWL14 falling to 20 % of VDD, probed at
the row driver's output (v(xdut.wwl14)), to the input latches opening (v(xdut.xctrl.g) rising).
At ff, 1.32 V, -40 C this gap is the bench's smallest. It read 256.9 ps on the schematic column
and 191.7 ps on the extracted column. The latches open at 20.676 ns in both runs, so the whole
loss is in WWL14's fall.

## Cause

The wordline's wire capacitance is the cause. Each WWL carries 1.526 fF of wire per cell in the
extraction (1.466 fF on rows 0 and 15), which is 24.4 fF on a row of 16 columns. This slows the
tail of the fall by 65 ps at the 20 % point.

The schematic figure of 256.9 ps was made without any wire on the wordlines. Under `--schematic`
the macro benches read the bitcol cell's own `schematic` key of signoff/osamar.toml, which names
the LVS netlist build/lvs/bitcol.spice. That netlist holds the bitcells only. The typed wire
estimates (1.53 fF of WWL and 0.896 fF of RWL a cell, and the three bitline loads) are in
build/netlist/bitcol.spice, which these benches do not read for bitcol. The run folder of the
schematic run confirms this, because its bitcol netlist and its cells.spice contain no
cparasitic. With the typed wires in place, the schematic column gives 190.8 ps, within 1 ps of
the extracted column.

The coupling of WWL14 to its neighbours (WWL13 at 0.258 fF, RWL14 at 0.264 fF a cell) has no
effect on the gap, and neither do the extracted source and drain areas. Row 14 has the same
load as every inner row, so its place in a mirrored pair does not matter.

## Method

`run.tcl` takes the folder that `signoff sim` left after the ctrl bench on the extracted column.
It copies the bench's deck and cells netlist from `spec/ctrl/CORNER/`, replaces the bitcol
subcircuit by each variant below, and adds measures of WWL14 at 90 % and 50 % of its high level
and at 20 % of VDD. Each variant is run with ngspice, one at a time, in `OUT/VARIANT/`. A run
fails on any ngspice error line and on a figure that was not printed.

| variant | bitcol subcircuit |
|---|---|
| extracted | extracted column as signoff ran it (559 capacitors) |
| wwl_grounded | every capacitor on a WWL moved to VSS, its value kept on each WWL end |
| wwl_unloaded | every capacitor on a WWL removed (143 capacitors) |
| no_diffusion | ad, as, pd and ps removed from every extracted device |
| schematic_bare | build/netlist/bitcell.spice with build/lvs/bitcol.spice, as signoff reads it |
| schematic_wires | build/netlist/bitcell.spice with build/netlist/bitcol.spice (typed wires) |

The schematic columns use the kit's cparasitic, which cap_bcs scales by 0.9. The extracted
capacitors are plain C elements and are not scaled.

## Results

Run on 2026-12-25 with `tclsh runs/gap_cause/run.tcl /tmp/ctrl_ffc_ext /tmp/gapcause_var`
(ngspice 45, about 1.5 min a variant), at commit 404c174 with other changes in the working tree.
The input folder was left by `signoff sim signoff/osamar.toml ctrl --corner ff --at temp=-40 -j 1
--out /tmp/ctrl_ffc_ext` at commit ee3aa2f (extracted column). The build/netlist and build/lvs
netlists were those of the same day. result.txt is the table that the script wrote.

WWL14 is at 1.226 V before its fall in every variant. Times are in ns, the gap in ps.

| variant | 90 % | 50 % | 20 % of VDD | latch opens | wwl_to_latch_ps |
|---|---|---|---|---|---|
| extracted | 20.381 | 20.437 | 20.484 | 20.676 | 191.70 |
| wwl_grounded | 20.382 | 20.438 | 20.485 | 20.676 | 191.00 |
| wwl_unloaded | 20.367 | 20.391 | 20.410 | 20.676 | 265.89 |
| no_diffusion | 20.381 | 20.437 | 20.484 | 20.676 | 191.70 |
| schematic_bare | 20.368 | 20.397 | 20.419 | 20.676 | 256.92 |
| schematic_wires | 20.382 | 20.438 | 20.485 | 20.676 | 190.78 |

The extracted and schematic_bare rows reproduce the two signoff runs (191.7 ps and 256.9 ps), so
the copies match signoff's decks. Removing the WWL capacitors gives back the whole 65 ps, and
adding the typed wires to the schematic takes it away again.

## Open points

The wwl_unloaded variant is 9 ps above schematic_bare (20.410 ns against 20.419 ns at the 20 %
point). It still holds the extracted column's other capacitors, which were not removed one group
at a time, so this remainder is not explained. The older figure of 240 ps on the schematic
column was not rerun. The bitcol schematic key was added in commit df82f23, so that figure is
expected to have been made without WWL wires as well.

Any other bench that takes bitcol from signoff under `--schematic` is expected to read the same
LVS netlist and so to run without the wire estimates. This was seen in the ctrl run only and was
not checked for the other benches.
