# Trim sweep of the transistor macro

`make tmsweep` runs the whole macro (spice/osamar.spice on the schematic netlists) through the
sequence of the test-mode sequencer at every trim code from 0 to 7, at 1.08 V, and fuses a code by
the rule of tcl/trim.tcl. The write-weak cell at row 15, column 15 is in place, as in the func
benches, so the sweep shows the codes at which the worst cell of a die stops writing.

## Sequence

Each code is a simulation of its own, built by `osamar::hammer_cycles` and `osamar::sequence_bench`
in tcl/sequence.tcl. It starts from an operating point with EN high and TCODE at that code, every
cell holding the inverse of the checkerboard, so the pattern write flips every cell of the array.

| cycles | operation |
|---|---|
| 0 to 15 | the checkerboard written into each row, both bytes |
| 16 | row 15 read |
| 17 to 24 | byte 1 of row 15 written 8 times with its inverse, byte 0 half-selected |
| 25 to 40 | every row read |

Byte 1 of row 15 holds the write-weak cell. The pattern writes a 0 into it and the hammer a 1, its
hard direction. The read of row 15 before the hammer shows the pattern write of that row, which
the hammer would otherwise hide. Each read is sampled twice, at the end of its access and late in
the next precharge, as in the func bench.

No t_code is simulated. VWWL settles to the code in the operating point, and the run fails unless
VWWL is within 20 mV of (0.72 + 0.03 code) VDD at 5 ns, before the first access. Settling after a
code change is the wwl bench's figure, so 10 idle cycles would add a quarter to each run and
measure nothing here.

## Scoring

`osamar::hammer_score` scores the reads. A read level above 0.8 VDD is a 1 and below 0.2 VDD a 0.

| result | passes when |
|---|---|
| write | every bit last written by a write of its own byte reads that value at both samples |
| half-select | every half-selected bit reads at both samples what the read before the hammer found |

A half-selected bit that the pattern write missed is therefore a write failure, not also a flip.
A missing, garbled or non-finite read value stops the run. Per code, c0 at each temperature is the
lowest code at which the write passes, and the fused code is max(c0 cold, c0 hot) + 2 or rejected
(`osamar::c0` and `osamar::fused_code`). The half-select result is taken at the fused code at
every temperature run for that corner.

The die of a corner is rejected when the fuse rule finds no code (no code writes at one
temperature, or c0 + 2 lies above code 7) and also when a half-selected bit flips at the fused
code at any temperature run, because a tester would not ship that die. `osamar::sweep_verdict` in
tcl/trim.tcl makes this decision and is tested in tests/trim.test. The report marks each corner's
die pass, rejected (with the reason) or not decided, and `make tmsweep` exits non-zero when any die
is rejected, and also when a code or corner was not run.

## Running it

```
make tmsweep TMSWEEP_JOBS=8
```

The cases are tt at -40 C and 85 C, fs at 85 C and sf at -40 C (TMSWEEP_CASES), each at codes 0 to 7
(TMSWEEP_CODES). Every case and code is its own make target (build/tmsweep/CASE_CODE.txt), so
`TMSWEEP_JOBS` runs that many simulations at once, 2 by default. `results.md` is written by the
target. fs and sf are run at one temperature each, so their fused code is c0 + 2 at that
temperature alone, a lower bound of the die's fused code.

The deck sets reltol to 1e-4, because with the default the time step collapsed on ACCB in ctrl at
112 ns (tt, -40 C, code 0).

## Results

The runs of 2026-12-24 used the schematic netlists of `make netlist`. The tt sweep at both
temperatures was run with `make tmsweep TMSWEEP_CASES="tt_m40 tt_85" TMSWEEP_JOBS=8` (16 runs,
35 minutes on 8 cores), and fs at 85 C and sf at -40 C with `make tmsweep TMSWEEP_CASES="fs_85
sf_m40" TMSWEEP_JOBS=8` (16 runs, 55 minutes on 8 cores, for part of it shared with eight margins
runs; each run took 23 to 24 minutes). `results.md` was then written for all four cases by
`tclsh benches/tmsweep.tcl report tt_m40 tt_85 fs_85 sf_m40`. That report came before the reject
rule above and has no die column. Every half-select passed at the fused code, so no die would
have been rejected. The per-code results in build/tmsweep are no longer kept, so results.md was
not written again.

| corner | c0 | fused code | half-select |
|---|---|---|---|
| tt, -40 C and 85 C | 2 cold, 0 hot | 4, as the func bench's trim fuses at tt | pass at every code at both temperatures |
| fs, 85 C | 0 | 2 (this temperature alone) | pass at every code |
| sf, -40 C | 4 | 6 (this temperature alone) | pass at every code |

At tt, -40 C, every miss is the write-weak cell, and every other cell writes at code 0. At code 0
it keeps its 1 when the pattern writes a 0 (the read before the hammer finds 1.08 V). At code 1 it
takes the 0 but not the hammered 1, its hard direction. From code 2 every write passes. At 85 C
every code writes, at tt and at fs. At sf, -40 C, codes 0 to 3 fail and code 4 passes.

At sf the transistor macro needs one code more than the func bench's trim, which puts c0 cold at
3 and fuses 5. The trim writes its cell with an ideal pulse at each code's level, and the
write-weak cell's pulse level at sf (873.8 mV, runs/weak_cell) lies 1 mV under code 3 (874.8 mV),
so in the macro, with VWWL from wwlgen and the wordline's own drop, code 3 falls short. At the
code that the func trim fuses (5) the macro writes and no half-selected bit flips, so that cell
keeps one code of margin at sf instead of two.
