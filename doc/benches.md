# Benches

Every bench is listed in `signoff/osamar.toml` (the macro) or `signoff/bitcol.toml` (the drawn
column alone) and is run by `signoff` at the corners of its rows. In both, the column (bitcol) is
the extracted netlist of its drawn layout (capacitance only), and every other block is its
schematic netlist. The aging and the write-weak alters find a cell's eight devices in the column
by their connections (tcl/column.tcl), because the extracted column numbers its devices afresh. Decks are plain ngspice. func, func_aged and margins are Tcl commands,
because their trim searches decide each next simulation from the last one.

| bench | kind | circuit | prints |
|---|---|---|---|
| func | command | trim search on the write-weak cell (row 0 of one column with its write driver, 1.08 V, -40 and 85 C, codes 0 to 7, writes 1, 0, 1 at each), then the whole macro at the fused code for 96 cycles from an operating point, every cell at the inverse of the checkerboard and the write-weak cell at row 15, column 15 | bits_ok, fused_code, power_uw, c0_cold, c0_hot |
| func_aged | command | the same, with +30 mV on the pull-up and pull-down that hold each cell's checkerboard value; the aged currents of both stored values and the aged DELVTO of two cells of the macro are read back | bits_ok, aged_pu_q1_ratio, aged_pd_q1_ratio, aged_pu_q0_ratio, aged_pd_q0_ratio |
| access | deck | the macro at code 7: a write of zeros into row 15, then its read | t_access_ns (RWL 50 % to the slowest Q 50 %), t_clk_q_ns (CLK 50 % falling to the slowest Q 50 %) |
| margins | command | a 256-cell die with its own mismatch, 16 rows on their own WWL driver stages at an ideal level and every cell on its own bitline pair and write driver: its fused code from die transients, then cell 0's fresh write margin and aged half-select SNM in a one-cell deck that copies the drawn values of cell 0, its write driver and its row driver; also both margins with VWWL 20 mV (the wwl_error limit) off its tap on the side that hurts each | wm_fresh_mv, hs_snm_aged_mv, wm_fresh_low_mv, hs_snm_aged_high_mv, fused_code, c0_cold, c0_hot, rejected, copied_values, the aged DELVTO read back |
| wwl | deck and post | wwlgen with its rail, rowdec, one row of 16 cells on its wordline wire and 16 write drivers; EN rises, codes 0 to 7 upward, then 7 to 0, 0 to 7 and 7 to 4, each held for t_code before full-row writes | err_mv, settle_ns per step, en_settle_ns, tail_vds and pass_vsg at codes 0 and 7 |
| loop | deck and post | wwlgen with its rail, the loop broken at FB at the rail's far end (Middlebrook's double injection), codes 0 and 7, idle and under write load | pm_deg (worst), ugf_mhz |
| leak | deck and post | one column with its own write driver and sense stage in the standby state, every current into the column counted (VDD pin, WBL, WBLB, RBL), both uniform data states at both D values; beside it the slice on one VDD source and the whole macro in standby | i_per_bit_na (the worse state), i_slice_per_bit_na, i_macro_per_bit_na |
| start | deck | ctrl, wwlgen with its rail, rowdec and one column with its write driver and sense stage; CLK parked low, TCODE = 5, EN rises, VWWL read 1 us later, then the first write and read, a read, standby with CLK parked low and with CLK high, wake and reads | start_err_mv, start_bits_ok |
| ctrl | deck and post | the macro from CLK and EN: a write, a read, then EN falling with CLK parked low after the read | every gap at the array's nodes and gap_min_ps |
| leak (bitcol) | deck | the drawn column alone, extracted, in its standby state, every current into it counted | i_per_bit_na |

The write margin and the trims use a 9.5 ns WWL pulse, the access phase at 50 MHz. The aging is
applied by DELVTO on the kit's PSP instance and adds to any mismatch draw or shift. The margins,
func, access and start decks put 1 Tohm from every node to ground, because the middle of the read
stack floats in a cell that is not read.

