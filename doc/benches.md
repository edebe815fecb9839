# Benches

Every bench is listed in `signoff/osamar.toml` (the macro) or `signoff/bitcol.toml` (the drawn
column alone) and is run by `signoff` at the corners of its rows. In both, the column (bitcol) is
the extracted netlist of its drawn layout (capacitance only), and every other block is its
schematic netlist. The aging and the write-weak alters find a cell's eight devices in the column
by their connections (tcl/column.tcl), because the extracted column numbers its devices afresh. Decks are plain ngspice. func, func_aged and margins are Tcl commands,
because their trim searches decide each next simulation from the last one. The wwl and start decks
are run by `benches/loaded.tcl`, which reads a cell's WWL and RWL wire and the column's bitlines
from the run's own extraction of the column (row 7, an interior row, by `osamar::array_loads` in
tcl/loads.tcl) and sets them as parameters of the deck; the margins command reads them the same
way. Under `signoff sim --schematic` signoff gives the column as its LVS netlist, which holds no
wire, so these three benches stop there with no capacitance on WWL7, and the macro benches run
without wordline wire.

| bench | kind | circuit | prints |
|---|---|---|---|
| func | command | trim search on the write-weak cell (row 0 of one column with its write driver, 1.08 V, -40 and 85 C, codes 0 to 7, writes 1, 0, 1 at each), then the whole macro at the fused code for 96 cycles from an operating point, every cell at the inverse of the checkerboard and the write-weak cell at row 15, column 15 | bits_ok, fused_code, power_uw, c0_cold, c0_hot |
| func_aged | command | the same, with +30 mV on the pull-up and pull-down that hold each cell's checkerboard value; the aged currents of both stored values and the aged DELVTO of two cells of the macro are read back | bits_ok, aged_pu_q1_ratio, aged_pd_q1_ratio, aged_pu_q0_ratio, aged_pd_q0_ratio |
| access | deck | the macro at code 7: a write of zeros into row 15, then its read; each Q drives the next stage and 5 fF of wire, as in func and start | t_access_ns (RWL 50 % to the slowest Q 50 %), t_clk_q_ns (CLK 50 % falling to the slowest Q 50 %) |
| margins | command | a 256-cell die with its own mismatch, 16 rows on their own WWL driver stages at an ideal level and every cell on its own bitline pair and write driver, each wordline and bitline loaded with the wire of the extracted column (16 cells of WWL wire a row, the column's bitline and 3 fF of other access drains): its fused code from die transients, then cell 0's fresh write margin and aged half-select SNM in a one-cell deck that copies the drawn values of cell 0, its write driver and its row driver; also both margins with VWWL 20 mV (the wwl_error limit) off its tap on the side that hurts each | wm_fresh_mv, hs_snm_aged_mv, wm_fresh_low_mv, hs_snm_aged_high_mv, fused_code, c0_cold, c0_hot, rejected, copied_values, the aged DELVTO read back, wwl_wire_ff, wbl_load_ff |
| wwl | deck through `loaded.tcl`, and post | wwlgen with its rail, rowdec, one row of 16 cells on its wordline wire (the extracted cell's WWL wire a cell, Metal3 resistance at the drawn pitch) and 16 write drivers, the other rows loaded with their wire and access gates; EN rises, codes 0 to 7 upward, then 7 to 0, 0 to 7 and 7 to 4, each held for t_code before full-row writes | err_mv, settle_ns per step, en_settle_ns, tail_vds and pass_vsg at codes 0 and 7, cell_wwl_ff, cell_rwl_ff |
| loop | deck and post | wwlgen with its rail, the loop broken at FB at the rail's far end (Middlebrook's double injection), codes 0 and 7, idle and under write load | pm_deg (worst), ugf_mhz |
| leak | deck and post | one column with its own write driver and sense stage in the standby state, what the column draws counted (its VDD pin, and WBL, WBLB and RBL where current flows into it), all Q = 1, all Q = 0 and alternate rows at both D values; beside it the slice on one VDD source and the whole macro in standby holding alternate rows | i_per_bit_na (the worst state), the figures of each state, i_slice_per_bit_na, i_macro_per_bit_na |
| start | deck through `loaded.tcl` | ctrl, wwlgen with its rail, rowdec and one column with its write driver and sense stage, the other 15 columns' wordline wire from the extraction; CLK parked low, TCODE = 5, EN rises, VWWL read 1 us later, then the first write and read, a read, standby with CLK parked low and with CLK high, wake and reads | start_err_mv, start_bits_ok, cell_wwl_ff, cell_rwl_ff |
| ctrl | deck and post | the macro from CLK and EN: a write, a read, then EN falling with CLK parked low after the read | every gap at the array's nodes and gap_min_ps |
| seq | command, no corners | the sequencer around the real-number model in Icarus, the tester's procedure on each die of tests/cases/seq_die_*.txt, then the reset test | failures, unknowns |
| flow | command, no corners | the sequencer through the OpenROAD flow, timed alone at the slow and fast Liberty corners | violations, slack_slow_ns, slack_fast_ns |
| model | command | block simulations that give the model its parameters, the transistor read of the extracted column, and the model's read of the same row (section The model) | t_access_transistor_ns, t_access_model_ns, err_pct, the parameters |
| leak (bitcol) | deck | the drawn column, extracted, with its own write driver and sense stage in the standby state, the same six states and counting as leak | i_per_bit_na (the worst state) |
| nodes (bitcol) | command, no corners | the extraction of bitcol_split, the drawn column with every QB's read branch cut off at its strap; Q's wiring capacitance in row 7 against QB's less its couplings to the branch, RWL7, RBL and the read stack's inner node | q_ff, qb_ff, read_ff, mismatch_pct |
| kitrules (bitcol) | command, no corners | `layout/kit_rules.py` on the drawn array's GDS: LU.b as N+ outside an N-well less the contacted substrate ties grown by 20 um, and the space beside every wide line on Metal1 to Metal5 and TopMetal2; the array's extraction gives the transistor count | lub_violations, lub_nplus_areas, lub_ties, lub_farthest_um, wide_lines, wide_violations, transistors |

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

## The test-mode sequencer

The sequencer (`rtl/osamar_tm.sv`) runs the macro's test mode for the tester at one code a run.
It is clocked by the macro's own CLK, launches every macro input at CLK rising, half a period
ahead of the capture at CLK falling, and compares Q at the next CLK rising. Its reset is
synchronous and active low, so that EN falls on a reset only while CLK is high, as the ports
table requires. EN stays high from the first run to the next reset.

| port | direction | function |
|---|---|---|
| CLK | in | the macro's clock |
| reset_n | in | synchronous reset, active low |
| start | in | starts a run at `code` when sampled high in idle |
| code[2:0] | in | trim code of the run, driven on TCODE |
| busy | out | high during a run |
| done | out | high from the end of a run to the next start |
| write_fail | out | a read of the write test was wrong |
| hs_fail | out | a read after the half-select hammer was wrong |
| EN, TCODE, A, WE, RE, BWE, D | out | to the macro |
| Q | in | from the macro |

A run is counted in cycles of 20 ns.

| step | cycles |
|---|---|
| EN high and TCODE set, wait before the first write | 50 after a reset (t_en), else 11 (t_code and one cycle) |
| checkerboard, inverse and checkerboard, each written to the 16 rows and read back | 96 |
| each row: byte 0 written 16 times with the checkerboard and byte 1 half-selected, byte 1 read, then byte 1 written 16 times and byte 0 read | 544 |
| inverse written to the 16 rows | 16 |
| each row: the same hammer with the inverse | 544 |
| every row read back | 16 |
| done | 1 |

A run therefore takes 1267 cycles after a reset and 1228 at each later code. The wait for t_code
is one cycle longer than 200 ns, because the macro takes the code at CLK falling and a write
exactly t_code later would sit on the edge of the rule. The second hammer repeats the first on
the inverse, so that every cell is half-selected 16 times holding each value, because an aged
cell can have the smaller margin in either state. A half-selected byte is read before the other
byte of its row is hammered, since that hammer rewrites it. A Q that is unknown in simulation
(cells never written) counts as a wrong read.

### Its testbench

The seq bench (`benches/seq.tcl`) builds `tb/osamar_tm_tb.sv` with the sequencer and the model
in Icarus and runs the tester's procedure on each die of `tests/cases/seq_die_*.txt`: at 1.08 V,
at -40 C and then at 85 C, the sequencer runs at every code from 0 to 7; c0 at each temperature
is the lowest code at which write_fail stays low; the fused code is max(c0 cold, c0 hot) + 2; a
die is rejected when no code passes at either temperature, when the fused code is above 7, or
when write_fail or hs_fail is set at the fused code at either temperature. The write test is
checked again at the fused code because a tap multiplexer that selects out of order can give a
lower level there than at c0. `tcl/seq.tcl` computes what the tester must find from the die's
parameters alone (the highest write level and lowest flip level of its cells at each temperature
against its level generator's taps). The bench counts as one failure each disagreement in
write_fail at any code, in hs_fail at the codes where every write passes (elsewhere the cells
hold what the failed writes left), in c0, the fused code or the verdict, and each run whose pins
broke the protocol (WE and RE both high, an unknown input at a capture, EN changing while CLK is
low, a write before t_en or t_code), or did not end. A run also fails when it left a cell
unwritten in either direction, or never half-selected while the value last written to it was 1
and while it was 0. That coverage is judged on the data that the sequencer commanded, not on the
model's cells, so a cell that flipped does not count as covered.

| die | expected (c0 cold/hot, fused code) | found |
|---|---|---|
| seq_die_c0_fuse2 | 0/0, 2, accepted | the same |
| seq_die_c2_fuse4 | 2/1, 4, accepted | the same |
| seq_die_c3_hot_fuse5 | 1/3, 5, accepted | the same |
| seq_die_c5_fuse7 | 5/4, 7, accepted | the same |
| seq_die_low_generator (taps 0.01 VDD low) | 4/2, 6, accepted | the same |
| seq_die_hs_above_fused (flips from code 5) | 2/2, 4, accepted | the same |
| seq_die_cold_fail | none/3, rejected | the same |
| seq_die_hot_fail | 2/none, rejected | the same |
| seq_die_above7 | 6/4, 8, rejected | the same |
| seq_die_hs_hot (flips hot at code 4) | 2/2, 4, rejected | the same |
| seq_die_hs_cold (flips cold at code 3) | 1/0, 3, rejected | the same |
| seq_die_hs_from_c0 (flips cold from code 3, two codes below the fused code) | 3/0, 5, rejected | the same |
| seq_die_tap_out_of_order (code 6 at 0.81 VDD, below code 4, so the fused code fails the write test cold) | 4/2, 6, rejected | the same |

The reset test (`tb/osamar_tm_reset_tb.sv`) holds Q unknown throughout, resets the sequencer,
starts a run, resets it again in the middle of the first hammer and runs it to the end (1300
cycles). It counts the output bits (32) that are unknown at any CLK falling after the first
reset edge, and the bench stops when its last run did not raise done. The planted fault
`tests/faults/hammer_both_bytes.patch` writes the whole row during both hammers, so no byte is
half-selected, and the bench then reports 36 failures: a coverage miss on each of the 13 dies,
20 runs whose hs_fail stays low where a cell flips, and the verdicts of the three dies that must
be rejected for a flip at the fused code and are accepted.

### Its flow

`flow/run.tcl` runs the kit's stock OpenROAD flow (ORFS in $FLOW_HOME, platform ihp-sg13g2) on
`flow/config.mk` with its work folder under the run's own folder, to the final layout and the
flow's KLayout DRC deck, with NUM_CORES=2. Synthesis reads the RTL through read_slang. The flow
repairs at the slow and fast corners (CORNERS), with a hold margin of 0.2 ns, leaf clusters of 8
on the clock tree, tracks at 0.48 um by 0.42 um on Metal1 to Metal5 and filler cells without
decaps. `flow/time.tcl` then times the routed netlist with its extracted parasitics at each
Liberty corner alone (slow 1.08 V 125 C, fast 1.32 V -40 C) with a 5 % derate
(`set_timing_derate -early 0.95`, `-late 1.05`) against `flow/constraint.sdc`: a 20 ns clock on
CLK and 0.2 ns of uncertainty; the macro's inputs are due 1 ns before CLK falling and held
0.6 ns after it, and Q arrives 5 ns after CLK falling; the tester's ports have 4 ns. `tcl/flow.tcl`
reads the reports, and any that is missing or garbled stops the bench.

violations is the sum of the router's last count (in its log, equal to the entries of its
report), the nets of the antenna check after routing and the items of the KLayout deck. The
deck's density and coverage rules (AFil, GFil, Mn.j/k, MnFil.h/k, TMn.c/d) are judged over the
whole chip, which places the fill, and the bench prints their items apart without counting
them. On the block alone each flags its one die-sized item.

| figure | result |
|---|---|
| violations (routing, antenna, DRC deck) | 0 (density rules: 15 items, left to the chip) |
| worst setup slack, slow / fast | 3.290 / 4.184 ns |
| worst hold slack, slow / fast | 0.696 / 0.173 ns |
| cells, flip-flops | 312 cells and 49 flip-flops after synthesis |
| run time | 127 s (flow and both timing runs) |

The closing CI run of 7fc9eae constrained a hold of 0.5 ns. The 0.6 ns that the timing bench
then called for gave the same violations and slacks, in `signoff sim signoff/osamar.toml flow`
and in the closing CI run of 560e6fb.

## The model

`model/osamar_model.sv` is the real-number model of the macro, with the macro's ports and the
timing of the ports table. A write of a selected cell succeeds when VWWL = vwwl_ratio(code) x VDD
is at or above the cell's write level, write_ratio x VDD, with the ratio interpolated linearly
in temperature between its -40 C and 85 C values. A half-selected cell flips when VWWL is at or
above its flip level, found the same way. It flips once, away from the value that it held, and
stays flipped until it is written again, because the aged devices that let it flip then hold the
new value. A write within 1 us of EN rising or within 200 ns of a change of the latched code
leaves the row as it was. Q goes unknown at CLK falling of a read and takes the row's value at

    t_access = t_rwl + t_turn_on + c_rbl (VDD - v_trip) / (i_read - i_keeper) + t_sense

after CLK falling. Q stays unknown when i_read is at or below i_keeper, since RBL then never
reaches the trip. The parameters are loaded from a file of `name value` and `name index value`
lines by the task `load`. The defaults are nominal values that only let the model run.

| parameter | meaning | model bench's source |
|---|---|---|
| vwwl_ratio CODE | VWWL / VDD at a code | wwlgen with its rail and rowdec as load, operating point at each code |
| write_ratio_cold, write_ratio_hot | lowest WWL / VDD that writes, -40 C and 85 C | row 15 of the extracted column, written by one 9.5 ns pulse from a WWL driver stage through its write driver, both directions in one transient (two columns), bisected in 8 steps from 0.5 VDD to VDD; the worse direction |
| flip_ratio_cold, flip_ratio_hot | lowest WWL / VDD that flips a half-selected aged cell | not taken by the model bench (its read has no half-select); the sequencer's dies set them |
| c_rbl | RBL capacitance | AC current at 10 MHz into the extracted column and into the sense stage, averaged over the swing from VDD to the trip |
| i_read | read current | DC sweep of the forced RBL with RWL15 at VDD, row 15 at 0 and the other rows at 1, averaged over the same swing |
| i_keeper | current that the sense stage feeds into RBL | the same sweep, current out of the sense stage (keeper, less the leakage of its precharge and pull-down devices) |
| v_trip_ratio | sense trip / VDD | RBL at which the sense inverter's output crosses VDD / 2 in the same sweep |
| t_sense | trip to Q 50 % | the sense stage with the next stage on Q, RBL driven down at the model's slope (i_read - i_keeper) / c_rbl |
| t_rwl | CLK 50 % falling to RWL 50 % | the transistor read below |
| t_turn_on | delay of the cell's current behind RWL 50 % | the RWL edge of the transistor read and a DC sweep of RWL15 with RBL at VDD |

The averages over the swing are means over the RBL voltage from the trip up to VDD. Near the
trip the keeper's current lags the sense inverter's output, which AC reads as a capacitance of
tens to hundreds of fF on RBL over the 40 mV in which the output moves (ss), at 1 kHz as at
10 MHz, far more than the charge that the inverter's input can hold. c_rbl therefore averages
only the AC points at which the sense output rests within 2 % of VDD of a rail, and the trip
region is left to t_sense. t_turn_on is the charge that the rising RWL withholds from the read
stack against a step at its 50 % time, in time at the full current: (t98 - t50) less the integral
of I(RWL) / I(VDD) from the edge's 2 % point to its 98 % point. It is 0.08 ns at ss, where RWL
at 50 % barely turns the read stack on, and 0.02 ns at ff. `t_turn_on` is a parameter that the
model adds to the shared interface; a file without it reads as 0.

The transistor read holds ctrl, the level generator with its rail, rowdec, one extracted column
with its write driver and sense stage, and the next stage on Q, with the other 15 columns as the
loads of the start bench on the wordlines, PCHB, QLE, RBLDN, WEN and DL0. It starts from an
operating point with EN high at code 7, every cell at 1 and the sense latch at 1, writes 0 into
row 15 and reads it, so the read path from RWL to Q is the macro's. The other rows hold 1, which
turns off their read stacks, so no leakage helps the discharge. The step is held to 20 ps as in
the access bench. The model is then run in Icarus (`model/osamar_model_read.sv`) with the
parameter file on the same write and read, and its RWL to Q time is its CLK to Q time less
t_rwl. err_pct is |model - transistors| / transistors. A read that does not bring Q below VDD / 2
within its access phase has an infinite access, printed as inf: against a finite model that is an
error of 100 %, and when the model does not read either, err_pct is nan. Both fail the row.

| corner | transistors (ns) | model (ns) | err_pct | c_rbl (fF) | i_read (uA) | i_keeper (uA) | v_trip / VDD | t_sense (ns) | t_turn_on (ns) | t_rwl (ns) |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 0.509 | 0.479 | 5.7 | 16.58 | 44.85 | 2.88 | 0.522 | 0.213 | 0.040 | 0.836 |
| ss | 0.946 | 0.895 | 5.3 | 16.64 | 24.03 | 2.68 | 0.490 | 0.390 | 0.076 | 1.218 |
| ff | 0.347 | 0.325 | 6.3 | 16.60 | 65.00 | 2.92 | 0.563 | 0.148 | 0.022 | 0.649 |
| sf | 0.734 | 0.690 | 6.0 | 16.64 | 27.88 | 3.06 | 0.533 | 0.302 | 0.050 | 0.986 |
| fs | 0.628 | 0.593 | 5.5 | 16.59 | 34.27 | 1.80 | 0.487 | 0.259 | 0.051 | 1.099 |

These are from the model bench in the closing CI run of 560e6fb (2026-12-25), with the redrawn
extracted column. On the column as first drawn (closing CI run of 7fc9eae) the errors were 4.8 to
5.8 %. The model is fast by 5 to 6 % at every corner. In a first run at ss on the first column,
the transistor read took 0.516 ns from RWL 50 % to the trip, against 0.501 ns in the model, and
0.417 ns from the trip to Q, against a t_sense of 0.388 ns. Most of the difference is in the
sense stage, where the inverter's Miller coupling and the keeper's late turn-off act on a free RBL
in the read but not on the driven RBL of the t_sense deck.

A run costs 65 to 85 s on one thread: 36 to 44 s for the
transistor read, 17 s for the write bisection and about 15 s for the other block simulations.

`make model` runs the self-checking testbench `model/osamar_model_tb.sv` on the die of
`tests/cases/model_die.txt`. It writes the checkerboard and its inverse and reads both back, writes
byte 0 of a row with byte 1 half-selected, and checks that a cell whose write level is above VWWL
at the code keeps its value, that a half-selected cell whose flip level is below VWWL flips once,
that writes within t_code or t_en are not taken, and that Q holds through standby. Every read is
checked to be unknown just after CLK falling and right at its access time. The testbench exits
non-zero on any miss.

The planted fault `tests/faults/keeper_w_l_swapped.patch` draws the keeper with W and L swapped.
At ss it moves i_keeper from 2.68 uA to 59.2 uA, above the read current of 24.0 uA. RBL then
stays above the trip in the transistor read, the model gives no access either, and the bench
prints both accesses as inf and err_pct as nan, so model_read_access fails (run on a copy of the
tree with the patch applied and `make netlist`, 2026-12-25).

## Set-up and hold

The timing bench (`benches/timing.tcl`, `make -j2 timing`, not in CI) holds ctrl with its input
latches, the level generator on its rail, rowdec with the extracted gate and wire loads of a row
on each wordline, and the write drivers with their bitlines, all schematic. CLK and every input
come from sources through 500 ohm with 100 ps ramps. Each deck has a set-up cycle, whose edge
comes an offset before CLK falling at 2.5 ns, and a hold cycle, whose edge comes an offset after
CLK falling at 22.5 ns. Every latch output is read at the end of each access phase and passes
above 0.8 VDD or below 0.2 VDD. A group moves all its bits at once (A, WE, RE, BWE, D, TCODE),
rising in one deck and falling in the other, with RE moving against WE so that the two are never
taken high together. Each group runs in decks of its own with the other groups' edges 2 ns from
CLK falling, since one input's capture moves another's. A bisection over -1 to 1 ns finds each
edge to 7.8 ps, with steps held to 10 ps from 0.3 ns before to 0.8 ns after each fall, and every
bracket is then checked 10 ps outside on each side with a 20 ps limit throughout.

| corner | set-up, worst edge | hold, worst edge |
|---|---|---|
| ss, 1.08 V, -40 C | -234.4 ps (D falling) | 539.1 ps (A, WE, BWE and TCODE rising) |
| ff, 1.32 V, 85 C | -132.8 ps (D falling) | 257.8 ps (D rising) |

The full tables are in runs/timing. Set-up and hold of one edge add up to between -16 and 31 ps,
so each edge is taken within a few tens of picoseconds of one instant after CLK falling, a rising
input about 0.2 ns later than a falling one at ss (0.08 ns at ff). The ports table's 1 ns of
set-up and 0.6 ns of hold cover both corners. A corner costs about an hour of processor time in
144 ngspice runs.

## Time steps and tolerances

| bench | change | effect on the figures | taken |
|---|---|---|---|
| func, tt | no time-step limit instead of 1 ns | slower (over 20 min against 15.7 min) | no |
| func, tt | abstol 1e-10, vntol 1e-5 | bits unchanged, power unchanged, 3 % fewer iterations | no |
| func, tt | trtol 10 | bits unchanged, power 110.16 to 109.65 uW, 6 % fewer iterations | no |
| func, tt, extracted column | method trap instead of gear | bits unchanged, reads within 6.2 mV, power 122.48 to 123.91 uW, processor time 17.0 to 14.4 min (runs/ci_cost, at 8515387) | no, the power moved 1.43 uW |
| wwl, ff and ss | edges only in measured cycles, 3 ns step limit, one write cycle after single-code steps | err_mv within 0.003 mV, settling within 0.7 ns; 11,597 to 2,565 time points at ff | yes |
| wwl, ff and ss | 10 ns step limit | settle_ns moved 1.17 ns | no |
| access, ss, extracted column | 20 ps step limit instead of 0.5 ns | t_access 0.665 to 0.948 ns, t_clk_q 1.953 to 2.181 ns; a 10 ps limit gives 0.946 and 2.176 ns | yes, the 0.5 ns limit read the access short |
| ctrl, sf | reltol 1e-4 instead of 1e-3 | gap_min 250.6 to 274.2 ps, within 5 ps of a 20 ps step run | yes |
| margins, tt and sf | 13 ns die cycles instead of 20 ns | pass at the bracketing codes unchanged, cell 0 within 2.1 mV | yes |

The func runs of the first three rows used the first cut's macro at tt (`func` deck of
2026-12-24, one thread, two to six other simulations on the machine); their decks were not kept,
and none of them was taken. The trap run is the patch `runs/ci_cost/func_trap.patch`, run
beside the unchanged bench through `signoff sim signoff/osamar.toml func --corner tt -j 1`
(2026-12-25, extracted column). Die reltol trials of the margins bench were run on 2026-12-24 but
their decks and results were not kept, so they are not counted here.

