# Design failures

Each failure met while building the macro, with its cause and the fix.

## Bitcell leakage grew with a longer NMOS
In this kit an off NMOS of W = 0.15 um leaks more at a longer L (at ff, 85 C: 0.52 nA at L = 0.13 um,
1.6 nA at 0.2 um, 6 nA at 0.5 um), so the usual longer L raised the standby current. Every NMOS of
the cell is at minimum L and W = 0.20 um, where the off current is lowest (0.43 nA), and only the
pull-ups have a longer L.

## Write driver set the cell's write level
The 0.6 um pull-down stacks of the write driver left the low bitline at 65 mV, which raised the
lowest writing WWL by 0.03 VDD. The stacks are 1.0 um wide.

## Nominal write targets ignored the worst of 256 cells
A cell that wrote at 0.74 VDD nominal at tt reached c0 = 5 at 1.08 V, -40 C once the worst of 256
mismatched cells (about +0.05 VDD) was added, and the sf die was rejected at c0 = 7. The pull-ups
are weaker (0.40/0.60 um), so that the worst cell of a die writes at about 0.78 VDD at tt (c0 = 2)
and 0.82 VDD at sf (c0 = 4). A cell without mismatch then writes below code 0, which is why the
func benches carry a write-weak cell.

## Standby leakage above the limit
With precharge on in standby, four devices of a Q = 0 cell are off with the full supply across
them (M1, M4, M5 to WBL at VDD and M8 to RBL at VDD), 1.58 nA a bit at ff, 1.32 V, 85 C against
1.2 nA. Three attempts are recorded with their decks under runs/leakage. Sizing the 8T cell moves
the figure by 0.06 nA at most, and only stacking cuts the off current of a device. The standby
state turns precharge off, so that WBL and WBLB float, and holds RBL at VSS, which gives 0.85 nA
a bit on the schematic and 0.86 nA on the extracted column.

## Control operating point failed at ss
The first phase generator fed PCHB and WLEN/WDEN back into each other, a DC loop with an even
number of inversions, so gmin and source stepping failed at every corner and the transient
fallback stopped with a time step too small at ss, 1.08 V, -40 C. The phases come from open-loop
delay chains on one access signal (ACCB), three stages to start the access phase and four to end
precharge.

## Closed-lobe margin taken on the wrong side
The largest-square code first measured a closed lobe on the wrong side of the metastable
crossing, so a closed lobe could read as open. The mirrored closed-lobe test in tests/snm.test
caught it, and the gap is now taken on the lobe's own side, where a closed lobe is never positive.

## PWL times rounded together past 1 us
The func stimulus wrote PWL times with four significant digits, so past 1000 ns an edge at t and
t + 0.1 ns became the same point and ngspice warned of non-increasing time points. The times are
written with seven significant digits.

## Aging lost after reset
ngspice's reset reloads the circuit, which keeps the mismatch draws but drops every alter, so a
DELVTO shift applied before a reset is gone. The margins bench applies the aging after its last
reset and reads every aged value back, and the func trim applies the write-weak shifts after each
reset.

## OTA input pair in triode at ss, code 7
With a 20 um pass device the pass gate sat at 0.51 V against a tail at 0.48 V, and the pair's
offset grew to 4 mV. The pass device is 100 um wide, which lifts the gate to about 0.57 V.

## Systematic offset at ff, 85 C
The pass gate sat 0.12 V above the mirror's diode, and the pair's output conductance stays high
even at L = 2 to 4 um, so the offset was about 7 mV. A wide mirror (W/L = 32) puts the diode near
the pass gate, and the static error is within 4 mV.

## Phase margin of 55 deg at ss, code 0
A non-dominant pole of the large 24/1 um mirror and the right-half-plane zero of the Miller
capacitor cost the margin. The mirror is 16/0.5 um and a 4.2 kohm rppd nulling resistor is in
series with the Miller capacitor.

## Slow downward code step
On a falling code the pass gate rails at VDD while only the divider pulls VWWL down, and the
Miller capacitor must then be recharged by 5 uA through about 0.5 V, so VWWL undershot by 34 mV
and the 7 to 0 step took 187 to 196 ns at ss, which left 13 to 17 mV of error at t_code. A clamp
holds the pass gate near VDD less the Vsg of a replica of the pass device at about 1/150 of its
current density (0.1 uA), and the divider carries 30 uA instead of 20 uA, so the 7 to 0 step
settles in about 95 ns at ss. The larger bleeder costs about 12 uW.

## Integer division in the phase-margin interpolation
Tcl's expr divided two integers, so a crossing between two points was placed on one of them. The
test with several crossings caught it, and the division is in floating point.

