# osamar

osamar is a 256-bit static RAM macro (16 rows of 16 bits) for IHP SG13G2, built from sg13_lv
transistors on one 1.2 V supply. Its 8T cell separates the read port from the write port, and
each row holds two bytes with their own write enables. Writing one byte half-selects the cells of
the other byte, whose write bitlines float at VDD while the write wordline is high. The macro
keeps those cells stable by underdriving the write wordline from a trimmed level, VWWL =
(0.72 + 0.03 code) VDD for code 0 to 7, instead of boosting any supply. No node of the macro is
driven above VDD.

The level comes from an rppd string with eight taps, an 8:1 tap multiplexer, a five-transistor
OTA and a PMOS pass device, with cap_cmim on the rail and a Miller capacitor across the pass
device. A production tester finds the trim code at 1.08 V at both temperature ends and fuses the
higher of the two lowest passing codes plus two steps. The technique is the wordline voltage
control of section III of "NBTI/PBTI-Aware Wordline Voltage Control with No Boosted Supply for
Stability Improvement of Half-Selected SRAM Cells" (Lee, Ho, Kong and Kim), and the write margin
and half-select SNM are those of its sections II.B and II.C.

## Block diagram

```
   EN TCODE[2:0] IBIAS                           CLK A[3:0] WE RE BWE[1:0] D[15:0]
        |                                              |
  +-----v--------+      VWWL (0.72..0.93 VDD)     +----v-------+
  | wwlgen       |----------+-------------------->| ctrl       | input and code latches,
  | rppd string, |          |                     |            | PCHB, WLEN, WDEN
  | tap mux, OTA,|   +------v-------+             +----+-------+
  | pass, cmim   |   | rowdec       | 4 to 16; WWL drivers on VWWL, RWL drivers on VDD
  +--------------+   +------+-------+                  |
                            | WWL[15:0] RWL[15:0]      |
          +-----------------v--------------------------v-----+
          | 16 x bitcol (16 bitcells each, wire loads)        |
          +----+------------------------------------------+---+
               | WBL, WBLB x16                            | RBL x16
          +----v-----+                               +----v-----+
          | wdrv x16 | precharge, byte-gated         | sense x16| precharge, skewed inverter,
          +----------+ pull-down                     +----+-----+ keeper, Q latch
                                                          v Q[15:0]
```

The leaf blocks are xschem schematics in `xschem/`, and the macro is hand-written SPICE in
`spice/osamar.spice`. The bitcell, the WWL driver stage, the write driver and the sense stage are
drawn by hand. The schematics of the row decoder, the control block, the column and the level
generator are typed out by the scripts beside them (`gen_*.tcl`, `gen_wwlgen.py`), and each
generated file says so. The bitcell, the 16-cell column and the 16 x 16 array are drawn in Magic
by `xschem/layout_bitcol.tcl` and checked, extracted and simulated in their own configuration,
`signoff/bitcol.toml`. The cell's 6T core and write bitlines are drawn as one half and its mirror
image, and the read stack hangs on QB beside them. The column tiles at its 4.16 um pitch, stepped
or mirrored, and the array's LVS netlist is typed out by `xschem/lvs/gen_bitarray.tcl` (pictures
in `doc/bitcell.png`, `doc/bitcol.png` and `doc/bitarray.png`).

## Ports

| pin | direction | function |
|---|---|---|
| VDD, VSS | supply | 1.08 to 1.32 V, the only supply |
| CLK | in | 50 MHz; high is precharge, low is access |
| A[3:0], WE, RE, BWE[1:0], D[15:0] | in | captured at CLK falling; set-up 1 ns, hold 0.6 ns; WE and RE are never both high |
| Q[15:0] | out | read data, valid 5 ns after CLK falling, held until the next read's access |
| EN | in | high enables; low is standby, with VWWL at VSS, every precharge device off so that WBL and WBLB float, each RBL held at VSS, the Q latch closed and the input and TCODE latches transparent; EN changes only while CLK is high, or with CLK parked low after a cycle that captured WE and RE low; the first access waits 1 us after EN rises, whose first CLK high phase precharges every bitline |
| TCODE[2:0] | in | trim code, latched like A and followed in standby; a write waits 200 ns after a code change |
| IBIAS | in | 5 uA into the macro from a current source |

Each cycle has one access. A write with BWE[b] low leaves byte b half-selected. Byte 0 is D[7:0]
and Q[7:0].

## Results

Every figure below is from the run of `.ci/run` (`make test`: the Tcl tests, the model's
testbench, then `signoff run signoff/bitcol.toml` and `signoff run signoff/osamar.toml`) on a
clean clone of commit c9ea75c with an empty HOME, 2026-12-25, ngspice 45 with the kit's models.
Both configurations ended in SIGNOFF PASS. In func, func_aged, access, leak, start, ctrl and model
the column is the extracted netlist of the drawn column (capacitance only) and the other blocks
are schematics. The margins and wwl benches hold no column but load their rows and bitlines with
the wire that each run reads from its own extraction of the column, and the loop bench runs on
schematics. The osamar datasheet gives every figure at every corner.

