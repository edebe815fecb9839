# Benches

Every bench is listed in `signoff/osamar.toml` and is run by `signoff` at the corners of its
rows. Decks are plain ngspice; func, func_aged and margins are Tcl commands because their trim
searches decide each next simulation from the last one.

| bench | kind | circuit | prints |
|---|---|---|---|
| func | command | trim search on row 0 of one column with its write driver (1.08 V, -40 and 85 C, codes 0 to 7, pattern, inverse and pattern at each), then the whole macro at the fused code for 96 cycles from an operating point, every cell starting at the inverse of the checkerboard | bits_ok, fused_code, power_uw, c0_cold, c0_hot |
| func_aged | command | the same, with +30 mV on the pull-up and pull-down that hold each cell's checkerboard value, and a check that the aged currents fell | bits_ok, aged_pu_ratio, aged_pd_ratio |
| access | deck | the macro at code 7: a write of zeros into row 15, then its read | t_access_ns (slowest column) |
| margins | command | a 256-cell die with its own mismatch: its fused code, then cell 0's fresh write margin (both directions bisected, 9.5 ns WWL pulse) and aged half-select SNM (largest square, curves from the same instance) | wm_fresh_mv, hs_snm_aged_mv, fused_code, c0_cold, c0_hot, rejected |
| wwl | deck and post | wwlgen, rowdec, one row of 16 cells and 16 write drivers; EN rises, codes 0 to 7 upward, then 7 to 0, 0 to 7 and 7 to 4, each held for t_code before a 80 ns window of full-row writes | err_mv, settle_ns per step, en_settle_ns, tail_vds and pass_vsg at codes 0 and 7 |
| loop | deck and post | wwlgen with the loop broken at FB (Middlebrook's double injection), codes 0 and 7, idle and under write load | pm_deg (worst), ugf_mhz |
| leak | deck | one column in standby, WWL and RWL at 0, the three bitlines held at VDD by their own sources and their currents added to the supply's, both uniform data states | i_per_bit_na (the worse state) |
| start | deck | ctrl, wwlgen and rowdec; CLK parked low, TCODE = 5, EN rises, VWWL read 1 us later before the first clock edge | start_err_mv, tl_code |

The write margin and the trim use a 9.5 ns WWL pulse, the access phase at 50 MHz. The aging
is applied by DELVTO on the kit's PSP instance and adds to the mismatch draw. The margins and
func decks put 1 Tohm from every node to ground, because the middle of the read stack floats in
a cell that is not read.

## Run times

One-thread times on this machine at tt, from `signoff sim signoff/osamar.toml BENCH --corner tt`
on 2026-12-23, measured while two to five other simulations shared the 8 cores. The second
column is the mean time of a run during the whole `signoff run` on 8 cores, where eight runs
share the machine.

| bench | one run at tt | mean run in the whole run | runs in the whole run |
|---|---|---|---|
| func | 14.0 min | 17.6 min | 5 |
| func_aged | 14.6 min | 16.7 min | 5 |
| access | 51 s (at ss, its only corner) | 57 s | 1 |
| margins | 4.0 min a sample | 4.6 min | 60 |
| wwl | 3.0 min a sample (at ss) | 2.4 min | 40 |
| loop | 6 s | 8 s | 5 |
| leak | 1.5 s (at ff, its only corner) | under 1 s | 1 |
| start | 10 s | 15 s | 5 |

The whole-run column is from `signoff run signoff/osamar.toml` started at 23:34 on 2026-12-23,
before the die deck of the margins bench got its tighter reltol, which lengthens a margins run
by up to a third. That run took 68.6 min on 8 cores and 483 min of processor time: 274 min in
margins, 171 min in func and func_aged, 96 min in wwl.