## The margins die

A code passes when every cell of the die holds the checkerboard and then its inverse, each
written from the opposite state by one 9.5 ns pulse. The pass is monotonic in the code, so the
search runs only the codes that decide c0: codes at which the copy of cell 0 alone fails by 5 mV
or more are failures without a die run, the first die run is at the lowest code 40 mV or more
above cell 0's level, and the search stops once c0 is bracketed. On the 60 samples of the
closing CI run of 0782dc7, that start takes 214 die runs where the earlier start (one code above
the lowest that clears cell 0) took 236, with the same c0, since the start changes only the order
of the runs. In every die run, cell 0's result in the
die must agree with the copy wherever the level is more than 4.2 mV from the copy's trip. The
precharge phase of the die is 3.3 ns (13 ns cycles), which moved cell 0's write level by at most
one bisection step (2.1 mV) and no pass at the codes that bracket c0, at tt and sf, seeds 1 and 2.

A quasi-static trim (a DC sweep of the level over the die) was tried and dropped, because the
sweeps failed to converge at the flips of 256 latches and the static trip sat 9 to 21.5 mV below
the pulse trip.

## The write-weak cell

The func benches run at a corner, where no device has a mismatch draw, so a nominal cell would
fuse too low a code. The cell at row 15, column 15 and the trim's cell are shifted 3 sigma of the
write trip along the most probable direction, from the sensitivities of runs/weak_cell. The fused
code is then 4 at tt and 5 or 6 at the slow corners, where dies of the margins bench fuse 4 to 6.

## Time steps and tolerances

| bench | change | effect on the figures | taken |
|---|---|---|---|
| func, tt | no time-step limit instead of 1 ns | slower (over 20 min against 15.7 min) | no |
| func, tt | abstol 1e-10, vntol 1e-5 | bits unchanged, power unchanged, 3 % fewer iterations | no |
| func, tt | trtol 10 | bits unchanged, power 110.16 to 109.65 uW, 6 % fewer iterations | no |
| func, tt, extracted column | method trap instead of gear | reads unchanged (within 7.4 mV), power 116.83 to 118.23 uW; 7,621 accepted time points against 9,393, 9 % less analysis time | no, the power moved 1.4 uW |
| wwl, ff and ss | edges only in measured cycles, 3 ns step limit, one write cycle after single-code steps | err_mv within 0.003 mV, settling within 0.7 ns; 11,597 to 2,565 time points at ff | yes |
| wwl, ff and ss | 10 ns step limit | settle_ns moved 1.17 ns | no |
| access, ss, extracted column | 20 ps step limit instead of 0.5 ns | t_access 0.665 to 0.948 ns, t_clk_q 1.953 to 2.181 ns; a 10 ps limit gives 0.946 and 2.176 ns | yes, the 0.5 ns limit read the access short |
| ctrl, sf | reltol 1e-4 instead of 1e-3 | gap_min 250.6 to 274.2 ps, within 5 ps of a 20 ps step run | yes |
| margins, tt and sf | 13 ns die cycles instead of 20 ns | pass at the bracketing codes unchanged, cell 0 within 2.1 mV | yes |
| margins, tt and sf | die reltol 1e-3 instead of 1e-4 | same results at seed 1, 45 % fewer iterations | no, since 1e-4 cured time-step failures in 12 of 60 samples |
| margins, tt and ss | die reltol 1e-3, a die run that stops repeated at 1e-4 | c0 moved by one code in 3 of 18 samples (tt seed 7 hot 1 to 0, tt seed 9 cold 3 to 2, ss seed 4 cold 4 to 3), which moves the fused level by 32 mV; 55 to 60 % fewer die iterations | no |

