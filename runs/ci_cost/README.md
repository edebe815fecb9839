# Cheaper margins search: copies of the die's worst cells

The margins bench spends most of its time in die transients (4,480 devices over 27 ns, about
1,100 iterations and 54 s of analysis a run on one thread). This record keeps one attempt to need
fewer of them. It was run and then not taken, and the bench in benches/margins.tcl stays as it was.

## The attempt

`worst_cell_copies.patch` changes benches/margins.tcl, tcl/margins.tcl and tests/margins.test.
After each die run that leaves c0 open, the cells that failed worst (by the lowest level that the
node pulled low by the write reached during the pulse) or, after a pass, that flipped last, are
copied into cell 0's place in the one-cell deck with all 100 drawn values of the cell, its write
driver and its row driver read back equal. Each copy is run once at the search's next code plus
5 mV, and a copy that does not write there makes that code a failure without a die run. Copies of
failing cells are tried again at the other temperature, and a copy that found a failing code must
write 5 mV above a level at which its cell wrote in the die. The search starts at the lowest code
above cell 0's level.

## Run

`signoff sim signoff/osamar.toml margins --corner ss,sf --samples 12 -j 8 --out build/mtest` with
the patch applied, on 2026-12-24, schematic netlists, eight runs sharing 8 cores and nothing else
on the machine. It is compared sample by sample (same seeds) with the closing CI run of ec3a85b.

| corner, seed | die runs, CI | die runs, copies | one-cell copy runs | c0 cold / hot / fused, CI | the same, copies |
|---|---|---|---|---|---|
| sf 1 | 4 | 3 | 14 | 3/1/5 | 3/1/5 |
| sf 2 | 4 | 4 | 16 | 4/2/6 | 4/2/6 |
| sf 3 | 4 | 5 | 16 | 4/2/6 | 4/2/6 |

The fused code agrees in all 24 samples. The copies need 83 die runs where the closing CI run
needed 104 (20 % fewer), with 16 one-cell runs a sample on average. The 24 samples cost 117.0
processor minutes against 117.2 in the CI run (from the run folders, first to last file change
of each), because the one-cell runs, the copies' read-back and the candidates that found nothing
cost what the saved die runs did. So the attempt was not taken.
