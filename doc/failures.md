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
M5 to WBL at VDD and M8 to RBL at VDD), 1.58 nA a bit at ff, 1.32 V, 85 C against 1.2 nA.
Resizing the pull-up hardly moves it. Attempt 1 (schematic, leak bench): 1.58 nA. Letting RBL
float in standby gave 1.15 nA in a scratch run, but it needs a separate read precharge in
standby and leaves the sense inverter at mid-rail, so it is not taken yet. The row stays in
signoff/pending.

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
