# Leakage, attempt 2: bitlines floating in standby

Deck: `attempt_2.sp`, run by `tclsh runs/leakage/run.tcl attempt_2` at commit e7d585d
(2026-12-24) at ff, 1.32 V, 85 C, schematic netlists. One column with its own write driver and
sense stage of the first cut, WEN, D, QLE, WWL and RWL at 0, a 300 us transient averaged over its
last 50 us. The figure is the column's VDD pin plus what flows into WBL, WBLB and RBL from the
write driver and the sense stage, per bit.

| case | Q = 1 | Q = 0 |
|---|---|---|
| every precharge off (PCHB at VDD) | 0.94 nA | 1.16 nA |
| read precharge off only | 1.25 nA | 1.45 nA |

The keeper of the first-cut sense stage holds RBL at VDD with the precharge off, so the read port
keeps its leakage. This deck was written again for the record after the first cut, and its
figures replace those of the first cut's scratch decks (1.28 nA and 1.58 nA for Q = 0), which
were not kept. Every precharge off meets the row in this deck, but the first cut had no standby
signal that turns the precharge off while the input latches stay transparent, and its keeper
still holds RBL high. The standby state of the architecture (precharge off, RBL held at VSS)
follows from it.

The deck runs only at e7d585d. The next commit (460a0c9) gave the sense stage its RBLDN pin and
the standby pull-down on RBL, so at later commits the deck's sense instances no longer match the
netlist and run.tcl refuses them. To repeat the attempt, check out e7d585d, run `make netlist`
and then the command above.
