# Extracted column

One drawn column, extracted by signoff (capacitance only, flat, build/extracted/bitcol.spice), is
simulated with its own write driver (wdrv) and sense stage (sense) at each of the five corners.
The row decoder and control signals come from PWL sources through 500 ohm with 100 ps edges, in
the phases of ctrl: precharge (PCHB low) in the first half of each 20 ns cycle, and the
wordlines, WEN and QLE in the second half, 0.5 ns after precharge ends. The WWL level is
(0.72 + 0.03 code) VDD at the fused code of the func bench at that corner. Q drives the next
stage (an inverter and 5 fF), as in the macro benches.

Every cell starts at 0. Each row in turn is written with 1 and read, then written with 0 and
read, so that the 15 other cells hold 0 and leak into RBL while a 1 is read. After the last row,
every row is read again to show that no cell lost its 0 while the others were written. A read is
right when Q is beyond 0.8 VDD (1) or below 0.2 VDD (0) at the end of the access and again late in
the next precharge. The read delay is taken from RWL at 50 % to Q at 50 % on every read of 0 that
follows a read of 1, since only there does Q fall, and the slowest row is printed. The scoring is
`osamar::pex_score` in tcl/pex.tcl.

## Results

Run on 2026-12-24 with `make pex PEX_JOBS=1` (one thread, ngspice 45, on 8 cores shared with
about eight other simulations), from the extracted netlist of the drawn column, just before
commit 0fc8370, which added result.txt, this note and the 20 ps step of run.tcl. result.txt is
the table that the run wrote. The column has been redrawn since (commit 07bcecd, the 6T core
mirrored and the column tiled at its pitch), and `make pex` has not been run on the redrawn
column.

| corner | supply, temperature | code | reads right | slowest row | read delay |
|---|---|---|---|---|---|
| tt | 1.20 V, 27 C | 4 | 48 of 48 | 0 | 0.517 ns |
| ss | 1.08 V, -40 C | 6 | 48 of 48 | 1 | 0.940 ns |
| ff | 1.32 V, 85 C | 3 | 48 of 48 | 1 | 0.361 ns |
| sf | 1.08 V, -40 C | 5 | 48 of 48 | 1 | 0.746 ns |
| fs | 1.08 V, 85 C | 3 | 48 of 48 | 0 | 0.630 ns |

The rows differ by less than 0.1 ps, because the extraction has no wire resistance and every
row of the column is drawn alike, so the slowest row is picked on that small difference. Each
corner took about 2 minutes (1.6 us, 82,621 accepted time points, no rejected one).

The time step is held to 20 ps. A 0.5 ns limit, as in the access bench, read 0.906 ns at ss
instead of 0.940 ns, and 0.690 ns instead of 0.883 ns with the 5 fF on Q removed, while a 10 ps
limit read 0.9399 ns against 0.9402 ns at ss.

## Use

```
make netlist
make pex
```

`make pex` draws the column, extracts it with `signoff extract signoff/osamar.toml bitcol`, runs
`tclsh runs/pex/run.tcl corner CORNER build/pex/CORNER.txt` for each corner and then
`tclsh runs/pex/run.tcl report tt ss ff sf fs`, which writes result.txt and fails unless every
read at every corner is right. The decks and logs are in build/pex.
