# Column capacitance at the capacitor corners

signoff extracts the drawn column with capacitance only and writes its wiring as plain
capacitors (C elements) in the bitcol subcircuit. The kit's cap_wcs and cap_bcs sections scale
only the kit's own capacitor models, such as cparasitic, by 1.1 and 0.9. At ss the extracted
column therefore keeps its typical wiring while every wire that the benches estimate with
cparasitic carries +10 %, and at ff the estimated wires carry -10 % against a typical column.
Until the extraction follows the corner, these runs stand in for it. The capacitors of the
extracted column are multiplied by the factor of the corner's direction and the bench is run
again.

## Method

`run.tcl` takes a folder that `signoff sim` left (`--out`) after a bench of the whole macro. Under
its `spec/BENCH/CORNER/` it finds the cells netlist that holds the extracted column (the line
`* bitcol, extracted by Magic`) and every cell that the access and control benches include. A
copy of that netlist is written with every capacitor of the bitcol subcircuit multiplied by the
factor (`osamar::scale_capacitors` in tcl/capscale.tcl, tested by tests/capscale.test). Every
other line, including the kit capacitors of the other cells, is kept as it was. The copy is
read back and checked against the original, capacitor by capacitor.

The bench's own deck from benches/ is then run on the copy, with its netlist includes replaced
by the copy and its other includes made absolute. The header is written as in runs/crossings
(the MOS, resistor and capacitor sections of the condition, seed 1, gear, `.temp` and `vdd`).
The conditions are the five corners of sign-off and the crossing of runs/crossings with the
fastest logic.

| condition | process | supply | temperature | res, cap |
|---|---|---|---|---|
| ss | ss | 1.08 V | -40 C | wcs |
| ff_cold_high | ff | 1.32 V | -40 C | bcs |

The control bench's post script picks the smallest gap. The decks, the scaled netlists and the
logs are written to build/capscale/BENCH-CONDITION-FACTOR. A run fails on any ngspice error
line, on a failed post script and on a figure that was not printed.

## Results

Run on 2026-12-25 with `tclsh runs/capscale/run.tcl /tmp/access_ss`, one ngspice at a time
(ngspice 45), on the folder left by `signoff sim signoff/osamar.toml access --corner ss -j 1
--out /tmp/access_ss`. Both were run at commit 8515387 with the next stage and 5 fF on every Q
of the access bench (finding F7 of the design review) in the working tree. The column is the extracted
column of that signoff run (559 capacitors, 99.50 fF in all), and the other cells are
schematics. Commit ee3aa2f landed during the runs and changed none of the decks or netlists
used here. result.txt is the table that the run wrote.

| bench | condition | column capacitors | figure | result |
|---|---|---|---|---|
| access | ss | x1.0 (99.50 fF) | t_access_ns | 1.019 |
| access | ss | x1.1 (109.45 fF) | t_access_ns | 1.061 |
| access | ss | x1.0 | t_clk_q_ns | 2.254 |
| access | ss | x1.1 | t_clk_q_ns | 2.302 |
| ctrl | ff_cold_high | x1.0 (99.50 fF) | gap_min_ps | 191.70 |
| ctrl | ff_cold_high | x0.9 (89.55 fF) | gap_min_ps | 198.49 |

The unscaled access run reads the figure of the signoff run on the same folder (1.01908 ns), so
the copy and the header reproduce signoff's deck. The column at +10 % adds 42 ps (4.1 %) to the
read access at ss, which stays far inside the specification's limit of 5 ns.

The gaps of the control bench at the crossing, in ps:

| gap | x1.0 | x0.9 |
|---|---|---|
| wwl_to_pch_ps | 219.20 | 225.99 |
| rwl_to_pch_ps | 272.63 | 277.52 |
| pch_to_wwl_ps | 315.24 | 313.73 |
| pch_to_rwl_ps | 296.92 | 295.51 |
| wwl_to_latch_ps | 191.70 | 198.49 |
| qle_to_rbldn_ps | 402.86 | 403.27 |
| rwl_to_latch_standby_ps | 314.32 | 320.04 |
| qle_to_trip_ps | 575.14 | 568.82 |

The smallest gap (WWL low to the input latches opening) widens by 6.8 ps with the lighter
column, because WWL falls 7.0 ps sooner while the latches open at the same time. Only pch_to_wwl, pch_to_rwl and qle_to_trip shrink,
by 1.5, 1.4 and 6.3 ps, and all of them stay far above the project's row of 150 ps. No
signoff run of the control bench at this crossing was made at this commit. The unscaled run is
the reference for the scaled one, and it lies within 1 ps of the 190.9 ps that runs/crossings
gives for the crossing on the extracted column at an earlier commit.

## Use

```
signoff sim signoff/osamar.toml access --corner ss -j 1 --out /tmp/access_ss
tclsh runs/capscale/run.tcl /tmp/access_ss
tclsh runs/capscale/run.tcl /tmp/access_ss ctrl ss 1.1
```

With the run folder alone, the four runs above are made and result.txt is written. With
triples of bench (access or ctrl), condition and factor, only those runs are made and printed.