## Run times

Processor minutes of each bench in the run of `.ci/run` on a clean clone of commit 49d31b7,
2026-12-25, measured from its run folders by run-cost (eight runs sharing 8 cores, nothing else
on the machine). `make test` took 87 minutes in all (5,212 s), and `signoff run
signoff/bitcol.toml` under a minute. The closing run of c9ea75c, with the same benches and a
niced `make modelsweep` process beside it for about 45 minutes, gave 563 processor minutes
(75 minutes), so the same benches cost 15 % more in this run. The closing runs
of 560e6fb and a597c67 gave 487 and 525 processor minutes (66 and 70 minutes). Since a597c67
the wwl bench runs its deck through `loaded.tcl`, and the heavier row loads slow the margins die
a little.

| bench | runs in the whole run | mean minutes a run | processor minutes |
|---|---|---|---|
| margins | 60 | 5.2 | 311.9 |
| func | 5 | 27.4 | 137.2 |
| func_aged | 5 | 25.9 | 129.4 |
| wwl | 40 | 0.9 | 35.3 |
| ctrl | 5 | 2.0 | 10.0 |
| start | 5 | 1.9 | 9.3 |
| model | 5 | 1.4 | 6.8 |
| access | 1 | 4.0 | 4.0 |
| flow | 1 | 1.8 | 1.8 |
| loop | 5 | 0.2 | 1.1 |
| leak | 1 | 0.8 | 0.8 |
| seq | 1 | 0.6 | 0.6 |
| all of `signoff run signoff/osamar.toml` | 134 | | 648 |

