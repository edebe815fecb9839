# Leakage, attempt 3: sizing of the 8T cell with the bitlines at VDD

Run: scratch copies of the leak bench with variant cells at ff, 1.32 V, 85 C, each checked for
its write level at tt and sf, its aged half-select SNM at fs and its read current at ss,
schematic netlists.

| variant | Q = 1 | Q = 0 | write level tt / sf | SNM at fs | read current at ss |
|---|---|---|---|---|---|
| first cut | 1.250 nA | 1.577 nA | 0.634 / 0.738 VDD | 211 mV | 25.2 uA |
| read port reordered (M7 at RBL) | 1.250 nA | 1.520 nA | 0.634 / 0.738 VDD | 211 mV | 25.2 uA |
| pull-ups 0.20/0.30 um | 1.245 nA | 1.572 nA | 0.629 / 0.731 VDD | 206 mV | 25.2 uA |
| pull-ups 0.40/1.00 um | 1.255 nA | 1.582 nA | 0.586 / 0.694 VDD | 196 mV | 25.2 uA |

Off NMOS currents at W = 0.20 um: 0.43 nA at L = 0.13 um, 0.64 nA at 0.15 um, 1.11 nA at
0.18 um; 0.46 nA at W = 0.25 um. Two off NMOS in series leak 0.12 nA, so stacking is the only
device-level lever, and it takes a ninth (read stack) or more (stacked access) transistor, which
the 8T cell of the specification does not have. A 9T cell with the bitlines floating reached
0.98 nA and an 11T cell 0.89 nA in the same decks; neither is taken. Best 8T figure: 1.52 nA.
