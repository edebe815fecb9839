# CI cost

`signoff run signoff/osamar.toml` costs more than the budget of 360 processor minutes (487 in the
closing CI run of 560e6fb and 525 in that of a597c67, Benches, section Run times). The margins
bench and the ten whole-macro runs of func and func_aged take most of it. This folder keeps the
attempts to bring the cost down, with the runs that back each of them.

## Recorded attempts

| attempt | bench | where it is recorded | result | taken |
|---|---|---|---|---|
| die search starting 40 mV above cell 0's level | margins | commit 47aedc3; Benches, section Run times | margins 318.5 processor minutes in the closing CI run of 0782dc7, 252.5 in that of ec3a85b | yes |
| copies of the die's worst cells in the one-cell deck | margins | `worst_cell_copies.patch`, section below | three samples kept, no fewer die runs in them | no |
| trapezoidal integration in the whole-macro deck | func | `func_trap.patch`, section below | 15 % less processor time, power 1.43 uW higher | no |

The search start is in the bench since commit 47aedc3. Its two figures are the margins rows of
the run-time tables of those two CI runs (the first as Benches gave it before commit a786995, the
second as that commit gave it). The two runs also differ by commit 0353355, which moved VWWL off
its tap in the margins bench, and no run of one tree with and without the search start was kept,
so the 66 minutes are not the search start's alone.

A trial of a die reltol of 1e-3 in the margins bench is not counted here, because neither its
deck nor its per-sample results were kept. It would take a whole margins run to repeat.

## Copies of the die's worst cells

The margins bench spends most of its time in die transients (4,480 devices over 27 ns, about
1,100 iterations and 54 s of analysis a run on one thread). `worst_cell_copies.patch` changes
benches/margins.tcl, tcl/margins.tcl and tests/margins.test to need fewer of them. After each die
run that leaves c0 open, the cells that failed worst (by the lowest level that the node pulled low
by the write reached during the pulse) or, after a pass, that flipped last, are copied into cell
0's place in the one-cell deck with all 100 drawn values of the cell, its write driver and its
row driver read back equal. Each copy is run once at the search's next code plus 5 mV, and a copy
that does not write there makes that code a failure without a die run. Copies of failing cells
are tried again at the other temperature, and a copy that found a failing code must write 5 mV
above a level at which its cell wrote in the die. The search starts at the lowest code above cell
0's level.

The patch was run as `signoff sim signoff/osamar.toml margins --corner ss,sf --samples 12 -j 8
--out build/mtest` on 2026-12-24 (schematic netlists, eight runs sharing 8 cores) and compared
sample by sample (same seeds) with the closing CI run of ec3a85b. Only the three samples below
were kept. The other samples of that run and its processor time were not, so they are not counted.

| corner, seed | die runs, CI | die runs, copies | one-cell copy runs | c0 cold / hot / fused, CI | the same, copies |
|---|---|---|---|---|---|
| sf 1 | 4 | 3 | 14 | 3/1/5 | 3/1/5 |
| sf 2 | 4 | 4 | 16 | 4/2/6 | 4/2/6 |
| sf 3 | 4 | 5 | 16 | 4/2/6 | 4/2/6 |

In these three samples the copies give the same c0 and fused codes and need 12 die runs, as the
CI run did, plus 46 one-cell runs. The attempt was not taken.

## Trapezoidal integration on func

`func_trap.patch` replaces method=gear by method=trap in the whole-macro deck of the func bench
(the header's option and the bench's own), so the trim search still runs at gear. Both runs were
`signoff sim signoff/osamar.toml func --corner tt -j 1 --out DIR` on 2026-12-25 in a worktree of
commit 8515387, the second with the patch applied, one after the other. The column is the
extracted netlist of the drawn column and the other blocks are schematics. Other simulations
ran beside both (15 other ngspice processes at one look during the first run). Processor time is
the user and system time of the whole `signoff sim` command.

| method | c0 cold / hot | fused_code | bits_ok | power_uw | processor time |
|---|---|---|---|---|---|
| gear | 2 / 0 | 4 | 768 | 122.48 | 17.0 min |
| trap | 2 / 0 | 4 | 768 | 123.91 | 14.4 min |

Trap reads every bit right and saves 15 % of the run. The 1,536 read samples differ by at most
6.2 mV, and every low read sits at 4.8 mV or less. The power moves by 1.43 uW (1.2 %), and the
method was not taken: the power row would move with the integration method, and the saving on
the ten func and func_aged runs of a CI run, about 26 processor minutes if func_aged saves as
much, leaves the cost far above the budget.
