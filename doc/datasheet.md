# osamar datasheet

osamar is a 256-bit static RAM macro, 16 words of 16 bits, for IHP SG13G2. It is built from
sg13_lv transistors on one supply of 1.08 to 1.32 V and runs at 50 MHz from -40 to 85 C. Each word
holds two bytes with their own write enables, and a read port separate from the write port (8T
cell), so a read never disturbs a cell.

A write of one byte leaves the other byte of the row half-selected: its cells see the write
wordline (WWL) with both write bitlines floating at VDD. The macro keeps those cells stable by
underdriving WWL from a trimmed level instead of boosting any supply, following "NBTI/PBTI-Aware
Wordline Voltage Control with No Boosted Supply for Stability Improvement of Half-Selected SRAM
Cells" (Lee, Ho, Kong and Kim), sections II.B (write margin) and II.C (half-select static noise
margin). No node of the macro is driven above VDD.

## Design

| block | function |
|---|---|
| bitcell | 6T latch with a two-NMOS read stack on QB; NMOS at minimum L, long and weak pull-ups |
| bitcol | 16 cells on one write bitline pair (WBL, WBLB) and one read bitline (RBL); drawn in Magic |
| rowdec | 4 to 16 decoder; WWL drivers supplied from VWWL, RWL drivers from VDD |
| wwlgen | rppd string with eight taps, 8:1 tap multiplexer, five-transistor OTA, PMOS pass device, 6 pF cap_cmim on the rail and a Miller cap_cmim across the pass device |
| wdrv | write bitline precharge and a pull-down on the side that D selects, gated by WE, the byte's BWE and WDEN |
| sense | RBL precharge, skewed inverter with a keeper, Q latch open only while RE and WLEN are high, RBL pull-down in standby |
| ctrl | input and TCODE latches, non-overlapping precharge and wordline enables from CLK, the standby signal from EN |

The level generator sets VWWL = (0.72 + 0.03 code) VDD for code 0 to 7 from TCODE. The string
taps sit at b (0.72 + 0.03 code) VDD and a matched rppd divider b senses VWWL at the far end of
the rail, so the OTA inputs stay well below VDD at code 7. The divider also carries the 20 uA
bleeder that lets VWWL fall after a downward code step.

## Ports

| pin | direction | function |
|---|---|---|
| VDD, VSS | supply | 1.08 to 1.32 V, the only supply |
| CLK | in | 50 MHz; high is precharge, low is access |
| A[3:0] | in | word address, captured at CLK falling |
| WE, RE | in | write and read enables, captured at CLK falling; never both high |
| BWE[1:0] | in | byte write enables, captured at CLK falling; BWE[0] writes D[7:0] |
| D[15:0] | in | write data, captured at CLK falling |
| Q[15:0] | out | read data, valid a clock-to-Q time after CLK falling and held until the next read's access |
| EN | in | high enables the macro; low is standby |
| TCODE[2:0] | in | trim code, latched like A and followed in standby |
| IBIAS | in | 5 uA into the macro from a current source; every bias current is mirrored from it |

## Operation

Each cycle holds one access. In the high phase of CLK every bitline is precharged and the input
latches are transparent. At CLK falling the latches close, precharge ends and the selected
wordline rises. A write (WE high) drives WWL of the addressed row to VWWL and pulls one write
bitline of each enabled byte low. A read (RE high) drives RWL of the addressed row to VDD; a cell
holding 0 discharges RBL, the skewed inverter trips and the Q latch passes the value. The latch
closes before the next precharge, so Q holds until the next read's access.

With EN low the macro is in standby: VWWL is at VSS, every precharge device is off so that WBL and
WBLB float, each RBL is held at VSS, the Q latch is closed and the input and TCODE latches are
transparent. The cells keep their data. EN may change only while CLK is high, or with CLK parked
low after a cycle that captured WE and RE low. The first CLK high phase after EN rises precharges
every bitline, and the first access waits t_en after EN rises.

## Timing

| parameter | symbol | value | condition | source |
|---|---|---|---|---|
| clock period | t_cyc | 20 ns | 50 MHz | |
| read access, RWL 50 % to Q 50 % | t_acc | 1.019 ns max | ss, 1.08 V, -40 C, slowest column, each Q on the next stage and 5 fF | access bench, extracted column (closing CI run of c9ea75c) |
| clock to Q, CLK 50 % falling to Q 50 % | t_cq | 2.254 ns max | ss, 1.08 V, -40 C, slowest column | access bench, extracted column (the same run) |
| input set-up to CLK falling | t_su | 1 ns min | A, WE, RE, BWE, D, TCODE | timing bench, schematic (runs/timing) |
| input hold after CLK falling | t_h | 0.6 ns min | A, WE, RE, BWE, D, TCODE | timing bench, schematic (runs/timing) |
| first access after EN rises | t_en | 1 us | | start and wwl benches |
| first write after a TCODE change | t_code | 200 ns (10 cycles) | | wwl bench |

