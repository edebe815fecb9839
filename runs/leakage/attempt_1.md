# Leakage, attempt 1: the first-cut cell with the bitlines precharged

Deck: `attempt_1.sp`, the first cut's leak bench, run by `tclsh runs/leakage/run.tcl attempt_1` at
commit e7d585d (2026-12-24) at ff, 1.32 V, 85 C, schematic netlists. The deck instantiates the
column alone, whose netlist has not changed since that commit, but it has not been run again at a
later commit.

The cell has every NMOS at W = 0.20 um, L = 0.13 um (the width where an off device leaks least in
this kit, and a longer L leaks more) and pull-ups of 0.40/0.60 um. WWL and RWL are at 0, and WBL,
WBLB and RBL are held at VDD, as precharge was on in standby in the first cut.

| state | per bit at ff, 1.32 V, 85 C |
|---|---|
| all Q = 1 | 1.25 nA |
| all Q = 0 | 1.58 nA |

With Q = 0, M1, M4, M5 (to WBL) and M8 (to RBL) are off with the full supply across them. Missed
by 0.38 nA.
