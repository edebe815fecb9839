# Leakage, attempt 2: bitlines floating in standby

Run: scratch decks of one column with its own write driver and sense stage, precharge off
(PCHB at VDD), WEN, WWL and RWL at 0, transients of up to 300 us until the bitlines settled, at ff,
1.32 V, 85 C, schematic netlists. The figure is the column's VDD pin plus what the off precharge
devices and the keeper feed into the bitlines, per bit.

| case | Q = 1 | Q = 0 |
|---|---|---|
| WBL, WBLB and RBL precharge off | 0.94 nA | 1.28 nA |
| RBL precharge off only | 1.25 nA | 1.58 nA |

The keeper holds RBL at VDD, so the read port keeps its full leakage unless the sense input is
gated as well; with the keeper forced off, RBL settles mid-rail and the sense inverter draws
13.6 uA a column. With all bitlines floating, WBL of a Q = 0 column settles at 55 mV and the
pull-up and pull-down of the latch remain. Missed by 0.08 nA, and it would need a precharge
signal that is off in standby while the input latches stay transparent.