Q is valid t_cq after CLK falling and is held until the next read's access. The func bench reads
each row in the cycle after its write, at every corner.

The input latches need less than t_su and t_h. The timing bench moves one input group's edges
against CLK falling, with the other inputs 2 ns away, until the capture fails, and finds the
following worst needs (negative set-up: the input may change after CLK falling).

| corner | set-up needed | hold needed |
|---|---|---|
| ss, 1.08 V, -40 C | -0.234 ns (D falling) | 0.539 ns (A, WE, BWE, TCODE rising) |
| ff, 1.32 V, 85 C | -0.133 ns (D falling) | 0.258 ns (D rising) |

These come from the schematic netlists of ctrl, wwlgen, rowdec and wdrv with the array's gate and
wire loads on the wordlines (runs/timing, 2026-12-25). The 0.6 ns hold leaves 61 ps above the
worst need at ss.

## Operating conditions

| parameter | min | typical | max | unit |
|---|---|---|---|---|
| VDD | 1.08 | 1.20 | 1.32 | V |
| junction temperature | -40 | 27 | 85 | C |
| CLK frequency | | 50 | 50 | MHz |
| IBIAS | | 5 | | uA |

## Trim and test mode

The lowest WWL that writes a cell rises as the cell's pull-up grows stronger than its access
device, and the highest WWL that a half-selected cell survives falls as its access device grows
stronger than its pull-down. A die is therefore trimmed once at test and then runs at one code.

The tester runs the test-mode sequencer at 1.08 V at -40 C and at 85 C. It steps the code up from
0, waits t_code after each step and runs the sequence at each code: the pattern written and read,
its inverse written and read, the pattern written and read again, so that every cell is written
both ways at that code, then one byte of a row written repeatedly with the other half-selected.
The inverse is then written and the hammer repeated on it, so that every cell is half-selected
holding either value, and everything is read back. At each temperature c0 is the lowest code at
which every write passes. The tester fuses max(c0 cold, c0 hot) + 2. A die is rejected when no
code passes, when the fused code is above 7, or when its write test or its half-select check
fails at the fused code at either temperature.

The sequence is held in the synthesisable test-mode sequencer osamar_tm (rtl/), which runs on the
macro's own clock. It launches every macro input at CLK rising, ten nanoseconds ahead of the
capture at CLK falling, and compares each read at the next CLK rising. A run takes 1267 cycles
after a reset and 1228 cycles at each later code (24.6 us at 50 MHz).

| pin | direction | function |
|---|---|---|
| CLK | in | the macro's clock |
| reset_n | in | synchronous reset, active low; EN, WE and RE go low |
| start | in | starts a run at the code on code[2:0], taken in the idle state |
| code[2:0] | in | the trim code under test, from the tester |
| busy, done | out | a run is under way; done is high from the end of a run to the next start |
| write_fail | out | a read of the pattern or its inverse was wrong in this run |
| hs_fail | out | a half-selected byte, or a read after the hammer, was wrong in this run |
| EN, TCODE, A, WE, RE, BWE, D | out | to the macro's pins of the same names |
| Q[15:0] | in | from the macro's Q |

| step | cycles |
|---|---|
| EN and TCODE set, wait t_en after a reset, else t_code (11 cycles) | 50 or 11 |
| checkerboard written to every row and read back, then its inverse, then the checkerboard again | 96 |
| in each row, byte 0 written 16 times with byte 1 half-selected and byte 1 read, then the reverse | 544 |
| inverse written to every row | 16 |
| the same hammer on the inverse | 544 |
| every row read back | 16 |
| done | 1 |

The wait after a code change is one cycle longer than t_code, because the macro takes the code
at CLK falling and a write exactly t_code later would sit on the edge of the rule.

## Results

Every figure of this table is from the closing CI run of commit c9ea75c: `.ci/run` on a clean
clone with an empty HOME, 2026-12-25, ngspice 45 with the kit's models, which ended in SIGNOFF PASS
for both configurations (signoff/osamar.toml and signoff/bitcol.toml). The netlist column says
what was simulated: "extracted column" is the drawn column's extracted netlist (capacitance only)
with the other blocks as schematics, "schematic" is the schematic column, "schematic, extracted
wire" holds no column but loads its rows and bitlines with the wire read from the run's
extraction of the column, and "model" is the real-number model. Margins are mean - 3 sigma of 12 dies with mismatch, and the VWWL error mean +
3 sigma of 8 samples with mismatch in the OTA.