## Average of a difference in ngspice
`meas tran ... avg v(a)-v(b)` fails with "no such vector". The deck builds the difference with
`let` and measures that vector.

## Floating bitline in the die deck
The 256-cell die of the margins bench named one source node differently from the node that half
of the cells' WBLB resistors used, so those WBLB floated and no code wrote a 1. The node names
agree.

## Time step collapsed in mismatch samples of the die
In a cell that is not read, the node between the read driver and the read access device floats
whenever both are off, and ngspice stopped there with a time step too small. With 1 Tohm from
every node to ground (rshunt) alone, 12 of 60 die samples of the first whole run stopped the same
way on storage or read-stack nodes at the start of a write. The die deck has rshunt of 1 Tohm and
reltol = 1e-4, as the kit's models often need. Six of the twelve samples were run again with the
same draws and all finished, the other six were not run again, and all 60 finished in the next
whole run. The func and access decks carry the same rshunt.

## Narrow VWWL rail
With the rail drawn at the minimum Metal2 width of 0.2 um (20.6 ohm over 40 um), err_mv of the
wwl bench at ff, sample 1, rose from 4.3 mV to 8.2 mV, because the wordline's rise draws its
charge through the rail before the loop sees it. The rail is 1 um wide (4.1 ohm), and a layout
that draws it narrower must run the wwl bench again.

## Writes inside t_en
The first wwl bench wrote its code 0 window from 920 ns after EN rose, inside t_en, where the macro
allows no access. The window starts 1 us after EN.

## Settling time read between coarse points
A 10 ns time-step limit in the wwl bench moved the printed settling times by up to 1.2 ns, because
a settling time is interpolated linearly between time points. The limit is 3 ns.

## Trim temperature lost on reset
The first cut's margins bench set the trim temperature with `option temp` and then ran `reset`,
which restores the deck's `.temp`, so at tt, ff and fs its c0 came from the corner's own
temperature instead of -40 C and 85 C (at tt, seed 1, fused code 3 where the rule gives 4). The
die is no longer reset, and the one-cell deck sets the temperature after each reset.

## DC sweeps of the die did not converge
A quasi-static trim, a DC sweep of the level over the 256-cell die, failed Newton at every flip,
and gmin stepping left cells at the metastable point near 0.54 V. The static trip of cell 0 also
sat 9 to 21.5 mV below its 9.5 ns pulse trip, too far for a guard. The trim runs transients of
27 ns, starts one code above cell 0's own result and skips codes that cell 0 alone fails.

## Code search ignored its first guess
The die's code search skipped its guess whenever lower codes were already known to fail, which
cost one more die run at sf and ss. The guess is tried first, and tests/margins.test holds the
case.

## Latches opened early at the array
Measured at the array's nodes, WWL low to the input latches opening was 180 ps at tt, because the
wordline falls four gates after WLEN while the latches followed the OFFD delay. The OFFD chain is
longer (L from 0.45 to 0.55 um).

## Latches opened early when EN fell
When EN fell, RWL low to the latches opening was 156 ps at ff, -40 C, because the wordline falls
two gates after QLE and the latches open two gates after STBY. The EN delay line has L = 0.65 um
instead of 0.5 um, which gives 341 ps.

## Time step collapsed in the start bench
The start bench took 346 s at ss, because the read stacks' middle nodes and the write bitlines
float in standby. 1 Tohm from every node to ground (rshunt) brought it to 61 s with the same
figures.

## Control gaps read low at the default reltol
At the default reltol the control gaps read up to 28 ps low at sf. The control timing bench runs
at reltol = 1e-4, within 5 ps of a run with a 20 ps step limit.

## pSD width at the column's VDD rails
The first drawn column had 16 pSD.a errors (minimum pSD width 0.31 um) at the VDD rails, because
the well tie stopped short of the pull-up strips. The well tie spans both strips.

## Layout fault not caught from a stale view
The planted layout fault was not caught at first, because the fault's copy carries the old build
folder and Magic's `load` reused the stale view, so the patched script drew over cells that still
had their ties. The layout script deletes its output folder before drawing.

## First bitcell rule errors
The first bitcell had an M1.b notch, diffusion widenings 0.04 um from the gates (Gat.d) and the
well tie 0.31 um from the pull-ups where pSD.i and pSD.d1 need 0.33 um, and moving the wordline
stack left an M1 pad under the minimum area (M1.d). Contacts sit 0.14 um from the gates, the cell
is 2.62 um high and the pad is larger.

## Access time read short
The access bench limited the time step to 0.5 ns while it measured a delay under 1 ns, so the
interpolated crossing read the access at ss 0.28 ns short (0.665 against 0.948 ns on the extracted
column). The step limit is 20 ps, which agrees with a 10 ps run within 2 ps.

