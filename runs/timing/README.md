# Set-up and hold

`make -j2 timing` runs the timing bench (`benches/timing.tcl`, section Set-up and hold of
Benches) at ss and at ff and writes ss.txt and ff.txt. Both were written on 2026-12-25 on commit
7fc9eae with the bench of the working tree, which holds each input group in decks of its own and
was committed with these results in c781492. The netlists are schematics (ctrl, wwlgen, rowdec,
wdrv).

| corner | set-up needed, worst group | hold needed, worst group | runs | processor time |
|---|---|---|---|---|
| ss, 1.08 V, -40 C | -234.4 ps (D falling) | 539.1 ps (A, WE, BWE, TCODE rising) | 144 | 66 min, 4 at a time |
| ff, 1.32 V, 85 C | -132.8 ps (D falling) | 257.8 ps (D rising) | 144 | 62 min, 6 at a time |

A negative set-up means that the input may change up to that long after CLK falling and still be
taken. Every bracket was checked again with a 20 ps time-step limit, 10 ps outside it on each
side. The datasheet gives 1 ns of set-up and 0.6 ns of hold.

A first run moved every group near its edge in one deck. Its brackets at ss and ff failed their
check (Design failures, section Set-up and hold brackets that failed their check) and are not
used.
