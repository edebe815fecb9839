# Design failures

Each failure met while building the first cut, with its cause and the fix.

## Bitcell leakage grew with a longer NMOS
Cause: in this kit an off NMOS of W = 0.15 um leaks more at a longer L (at ff, 85 C: 0.52 nA at
L = 0.13 um, 1.6 nA at 0.2 um, 6 nA at 0.5 um), so the usual longer L raised the standby current.
Fix: every NMOS of the cell at minimum L and W = 0.20 um, where the off current is lowest
(0.42 nA). A longer L is kept on the pull-ups only.

## Write driver set the cell's write level
Cause: 0.6 um pull-down stacks left the low bitline at 65 mV, which raised the lowest writing
WWL by 0.03 VDD. Fix: 1.0 um stacks.

## Nominal write targets ignored the worst of 256 cells
Cause: a cell that wrote at 0.74 VDD nominal at tt reached c0 = 5 at 1.08 V, -40 C once the
worst of 256 mismatched cells (about +0.05 VDD) was added, and the sf die was rejected at c0 = 7.
Fix: weaker pull-ups (0.40/0.60 um), so that the worst cell of a die writes at 0.776 VDD at tt
(c0 = 2) and 0.816 VDD at sf (c0 = 4). A cell with no mismatch now writes below code 0, so the
one-cell trim search of the func bench fuses lower than a real die.

## Standby leakage above the limit (open)
Cause: with Q = 0, four devices of the cell are off with the full supply across them (M1, M4,
M5 to WBL at VDD and M8 to RBL at VDD), 1.58 nA a bit at ff, 1.32 V, 85 C against 1.2 nA. Three
attempts are recorded under runs/leakage: the first cut (1.58 nA), bitlines floating in
standby (1.28 nA, and the keeper holds RBL at VDD anyway), and sizing of the 8T cell (best
1.52 nA with the read port reordered). Only stacking cuts the off current (two off NMOS in
series leak 0.12 nA against 0.43 nA), and that needs a ninth transistor or more, which the 8T
cell does not have. The row stays in signoff/pending.

## Control operating point failed at ss
Cause: the first phase generator fed PCHB and WLEN/WDEN back into each other, a DC loop with an
even number of inversions, so gmin and source stepping failed at every corner and the transient
fallback stopped with a time step too small at ss, 1.08 V, -40 C. Fix: open-loop delay chains
from one access signal (ACCB), three stages to start the access phase and four to end
precharge. The smallest gap is 304 ps at ff.

## Closed-lobe margin taken on the wrong side
Cause: the largest-square code first measured a closed lobe on the wrong side of the metastable
crossing, so a closed lobe could read as open. The mirrored closed-lobe test in tests/snm.test
caught it. Fix: the gap is taken on the lobe's own side, and a closed lobe is never positive.

## PWL times rounded together past 1 us
Cause: the func stimulus wrote PWL times with four significant digits, so past 1000 ns an edge
at t and t + 0.1 ns became the same point and ngspice warned of non-increasing time points.
Fix: seven significant digits.

## Aging lost after reset
Cause: ngspice's reset reloads the circuit, which keeps the mismatch draws but drops every
alter, so a DELVTO shift applied before a reset is gone. Fix: the margins bench applies the
aging after its last reset and sets each aged device to its drawn value plus 30 mV.

## OTA input pair in triode at ss, code 7
Cause: with a 20 um pass device the pass gate sat at 0.51 V against a tail at 0.48 V, and the
pair's offset grew to 4 mV. Fix: a 100 um pass device, which lifts the gate to about 0.57 V.

## Systematic offset at ff, 85 C
Cause: the pass gate sat 0.12 V above the mirror's diode, and the pair's output conductance stays
high even at L = 2 to 4 um, so the offset was about 7 mV. Fix: a wide mirror (W/L = 32), which
puts the diode near the pass gate; the static error is within 4 mV.

## Phase margin of 55 deg at ss, code 0
Cause: a non-dominant pole of the large 24/1 um mirror and the right-half-plane zero of the
Miller capacitor. Fix: a 16/0.5 um mirror and a 4.2 kohm rppd nulling resistor in series with
the Miller capacitor.

## Slow downward code step
Cause: on a falling code the pass gate rails at VDD while only the divider pulls VWWL down, and
the Miller capacitor must then be recharged by 5 uA through about 0.5 V, so VWWL undershot by
34 mV and the 7 to 0 step took 187 to 196 ns at ss, which left 13 to 17 mV of error at t_code.
Fix: a clamp that holds the pass gate near VDD less the Vsg of a replica of the pass device at
about 1/150 of its current density (0.1 uA), and a divider current of 30 uA instead of 20 uA.
The 7 to 0 step settles in 94 ns at ss. The larger bleeder costs about 12 uW.

## Integer division in the phase-margin interpolation
Cause: Tcl's expr divided two integers, so a crossing between two points was placed on one of
them. The test with several crossings caught it. Fix: floating-point division.

## Average of a difference in ngspice
Cause: `meas tran ... avg v(a)-v(b)` fails with "no such vector". Fix: the deck builds the
difference with `let` and measures that vector.

## Floating bitline in the die deck
Cause: the 256-cell die of the margins bench named one source node differently from the node
that half of the cells' WBLB resistors used, so those WBLB floated and no code wrote a 1.
Fix: the node names agree.

## Time step collapsed in mismatch samples of the die
Cause: in a cell that is not read, the node between the read driver and the read access device
floats whenever both are off, and ngspice stopped there with a time step too small in one
sample. 1 Tohm from every node to ground (rshunt) was not enough: in the first whole run, 12 of
60 die samples stopped the same way on storage or read-stack nodes at the start of a write.
Fix: rshunt of 1 Tohm and reltol = 1e-4 in the die deck, as the kit's models often need. The
six failed samples that were run again with the same draws all finished, and so did all 60 in
the CI run. The func and access decks carry the same rshunt.