The margins run at die reltol 1e-3 was `signoff sim signoff/osamar.toml margins --samples 12` on
2026-12-24, stopped after the 18 tt and ss samples had finished, and compared sample by sample with
the closing CI run of 0782dc7. The func runs of this table used the first cut's macro at tt (`func` deck of 2026-12-24, one
thread, two to six other simulations on the machine), except the trap run, which reran the tt
macro deck of the closing CI run of ec3a85b beside the same deck at gear, both with `rusage all`
added, two other simulations on the machine (2026-12-24).

## Run times

Processor minutes of each bench in the run of `.ci/run` on a clean clone of commit 67165a7,
2026-12-24, measured from its run folders (eight runs sharing 8 cores). `make test` took
66 minutes in all, and `signoff run signoff/bitcol.toml` under half a minute. The run on ec3a85b
before it gave the same figures and 504 processor minutes (margins 252.5, func 98.7, func_aged
96.3, wwl 33.6).

| bench | runs in the whole run | mean minutes a run | processor minutes |
|---|---|---|---|
| margins | 60 | 4.4 | 264.6 |
| func | 5 | 19.6 | 97.8 |
| func_aged | 5 | 19.6 | 97.9 |
| wwl | 40 | 0.8 | 32.0 |
| ctrl | 5 | 1.8 | 9.1 |
| start | 5 | 1.5 | 7.3 |
| access | 1 | 2.9 | 2.9 |
| loop | 5 | 0.2 | 1.0 |
| leak | 1 | 0.7 | 0.7 |
| all of `signoff run signoff/osamar.toml` | 127 | | 513 |

The budget is 360 processor minutes and the goal 200. The margins bench came down from 319
minutes (closing CI run of 0782dc7) to 253 with the search start 40 mV above cell 0's level. The
extracted column made func and func_aged about 1 minute a run slower, and the access bench's
20 ps step doubled its time. A machine of 2 cores would need about 250 minutes for this run.

Three attempts on the margins bench are recorded. The search start 40 mV above cell 0's level
was taken (319 to 253 minutes). A die reltol of 1e-3 moved c0 in 3 of 18 samples and was not
taken (table above). Copies of the die's worst cells in the one-cell deck cut the die runs at ss
and sf by 20 % with the same fused codes, but cost the same processor minutes, and were not taken
(runs/ci_cost). On func, the trap method was not taken because it moved the power. The budget of
360 minutes is therefore not met, and the row stays open in signoff/pending with its figure.

One die run of the margins bench is 4,480 devices over 27 ns, about 1,700 iterations and 54 s of
analysis on one thread with one other run on the machine (tt, seeds 1 and 2, 2026-12-24). A sample
needs at least three die runs (a failing and a passing code cold, one code hot), so the 60 samples
cost at least 160 processor minutes on a quiet machine and about twice that in a full run. The func
macro at tt takes 9,490 accepted time points (about 99 a 20 ns cycle) and 48,760 iterations, or
1,072 s of analysis, of which 979 s is device evaluation (ngspice `rusage all` on the func deck of
the closing CI run, rerun on 2026-12-24 with five other simulations on the machine).

## Make targets

Runs that CI cannot hold are make targets, and their results are committed under runs/.

| target | what it runs | results |
|---|---|---|
| `make corners` | func and func_aged at the five corners through `signoff sim` | runs/corners |
| `make mc` | margins dies at sf and fs in draws of 50 a corner (`make mc`, then `make mc MC_DRAW=2`), 100 each in all | runs/mc |
| `make tmsweep` | the transistor macro at 1.08 V, -40 and 85 C, every code, pattern and half-select hammer | runs/tmsweep |
| `make pex` | the extracted column with its write driver and sense stage, every row written and read at each corner | runs/pex |
| `make layout` | the drawn column's DRC, LVS, extraction and leakage row (signoff/bitcol.toml) | doc/bitcol.png |

The codes that the cell 0 rule of the margins search skips are checked from the other side by a
run of the margins bench with `MARGINS_SKIP_CHECK=1` (runs/skip_check).
