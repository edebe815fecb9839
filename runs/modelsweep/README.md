# Trim sweep on the model

`make modelsweep` (`runs/modelsweep/run.tcl`) turns each die of `make mc` (runs/mc/result.txt,
100 dies at sf and 100 at fs of both draws, schematic netlists with mismatch and the extracted
column's row and bitline wire) into a parameter file of the real-number model and runs the
tester's procedure on it through the sequencer, as the seq bench does: at 1.08 V, at -40 C and
then at 85 C, every code from 0 to 7, then c0 at each temperature, the fused code and the
verdict. `result.txt` is the table it wrote, with one row a die and one digit a code.

## Model parameters of a die

A record holds c0 cold and hot, the fused code, and cell 0's fresh write margin and aged
half-select SNM at the corner's margins temperature (-40 C at sf, 85 C at fs). The script sets:

| parameter | value |
|---|---|
| write level of every cell, each temperature | the middle of the code step that c0 brackets, (0.72 + 0.03 c0 - 0.015) VDD |
| write level of cell 0, margins temperature | the fused level minus the write margin |
| flip level of every cell, both temperatures | the fused level plus the aged HS-SNM over the magnitude of its slope against the WWL level |
| level generator, read | nominal taps; an access of about 1.4 ns |

The slope is a straight-line fit over codes 0 to 7 to the HS-SNM of the nominal cell 0 against
the WWL level in runs/curves (snm_wwl_sf.txt and snm_wwl_fs.txt, schematic block simulations):
-0.458 mV a mV at sf and -0.433 at fs. The records give no flip level at the other temperature,
so the same level stands at both.

## Results

Run with `make modelsweep` on 2026-12-25 from the working tree of c9ea75c with the cell 0 rule
below, in 44 minutes of wall time niced beside a CI run (7.6 minutes of processor time). The
earlier table of draw 1 on the old loads (7fc9eae, 290 s) gave the same agreement on its 100
dies.

| corner | dies | c0 cold/hot | fused codes | rejected | agree with runs/mc |
|---|---|---|---|---|---|
| sf | 100 | 3 or 4 / 1 or 2 | 5 (77 dies), 6 (23) | 0 | 100 |
| fs | 100 | 0 or 1 / 0 | 2 (10), 3 (90) | 0 | 100 |

Cell 0's one-cell trip may sit up to 4.2 mV above the die's c0, since the margins bench lets the
copy and the die disagree that far from the copy's trip, and cell 0 wrote at c0 in the die. Such a
trip is taken 0.5 mV under the code's level. On the first run of the new table, with the trip
taken at the level itself, sf seed 20013 came back at c0 4 instead of 3, since the model writes
only above its write level.

Every die gets back the c0, fused code and verdict of its record, which checks the derivation and
the sequencer's write test against the transistor dies, not the model's write physics. The flip
levels come out at 1.145 to 1.49 VDD, above code 7 (0.93 VDD), so no half-selected cell flips at
any code and hs_fail stays low from c0 up on every die. Below c0, hs_fail is set wherever the
failed writes left cells other than the data that a hammer expects, which the table shows and
the tester ignores. The run before the second hammer was added gave the same c0, fused code and
verdict on every die, and differed only there (hs at 85 C below c0 on the sf dies).
