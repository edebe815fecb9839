# Leakage, attempt 1: the first-cut cell with the bitlines precharged

Run: `signoff sim signoff/osamar.toml leak --corner ff` on 2026-12-23, schematic netlists.

The cell has every NMOS at W = 0.20 um, L = 0.13 um (the width where an off device leaks least in
this kit; a longer L leaks more) and pull-ups of 0.40/0.60 um. WWL and RWL are at 0, and WBL, WBLB
and RBL are held at VDD, as precharge is on in standby.

| state | per bit at ff, 1.32 V, 85 C |
|---|---|
| all Q = 1 | 1.25 nA |
| all Q = 0 | 1.58 nA |

With Q = 0, M1, M4, M5 (to WBL) and M8 (to RBL) are off with the full supply across them, at
0.42 nA for each NMOS and 0.15 nA for the pull-up; gate tunnelling adds 0.15 nA. Missed by 0.38 nA.