| figure | limit | result | corner | netlist |
|---|---|---|---|---|
| checkerboard and inverse, bits read right (func) | 768 | 768 | tt, ss, ff, sf, fs | extracted column, transistors |
| the same, aged +30 mV (func_aged) | 768 | 768 | tt, ss, ff, sf, fs | extracted column, transistors |
| fused code of the func trim (write-weak cell) | | 4 at tt, 5 at ss, 3 at ff, 5 at sf, 3 at fs | each | extracted column |
| read access, RWL 50 % to Q 50 % | at most 5 ns | 1.019 ns | ss | extracted column, transistors |
| clock to Q, CLK 50 % falling to Q 50 % | ports table: 5 ns | 2.254 ns | ss | extracted column, transistors |
| model's read access against the transistors' | at most 10 % | 6.3 % (worst corner ff); 5.7 tt, 5.3 ss, 6.0 sf, 5.5 fs | every corner | model against extracted column |
| aged half-select SNM, mean - 3 sigma of 12 dies | at least 30 mV | 172.0 mV (worst corner ff) | every corner | schematic with the extracted wire, mismatch |
| the same at 1.08 V (stretch) | at least 60 mV | 172.6 mV (worst corner fs) | ss, sf, fs | schematic with the extracted wire, mismatch |
| fresh write margin, mean - 3 sigma of 12 dies | at least 30 mV | 71.9 mV (worst corner sf) | every corner | schematic with the extracted wire, mismatch |
| VWWL error, mean + 3 sigma of 8 samples | at most 20 mV | 14.6 mV (worst corner ss) | every corner | schematic with the extracted wire, mismatch |
| loop phase margin, worst of idle and write load | at least 45 deg | 74.8 deg (worst corner fs) | every corner | schematic |
| standby leakage per bit, extracted column (its VDD pin and bitline inflow, write driver and sense stage not counted) | at most 1.2 nA | 0.887 nA (alternate rows, the worst state) | ff | extracted column |
| the same, drawn column alone (signoff/bitcol.toml) | at most 1.2 nA | 0.887 nA | ff | extracted (capacitance) |
| the same (stretch) | at most 0.5 nA | 0.887 nA, missed | ff | extracted column |
| standby current per bit of the whole macro, IBIAS included | | 24.9 nA (19.6 of it IBIAS) | ff | extracted column |
| average power, writes and reads alternating | at most 250 uW | 122.5 uW | tt | extracted column, transistors |
| sequencer bench around the model: failures | 0 | 0 (13 dies) | | model, Icarus |
| sequencer outputs unknown after reset | 0 | 0 | | RTL, Icarus |
| sequencer flow: routing, antenna and DRC violations | 0 | 0 | | OpenROAD flow |
| sequencer worst slack, slow / fast corner, 5 % derate | at least 0 | 0.696 / 0.173 ns | Liberty corners | routed netlist |
| VWWL 1 us after EN with CLK parked low (project's row) | at most 20 mV | 3.7 mV (worst corner ss) | every corner | extracted column |
| first write and read after wake, data kept through standby (project's row) | 11 checks | 11 | every corner | extracted column |
| smallest control gap at the array's nodes (project's row) | at least 150 ps | 178 ps (worst corner sf) | every corner | extracted column |
| set-up and hold that ctrl's input latches need (timing bench, not in CI) | ports table: 1 ns, 0.6 ns | -0.234 and 0.539 ns at ss, -0.133 and 0.258 ns at ff | ss, ff | schematic (runs/timing, 7fc9eae) |
| bitcell, drawn (pitch 4.16 x 2.62 um; plan target 5 um2) | | 10.90 um2 a bit by pitch, 13.46 um2 bounding box alone | | layout |
| 16 x 16 array, drawn, with DRC and LVS | | 66.56 x 41.92 um, 2816.7 um2 bounding box, 11.0 um2 a bit | | layout |
| storage nodes' wiring in row 7, Q and QB without its read branch (project's row) | at most 5 % apart | 1.018 and 0.994 fF, 2.5 % | | extracted column |
| LU.b and wide-line spacing as the specification states them (project's rows) | 0 | 0 and 0; farthest N+ point 1.86 um from a tie | | drawn array |

The planted faults, each a patch applied to a copy, were all caught in that run: in
signoff/bitcol.toml the column without substrate ties (drc), the array whose VDD straps lie
half outside the pitch (drc of the array) and the ties without contacts (lvs), and in
signoff/osamar.toml the Miller capacitor returned to VSS (loop phase margin), the sense keeper
drawn with W and L swapped (model error) and the hammer writing both bytes (sequencer bench). The
whole `make test` took 75 minutes (4,514 s) on 8 cores and `signoff run` cost 563 processor
minutes. The closing CI run of 49d31b7, with the same benches, took 87 minutes (5,212 s) and 648
processor minutes. Both are above the budget of 360 and the CI aim of 30 minutes, and both stay
open in `signoff/pending`. No corner, sample or row is left out to shorten it.

Runs that CI cannot hold are committed under runs/: `make corners` (runs/corners), `make mc` (both
draws, 100 margins dies at sf and 100 at fs on the extracted column's row and bitline wire,
runs/mc, 2026-12-25: write margin mean - 3 sigma 54.5 mV at sf, aged HS-SNM 166.3 mV at fs, none
rejected), `make pex`
(runs/pex), `make tmsweep` (runs/tmsweep), `make modelsweep` (the dies of runs/mc through the
sequencer and the model, runs/modelsweep), `make timing` (runs/timing), `make curves`
(runs/curves, the datasheet's curves), the crossings of the shortest benches (runs/crossings),
the attempts at a cheaper CI run (runs/ci_cost), the leakage attempts (runs/leakage), the check of
the codes that the margins search skips (runs/skip_check), the column's capacitors scaled as a
stand-in for the capacitance corners (runs/capscale) and the cause of the smaller control gap on
the extracted column (runs/gap_cause).

## Use

Set-up and the main job, the checkerboard at typical:

```
make netlist
make typ
```

`make typ` runs the func bench at tt outside signoff (`CORNER=tt tclsh benches/func.tcl fresh`).
It trims the write-weak cell, writes the checkerboard and its inverse at the fused code, reads both
back and prints `c0_cold`, `c0_hot`, `fused_code`, `bits_ok` (768 when every bit reads right) and
`power_uw`. It takes the netlists of `make netlist`, so its column is the schematic one, whose
wire estimates are typed from the extraction of the drawn column, not the extracted column of
the table above. Run from the working tree of 416d3f0 on 2026-12-25 (`make typ`, 15 minutes on
one thread), it printed `c0_cold = 2`, `c0_hot = 0`, `fused_code = 4`, `bits_ok = 768` and
`power_uw = 121.58`. Before the schematic column took the extraction's wire it drew 112.8 uW at
tt (closing CI run of 0782dc7, runs/corners).

Tests, which run the Tcl tests of the project's own measurement code, draw the column, and then
run `signoff run` on each configuration in `signoff/`:

```
make test
```

`make layout` draws the cell, the column and the array and runs their configuration alone. CI runs `.ci/run`, which
installs what it needs and calls `make test`.

The real-number model's self-checking testbench, the sequencer's bench around the model with its
reset test, and the sequencer's OpenROAD flow, each alone:

```
make model
make seq
make flow
```

Runs that CI does not hold, with their results committed under runs/: `make corners`, `make mc`,
`make pex`, `make tmsweep`, `make modelsweep`, `make -j2 timing` (set-up and hold at ss and ff),
`make curves` and `make plots` (the datasheet's curves; gnuplot-nox from Debian). Benches, section
Make targets, says what each runs.

## Tools

| tool | use |
|---|---|
| ngspice 45 with the kit's OSDI models | every simulation |
| xschem 3.4 | netlists of the leaf blocks |
| IHP SG13G2 PDK 0.3.0 under `$PDK_ROOT` | models, xschem symbols |
| tclsh 8.6 with tcltest | benches and tests |
| python3 | the level generator's schematic script, the column picture |
| Magic 8.3, KLayout 0.30 with its Python module, netgen 1.5 | drawing, DRC, LVS and extraction of the cell, column and array; the project's LU.b and wide-line script |
| Icarus Verilog 13 | the model, the sequencer's bench and reset test |
| Yosys 0.69 (read_slang), OpenROAD 26Q2 with OpenROAD-flow-scripts under `$FLOW_HOME` | the sequencer's flow |
| gnuplot 6 | the datasheet's figures (`make plots` only) |
| signoff | the project's sign-off |

`signoff` is the sign-off of this project, and the project does not write its checks. Its last
line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything
that failed is on the list of open items, `signoff/pending`, which CI prints.

## Status

The whole macro is built as transistors, with the standby state of the architecture, and every
locked row of the specification is met at every corner, with the drawn column extracted in every
bench that holds it: the real-number model reads within 6.3 % of the extracted column, and the
test-mode sequencer passes its bench, its reset test and its flow. Both configurations end in
SIGNOFF PASS. The cell, the column and the 16 x 16 array pass DRC and LVS and the project's own
LU.b and wide-line measurement. The reference manual is the osamar datasheet.
What is not met is listed, with its reason, in `signoff/pending`: the CI cost and the
specification's CI aim of 30 minutes, and, as a limit of signoff's extraction, the capacitance
corner that its capacitors do not follow, with its stand-in run. The design review, the failures met on the way and the benches with their run times are
in the documents Design review, Design failures and Benches.
