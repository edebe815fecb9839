# Leakage, attempt 3: sizing of the 8T cell with the bitlines at VDD

Deck: `attempt_3.sp`, run by `tclsh runs/leakage/run.tcl attempt_3` at commit e7d585d
(2026-12-24) at ff, 1.32 V, 85 C, schematic netlists. One cell of each variant with WBL,
WBLB and RBL held at VDD and the wordlines at 0, as in attempt 1, and single off NMOS with the
drain at VDD. The deck carries its own cells and needs only the kit's models, but it has not been
run again at a later commit.

| variant | Q = 1 | Q = 0 |
|---|---|---|
| first cut | 1.250 nA | 1.577 nA |
| read port reordered (M7 at RBL) | 1.250 nA | 1.520 nA |
| pull-ups 0.20/0.30 um | 1.245 nA | 1.572 nA |
| pull-ups 0.40/1.00 um | 1.255 nA | 1.582 nA |

| off NMOS | drain current |
|---|---|
| W = 0.20 um, L = 0.13 um | 0.43 nA |
| W = 0.20 um, L = 0.15 um | 0.64 nA |
| W = 0.20 um, L = 0.18 um | 1.11 nA |
| W = 0.25 um, L = 0.13 um | 0.46 nA |
| two of W = 0.20 um, L = 0.13 um in series | 0.12 nA |

Sizing hardly moves the figure, and only stacking cuts the off current, which takes a ninth
transistor or more. The write level, noise margin and read current of these variants, and the
9T and 11T cells, came from scratch decks of the first cut that were not kept, so their figures
are not given here. Best 8T figure with the bitlines at VDD: 1.52 nA.