| figure | limit | tt | ss | ff | sf | fs | netlist |
|---|---|---|---|---|---|---|---|
| VDD, temperature | | 1.20 V, 27 C | 1.08 V, -40 C | 1.32 V, 85 C | 1.08 V, -40 C | 1.08 V, 85 C | |
| checkerboard and inverse, bits read right (func) | 768 | 768 | 768 | 768 | 768 | 768 | extracted column |
| the same, aged +30 mV (func_aged) | 768 | 768 | 768 | 768 | 768 | 768 | extracted column |
| fused code of the func trim | | 4 | 5 | 3 | 5 | 3 | extracted column |
| read access, RWL 50 % to Q 50 % (ns) | at most 5, at ss | | 1.019 | | | | extracted column |
| clock to Q, CLK 50 % falling to Q 50 % (ns) | | | 2.254 | | | | extracted column |
| the same read in the model bench's transistor read (ns) | | 0.509 | 0.946 | 0.347 | 0.734 | 0.628 | extracted column |
| the model's read (ns) | | 0.479 | 0.895 | 0.325 | 0.690 | 0.593 | model |
| model error (%) | at most 10 | 5.7 | 5.3 | 6.3 | 6.0 | 5.5 | model against extracted column |
| aged half-select SNM (mV) | at least 30 | 223.4 | 235.3 | 172.0 | 234.8 | 172.6 | schematic, extracted wire |
| the same at 1.08 V (stretch) (mV) | at least 60 | | 235.3 | | 234.8 | 172.6 | schematic, extracted wire |
| fresh write margin (mV) | at least 30 | 186.0 | 87.7 | 263.9 | 71.9 | 155.7 | schematic, extracted wire |
| VWWL error (mV) | at most 20 | 11.3 | 14.6 | 11.1 | 10.8 | 12.7 | schematic, extracted wire |
| loop phase margin, worst of idle and write load (deg) | at least 45 | 77.1 | 77.4 | 77.0 | 76.7 | 74.8 | schematic |
| standby leakage per bit, extracted column (its VDD pin and bitline inflow, write driver and sense stage not counted), worst data state (nA) | at most 1.2, at ff | | | 0.887 | | | extracted column |
| the same (stretch) (nA) | at most 0.5 | | | 0.887, missed | | | extracted column |
| the same, drawn column alone (signoff/bitcol.toml) (nA) | at most 1.2 | | | 0.887 | | | extracted column |
| average power, writes and reads alternating (uW) | at most 250, at tt | 122.5 | 97.0 | 156.1 | 101.2 | 99.9 | extracted column |
| VWWL 1 us after EN rises, CLK parked low (mV) | at most 20 | 1.1 | 3.7 | 1.7 | 1.5 | 1.1 | extracted column |
| first write and read after wake, data kept through standby (checks) | 11 | 11 | 11 | 11 | 11 | 11 | extracted column |
| smallest control gap at the array's nodes (ps) | at least 150 | 291.0 | 192.0 | 332.6 | 177.9 | 455.1 | extracted column |

The rows of the test-mode sequencer are judged once, with no corner: its bench around the model
found no failure on the 13 dies of its cases (seq.failures = 0) and no output unknown after
reset (seq.unknowns = 0), and its flow was routed with no violation, with a worst slack of
0.696 ns at the slow Liberty corner and 0.173 ns at the fast one, 5 % derate.

The read access and the power are bound at one corner each by the specification, and the
leakage at ff. The power at the other corners is the func bench's figure at that corner. The
model error compares the model's read of row 15 with the transistor read of the same row in the
model bench, whose access differs from the access bench's by the bench (section The model of
Benches). Every margins die, 12 a corner, passed at its fused code, and no die was rejected.

## Standby current and power

| figure | value | condition | source |
|---|---|---|---|
| standby leakage per bit of the extracted column (its VDD pin and bitline inflow; the write driver and sense stage beside it not counted) | 0.887 nA | ff, 1.32 V, 85 C, worst data state (alternate rows) | leak bench, extracted column |
| standby current per bit of the slice (column, write driver and sense stage on one supply) | 1.74 nA | the same | leak bench, extracted column |
| standby current of the whole macro | 24.9 nA a bit, 6.37 uA in all, of which 5.02 uA (19.6 nA a bit) is the IBIAS current | the same, alternate rows, IBIAS flowing | leak bench, extracted column |
| average power at 50 MHz, writes and reads alternating | 122.5 uW | tt, 1.2 V, 27 C | func bench, extracted column |

The bias current flows in standby unless the current source that feeds IBIAS is switched off; the
macro does not stop it. All figures are from the closing CI run of c9ea75c.