## Unknown pins reported by the sequencer's testbench
The sequencer's testbench reported unknown inputs at every capture although WE, RE and TCODE
were known, because Icarus 13 returns 1 for $isunknown of a concatenation that holds one-bit
signals. The testbench tests a reduction XOR against x instead.

## Sequencer rejected by the flow's Verilog reader
Yosys's own Verilog reader stopped at the return statement of the sequencer's pattern function.
The flow reads the RTL through read_slang (SYNTH_HDL_FRONTEND = slang).

## Thin hold slack at the fast corner
With the flow's hold margin at 0.1 ns, the sequencer's derated hold slack at the fast corner was
0.069 ns. The hold margin is 0.2 ns, which gives 0.173 ns.

## Read bitline capacitance read through the keeper
The model bench first averaged the RBL capacitance over AC points 27 mV apart, and at ss one point
fell in the 40 mV where the sense output moves, where the lag of the keeper's current reads as
300 fF.
The model's read came out 30.6 % slow. The capacitance is taken only where the sense output rests
at a rail, and the trip region is left to the sense delay.

## Read current counted from RWL 50 %
With the capacitance mended, the model read 12.9 % fast at ss, because at -40 C the read stack
barely conducts at RWL 50 % and the wordline is still rising. The model adds t_turn_on, the charge
that the RWL edge withholds from the read stack, and reads 4.8 % fast.

## Set-up and hold brackets that failed their check
The timing bench first moved every input group near its edge in one deck. At ss the hold of RE
then passed 10 ps below its bracket when every group sat at its failing end, and checked with the
other groups passing, the set-up of RE at ss and of WE at ff fell outside their brackets: one
input's capture moves another's. Each group now runs in decks of its own with the other groups'
edges 2 ns from the clock, and every bracket then holds at a 20 ps step limit.

## A half-written ngspice start-up file
Two bench processes started at once, and one ngspice read the start-up file while the other
process was writing it, so it ran without the kit's OSDI models and stopped on an unknown model.
The file is written aside and renamed into place.

## Supply vias on the narrow rails
Once the supply straps moved inside the pitch, their vias sat on the 0.2 um Metal1 rails, which
enclose a 0.19 um cut by only 5 nm (V1.c, V1.c1). Every strap via has a Metal1 pad 0.22 um high.

## Bitline contact close to the QB link
Mirroring the WBL contact put the Metal1 end cap of the WBLB contact 0.16 um from QB's link
(M1.b). Both bitline contacts take their end cap sideways on a pad 0.26 um wide, so the Metal1
stops at the top of the cut.

## QB's read branch counted in its wiring
With the core mirrored, the nodes bench still read QB 18.2 % above Q, because subtracting QB's
couplings to RWL, RBL and the read stack left the 0.23 fF of the branch's own Metal1 and poly
from QB's strap to the read gate in QB. The layout script also draws bitcol_split, the column
with that branch cut off at QB's strap, and the bench reads both nodes from its extraction
(2.5 %).

## Wordline loads of a 2 um cell
The wwl, margins and start benches and the schematic column carried 0.4 fF of wordline wire a
cell, the estimate of the plan, after the cell was drawn 4.16 um wide. The extraction holds
1.53 fF of WWL and 0.90 fF of RWL a cell on an interior row, so the level generator saw about
18 fF less on each written row than it drives. Each run now reads a cell's wire and the bitlines
from its own extraction of the column (`osamar::array_loads`, row 7), and the schematic column's
estimates are typed from the same extraction.

## The smaller control gap on the extracted column
The gap from WWL low to the input latches opening fell from 240 to 191 ps at ff, -40 C when the
macro took the extracted column. The 24.4 fF of wire on each wordline slows the tail of its fall
by 65 ps at 20 % of VDD (runs/gap_cause). Under `--schematic` signoff gives the column as its LVS
netlist, which holds no wire, so schematic figures of the macro benches read the gaps large and
the benches that read the column's wire stop with no capacitance on WWL7.

## Leak rows on the easier data state
Both leak decks printed the worse of the two uniform states, where one write bitline sees no
cell holding 0, and the drawn column's deck had typed precharge devices but no write driver.
Both now hold the column with its own write driver and sense stage, add alternate rows, count the
VDD pin and the currents flowing into the column only, and take the worst state (0.887 nA a bit
at ff, alternate rows).

## A die's one-cell deck stopped on its time step
In draw 1 of `make mc` on the extracted loads, the one-cell deck of sf seed 39 stopped at the hot
trim with "timestep too small" at the row driver's input, so the die gave no figures. A transient
that stops so is now run once more with a 0.1 ns step limit (the bench's own limit is 1 ns), which
leaves every run that did not stop as it was. The die was run again with the retry and fuses 5
with the table's other dies.