The three planted faults of signoff/osamar.toml took 200 s of the run. The model, seq and flow
benches cost about 9 processor minutes.

The budget is 360 processor minutes and the goal 200. The margins bench came down from 319
minutes (closing CI run of 0782dc7) to 253 with the search start 40 mV above cell 0's level. The
extracted column made func and func_aged about 1 minute a run slower, and the access bench's
20 ps step doubled its time. A machine of 2 cores would need about 325 minutes for this run,
beyond the 120 minutes at which CI stops.

Three attempts are recorded in runs/ci_cost. The die search start 40 mV above cell 0's level
was taken (47aedc3), and the margins bench came down from 318.5 to 252.5 processor minutes between
the closing CI runs of 0782dc7 and ec3a85b, a cut that 0353355 shares. Copies of the die's worst
cells in the one-cell deck needed no fewer die runs in the three samples that were kept, and were
not taken. The trap method on func saved 15 % of a run but moved the power by 1.43 uW, and was not
taken. The budget of 360 minutes is therefore not met, and the row stays open in signoff/pending
with its figure.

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
| `make layout` | the drawn cell, column and array with their DRC, LVS and extraction, the column's leakage row, the storage-node row and the kit-rule rows (signoff/bitcol.toml) | printed figures |
| `make modelsweep` | every die of runs/mc as model parameters, the tester's procedure through the sequencer and the model | runs/modelsweep |
| `make model` | the model's self-checking testbench (also in `make test`) | prints reads and failures |
| `make seq`, `make flow` | the seq and flow benches alone, as signoff runs them | printed figures |
| `make -j2 timing` | set-up and hold of ctrl's input latches at ss and at ff (section Set-up and hold) | runs/timing |
| `make curves` | the runs behind the datasheet's curves | runs/curves |
| `make plots` | the datasheet's figures from runs/curves and runs/mc (installs gnuplot-nox if missing) | doc/*.png |
| `make kitrules` | the project's LU.b and wide-line script on the drawn array | printed figures |
| `make picture` | the pictures of the drawn cell, column and array | doc/bitcell.png, doc/bitcol.png, doc/bitarray.png |

The codes that the cell 0 rule of the margins search skips are checked from the other side by a
run of the margins bench with `MARGINS_SKIP_CHECK=1` (runs/skip_check).