## Area

| item | value | source |
|---|---|---|
| bitcell pitch | 4.16 x 2.62 um, 10.90 um2 a bit | layout script |
| bitcell, drawn alone | 13.46 um2 bounding box (the N-well and the bottom tie strip reach past the pitch) | signoff/bitcol.toml (bitcell.area_um2) |
| column of 16 cells | 178.42 um2 | signoff/bitcol.toml (bitcol.area_um2) |
| 16 x 16 array | 66.56 x 41.92 um at the pitch, 2816.7 um2 bounding box, 11.0 um2 a bit | signoff/bitcol.toml (bitarray.area_um2) |

The array holds 16 columns at the cell's pitch, columns 0 to 8 stepped and every other column
from 9 mirrored, on shared straps, tie strips, rails and Metal3 wordlines. It passes the kit's
DRC deck and LVS, and the project's own LU.b and wide-line measurement finds no violation (every
N+ point within 1.86 um of a contacted substrate tie). In the extracted column the storage nodes
of row 7 carry 1.018 fF (Q) and 0.994 fF (QB without its read branch) of wiring. These figures
are from the closing CI run of c9ea75c.

![one bitcell](bitcell.png)

![the drawn column](bitcol.png)

![the 16 x 16 array](bitarray.png)

## Curves

Each figure is drawn by `make plots` (runs/curves/plot.tcl) from a committed run; runs/curves
names the run of each.

![aged half-select SNM and fresh write margin against the WWL level](snm_wwl.png)

The aged half-select SNM and the fresh write margin of the nominal cell against its WWL level
from 0.6 VDD to VDD, at sf and fs, 1.08 V (schematic, `runs/curves/run.tcl sweep` on 2dce4af).
The grey band is the code range, 0.72 to 0.93 VDD, and the dotted lines the codes that the func
bench fuses at these corners (5 at sf, 3 at fs). Against a full-VDD wordline the underdrive buys
64 mV of aged HS-SNM at sf and 89 mV at fs on this cell, while its write margin stays at 128 and
217 mV. At the code that the nominal cell itself fuses, it buys 79 to 123 mV over the five
corners (runs/curves).

![butterfly of the worst die](butterfly.png)

The butterflies of cell 0 of die 34 of `make mc` at fs, 85 C, the die with the smallest aged
HS-SNM of the 200 dies run (156.8 mV in runs/mc), at its fused code 3 with the aging of each
stored value (schematic with mismatch, `runs/curves/run.tcl die fs 34` on the row loads of a
2 um cell, which the half-select butterfly at a given code does not depend on).

![VWWL against code](vwwl_code.png)

The settled VWWL at each code and corner, with the ideal level (0.72 + 0.03 code) VDD and the
error against it (schematic, nominal, `runs/curves/run.tcl wwl`). The largest error is -4.7 mV,
at ss, code 7.

![read of row 15](read_wave.png)

The read of row 15 at ss in the access bench, on its slowest column (extracted column,
`runs/curves/run.tcl access` on 560e6fb).

![loop gain and phase](loop_bode.png)

The loop gain of the WWL regulator at fs, codes 0 and 7, idle and under write load (schematic,
`runs/curves/run.tcl loop`); its phase margin is 74.8 deg at code 0, idle.

![margins of the dies of make mc](mc_margins.png)

The fresh write margin and aged HS-SNM of the 100 dies of `make mc` at sf and at fs, sorted, with
mean - 3 sigma of each (schematic with mismatch and the extracted column's row and bitline wire,
runs/mc, both draws of 2026-12-25).

## What is not met

- The standby leakage stretch of 0.5 nA a bit is missed: 0.887 nA at ff on the extracted column,
  in its worst data state (alternate rows). The required limit of 1.2 nA is met.
- `signoff run` costs more than the budget of 360 processor minutes: 648 processor minutes in
  the closing CI run of 49d31b7 (563 with the same benches on c9ea75c). Three recorded attempts
  did not bring it within the budget (signoff/pending, row ci_cost).
- The specification's CI aim of 30 minutes is not met: the closing CI run of 49d31b7 took
  87 minutes on 8 cores (signoff/pending, row ci_aim).
- signoff's extraction writes the column's wire as plain capacitors, which the kit's capacitance
  corners do not scale, so the drawn column carries typical wire at ss and ff (signoff/pending,
  row extracted_cap_corner). In its stand-in run the column's capacitors times 1.1 give 1.061 ns
  of read access at ss against 1.019 ns, and times 0.9 a smallest control gap of 198.5 ps at ff,
  1.32 V, -40 C against 191.7 ps (runs/capscale).
